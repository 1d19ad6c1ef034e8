import numpy as np
import pytest

from papril.ldo import sizing, study
from papril.measure import data

CORNER = "tt"


@pytest.fixture(scope="module")
def built():
    if not study.BUILT.is_file():
        pytest.fail(f"{study.BUILT}: no netlist; run make build first")
    return study.BUILT


def instances(path):
    text = path.read_text()
    body = text.split(".subckt ldo ")[1].split(".ends ldo")[0]
    return {line.split()[0]: line.split() for line in body.splitlines()[1:] if line.strip()}


def coupling(devices):
    return [name for name, fields in devices.items() if "cap_cmim" in fields and set(fields[1:3]) == {"VSENSE", "vc"}]


def changed(before, after):
    return {name for name in before.keys() | after.keys() if before.get(name) != after.get(name)}


# the patches

@pytest.mark.parametrize("copy", study.COPIES[1:])
def test_patch_says_it_is_a_study_copy(copy):
    first = (study.STUDIES / f"{copy}.patch").read_text().splitlines()[0]
    assert first.startswith("Study copy, not the product")


def test_ccdb_off_removes_only_the_coupling_capacitor(built, tmp_path):
    before = instances(built)
    after = instances(study.apply_patch(built, study.STUDIES / "ccdb_off.patch", tmp_path))
    assert changed(before, after) == {"XCD0", "XCD1"}
    assert len(coupling(before)) == 2 and not coupling(after)


def test_pfa_off_turns_mf1_off(built, tmp_path):
    before = instances(built)
    after = instances(study.apply_patch(built, study.STUDIES / "pfa_off.patch", tmp_path))
    assert changed(before, after) == {"XMF1"}
    gate, source, body = after["XMF1"][2:5]
    assert gate == source == body == "vpg"


def test_boosters_off_ties_each_gate_to_its_source(built, tmp_path):
    before = instances(built)
    after = instances(study.apply_patch(built, study.STUDIES / "boosters_off.patch", tmp_path))
    names = {"XMRS", "XMRL", "XMRV", "XMSP", "XMSF"}
    assert changed(before, after) == names
    for name in names:
        drain, gate, source = after[name][1:4]
        assert gate == source and before[name][1] == drain and before[name][3] == source


def test_prepare_makes_one_folder_a_copy(built, tmp_path):
    paths = study.prepare(built, tmp_path, study.COPIES)
    assert paths["design"].read_text() == built.read_text()
    assert len({path.read_text() for path in paths.values()}) == len(study.COPIES)


def test_moved_netlist_fails(built, tmp_path):
    moved = tmp_path / "moved.spice"
    lines = built.read_text().splitlines(keepends=True)
    moved.write_text("".join(lines[:80] + ["XEXTRA a b VSS rppd w=1u l=1u b=0\n"] + lines[80:]))
    with pytest.raises(study.StudyError, match="offset"):
        study.apply_patch(moved, study.STUDIES / "ccdb_off.patch", tmp_path / "run")


def test_changed_device_fails(built, tmp_path):
    resized = tmp_path / "resized.spice"
    resized.write_text(built.read_text().replace("XCD1 VSENSE vc cap_cmim w=25u", "XCD1 VSENSE vc cap_cmim w=20u"))
    with pytest.raises(study.StudyError, match="does not apply"):
        study.apply_patch(resized, study.STUDIES / "ccdb_off.patch", tmp_path / "run")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no netlist"):
        study.prepare(tmp_path / "none.spice", tmp_path, study.COPIES)
    with pytest.raises(study.StudyError, match="no netlist"):
        study.apply_patch(tmp_path / "none.spice", study.STUDIES / "pfa_off.patch", tmp_path)


def test_missing_patch_fails(built, tmp_path):
    with pytest.raises(study.StudyError, match="no such patch"):
        study.apply_patch(built, tmp_path / "none.patch", tmp_path / "run")


# the table

def step_figures(rise, fall):
    figures = {"rise_undershoot_mv": rise, "rise_overshoot_mv": rise / 10, "rise_recovery_us": 0.3,
               "fall_overshoot_mv": fall, "fall_undershoot_mv": fall / 10, "fall_recovery_us": 0.2}
    for _, pattern, _, _ in study.PROBES:
        figures.update({pattern.format(time): 0.001 * (k + 1) for k, time in enumerate(study.PROBE_TIMES_NS)})
    figures.update({"rise_v_xdut_vpg_at_0ns": 2.75, "rise_v_xdut_va_at_0ns": 1.96, "fall_v_xdut_va_at_0ns": 0.86})
    return figures


def write_run(folder, step, dc=None, vout0=2.5001, vout1=2.4999):
    spec = folder / "spec"
    for bench, figures in (("step", step), ("dc", dc or {"iq_noload_ua": 429.1})):
        run = spec / bench / CORNER
        run.mkdir(parents=True)
        (run / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    data.write(spec / "step" / CORNER / "op.dat", "in", [3.3], {"vout0": [vout0], "vout1": [vout1]})
    write_rise(spec / "step" / CORNER / "rise.dat", vout0)


def write_rise(path, start, low_ns=30.0, low_mv=200.0, end=1e-6):
    """A V-shaped droop to start - low_mv at low_ns into the edge, back to start 100 ns later,
    with MTB rising 2 uA/ns from the edge start and MCG a fixed 40 uA."""
    time = np.linspace(0, end, 2001)
    into = (time - study.EDGE_START) * 1e9
    depth = np.interp(into, [0, low_ns, low_ns + 100], [0, low_mv, 0]) * 1e-3
    mtb = 10e-6 + 2e-6 * np.clip(into, 0, None)
    data.write(path, "time", time, {"v(vout)": start - depth, "i_mtb": mtb, "i_mcg": np.full_like(time, 40e-6)})


def test_table_puts_each_edge_in_its_column(tmp_path):
    write_run(tmp_path, step_figures(rise=306.5, fall=123.8))
    row = study.row(study.results(tmp_path, CORNER), "case")
    headings = [heading for heading, *_ in study.COLUMNS]
    assert row[headings.index("rise under mV")] == 306.5
    assert row[headings.index("fall over mV")] == 123.8
    assert row[headings.index("vout 0 mA V")] == 2.5001
    assert row[headings.index("vout 100 mA V")] == 2.4999
    assert row[headings.index("no-load uA")] == 429.1


def test_table_of_both_orders(tmp_path):
    write_run(tmp_path / "a", step_figures(rise=100.0, fall=200.0))
    write_run(tmp_path / "b", step_figures(rise=200.0, fall=100.0))
    found = {(copy, CORNER): study.results(tmp_path / copy, CORNER) for copy in ("a", "b")}
    lines = study.tables(found, ["a", "b"], [CORNER], with_probes=True).splitlines()
    assert lines[1].split()[2:6] == ["100.0", "10.0", "0.30", "200.0"]
    assert lines[2].split()[2:6] == ["200.0", "20.0", "0.30", "100.0"]


@pytest.mark.parametrize("name, reader", [("fall_undershoot_mv", study.row), ("rise_i_mtb_at_10ns", study.probes)])
def test_missing_figure_fails(tmp_path, name, reader):
    figures = step_figures(rise=306.5, fall=123.8)
    del figures[name]
    write_run(tmp_path, figures)
    with pytest.raises(study.StudyError, match=f"no {name}"):
        reader(study.results(tmp_path, CORNER), "case")


def test_missing_run_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no such file"):
        study.results(tmp_path, CORNER)


def test_garbled_figure_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("rise_undershoot_mv = 306.5\nstep: rise.dat: no such file\n")
    with pytest.raises(study.StudyError, match=":2: not a figure"):
        study.figures(path)
    path.write_text("rise_undershoot_mv = nan\n")
    with pytest.raises(study.StudyError, match="not a figure"):
        study.figures(path)


def test_run_of_another_netlist_fails(built, tmp_path):
    used = tmp_path / "netlists" / "ldo.schematic.spice"
    used.parent.mkdir()
    used.write_text("* ldo\n" + "".join(built.read_text().splitlines(keepends=True)[1:]))
    study.check_netlist(built, tmp_path)
    copy = study.apply_patch(built, study.STUDIES / "ccdb_off.patch", tmp_path / "copy")
    with pytest.raises(study.StudyError, match="did not take -D netlist"):
        study.check_netlist(copy, tmp_path)


def test_ramp_against_a_drawn_droop(tmp_path):
    # 30 ns down to 200 mV and back over 100 ns: 133.3 mV at 20 ns, 160 at 50, 60 at 100
    write_rise(tmp_path / "rise.dat", 2.5)
    found = study.ramp(tmp_path / "rise.dat", 2.5)
    assert found["minimum_ns"] == pytest.approx(30.0, abs=0.5)
    assert found["droop_20ns_mv"] == pytest.approx(200 * 20 / 30, abs=0.5)
    assert found["droop_50ns_mv"] == pytest.approx(160.0, abs=0.5)
    assert found["droop_100ns_mv"] == pytest.approx(60.0, abs=0.5)
    assert found["mtb_50ns_ua"] == pytest.approx(110.0, abs=0.5)
    assert found["mcg_50ns_ua"] == pytest.approx(40.0)


def test_ramp_of_a_short_trace_fails(tmp_path):
    write_rise(tmp_path / "rise.dat", 2.5, end=0.25e-6)
    with pytest.raises(study.StudyError, match="does not cover"):
        study.ramp(tmp_path / "rise.dat", 2.5)


def test_ramp_without_mtb_fails(tmp_path):
    time = np.linspace(0, 1e-6, 101)
    data.write(tmp_path / "rise.dat", "time", time, {"v(vout)": np.full_like(time, 2.5)})
    with pytest.raises(study.StudyError, match="no column i_mtb"):
        study.ramp(tmp_path / "rise.dat", 2.5)


# patches from their generator

@pytest.mark.parametrize("copy", ["ccdb_off", "pfa_off", "boosters_off"])
def test_committed_patch_is_the_remade_one(copy):
    assert study.remake(study.BUILT, copy) == (study.STUDIES / f"{copy}.patch").read_text()


def test_ccdb_off_drops_every_cd_unit():
    text = study.BUILT.read_text()
    dropped = set(text.splitlines()) - set(study.edited(text, "ccdb_off").splitlines())
    assert sorted(line.split()[0] for line in dropped) == [f"XCD{k}" for k in range(sizing.CD_UNITS)]


def test_edit_of_a_missing_device_fails():
    text = study.BUILT.read_text().replace("XMF1 ", "XMFX ")
    with pytest.raises(study.StudyError, match="no MF1"):
        study.edited(text, "pfa_off")


def test_unsettled_edge_note_is_read_past(tmp_path):
    path = tmp_path / "post.log"
    note = ("rise: VOUT ends at 2.5079 V and is not within 2.50001 V +- 1.00% for the last 1 us of the trace; "
            "the recovery is a lower bound")
    path.write_text(f"{note}\nrise_recovery_us = 4.3\nrise_settled = 0\n")
    assert study.figures(path) == {"rise_recovery_us": 4.3, "rise_settled": 0.0}
    path.write_text(f"rise: something else\nrise_settled = 0\n")
    with pytest.raises(study.StudyError, match="not a figure"):
        study.figures(path)
