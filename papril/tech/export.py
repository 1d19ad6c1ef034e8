"""laygo2 designs to klayout.db cells, written as GDS.

laygo2's own GDS export needs gdspy and drops instance transforms, so it is not used.
"""
from pathlib import Path

import numpy as np
import klayout.db as kdb
import laygo2
import laygo2.util.transform as tf

from papril.tech import layers, templates, vias

# laygo2 transform -> KLayout (quarter turns, mirror about x first)
TRANSFORMS = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
              "MX": (0, True), "MY": (2, True)}


class ExportError(ValueError):
    pass


def _layer(layout, name, purpose):
    try:
        number, datatype = layers.layer(name, purpose)
    except KeyError:
        raise ExportError(f"unknown layer {name!r}") from None
    return layout.layer(number, datatype)


def _box(xy):
    xy = np.asarray(xy, dtype=float)
    if xy.shape != (2, 2):
        raise ExportError(f"a rectangle needs two corners, got {xy.tolist()}")
    x0, x1 = sorted(xy[:, 0])
    y0, y1 = sorted(xy[:, 1])
    if x0 == x1 or y0 == y1:
        raise ExportError(f"rectangle {xy.tolist()} has no area")
    return kdb.Box(int(round(x0)), int(round(y0)), int(round(x1)), int(round(y1)))


class Writer:
    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cells = {}

    def kit_cell(self, name):
        if name in self.cells:
            return self.cells[name]
        path = Path(templates.gds_path(name))
        if not path.exists():
            raise ExportError(f"template cell {name} was never built ({path})")
        source = kdb.Layout()
        source.read(str(path))
        found = source.cell(name)
        if found is None:
            raise ExportError(f"{path} holds no cell {name}")
        cell = self.layout.create_cell(name)
        cell.copy_tree(found)
        self.cells[name] = cell
        return cell

    def via_cell(self, name):
        if name in self.cells:
            return self.cells[name]
        if name not in vias.CELLS:
            raise ExportError(f"unknown via cell {name}")
        cell = self.layout.create_cell(name)
        for layer_name, boxes in vias.CELLS[name].items():
            index = _layer(self.layout, layer_name, "drawing")
            for b in boxes:
                cell.shapes(index).insert(kdb.Box(*[int(v) for v in b]))
        self.cells[name] = cell
        return cell

    def master(self, instance, designs):
        if instance.libname == vias.LIBRARY:
            return self.via_cell(instance.cellname)
        if instance.libname == templates.LIBRARY:
            return self.kit_cell(instance.cellname)
        if instance.cellname in designs:
            return self.design(designs[instance.cellname], designs)
        raise ExportError(f"instance {instance.name} of unknown cell {instance.libname}/{instance.cellname}")

    def place(self, cell, instance, designs):
        if instance.transform not in TRANSFORMS:
            raise ExportError(f"instance {instance.name}: transform {instance.transform!r} is not supported")
        master = self.master(instance, designs)
        xy = np.asarray(instance.xy, dtype=float)
        rotation, mirror = TRANSFORMS[instance.transform]
        trans = kdb.Trans(rotation, mirror, int(round(xy[0])), int(round(xy[1])))
        if instance.shape is None:
            cell.insert(kdb.CellInstArray(master.cell_index(), trans))
            return
        columns, rows = [int(v) for v in instance.shape]
        step_a = np.dot(np.array([instance.pitch[0], 0]), tf.Mt(instance.transform).T)
        step_b = np.dot(np.array([0, instance.pitch[1]]), tf.Mt(instance.transform).T)
        cell.insert(kdb.CellInstArray(master.cell_index(), trans,
                                      kdb.Vector(int(step_a[0]), int(step_a[1])),
                                      kdb.Vector(int(step_b[0]), int(step_b[1])), columns, rows))

    def design(self, design, designs):
        name = design.cellname
        if name in self.cells:
            return self.cells[name]
        cell = self.layout.create_cell(name)
        self.cells[name] = cell
        for item_name, item in design.items():
            if isinstance(item, laygo2.object.physical.Rect):
                xy = np.sort(np.asarray(item.xy, dtype=float), axis=0)
                grow = np.array([[-item.hextension, -item.vextension], [item.hextension, item.vextension]])
                layer_name, purpose = item.layer[0], item.layer[1]
                cell.shapes(_layer(self.layout, layer_name, purpose)).insert(_box(xy + grow))
            elif isinstance(item, laygo2.object.physical.Pin):
                elements = [item] if item.elements is None else list(item.elements.flat)
                for pin in elements:
                    if not pin.netname:
                        raise ExportError(f"pin {item_name} has no net name")
                    layer_name = pin.layer[0]
                    shape = _box(pin.xy)
                    cell.shapes(_layer(self.layout, layer_name, "drawing")).insert(shape)
                    cell.shapes(_layer(self.layout, layer_name, "pin")).insert(shape)
                    cell.shapes(_layer(self.layout, layer_name, "label")).insert(
                        kdb.Text(pin.netname, kdb.Trans(shape.center().x, shape.center().y)))
            elif isinstance(item, laygo2.object.physical.Text):
                xy = np.asarray(item.xy, dtype=float).reshape(-1)[:2]
                cell.shapes(_layer(self.layout, item.layer[0], item.layer[1])).insert(
                    kdb.Text(item.text, kdb.Trans(int(xy[0]), int(xy[1]))))
            elif isinstance(item, laygo2.object.physical.VirtualInstance):
                raise ExportError(f"virtual instance {item_name} is not supported")
            elif isinstance(item, laygo2.object.physical.Instance):
                self.place(cell, item, designs)
            else:
                raise ExportError(f"{item_name}: cannot write a {type(item).__name__}")
        return cell


def to_layout(design, others=()):
    """klayout.db Layout holding design and every cell it uses; others are sub-designs by name."""
    writer = Writer()
    designs = {d.cellname: d for d in others}
    top = writer.design(design, designs)
    return writer.layout, top


def write_gds(design, path, others=()):
    layout, top = to_layout(design, others)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return layout, top
