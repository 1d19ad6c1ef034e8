import dataclasses
import re
import subprocess

import pytest

from papril.ldo import netlist, sizing
from papril.measure import dc, startup_slow
from papril.primitives import power_array
from tests import benchrun


def run_dc(folder, pass_array, capsys):
    design = sizing.design(power_array.PowerArray("parray_pass", 6))
    text = netlist.text(design)
    if pass_array is not None:
        text = re.sub(r"(?ms)^\.subckt parray_pass.*?^\.ends parray_pass\n", power_array.spice(pass_array), text)
    benchrun.run("dc.sp", text, folder, sizing.CORNERS["tt"])
    code = dc.main(["--dir", str(folder)])
    out, err = capsys.readouterr()
    assert code == 0, err
    return {name: float(value) for name, sign, value in (line.partition(" = ") for line in out.splitlines()) if sign}


@pytest.fixture(scope="module")
def quarter():
    # the pass_quarter fault's size: a quarter of the 480 fingers
    full = power_array.PowerArray("parray_pass", 6)
    return power_array.PowerArray("parray_pass", 6, units_per_row=full.units_per_row // 4)


def test_dc_bench_meets_load_regulation_with_the_sized_pass_device(tmp_path, capsys):
    figures = run_dc(tmp_path / "full", None, capsys)
    assert figures["load_reg_uv_per_ma"] < 50
    assert 200 < figures["iq_noload_ua"] < 500


def test_dc_bench_prints_failing_figure_for_too_small_pass_device(tmp_path, capsys, quarter):
    # the compliant load lets the run converge where the device cannot deliver 100 mA
    assert quarter.fingers == 120
    figures = run_dc(tmp_path / "quarter", quarter, capsys)
    assert figures["load_reg_uv_per_ma"] > 50
    assert abs(figures["vout_error_pct"]) > 1


def test_step_bench_probes_devices_of_the_netlist():
    bench = (benchrun.ROOT / "benches" / "step.sp").read_text()
    text = netlist.text(sizing.design(power_array.PowerArray("parray_pass", 6)))
    probed = set(re.findall(r"@n\.xdut\.(\S+?)\.nsg13_hv_[np]mos\[ids\]", bench))
    assert {"xmt", "xmtb", "xmls", "xm1", "xpass.xm1"} <= probed
    cells = {"": "ldo", "xpass": "parray_pass"}
    for path in probed:
        owner, _, device = path.rpartition(".")
        body = re.search(rf"(?ms)^\.subckt {cells[owner]} .*?^\.ends", text)[0]
        assert re.search(rf"(?m)^{device} ", body, re.I), path


def run_startup_slow(folder, patch, capsys):
    folder.mkdir()
    (folder / "views").mkdir()
    (folder / "views" / "ldo.spice").write_text((benchrun.ROOT / "views" / "ldo.spice").read_text())
    patched = subprocess.run(["patch", "-p1", "--batch", "--no-backup-if-mismatch", "-i",
                              str(benchrun.ROOT / "tests" / "cases" / patch)],
                             cwd=folder, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    ss_cold = dataclasses.replace(sizing.CORNERS["ss_hot"], name="ss_cold", temp=-40)
    printed = benchrun.run("startup_slow.sp", (folder / "views" / "ldo.spice").read_text(), folder / "run", ss_cold)
    code = startup_slow.main(["--dir", str(folder / "run")])
    out, err = capsys.readouterr()
    assert code == 0, err
    figures = {name: float(value) for name, sign, value in (line.partition(" = ") for line in out.splitlines()) if sign}
    return figures["vout_error_pct"], printed["bias_ua"]


def test_start_up_branch_alone_starts_the_bias_on_a_slow_ramp(tmp_path, capsys):
    error, bias = run_startup_slow(tmp_path / "held", "startup_oa_held.patch", capsys)
    assert abs(error) < 1
    assert bias > 5


def test_slow_start_up_bench_fails_a_bias_that_never_starts(tmp_path, capsys):
    error, bias = run_startup_slow(tmp_path / "dead", "startup_no_branch.patch", capsys)
    assert error < -1
    assert bias < 0.1
