import math
import re
from dataclasses import replace

import pytest

from papril.ldo import boosters, budgets, sizing
from papril.measure import data, loop
from papril.primitives import power_array
from tests import benchrun

TT = sizing.CORNERS["tt"]


@pytest.fixture(scope="module")
def design():
    return sizing.design(power_array.PowerArray("parray_pass", 6))


@pytest.fixture(scope="module")
def rest(design, tmp_path_factory):
    return boosters.rest_gm(design, tmp_path_factory.mktemp("boosters"))


def row(corner, multiple, **ratios):
    full = {name: 0.0 for name in (*boosters.OFF_AT_REST, *boosters.CLASS_A)}
    return (corner, multiple, 400e-6, {**full, **ratios})


# pair sigma

def test_sigma_of_m1r_against_m1_by_hand(design):
    # 40 x 0.5 um against 80 x 0.5 um at 4.5 mV um
    assert boosters.sigma(design, "M1R", "M1") == pytest.approx(4.5e-3 * math.sqrt(1 / 20 + 1 / 40), rel=1e-9)


def test_sigma_of_mixed_kinds_fails(design):
    with pytest.raises(sizing.SizingError, match="not of one kind"):
        boosters.sigma(design, "M1R", "MT")


# offset copy

def test_offset_sources_turn_each_booster_on(design):
    text = boosters.offset_text(design, 4.5)
    senses = {small: sense for small, _, sense in boosters.PAIRS}
    # M1R fires when it carries more, M1S when it carries less
    assert (senses["M1R"], senses["M1S"]) == (-1, 1)
    for small, large, sense in boosters.PAIRS:
        part = design.part(small)
        found = re.search(rf"(?m)^VOS{small} (\S+) (\S+) (\S+)$", text)
        assert found and found[2] == part.g
        assert re.search(rf"(?m)^X{small} \S+ {found[1]} ", text)
        expected = sense * 4.5 * boosters.sigma(design, small, large)
        assert float(found[3]) == pytest.approx(expected, rel=1e-5)


def test_offset_copy_without_a_pair_device_fails(design):
    parts = tuple(part for part in design.ldo.parts if part.name != "MF1")
    with pytest.raises(sizing.SizingError):
        boosters.offset_text(replace(design, ldo=replace(design.ldo, parts=parts)), 3.0)


def test_offset_moves_m1r_by_its_own_gm(design, tmp_path):
    # second calculation: the current step from the source against gm / I of the unshifted M1R
    names = ["@n.xdut.xm1r.nsg13_hv_pmos[ids]", "@n.xdut.xm1r.nsg13_hv_pmos[gm]"]
    values = []
    for multiple in (0.0, 4.5):
        lines = budgets.header("M1R under offset", TT)
        lines += [boosters.offset_text(design, multiple), "VREF VREF 0 1.25", "XDUT VIN VOUT VOUT VREF VSS ldo"]
        lines += budgets.control("op", f"print {' '.join(names)}")
        output = sizing.run_ngspice("\n".join(lines) + "\n", tmp_path, f"m1r_{multiple:g}")
        values.append(sizing.parse_values(output, names))
    step = 4.5 * boosters.sigma(design, "M1R", "M1")
    current, gm = values[0][names[0]], values[0][names[1]]
    assert values[1][names[0]] > current
    assert values[1][names[0]] / current == pytest.approx(math.exp(step * gm / current), rel=0.05)


# misses

@pytest.mark.parametrize("ratio, missed", [(0.0499, False), (0.0501, True)])
def test_off_at_rest_limit(ratio, missed):
    assert bool(boosters.misses([row("tt", 4.5, MRS=ratio)])) == missed


def test_class_a_devices_are_not_held_to_the_limit():
    assert boosters.misses([row("tt", 4.5, MTB=0.6, MF3=0.12)]) == []


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_every_miss_is_listed_in_either_order(order):
    rows = [row("ss_hot", 3.0, MRV=0.08), row("ff_cold", 4.5, MRS=0.2)]
    found = boosters.misses([rows[k] for k in order])
    assert sorted((corner, name) for corner, _, name, _ in found) == [("ff_cold", "MRS"), ("ss_hot", "MRV")]


def test_report_marks_a_miss(design):
    text = boosters.report([row("ff_cold", 4.5, MRS=1.11), row("tt", 0.0)], design)
    assert "MRS 111.0% at ff_cold, 4.5 sigma MISS" in text
    assert text.count("MISS") == 1


@pytest.mark.parametrize("printed", ["", "garbled = 1\n", "{gm1} = garbled\n", "{gm1} = 0\n"])
def test_missing_garbled_or_dead_op_fails(design, tmp_path, monkeypatch, printed):
    gm1 = "@n.xdut.xm1.nsg13_hv_pmos[gm]"
    monkeypatch.setattr(sizing, "run_ngspice", lambda text, rundir, tag, kit=sizing.KIT: printed.format(gm1=gm1))
    with pytest.raises(sizing.SizingError):
        boosters.rest_gm(design, tmp_path)


# rest currents

def current_row(corner, multiple, noload):
    return (corner, multiple, noload, {name: 0.0 for name in boosters.OFF_AT_REST})


@pytest.mark.parametrize("noload, missed", [(500.1e-6, True), (499.9e-6, False)])
def test_no_load_limit(noload, missed):
    assert bool(boosters.current_misses([current_row("ff_cold", 4.5, noload)])) is missed


@pytest.mark.parametrize("order", [1, -1])
def test_every_no_load_miss_is_listed_in_either_order(order):
    rows = [current_row("ff_cold", 4.5, 501e-6), current_row("tt", 4.5, 420e-6), current_row("ss_hot", 3.0, 520e-6)]
    found = boosters.current_misses(rows[::order])
    assert sorted(corner for corner, _, _ in found) == ["ff_cold", "ss_hot"]
    text = boosters.report_currents(rows[::order])
    assert text.count(" MISS") == 2 and "2 no-load currents over 500 uA" in text


@pytest.mark.parametrize("printed", ["", "i(vin) = garbled\n", "i(vin) = 1e-4\n"])
def test_missing_garbled_or_reversed_supply_current_fails(design, tmp_path, monkeypatch, printed):
    names = "".join(f"@n.xdut.x{name.lower()}.nsg13_hv_{design.part(name).kind}mos[ids] = 0\n"
                    for name in boosters.OFF_AT_REST)
    monkeypatch.setattr(sizing, "run_ngspice", lambda text, rundir, tag, kit=sizing.KIT: printed + names)
    with pytest.raises(sizing.SizingError):
        boosters.rest_currents(design, tmp_path)


# the design

def test_no_load_current_holds_at_four_and_a_half_sigma(design, tmp_path):
    rows = boosters.rest_currents(design, tmp_path)
    assert len(rows) == 3 * len(boosters.SIGMAS)
    assert boosters.current_misses(rows) == []
    assert all(current < 1e-6 for _, _, _, currents in rows for current in currents.values())


def test_boosters_stay_off_at_rest_at_four_and_a_half_sigma(rest):
    assert {(corner, multiple) for corner, multiple, _, _ in rest} == {
        (corner, multiple) for corner in sizing.CORNERS for multiple in boosters.SIGMAS}
    assert boosters.misses(rest) == []


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
@pytest.mark.parametrize("load", ["0", "1m"])
def test_phase_margin_with_offset_boosters(design, tmp_path, corner, load):
    cells = boosters.offset_text(design, 4.5)
    deck = (benchrun.ROOT / "benches" / "loop.sp").read_text().replace(".param iload=0", f".param iload={load}")
    folder = tmp_path / "loop"
    folder.mkdir()
    (folder / "loop.sp").write_text(deck)
    benchrun.run(folder / "loop.sp", cells, folder, sizing.CORNERS[corner])
    voltage, current = data.read(folder / loop.VOLTAGE_RUN), data.read(folder / loop.CURRENT_RUN)
    gain = loop.loop_gain(voltage.complex(loop.SENSE), current.complex(loop.PROBE))
    assert loop.margins(voltage.scale, gain)["pm_deg"] >= 45
