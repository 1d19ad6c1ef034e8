import re

import pytest
import klayout.db as kdb

from papril.primitives import matched, mos, power_array
from papril.tech import export, vias
from papril.tech.layers import layer

KIT = {"Metal1": 0.11, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
       "TopMetal1": 0.018, "TopMetal2": 0.011, "Via1": 9, "Via2": 9, "Via3": 9, "Via4": 9,
       "TopVia1": 2.2, "TopVia2": 1.1}


def gates(design):
    """Gate fingers drawn in the layout, as (width along the gate, length) in nm."""
    layout, top = export.to_layout(design)
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*layer("GatPoly"))))
    activ = kdb.Region(top.begin_shapes_rec(layout.layer(*layer("Activ"))))
    channels = (poly & activ).merged()
    return sorted((p.bbox().height(), p.bbox().width()) for p in channels.each())


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_mos_layout_and_schematic_agree():
    p = mos.Mos("t_nf4", "nmosHV", w_finger=2000, l=450, fingers=4)
    drawn = gates(mos.layout(p))
    assert drawn == [(2000, 450)] * 6
    lines = devices(mos.spice(p))
    assert lines[0][1:6] == ["D", "G", "S", "B", "sg13_hv_nmos"]
    assert "w=8u" in lines[0] and "ng=4" in lines[0]
    # two dummies, shorted to the source
    assert [line[1:4] for line in lines[1:]] == [["S", "S", "S"]] * 2


def test_pmos_primitive_uses_the_pmos_model():
    p = mos.Mos("t_pf2", "pmosHV", w_finger=2000, l=450, fingers=2)
    assert "sg13_hv_pmos" in mos.spice(p)


def test_no_multiplier_on_own_subcircuits():
    for text in (mos.spice(mos.Mos("a", "nmosHV", 2000, 450, 4)), power_array.spice(power_array.PowerArray("b", 2))):
        for line in devices(text):
            assert not any(re.match(r"m=", word) for word in line)


def test_finger_too_short_for_two_straps_fails():
    with pytest.raises(ValueError, match="no separate source and drain straps"):
        mos.strap_tracks(700)


def test_power_array_layout_and_schematic_agree():
    p = power_array.PowerArray("t_u8", rows=1)
    drawn = gates(power_array.layout(p))
    assert len(drawn) == 82 and set(drawn) == {(10_000, 450)}
    lines = devices(power_array.spice(p))
    assert "w=800u" in lines[0] and "ng=80" in lines[0]
    assert len(lines) == 3


def test_power_array_width_scales_with_rows():
    assert power_array.PowerArray("x", 6).w == 6 * 800_000
    with pytest.raises(ValueError):
        power_array.geometry(power_array.PowerArray("x", 0))


def test_budget_via_counts_match_the_drawn_cuts():
    # the cut's resistance over R is the cut count of a side; both sides and the gate's stacks are every cut drawn
    p = power_array.PowerArray("t_u8", rows=2)
    layout, top = export.to_layout(power_array.layout(p))
    budget = power_array.resistance_budget(p, KIT)
    for cut in ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"):
        drawn = kdb.Region(top.begin_shapes_rec(layout.layer(*layer(cut)))).count()
        counted = sum(round(KIT[cut] / ohms) for level, side, ohms in budget if level == cut)
        if cut in ("Via1", "Via2"):
            counted += p.rows * len(vias.cut_array(cut, power_array.GATE_BUS_WIDTH, power_array.GATE_VIA_HEIGHT))
        assert counted == drawn, cut


def test_budget_falls_with_rows():
    totals = []
    for rows in (1, 6):
        budget = power_array.resistance_budget(power_array.PowerArray("x", rows), KIT)
        totals.append(sum(ohms for level, side, ohms in budget if level.startswith("Via")))
    assert totals[1] == pytest.approx(totals[0] / 6)


MATCHED = [
    matched.AbbaPair("t_abba2", "pmosHV", w_finger=4000, l=4000, fingers=2),
    matched.AbbaPair("t_abba8", "pmosHV", w_finger=2000, l=1000, fingers=8, rows=2),
    matched.Mirror("t_mirror3", "nmosHV", w_finger=2000, l=4000, ref_fingers=2, ratio=3),
    matched.Cascode("t_cascode", "pmosHV", w_finger=2000, l=1000, fingers=8),
]


@pytest.mark.parametrize("p", MATCHED, ids=lambda p: p.name)
def test_matched_layout_and_schematic_agree(p):
    drawn = gates(matched.layout(p))
    lines = devices(matched.spice(p))
    fingers = sum(int(line[-1].split("=")[1]) for line in lines)
    assert len(drawn) == fingers
    assert set(drawn) == {(p.w_finger, p.l)}
    # each device's width is its finger count times the finger
    for line in lines:
        w = float(line[6].split("=")[1].rstrip("u")) * 1000
        ng = int(line[8].split("=")[1])
        assert w == ng * p.w_finger


@pytest.mark.parametrize("p", MATCHED, ids=lambda p: p.name)
def test_cdl_is_the_spice_with_m_lines(p):
    spice_lines = devices(matched.spice(p))
    cdl_lines = [line.split() for line in matched.cdl(p).splitlines() if line.startswith("M")]
    assert len(cdl_lines) == len(spice_lines)
    for s, c in zip(spice_lines, cdl_lines):
        assert c[0] == "M" + s[0][1:] and c[1:6] == s[1:6]
        assert [f.lower() for f in c[6:]] == s[6:]
    assert matched.cdl(p).splitlines()[0] == matched.spice(p).splitlines()[0].replace(".subckt", ".SUBCKT")


def test_abba_devices_and_dummies():
    lines = devices(matched.spice(MATCHED[1]))
    assert [line[:6] for line in lines[:2]] == [["XMA", "DA", "GA", "S", "B", "sg13_hv_pmos"],
                                                ["XMB", "DB", "GB", "S", "B", "sg13_hv_pmos"]]
    # the odd row swaps A and B, so each drain takes two of the four dummies
    assert sorted(line[1] for line in lines[2:]) == ["DA", "DA", "DB", "DB"]


def test_mirror_reference_is_diode_connected():
    lines = devices(matched.spice(MATCHED[2]))
    assert lines[0][1:4] == ["DA", "DA", "S"] and "w=4u" in lines[0]
    assert lines[1][1:4] == ["DB", "DA", "S"] and "w=12u" in lines[1]


def test_cascode_shares_its_middle_node():
    a = matched.array(MATCHED[3])
    nets = matched.stripe_nets(a, a.rows[0])
    assert nets[:6] == ["S", "S", "X", "D", "X", "S"]


@pytest.mark.parametrize("p, message", [
    (matched.AbbaPair("x", "pmosHV", 2000, 1000, 3), "do not fill"),
    (matched.Mirror("x", "nmosHV", 2000, 1000, 1, 8), "even finger count"),
    (matched.Cascode("x", "nmosHV", 2000, 1000, 3), "even finger count"),
])
def test_bad_matched_sizes_fail(p, message):
    with pytest.raises(ValueError, match=message):
        matched.array(p)


def test_pattern_without_stripe_order_fails():
    a = matched.array(MATCHED[0])
    with pytest.raises(ValueError, match="no stripe order"):
        matched.stripe_nets(a, "ABAB")


def test_finger_too_narrow_for_three_straps_fails():
    with pytest.raises(ValueError, match="holds no 3 separate straps"):
        matched.layout(matched.AbbaPair("x", "pmosHV", 1500, 1000, 2))


def test_no_multiplier_on_matched_subcircuits():
    for p in MATCHED:
        for line in devices(matched.spice(p)):
            assert not any(re.match(r"m=", word) for word in line)
