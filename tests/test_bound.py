import shutil
from pathlib import Path

import numpy as np
import pytest

from papril.ldo import bound
from papril.measure import data

CASES = Path(__file__).parent / "cases"
VIEW = Path(__file__).resolve().parents[1] / "views" / "ldo.spice"
START = 2.5
EDGE_START = bound.EDGE_START
NS = 1e-9


def trace(path, points, step=0.5 * NS, end=EDGE_START + 150 * NS, **columns):
    """A VOUT trace through the (time, value) points, written as wrdata writes it."""
    time = np.arange(0, end + step / 2, step)
    values = np.interp(time, *zip(*points))
    data.write(path, "time", time, {"v(vout)": values, **{name: np.interp(time, *zip(*column))
                                                          for name, column in columns.items()}})
    return path


def after(ns, value):
    return (EDGE_START + ns * NS, value)


# netlist

def test_reads_the_committed_netlist():
    netlist = bound.read_netlist(VIEW)
    # MLS's gate sits on the battery above va
    assert netlist.gate == "vpg" and netlist.shifter_gate == "vls"
    assert [device.name for device in netlist.gated] == ["XM1"]
    assert netlist.shifter.probe("xdut", "ids") == "@n.xdut.xmls.nsg13_hv_pmos[ids]"


def test_reads_the_small_case_and_leaves_out_dummies():
    netlist = bound.read_netlist(CASES / "bound_small.spice")
    assert [device.name for device in netlist.gated] == ["XM1"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bound.BoundError, match="no netlist"):
        bound.read_netlist(tmp_path / "ldo.spice")


@pytest.mark.parametrize("case, reason", [
    ("bound_no_pass.spice", "no subcircuit parray_pass"),
    ("bound_no_shifter.spice", "no level shifter XMLS"),
    ("bound_shifter_off_gate.spice", "not on the pass gate vpg"),
    ("bound_open_subckt.spice", "has no .ends"),
])
def test_netlist_without_a_part_fails(case, reason):
    with pytest.raises(bound.BoundError, match=reason):
        bound.read_netlist(CASES / case)


def test_netlist_without_the_ldo_fails(tmp_path):
    path = tmp_path / "pass.spice"
    text = (CASES / "bound_small.spice").read_text()
    path.write_text(text.split(".subckt ldo")[0])
    with pytest.raises(bound.BoundError, match="no subcircuit ldo"):
        bound.read_netlist(path)


def test_continued_device_lines_are_joined(tmp_path):
    path = tmp_path / "continued.spice"
    path.write_text((CASES / "bound_small.spice").read_text().replace(
        "XMLS VSS va vpg vpg sg13_hv_pmos", "XMLS VSS va\n+ vpg vpg sg13_hv_pmos"))
    assert bound.read_netlist(path).shifter.nodes == ("VSS", "va", "vpg", "vpg")


def test_exposed_copy_adds_exactly_two_ports(tmp_path):
    netlist = bound.read_netlist(VIEW)
    copy = bound.exposed(netlist, tmp_path)
    before = VIEW.read_text().splitlines()
    after_lines = copy.read_text().splitlines()[1:]
    changed = [(old, new) for old, new in zip(before, after_lines) if old != new]
    assert len(before) == len(after_lines)
    assert changed == [(".subckt ldo VIN VOUT VSENSE VREF VSS", ".subckt ldo VIN VOUT VSENSE VREF VSS vpg vls")]


def test_a_gate_that_is_already_a_port_fails(tmp_path):
    path = tmp_path / "ported.spice"
    path.write_text((CASES / "bound_small.spice").read_text().replace(
        ".subckt ldo VIN VOUT VSENSE VREF VSS", ".subckt ldo VIN VOUT vpg VREF VSS"))
    with pytest.raises(bound.BoundError, match="already a port"):
        bound.read_netlist(path)


# decks

def rest():
    return bound.Rest(2.5, 2.75, 1.96, 2.5, 1.91, 0.86, 180e-6, 0.10018)


def test_analysis_decks_say_they_hold_ideal_sources():
    netlist = bound.read_netlist(VIEW)
    decks = [bound.rising_deck(netlist, "tt", rest(), 1e-3, 5 * NS, "rise"),
             bound.falling_pass_deck(netlist, "tt", rest(), 1e-3, 5 * NS, "fall"),
             *(bound.falling_ldo_deck(netlist, VIEW, "tt", rest(), variant, 1e-3, 5 * NS, variant)
               for variant in bound.VARIANTS)]
    for deck in decks:
        comments = " ".join(line[1:].strip() for line in deck.lower().splitlines() if line.startswith("*"))
        assert "an analysis deck, not a circuit for the block" in comments


def test_only_va_lifted_pulls_va_and_feeds_it_from_vout():
    netlist = bound.read_netlist(VIEW)
    as_is = bound.falling_ldo_deck(netlist, VIEW, "ss_hot", rest(), "as_is", 1e-3, 5 * NS, "as_is")
    lifted = bound.falling_ldo_deck(netlist, VIEW, "ss_hot", rest(), "va_lifted", 1e-3, 5 * NS, "va_lifted")
    assert "BSHIFT" not in as_is
    shift = [line for line in lifted.splitlines() if line.startswith("BSHIFT")]
    assert len(shift) == 1 and shift[0].split()[1:3] == ["VOUT", "vls"]
    assert not any("i(vsns)" in line.lower() for line in lifted.splitlines() if not line.startswith("*"))


# rest points

def rest_folder(tmp_path, rest1="bound_rest1.dat"):
    for name, case in (("rest0.dat", "bound_rest0.dat"), ("rest1.dat", rest1),
                       ("pass0.dat", "bound_pass0.dat"), ("pass1.dat", "bound_pass1.dat")):
        shutil.copyfile(CASES / case, tmp_path / name)
    return tmp_path


def test_reads_both_rest_points(tmp_path):
    # the rest cases come from a run of the design before the battery, whose MLS gate was va
    netlist = bound.read_netlist(CASES / "bound_small.spice")
    found = bound.read_pass(rest_folder(tmp_path), bound.read_rest(rest_folder(tmp_path), netlist))
    assert found.gate0 == pytest.approx(2.7526357996) and found.shifter1 == pytest.approx(0.85647824089)
    assert found.pass0 == pytest.approx(182.17677324e-6)
    assert found.draw1 == pytest.approx(0.10017965963 - 0.1, rel=1e-6)


def test_rest_point_without_va_fails(tmp_path):
    with pytest.raises(bound.BoundError, match="no column v\\(xdut.va\\)"):
        bound.read_rest(rest_folder(tmp_path, "bound_rest_no_va.dat"), bound.read_netlist(CASES / "bound_small.spice"))


def test_missing_rest_point_fails(tmp_path):
    with pytest.raises(bound.BoundError, match="no such file"):
        bound.read_rest(tmp_path, bound.read_netlist(VIEW))


@pytest.mark.parametrize("full_load", [0.1, 0.0999])
def test_full_load_pass_current_at_or_under_the_load_fails(tmp_path, full_load):
    folder = rest_folder(tmp_path)
    data.write(folder / "pass1.dat", "vin", [3.3], {"i(vd)": [full_load]})
    with pytest.raises(bound.BoundError, match="no draw"):
        bound.read_pass(folder, bound.read_rest(folder, bound.read_netlist(CASES / "bound_small.spice")))


# excursions

def test_dip_of_the_committed_trace():
    dip, when = bound.excursion(CASES / "bound_rise.dat", 2.5000696915, rising=True)
    assert dip == pytest.approx(82.3, abs=0.05)
    assert when == pytest.approx(6.0 * NS, abs=1.01 * NS)


@pytest.mark.parametrize("first, second", [(0.080, 0.120), (0.120, 0.080)])
def test_deeper_dip_wins_in_either_order(tmp_path, first, second):
    path = trace(tmp_path / "rise.dat", [(0, START), after(0, START), after(10, START - first), after(20, START),
                                         after(30, START - second), after(40, START), (1, START + 0.1)])
    dip, when = bound.excursion(path, START, rising=True)
    assert dip == pytest.approx(120.0)
    assert when == pytest.approx((10 if first > second else 30) * NS)


@pytest.mark.parametrize("first, second", [(0.050, 0.070), (0.070, 0.050)])
def test_higher_peak_wins_in_either_order(tmp_path, first, second):
    path = trace(tmp_path / "fall.dat", [(0, START), after(0, START), after(10, START + first), after(20, START),
                                         after(30, START + second), after(40, START), (1, START - 0.1)])
    assert bound.excursion(path, START, rising=False)[0] == pytest.approx(70.0)


@pytest.mark.parametrize("offset, fails", [(0.99e-3, False), (1.01e-3, True)])
def test_start_just_past_its_tolerance_fails(tmp_path, offset, fails):
    path = trace(tmp_path / "rise.dat", [(0, START + offset), after(-1, START + offset), after(0, START),
                                         after(10, START - 0.1), (1, START + 0.1)])
    if fails:
        with pytest.raises(bound.BoundError, match="before the edge"):
            bound.excursion(path, START, rising=True)
    else:
        assert bound.excursion(path, START, rising=True)[0] == pytest.approx(100.0)


def test_dip_still_falling_at_the_trace_end_fails(tmp_path):
    path = trace(tmp_path / "rise.dat", [(0, START), after(0, START), (1, START - 0.5)])
    with pytest.raises(bound.BoundError, match="still falling"):
        bound.excursion(path, START, rising=True)


def test_output_that_never_moves_fails(tmp_path):
    path = trace(tmp_path / "rise.dat", [(0, START), (1, START)])
    with pytest.raises(bound.BoundError, match="never leaves"):
        bound.excursion(path, START, rising=True)


def test_garbled_trace_fails():
    with pytest.raises(bound.BoundError, match="not a number"):
        bound.excursion(CASES / "bound_rise_garbled.dat", START, rising=True)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(bound.BoundError, match="no such file"):
        bound.excursion(tmp_path / "rise.dat", START, rising=True)


def test_trace_without_vout_fails(tmp_path):
    path = tmp_path / "rise.dat"
    data.write(path, "time", [0, 1e-9], {"v(g)": [1, 1]})
    with pytest.raises(bound.BoundError, match="no column v\\(vout\\)"):
        bound.excursion(path, START, rising=True)


def test_shifter_current_at_20_ns(tmp_path):
    path = trace(tmp_path / "fall.dat", [(0, START), after(0, START), after(10, START + 0.1), (1, START)],
                 i_shifter=[(0, 500e-6), after(0, 500e-6), after(40, 900e-6), (1, 900e-6)])
    assert bound.shifter_current(path) == pytest.approx(700e-6)


def test_shifter_current_past_the_trace_fails(tmp_path):
    path = trace(tmp_path / "fall.dat", [(0, START), (1, START)], end=EDGE_START + 10 * NS,
                 i_shifter=[(0, 500e-6), (1, 500e-6)])
    with pytest.raises(bound.BoundError, match="does not reach"):
        bound.shifter_current(path)


# longest delay

class Dips:
    """A dip that grows by 30 mV per ns, with an exact value at one delay, counting its calls."""

    def __init__(self, at_five):
        self.at_five, self.calls = at_five, 0

    def __call__(self, delay):
        self.calls += 1
        return self.at_five if delay == 5 * NS else 30.0 * delay / NS


def test_dip_of_exactly_the_limit_holds():
    dips = Dips(150.0)
    assert bound.longest_delay(dips, 0.0, 20 * NS) == 5 * NS
    assert dips.calls == bound.BISECTIONS + 2


def test_dip_just_over_the_limit_misses():
    longest = bound.longest_delay(Dips(150.1), 0.0, 20 * NS)
    assert 5 * NS - 20 * NS / 2 ** bound.BISECTIONS <= longest < 5 * NS


def test_search_that_misses_at_its_start_fails():
    with pytest.raises(bound.BoundError, match="even a delay"):
        bound.longest_delay(lambda delay: 150.1, 0.0, 20 * NS)


def test_search_that_holds_at_its_end_fails():
    with pytest.raises(bound.BoundError, match="widen the search"):
        bound.longest_delay(lambda delay: 150.0, 0.0, 20 * NS)


@pytest.mark.parametrize("values, expected", [({"tt": 6.8e-9, "ss_hot": 6.6e-9}, (6.6e-9, "ss_hot")),
                                              ({"tt": 6.6e-9, "ss_hot": 6.8e-9}, (6.6e-9, "tt"))])
def test_shortest_delay_over_corners_in_either_order(values, expected):
    assert bound.shortest(values) == expected


# gate charge

def ramp(path, capacitance=5e-12, start=2.75, time_span=1e-6, rows=1001, top=0.2):
    """Gate falling linearly to 0 V with a constant capacitance, the drain current rising as gate drops."""
    time = np.linspace(0, time_span, rows)
    gate = start * (1 - time / time_span)
    current = np.full(rows, capacitance * start / time_span)
    drain = 1e-4 + top * (start - gate) / start
    data.write(path, "time", time, {"v(g)": gate, "i(vg)": current, "i(vd)": drain})
    return path


def test_charge_of_a_constant_capacitance(tmp_path):
    found = bound.gate_charge(ramp(tmp_path / "ramp.dat"), levels=(0.05,))
    swing = (0.05 - 1e-4) / 0.2 * 2.75
    assert found[0.05][0] == pytest.approx(5e-12 * swing, rel=1e-6)
    assert found[0.05][1] == pytest.approx(2.75 - swing, rel=1e-6)


def test_level_the_ramp_never_reaches_fails(tmp_path):
    with pytest.raises(bound.BoundError, match="never 300 mA"):
        bound.gate_charge(ramp(tmp_path / "ramp.dat"), levels=(0.3,))


def test_ramp_that_gives_charge_back_fails(tmp_path):
    path = ramp(tmp_path / "ramp.dat", capacitance=-5e-12)
    with pytest.raises(bound.BoundError, match="wrong way"):
        bound.gate_charge(path, levels=(0.05,))


def sweep(path, capacitance=5e-12, top=2.76):
    gate = np.arange(0, top, 0.002)
    drain = 1e-4 + 0.2 * (2.75 - gate) / 2.75
    data.write(path, "v-sweep", gate, {"i(vd)": drain, "cgate": np.full(gate.size, capacitance),
                                       "cgg": np.full(gate.size, 0.8 * capacitance)})
    return path


def test_sweep_integral_and_hand_agree_for_a_constant_capacitance(tmp_path):
    found = bound.sweep_charge(sweep(tmp_path / "sweep.dat"), 2.75, levels=(0.05,))[0.05]
    assert found.integral == pytest.approx(found.hand, rel=1e-6)
    assert found.hand == pytest.approx(5e-12 * (0.05 - 1e-4) / 0.2 * 2.75, rel=1e-3)
    assert found.hand_cgg == pytest.approx(0.8 * found.hand)


def test_sweep_short_of_the_rest_point_fails(tmp_path):
    with pytest.raises(bound.BoundError, match="not up to the rest"):
        bound.sweep_charge(sweep(tmp_path / "sweep.dat", top=2.7), 2.75)


def test_sweep_without_cgate_fails(tmp_path):
    path = tmp_path / "sweep.dat"
    data.write(path, "v-sweep", [0, 1], {"i(vd)": [0.2, 0.0], "cgg": [1e-12, 1e-12]})
    with pytest.raises(bound.BoundError, match="no column cgate"):
        bound.sweep_charge(path, 0.5)


# hand checks against the kit

def test_hand_dip_of_the_charge_before_the_driver():
    assert bound.hand_dip_mv(10 * NS) == pytest.approx(250.0)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    if not bound.BUILT.is_file():
        pytest.fail(f"{bound.BUILT}: no netlist; run make build first")
    corner = bound.Corner(bound.read_netlist(bound.BUILT), "tt", tmp_path_factory.mktemp("bound"))
    corner.prepare()
    return corner


def test_gate_charge_to_10_ma_against_the_kit_capacitance(typical):
    ramp_charge, sweep_found = typical.charge()
    taken, capacitance = ramp_charge[0.01][0], sweep_found[0.01]
    assert taken == pytest.approx(capacitance.integral, rel=0.02)
    assert 0.9 < taken / capacitance.hand < 1.2
    assert taken / capacitance.hand_cgg > 1.2


def test_dip_with_a_strong_late_driver_is_the_charge_the_load_took(typical, tmp_path):
    dip, when = typical.rising(bound.HAND_CURRENT, 10 * NS, tmp_path)
    assert dip == pytest.approx(bound.hand_dip_mv(10 * NS), rel=0.05)
    assert when == pytest.approx(10 * NS, abs=0.5 * NS)
