"""laygo2 templates of the kit's devices, built once per request by KLayout."""
import hashlib
import json
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import laygo2

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = Path(__file__).with_name("kit_cells.py")
LIBRARY = "papril_kit"


class TemplateError(RuntimeError):
    pass


def build_dir():
    # keyed by the script, so that a changed adapter never reuses old cells
    digest = hashlib.sha1(SCRIPT.read_bytes()).hexdigest()[:10]
    return Path(os.environ.get("PAPRIL_BUILD", ROOT / "build")) / "tech" / "templates" / digest


def klayout_path():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TemplateError("PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not path.is_dir():
        raise TemplateError(f"no ihp-sg13g2 KLayout folder under {pdk_root}")
    return path


def request_name(request):
    if request["kind"] == "mos":
        split = "_split" if request.get("gates", "bar") == "split" else ""
        return (f"{request['device']}_w{request['w_finger']}_l{request['l']}"
                f"_f{request['fingers']}_d{request['dummies']}{split}")
    return f"{request['device']}_w{request['w']}_l{request['l']}"


def build(requests, outdir=None):
    """Runs KLayout on the requests not built yet; returns each request's geometry."""
    outdir = Path(outdir or build_dir())
    outdir.mkdir(parents=True, exist_ok=True)
    named = [dict(r, name=request_name(r)) for r in requests]
    missing = [r for r in named if not (outdir / (r["name"] + ".json")).exists()]
    if missing:
        klayout = shutil.which("klayout")
        if klayout is None:
            raise TemplateError("klayout is not on PATH")
        requests_file = outdir / "requests.json"
        requests_file.write_text(json.dumps(missing, indent=1))
        env = dict(os.environ, KLAYOUT_PATH=str(klayout_path()))
        run = subprocess.run(
            [klayout, "-zz", "-r", str(SCRIPT), "-rd", f"requests={requests_file}", "-rd", f"outdir={outdir}"],
            env=env, capture_output=True, text=True, timeout=600)
        if run.returncode != 0:
            raise TemplateError(f"klayout failed ({run.returncode}): {run.stderr.strip()[-2000:]}")
    infos = []
    for request in named:
        path = outdir / (request["name"] + ".json")
        if not path.exists():
            raise TemplateError(f"klayout wrote no {path.name}")
        info = json.loads(path.read_text())
        info["gds"] = str(outdir / (request["name"] + ".gds"))
        infos.append(info)
    return infos


def _pin(xy, layer, netname):
    return laygo2.object.physical.Pin(xy=np.asarray(xy, dtype=int), layer=[layer, "pin"], netname=netname)


def native(info):
    """A laygo2 template for a built cell, with its pins on Metal1."""
    size = info["size"]
    pins = {}
    if info["kind"] == "mos":
        for k, stripe in enumerate(info["stripes"]):
            half = stripe["width"] // 2
            pins[f"SD{k}"] = _pin([[stripe["x"] - half, stripe["y0"]], [stripe["x"] + half, stripe["y1"]]],
                                  "Metal1", stripe["net"])
        if info["gate"] is not None:
            gate = [int(v) for v in info["gate"]]
            pins["G"] = _pin([[gate[0], gate[1]], [gate[2], gate[3]]], "Metal1", "G")
        for k, pad in enumerate(info.get("gate_pads", [])):
            pins[f"G{k}"] = _pin([[pad[0], pad[1]], [pad[2], pad[3]]], "Metal1", f"G{k}")
    elif info["kind"] == "tap":
        metal = info["metal"]
        pins["TAP"] = _pin([[metal[0], metal[1]], [metal[2], metal[3]]], "Metal1", "B")
    elif info["kind"] == "rppd":
        for name in ("plus", "minus"):
            pad = info[name]
            pins[name.upper()] = _pin([[pad[0], pad[1]], [pad[2], pad[3]]], "Metal1", name.upper())
    elif info["kind"] == "cmim":
        top, bottom = info["top"], info["metal5"]
        pins["TOP"] = _pin([[top[0], top[1]], [top[2], top[3]]], "TopMetal1", "TOP")
        pins["BOT"] = _pin([[bottom[0], bottom[1]], [bottom[2], bottom[3]]], "Metal5", "BOT")
    else:
        raise TemplateError(f"unknown kind {info['kind']!r}")
    template = laygo2.object.template.NativeInstanceTemplate(
        libname=LIBRARY, cellname=info["name"], bbox=[[0, 0], [int(size[0]), int(size[1])]], pins=pins)
    template.info = info
    return template


def mos(device, w_finger, l, fingers, dummies=1, gates="bar"):
    """A multi-finger HV MOS with dummies, all lengths in nm.

    gates="bar" joins every finger's gate; gates="split" leaves one Metal1 pad a finger.
    """
    request = {"kind": "mos", "device": device, "w_finger": int(w_finger), "l": int(l),
               "fingers": int(fingers), "dummies": int(dummies), "gates": gates}
    return native(build([request])[0])


def tap(device, w, l):
    request = {"kind": "tap", "device": device, "w": int(w), "l": int(l)}
    return native(build([request])[0])


def rppd(w, l):
    """One straight rppd segment (b=0), PLUS at the bottom and MINUS at the top, lengths in nm."""
    request = {"kind": "rppd", "device": "rppd", "w": int(w), "l": int(l)}
    return native(build([request])[0])


def gds_path(name):
    return build_dir() / (name + ".gds")


def cmim(side):
    """A square cap_cmim unit of the given side in nm, pinned on its top plate and bottom plate."""
    request = {"kind": "cmim", "device": "cmim", "w": int(side), "l": int(side)}
    return native(build([request])[0])
