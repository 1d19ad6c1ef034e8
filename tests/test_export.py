import numpy as np
import pytest
import klayout.db as kdb
import laygo2

from papril.tech import export, grids, templates, vias
from papril.tech.layers import layer


def region(layout, cell, name, purpose="drawing"):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*layer(name, purpose))))


def design(name="t"):
    return laygo2.object.database.Design(name=name, libname="papril")


def test_rect_grows_by_its_extensions():
    d = design()
    d.append(laygo2.object.physical.Rect(xy=[[0, 0], [1000, 0]], layer=["Metal2", "drawing"],
                                         hextension=100, vextension=150))
    layout, top = export.to_layout(d)
    assert region(layout, top, "Metal2").bbox() == kdb.Box(-100, -150, 1100, 150)


def test_pin_has_metal_pin_shape_and_label():
    d = design()
    d.append(laygo2.object.physical.Pin(xy=[[0, 0], [400, 200]], layer=["Metal1", "pin"], netname="VOUT"))
    layout, top = export.to_layout(d)
    assert region(layout, top, "Metal1").bbox() == kdb.Box(0, 0, 400, 200)
    assert region(layout, top, "Metal1", "pin").bbox() == kdb.Box(0, 0, 400, 200)
    texts = list(top.shapes(layout.layer(*layer("Metal1", "label"))).each())
    assert [t.text.string for t in texts] == ["VOUT"]
    assert texts[0].text.trans.disp == kdb.Vector(200, 100)


@pytest.mark.parametrize("transform", ["R0", "MX", "MY", "R180"])
def test_instance_transform_keeps_pins_on_the_cell_metal(transform):
    t = templates.mos("nmosHV", 2000, 450, 2, 1)
    d = design()
    inst = t.generate(name="M", transform=transform)
    d.place(inst, grids.placement(), [500, 700])
    layout, top = export.to_layout(d)
    metal = region(layout, top, "Metal1")
    for pin in inst.pins.values():
        xy = np.sort(pin.xy, axis=0)
        box = kdb.Region(kdb.Box(*[int(v) for v in xy.flatten()]))
        assert (box - metal).is_empty(), f"{transform}: pin {pin.netname} off the metal"


def test_mirrored_instance_lies_on_the_far_side_of_its_origin():
    t = templates.tap("ptap1", 1000, 1000)
    d = design()
    d.place(t.generate(name="A", transform="MY"), grids.placement(), [0, 0])
    layout, top = export.to_layout(d)
    box = top.bbox()
    assert box.right == 0 and box.left == -t.info["size"][0]


def test_array_instance_repeats_at_its_pitch():
    t = templates.tap("ptap1", 1000, 1000)
    d = design()
    d.append(t.generate(name="A", shape=[3, 2], pitch=[2000, 3000]))
    layout, top = export.to_layout(d)
    activ = region(layout, top, "Activ")
    activ.merge()
    assert activ.count() == 6
    xs = sorted({p.bbox().left for p in activ.each()})
    assert np.diff(xs).tolist() == [2000, 2000]


def test_via_cell_holds_its_cuts_and_pads():
    d = design()
    via = vias.via("Metal1", "Metal3", 600, 600).generate(name="V")
    via.xy = np.array([1000, 1000])
    d.append(via)
    layout, top = export.to_layout(d)
    assert region(layout, top, "Via1").count() >= 1
    assert region(layout, top, "Via2").count() >= 1
    for metal in ("Metal1", "Metal2", "Metal3"):
        assert region(layout, top, metal).bbox().center() == kdb.Point(1000, 1000)


def test_unknown_layer_fails():
    d = design()
    d.append(laygo2.object.physical.Rect(xy=[[0, 0], [10, 10]], layer=["nokit_metal", "drawing"]))
    with pytest.raises(export.ExportError, match="unknown layer"):
        export.to_layout(d)


def test_rect_without_area_fails():
    d = design()
    d.append(laygo2.object.physical.Rect(xy=[[0, 0], [0, 500]], layer=["Metal1", "drawing"]))
    with pytest.raises(export.ExportError, match="no area"):
        export.to_layout(d)


def test_pin_without_net_fails():
    d = design()
    d.append(laygo2.object.physical.Pin(xy=[[0, 0], [10, 10]], layer=["Metal1", "pin"]))
    with pytest.raises(export.ExportError, match="no net name"):
        export.to_layout(d)


def test_unsupported_transform_fails():
    t = templates.tap("ptap1", 1000, 1000)
    d = design()
    inst = t.generate(name="A")
    inst.transform = "MXY"
    d.append(inst)
    with pytest.raises(export.ExportError, match="MXY"):
        export.to_layout(d)


def test_instance_of_unknown_cell_fails():
    d = design()
    d.append(laygo2.object.physical.Instance(xy=[0, 0], libname="nokit", cellname="missing"))
    with pytest.raises(export.ExportError, match="unknown cell"):
        export.to_layout(d)


def test_via_too_small_for_a_cut_fails():
    with pytest.raises(ValueError, match="holds no TopVia2"):
        vias.cut_array("TopVia2", 1000, 1000)


def test_odd_wire_width_is_refused():
    with pytest.raises(ValueError, match="odd"):
        grids.routing("g", "Metal1", "Metal2", [0], [0], [201], [200], 480, 480)


@pytest.mark.parametrize("name", ["m1m2", "m3m2", "m3m4", "m5m4", "m5tm1", "tm2tm1"])
def test_standard_grids_route_and_via_on_their_layers(name):
    grid = grids.library()[name]
    d = design()
    d.route(grid, [[0, 1], [0, 4]])
    d.route(grid, [[0, 2], [3, 2]])
    d.via(grid, [0, 2])
    layout, top = export.to_layout(d)
    vertical, horizontal = grid.vlayer[0][0], grid.hlayer[0][0]
    assert region(layout, top, vertical).count() >= 1
    assert region(layout, top, horizontal).count() >= 1
    # the via sits at the crossing, with a cut between the two metals
    crossing = kdb.Point(*[int(v) for v in grid[0, 2]])
    cuts = [c for c in ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
            if region(layout, top, c).count()]
    assert cuts and all(region(layout, top, c).bbox().center() == crossing for c in cuts)
