import re
import shutil
from pathlib import Path

import pytest
import klayout.db as kdb

from papril.checks import kit_lvs
from papril.primitives import rppd
from papril.tech import export, templates
from papril.tech.layers import layer

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "primitives"
CASES = ROOT / "tests" / "cases"
POLYRES = (128, 0)
KIT = {"rsh": 260.0, "rzspec": 35e-6}

SHAPES = [
    rppd.Rppd("t_s16", 16),
    rppd.Rppd("t_s3", 3, dummies=2),
    rppd.Rppd("t_p4", 4, form="parallel"),
    rppd.Rppd("t_p2", 2, w=500, l=20000, form="parallel", dummies=0),
]


def drawn(design):
    """Bodies of the layout left to right, as (width, length, bottom net, top net) in nm.

    A net is the label on its Metal1, or an unlabelled net's own number.
    """
    layout, top = export.to_layout(design)

    def region(gds):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*gds)))

    metal = list(region(layer("Metal1")).merged().each())
    names = {}
    for text in top.shapes(layout.layer(*layer("Metal1", "label"))).each():
        point = kdb.Point(text.text.x, text.text.y)
        names.update({k: text.text.string for k, polygon in enumerate(metal) if polygon.inside(point)})

    def net(box):
        hits = [k for k, polygon in enumerate(metal) if polygon.inside(box.center())]
        assert len(hits) == 1, f"contact at {box} sits on {len(hits)} Metal1 nets"
        return names.get(hits[0], f"n{hits[0]}")

    contacts = [polygon.bbox() for polygon in region(layer("Cont")).each()]
    bodies = sorted((polygon.bbox() for polygon in region(POLYRES).merged().each()), key=lambda b: b.left)
    found = []
    for body in bodies:
        column = [c for c in contacts if c.left >= body.left and c.right <= body.right]
        below = max((c for c in column if c.top <= body.bottom), key=lambda c: c.top)
        above = min((c for c in column if c.bottom >= body.top), key=lambda c: c.bottom)
        found.append((body.width(), body.height(), net(below), net(above)))
    return found


def devices(text, prefix="X"):
    return [line.split() for line in text.splitlines() if line.startswith(prefix)]


def walk(pairs):
    """Segment order and last net of a path from A, each segment used once."""
    net, order, left = "A", [], dict(enumerate(pairs))
    while True:
        step = [k for k, pair in left.items() if net in pair]
        if not step:
            return order, net
        assert len(step) == 1, f"net {net} meets {len(step)} unused segments"
        a, b = left.pop(step[0])
        order.append(step[0])
        net = b if a == net else a


# layout against schematic

@pytest.mark.parametrize("p", SHAPES, ids=lambda p: p.name)
def test_layout_and_schematic_agree_on_segments(p):
    bodies = drawn(rppd.layout(p))
    lines = devices(rppd.spice(p))
    assert len(bodies) == len(lines) == p.segments + 2 * p.dummies
    assert {(w, l) for w, l, _, _ in bodies} == {(p.w, p.l)}
    for line in lines:
        assert line[4:] == ["rppd", f"w={p.w / 1000:g}u", f"l={p.l / 1000:g}u", "b=0"]


@pytest.mark.parametrize("p", SHAPES, ids=lambda p: p.name)
def test_dummies_are_tied_to_sub(p):
    bodies = drawn(rppd.layout(p))
    ends = bodies[:p.dummies] + bodies[p.dummies + p.segments:]
    assert [(bottom, top) for _, _, bottom, top in ends] == [("SUB", "SUB")] * (2 * p.dummies)
    assert [line[1:4] for line in devices(rppd.spice(p))[p.segments:]] == [["SUB"] * 3] * (2 * p.dummies)


@pytest.mark.parametrize("p", [p for p in SHAPES if p.form == "series"], ids=lambda p: p.name)
def test_series_chain_runs_from_a_to_b(p):
    active = [(bottom, top) for _, _, bottom, top in drawn(rppd.layout(p))[p.dummies:p.dummies + p.segments]]
    assert walk(active) == (list(range(p.segments)), "B")
    inner = [net for pair in active for net in pair if net not in ("A", "B")]
    assert all(inner.count(net) == 2 for net in inner) and "SUB" not in inner
    schematic = [tuple(line[1:3]) for line in devices(rppd.spice(p))[:p.segments]]
    assert walk(schematic) == (list(range(p.segments)), "B")
    assert schematic[0][0] == "A" and schematic[1][0] == "r_1"


@pytest.mark.parametrize("p", [p for p in SHAPES if p.form == "parallel"], ids=lambda p: p.name)
def test_parallel_segments_all_span_a_to_b(p):
    active = [(bottom, top) for _, _, bottom, top in drawn(rppd.layout(p))[p.dummies:p.dummies + p.segments]]
    assert active == [("A", "B")] * p.segments
    assert [line[1:4] for line in devices(rppd.spice(p))[:p.segments]] == [["A", "B", "SUB"]] * p.segments


@pytest.mark.parametrize("p", SHAPES, ids=lambda p: p.name)
def test_cdl_has_the_spice_devices_as_r_lines(p):
    spice, cdl = devices(rppd.spice(p)), devices(rppd.cdl(p), "R")
    assert [line[1:] for line in cdl] == [line[1:] for line in spice]
    assert [line[0][1:] for line in cdl] == [line[0][1:] for line in spice]


def test_no_multiplier_on_the_segments():
    for p in SHAPES:
        for line in devices(rppd.spice(p)) + devices(rppd.cdl(p), "R"):
            assert not any(re.match(r"m=", word, re.IGNORECASE) for word in line)


# bad parameters

@pytest.mark.parametrize("p, message", [
    (rppd.Rppd("bad", 0), "segments must be"),
    (rppd.Rppd("bad", -2), "segments must be"),
    (rppd.Rppd("bad", 4, form="ladder"), "form must be"),
    (rppd.Rppd("bad", 4, dummies=-1), "dummies must be"),
    (rppd.Rppd("bad", 4, w=490), "no rppd w of 490 nm"),
    (rppd.Rppd("bad", 4, w=1005), "no rppd w of 1005 nm"),
    (rppd.Rppd("bad", 4, l=490), "no rppd l of 490 nm"),
])
def test_bad_parameters_fail(p, message):
    for generator in (rppd.spice, rppd.cdl, rppd.layout):
        with pytest.raises(ValueError, match=message):
            generator(p)


def test_smallest_kit_width_passes():
    assert len(drawn(rppd.layout(rppd.Rppd("t_w500", 1, w=500, l=500)))) == 3


@pytest.mark.parametrize("w, l", [(490, 40000), (1000, 490), (1005, 40000)])
def test_template_refuses_what_the_kit_would_clamp(tmp_path, w, l):
    # the kit's PCell quietly redraws a body under 0.5 um at 0.5 um
    with pytest.raises(templates.TemplateError, match="500 nm or more on the 10 nm grid"):
        templates.build([{"kind": "rppd", "device": "rppd", "w": w, "l": l}], outdir=tmp_path)


# hand figure

def test_hand_figure_series_and_parallel():
    segment = 260.0 * 40 + 2 * 35.0
    assert rppd.resistance(rppd.Rppd("s", 16), KIT) == pytest.approx(16 * segment)
    assert rppd.resistance(rppd.Rppd("p", 4, form="parallel"), KIT) == pytest.approx(segment / 4)
    assert rppd.resistance(rppd.Rppd("h", 1, w=500, l=20000), KIT) == pytest.approx(260.0 * 40 + 2 * 70.0)


def test_kit_values_are_read_from_their_sections():
    assert rppd.sheet_resistance(CASES / "rppd_corner_good.lib") == 260.0
    assert rppd.sheet_resistance(CASES / "rppd_corner_good.lib", "bcs") == 234.0
    assert rppd.end_resistance(CASES / "rppd_model_good.lib") == 35e-6


@pytest.mark.parametrize("call, message", [
    (lambda: rppd.sheet_resistance(CASES / "rppd_corner_garbled.lib"), "is not a positive number"),
    (lambda: rppd.sheet_resistance(CASES / "rppd_corner_zero.lib"), "is not a positive number"),
    (lambda: rppd.sheet_resistance(CASES / "rppd_corner_twice.lib"), "given 2 times"),
    (lambda: rppd.sheet_resistance(CASES / "rppd_corner_good.lib", "wcs"), "no .lib res_wcs section"),
    (lambda: rppd.sheet_resistance(CASES / "rppd_no_such_file.lib"), "no such model file"),
    (lambda: rppd.end_resistance(CASES / "rppd_model_missing.lib"), "given 0 times"),
    (lambda: rppd.end_resistance(CASES / "rppd_corner_good.lib"), "no .subckt rppd section"),
])
def test_bad_kit_values_fail(call, message):
    with pytest.raises(ValueError, match=message):
        call()


# kit LVS of the built cells

@pytest.fixture(scope="module")
def deck():
    return kit_lvs.find_deck()


def copy_cell(cell, folder, cdl_edit):
    path = BUILT / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing: run make build first"
    shutil.copy(path, folder / f"{cell}.gds")
    text = (BUILT / f"{cell}.cdl").read_text()
    edited = cdl_edit(text)
    assert edited != text
    (folder / f"{cell}.cdl").write_text(edited)
    return folder


def test_built_arrays_match_in_the_kit_lvs(deck, tmp_path):
    # after the deck merges series and parallel segments: the array, and the two dummies as one
    results = kit_lvs.check(["rppd_p4", "rppd_s16"], BUILT, tmp_path, jobs=2, deck=deck)
    for result in results:
        assert result.passed, result.line()
        assert (result.layout_devices, result.schematic_devices) == (2, 2)


@pytest.mark.parametrize("cell, edit, reason", [
    ("rppd_s16", lambda t: re.sub(r"RR15 .*\n", "", t).replace("RR14 r_14 r_15", "RR14 r_14 B"),
     "log says netlists don't match"),
    ("rppd_p4", lambda t: t.replace("RR3 A B SUB rppd w=1u", "RR3 A B SUB rppd w=1.1u"),
     "log says netlists don't match"),
    ("rppd_p4", lambda t: re.sub(r"RD\d .*\n", "", t), "device count 2 against 1"),
])
def test_kit_lvs_refuses_a_changed_array(deck, tmp_path, cell, edit, reason):
    folder = copy_cell(cell, tmp_path, edit)
    result = kit_lvs.check_cell(deck, cell, folder, tmp_path / "out")
    assert not result.passed
    assert reason in result.reasons
