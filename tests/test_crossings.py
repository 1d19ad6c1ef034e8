import re
import shutil
from pathlib import Path

import pytest

from papril.ldo import crossings, sizing

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "crossings_tt_hot"
VIEW = ROOT / "views" / "ldo.spice"
TT_HOT = crossings.CROSSINGS["tt_hot"]

# figures of the case folder, from its own run of tt_hot
CASE_FIGURES = {
    "vout_0ma_v": 2.5001302184, "vout_100ma_v": 2.5001289614, "vout_error_pct": 0.0052087, "iq_noload_ua": 400.80435,
    "m1_headroom_v": 0.41068378555 - 0.16360998234, "tail_headroom_v": 1.1950492936 - 0.1653563797,
    "mrs_0ma_ua": 8.2366346168e-3, "pm_0ma_deg": 51.389008, "pm_1ma_deg": 65.611592,
}
LIMITED = [(name, kind, limit) for name, (_, _, kind, limit) in crossings.FIGURES.items() if kind]


@pytest.fixture
def folder(tmp_path):
    """The case's run of tt_hot, with the committed netlist as its copy."""
    out = tmp_path / "out"
    shutil.copytree(CASE, out / TT_HOT.name)
    shutil.copyfile(VIEW, out / TT_HOT.name / crossings.NETLIST)
    return out


def passing():
    return dict(CASE_FIGURES)


def set_probe(path, name, value):
    text = path.read_text()
    text, count = re.subn(rf"(?m)^{name} = \S+$", f"{name} = {value}", text)
    assert count == 1
    path.write_text(text)


# limits

@pytest.mark.parametrize("name, kind, limit", LIMITED)
def test_a_figure_just_past_its_limit_misses(name, kind, limit):
    figures = passing()
    figures[name] = limit + (1e-6 if kind == "max" else -1e-6)
    found = crossings.misses(figures)
    assert len(found) == 1 and found[0].startswith(crossings.FIGURES[name][0])


@pytest.mark.parametrize("name, kind, limit", LIMITED)
def test_a_figure_just_inside_its_limit_meets(name, kind, limit):
    figures = passing()
    figures[name] = limit + (-1e-6 if kind == "max" else 1e-6)
    assert crossings.misses(figures) == []


def test_the_limits_are_those_of_the_rows():
    assert {name: (kind, limit) for name, kind, limit in LIMITED} == {
        "iq_noload_ua": ("max", 500), "m1_headroom_v": ("min", 0.1), "tail_headroom_v": ("min", 0.1),
        "pm_0ma_deg": ("min", 45), "pm_1ma_deg": ("min", 45)}


@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), "0.2"])
def test_a_missing_or_bad_figure_fails(value):
    figures = passing()
    figures["pm_1ma_deg"] = value
    with pytest.raises(crossings.CrossingError):
        crossings.misses(figures)


def test_a_dropped_figure_fails():
    figures = passing()
    del figures["m1_headroom_v"]
    with pytest.raises(crossings.CrossingError, match="m1_headroom_v"):
        crossings.misses(figures)


# worst tail device

@pytest.mark.parametrize("order", [("MT", "MTB", "MLSR"), ("MLSR", "MTB", "MT")])
def test_tail_headroom_takes_the_smallest_in_either_order(order):
    devices = {"MT": (1.2, 0.160), "MTB": (1.2, 0.166), "MLSR": (1.2, 0.161)}
    value, device = crossings.tail_headroom({name: devices[name] for name in order})
    assert device == "MTB" and value == pytest.approx(1.2 - 0.166)


@pytest.mark.parametrize("order", [("MT", "MTB"), ("MTB", "MT")])
def test_tail_headroom_follows_the_device_not_its_place(order):
    devices = {"MT": (0.25, 0.16), "MTB": (0.25, 0.12)}
    assert crossings.tail_headroom({name: devices[name] for name in order})[1] == "MT"


def test_tail_devices_of_the_netlist():
    assert crossings.tail_devices(VIEW.read_text()) == ["MT", "MTB", "MLSR"]


# decks

def test_loop_deck_sets_the_load_and_the_corner(tmp_path):
    crossing = crossings.CROSSINGS["ss_cold"]
    text = crossings.loop_deck(crossing, VIEW, "reltol=1e-4", "1m")
    lines = text.splitlines()
    assert [line for line in lines if line.startswith(".param iload")] == [".param iload=1m"]
    for line in (".lib cornerMOShv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs",
                 ".temp -40", ".param vdd=3", ".option reltol=1e-4", f".include {VIEW.resolve()}"):
        assert line in lines
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    assert lines[-2:] == [".endc", ".end"]


def test_loop_bench_without_its_load_param_fails(tmp_path):
    bench = tmp_path / "loop.sp"
    bench.write_text(re.sub(r"(?m)^\.param iload=0\n", "", crossings.LOOP_BENCH.read_text()))
    with pytest.raises(crossings.CrossingError, match="iload"):
        crossings.loop_deck(TT_HOT, VIEW, "reltol=1e-4", "0", bench)


def test_dc_deck_prints_each_probe_after_its_own_op():
    lines = crossings.dc_deck(TT_HOT, VIEW, "reltol=1e-4").splitlines()
    ops = [k for k, line in enumerate(lines) if line == "op"]
    zero, full = lines.index("alter VSET dc=0", ops[1]), lines.index("alter VSET dc=0.1", ops[-2])
    assert lines[zero + 1] == lines[full + 1] == "op"
    assert "print m1_vdss_0ma" in lines[zero:full] and "print mtb_vdss_100ma" in lines[full:]
    assert "let m1_vdss_0ma = @n.xdut.xm1.nsg13_hv_pmos[vdss]" in lines
    assert "let mrs_ids_0ma = @n.xdut.xmrs.nsg13_hv_nmos[ids]" in lines
    assert lines[-2:] == [".endc", ".end"]


def test_spice_options_are_those_of_signoff():
    assert crossings.spice_options() == "reltol=1e-4"


def test_booster_copy_of_another_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings.netlist, "text", lambda design: "* another design\n")
    with pytest.raises(crossings.CrossingError, match="another design"):
        crossings.netlist_copy(crossings.CROSSINGS["ff_hot_4.5sigma"], VIEW, tmp_path, design=object())


def test_booster_copy_holds_the_offsets(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings.netlist, "text", lambda design: VIEW.read_text())
    monkeypatch.setattr(crossings.boosters, "offset_text", lambda design, multiple: f"* offsets {multiple:g}\n")
    path = crossings.netlist_copy(crossings.CROSSINGS["ff_hot_wcs_4.5sigma"], VIEW, tmp_path, design=object())
    assert path.read_text() == "* offsets 4.5\n"


# measurement of a run folder

def test_case_folder_gives_its_figures(folder):
    figures, device = crossings.measure(TT_HOT, folder / TT_HOT.name)
    assert device == "MTB"
    for name, value in CASE_FIGURES.items():
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=1e-9), name


def test_case_folder_meets_and_ends_zero(folder, capsys):
    assert crossings.main([str(VIEW), "--out", str(folder), "--crossings", "tt_hot", "--table-only"]) == 0
    assert "1 meet, 0 miss, 0 failed" in capsys.readouterr().out


@pytest.mark.parametrize("vdss, status", [(0.41068378555 - 0.0999, 1), (0.41068378555 - 0.1001, 0)])
def test_m1_headroom_just_past_the_limit_ends_non_zero(folder, capsys, vdss, status):
    set_probe(folder / TT_HOT.name / "dc" / "dc.out", "m1_vdss_0ma", f"{vdss:.10e}")
    assert crossings.main([str(VIEW), "--out", str(folder), "--crossings", "tt_hot", "--table-only"]) == status
    assert ("MISS M1 0 mA V 0.100 under 0.1" in capsys.readouterr().out) == bool(status)


def test_tail_miss_names_its_device(folder, capsys):
    set_probe(folder / TT_HOT.name / "dc" / "dc.out", "mt_vdss_100ma", "1.1e+00")
    assert crossings.main([str(VIEW), "--out", str(folder), "--crossings", "tt_hot", "--table-only"]) == 1
    assert "tail 100 mA V 0.095 under 0.1 (MT)" in capsys.readouterr().out


def failed_run(folder, capsys, pattern):
    assert crossings.main([str(VIEW), "--out", str(folder), "--crossings", "tt_hot", "--table-only"]) == 1
    out = capsys.readouterr().out
    row = next(line for line in out.splitlines() if line.startswith("tt_hot"))
    assert "FAILED" in row and "meets" not in row and row.count("failed") == len(crossings.FIGURES)
    assert re.search(pattern, row), row
    assert "0 meet, 0 miss, 1 failed" in out


@pytest.mark.parametrize("path, pattern", [
    ("dc/load.dat", "load.dat: no such file"),
    ("dc/line.dat", "line.dat: no such file"),
    ("dc/dc.out", "dc.out: no such file"),
    ("loop_0ma/tian_v.dat", "tian_v.dat: no such file"),
    ("loop_1ma/tian_i.dat", "tian_i.dat: no such file"),
    ("ldo.spice", "no netlist copy"),
])
def test_missing_bench_output_fails(folder, capsys, path, pattern):
    (folder / TT_HOT.name / path).unlink()
    failed_run(folder, capsys, pattern)


def test_garbled_load_sweep_fails(folder, capsys):
    path = folder / TT_HOT.name / "dc" / "load.dat"
    lines = path.read_text().splitlines()
    lines[1] = lines[1].replace(lines[1].split()[1], "2.5e+0x", 1)
    path.write_text("\n".join(lines) + "\n")
    failed_run(folder, capsys, "is not a number")


def test_cut_loop_run_fails(folder, capsys):
    path = folder / TT_HOT.name / "loop_1ma" / "tian_v.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:80]) + "\n")
    failed_run(folder, capsys, "different frequencies")


@pytest.mark.parametrize("name, value, pattern", [
    ("m1_vdss_0ma", "nan", "is not a number"),
    ("mrs_ids_0ma", "", "not printed: mrs_ids_0ma"),
    ("vin_100ma", "3.0000000000e+00", "VIN is 3 V"),
])
def test_garbled_probe_fails(folder, capsys, name, value, pattern):
    path = folder / TT_HOT.name / "dc" / "dc.out"
    if value:
        set_probe(path, name, value)
    else:
        path.write_text(re.sub(rf"(?m)^{name} = .*\n", "", path.read_text()))
    failed_run(folder, capsys, pattern)


def test_missing_netlist_ends_non_zero(tmp_path, capsys):
    assert crossings.main([str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 2
    assert "no netlist" in capsys.readouterr().err


def test_ngspice_error_fails_the_crossing_only(folder, capsys, monkeypatch):
    def run_ngspice(text, rundir, tag, kit=sizing.KIT):
        if "ss_cold" in str(rundir):
            raise sizing.SizingError("ngspice failed (exit 1): Error: no such vector")
        shutil.copytree(CASE / Path(rundir).name, rundir, dirs_exist_ok=True)
        return (CASE / "dc" / "dc.out").read_text() if tag == "dc" else ""

    monkeypatch.setattr(sizing, "run_ngspice", run_ngspice)
    assert crossings.main([str(VIEW), "--out", str(folder), "--crossings", "ss_cold,tt_hot"]) == 1
    out = capsys.readouterr().out
    rows = {line.split()[0]: line for line in out.splitlines()[1:3]}
    assert "FAILED: ngspice failed (exit 1)" in rows["ss_cold"]
    assert rows["tt_hot"].endswith("meets")



def test_measurement_without_its_figure_fails(folder, capsys, monkeypatch):
    def main(argv):
        print("gain_margin_db = 40")
        return 0

    monkeypatch.setattr(crossings.loop, "main", main)
    failed_run(folder, capsys, "no figure pm_0ma_deg")


def test_measurement_with_a_stray_line_fails(folder, capsys, monkeypatch):
    def main(argv):
        print("pm_deg = 60\nsee the log")
        return 0

    monkeypatch.setattr(crossings.loop, "main", main)
    failed_run(folder, capsys, "not a figure: 'see the log'")


# one crossing through ngspice

def test_tt_hot_through_ngspice(tmp_path):
    results = crossings.run(VIEW, tmp_path, ["tt_hot"])
    result, = results
    assert not result.failed, result.error
    printed = (tmp_path / "tt_hot" / "dc" / "dc.out").read_text()
    values = sizing.parse_values(printed, ["va_0ma", "m1_vsd_0ma"])
    # M1's VSD from the model against VOUT - va of the bench's own op
    assert values["m1_vsd_0ma"] == pytest.approx(result.figures["vout_0ma_v"] - values["va_0ma"], abs=1e-6)
    assert set(result.figures) == set(crossings.FIGURES)
    for tag in ("0ma", "1ma"):
        deck = (tmp_path / "tt_hot" / f"loop_{tag}" / "loop.cir").read_text()
        assert ".param iload=" + dict(crossings.LOADS)[tag] in deck.splitlines()
