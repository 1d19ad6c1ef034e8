"""Helpers shared by the primitive generators."""
from dataclasses import dataclass

import numpy as np
import laygo2

MODELS = {"nmosHV": "sg13_hv_nmos", "pmosHV": "sg13_hv_pmos"}
TAPS = {"nmosHV": "ptap1", "pmosHV": "ntap1"}
# NWell and ThickGateOx beyond pmosHV diffusion, as the kit's PCell draws them
WELL_MARGIN = 620


def um(value_nm):
    """SPICE length from nm, exact to the 10 nm grid."""
    text = f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text + "u"


def port(design, name, layer, xy):
    """A port labelled in the top cell on its own copy of the metal under it."""
    xy = np.sort(np.asarray(xy, dtype=int), axis=0)
    pin = laygo2.object.physical.Pin(xy=xy, layer=[layer, "pin"], name=name, netname=name)
    design.append(pin)
    return pin


def rect(design, layer, xy, netname=None):
    shape = laygo2.object.physical.Rect(xy=np.sort(np.asarray(xy, dtype=int), axis=0), layer=[layer, "drawing"],
                                        netname=netname)
    design.append(shape)
    return shape


def subckt(name, ports, lines):
    body = "\n".join(lines)
    return f".subckt {name} {' '.join(ports)}\n{body}\n.ends {name}\n"


def cdl_subckt(name, ports, lines):
    body = "\n".join(lines)
    return f".SUBCKT {name} {' '.join(ports)}\n{body}\n.ENDS {name}\n"


@dataclass(frozen=True)
class Device:
    """One kit MOS of a primitive's netlist; nets in the order drain, gate, source, body."""
    name: str
    nets: tuple
    model: str
    w: int
    l: int
    ng: int

    def spice(self):
        return f"X{self.name} {' '.join(self.nets)} {self.model} w={um(self.w)} l={um(self.l)} ng={self.ng}"

    def cdl(self):
        # the kit's KLayout LVS reads kit MOS devices as M lines only
        return f"M{self.name} {' '.join(self.nets)} {self.model} W={um(self.w)} L={um(self.l)} ng={self.ng}"


def netlist(name, ports, devices, form="spice"):
    """The subcircuit of a device list, as ngspice SPICE (X lines) or as CDL (M lines)."""
    if form == "spice":
        return subckt(name, ports, [d.spice() for d in devices])
    if form == "cdl":
        return cdl_subckt(name, ports, [d.cdl() for d in devices])
    raise ValueError(f"unknown netlist form {form!r}")
