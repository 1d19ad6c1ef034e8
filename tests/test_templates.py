import json

import pytest

from papril.tech import templates


def test_nmos_template_stripes_and_gate():
    t = templates.mos("nmosHV", 2000, 450, 4, 1)
    info = t.info
    assert info["pitch"] == 830
    nets = [s["net"] for s in info["stripes"]]
    # dummy, S D S D S, dummy
    assert nets == ["S", "S", "D", "S", "D", "S", "S"]
    xs = [s["x"] for s in info["stripes"]]
    assert all(b - a == 830 for a, b in zip(xs, xs[1:]))
    assert set(t.pins()) == {f"SD{k}" for k in range(7)} | {"G"}
    # gate bar above the diffusion by one Metal1 space
    assert info["gate"][1] - info["activ"][3] == 180
    # origin at the lower-left corner of the cell
    assert t.bbox().tolist() == [[0, 0], info["size"]]


def test_pmos_template_offsets_match_the_kit_cell():
    t = templates.mos("pmosHV", 2000, 450, 2, 1)
    # pmosHV's well reaches 620 nm past its diffusion
    assert t.info["activ"][0] == 620


def test_tap_template():
    t = templates.tap("ptap1", 1000, 3000)
    activ = t.info["activ"]
    assert activ[2] - activ[0] == 1000 and activ[3] - activ[1] == 3000
    assert t.pins()["TAP"].netname == "B"


@pytest.mark.parametrize("request_fields, message", [
    ({"device": "nmosHV", "w_finger": 2000, "l": 450, "fingers": 3, "dummies": 1}, "even number of fingers"),
    ({"device": "nmosHV", "w_finger": 275, "l": 450, "fingers": 2, "dummies": 1}, "under 300 nm"),
    ({"device": "nokit_mos", "w_finger": 2000, "l": 450, "fingers": 2, "dummies": 1}, "unknown device"),
])
def test_bad_mos_requests_fail(tmp_path, request_fields, message):
    with pytest.raises(templates.TemplateError, match=message):
        templates.build([dict(request_fields, kind="mos")], outdir=tmp_path)


def test_narrow_ntap_fails(tmp_path):
    with pytest.raises(templates.TemplateError, match="NBL.a"):
        templates.build([{"kind": "tap", "device": "ntap1", "w": 500, "l": 3000}], outdir=tmp_path)


def test_garbled_request_file_fails(tmp_path):
    # KLayout script reading a request list that is not JSON
    bad = tmp_path / "requests.json"
    bad.write_text("[{kind: mos")
    import subprocess
    import shutil
    run = subprocess.run([shutil.which("klayout"), "-zz", "-r", str(templates.SCRIPT), "-rd", f"requests={bad}",
                          "-rd", f"outdir={tmp_path}"], capture_output=True, text=True,
                         env=dict(__import__("os").environ, KLAYOUT_PATH=str(templates.klayout_path())))
    assert run.returncode != 0
    assert "can't read" in run.stderr


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(templates.TemplateError, match="no ihp-sg13g2"):
        templates.build([{"kind": "tap", "device": "ptap1", "w": 1000, "l": 1000}], outdir=tmp_path)


def test_missing_geometry_file_fails(tmp_path):
    request = {"kind": "tap", "device": "ptap1", "w": 1000, "l": 1000}
    templates.build([request], outdir=tmp_path)
    (tmp_path / (templates.request_name(request) + ".json")).write_text("{")
    with pytest.raises(json.JSONDecodeError):
        templates.build([request], outdir=tmp_path)


def test_split_template_has_one_pad_a_finger():
    t = templates.mos("nmosHV", 2000, 1000, 4, 1, gates="split")
    info = t.info
    assert info["gate"] is None and len(info["gate_pads"]) == 4
    xs = [(p[0] + p[2]) // 2 for p in info["gate_pads"]]
    assert all(b - a == info["pitch"] for a, b in zip(xs, xs[1:]))
    assert {f"G{k}" for k in range(4)} <= set(t.pins())
    assert all(s["net"] is None for s in info["stripes"])


def test_split_template_takes_odd_finger_counts(tmp_path):
    infos = templates.build([{"kind": "mos", "device": "nmosHV", "w_finger": 2000, "l": 1000, "fingers": 3,
                              "dummies": 1, "gates": "split"}], outdir=tmp_path)
    assert len(infos[0]["gate_pads"]) == 3


def test_unknown_gate_style_fails(tmp_path):
    with pytest.raises(templates.TemplateError, match="bar or split"):
        templates.build([{"kind": "mos", "device": "nmosHV", "w_finger": 2000, "l": 1000, "fingers": 2,
                          "dummies": 1, "gates": "nokit"}], outdir=tmp_path)
