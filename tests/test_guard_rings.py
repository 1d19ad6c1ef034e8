import pytest
import klayout.db as kdb

from papril.primitives import ring
from papril.tech import export
from papril.tech.layers import layer

from test_primitives import devices, gates


def region(design, name):
    layout, top = export.to_layout(design)
    return kdb.Region(top.begin_shapes_rec(layout.layer(*layer(name)))).merged()


@pytest.fixture(scope="module")
def small():
    p = ring.GuardedMos("t_ring_n4", "p", w_finger=2000, l=450, fingers=4)
    return p, ring.layout(p)


def test_guarded_mos_layout_and_schematic_agree(small):
    p, design = small
    assert gates(design) == [(2000, 450)] * 6
    lines = devices(ring.spice(p))
    assert lines[0][1:6] == ["D", "G", "S", "B", "sg13_hv_nmos"]
    assert [line[1:4] for line in lines[1:]] == [["S", "S", "S"]] * 2


def test_ring_is_one_frame_around_the_device(small):
    _, design = small
    activ = region(design, "Activ")
    frames = [p for p in activ.each() if p.holes() == 1]
    assert len(frames) == 1
    hole = kdb.Region(frames[0].bbox()) - kdb.Region(frames[0])
    inside = activ - kdb.Region(frames[0])
    assert (inside - hole).is_empty()
    # clearance from the template box (which holds the gate poly) to the ring
    assert hole.bbox().left <= min(p.bbox().left for p in inside.each()) - ring.CLEARANCE
    metal = region(design, "Metal1")
    assert sum(p.holes() for p in metal.each()) == 1


def test_contacts_on_every_side(small):
    _, design = small
    activ = region(design, "Activ")
    frame = next(p for p in activ.each() if p.holes() == 1).bbox()
    cuts = region(design, "Cont") & kdb.Region(frame)
    cuts -= kdb.Region(frame.enlarged(-ring.ACTIV, -ring.ACTIV))
    centres = [c.bbox().center() for c in cuts.each()]
    near = ring.ACTIV
    assert sum(c.y < frame.bottom + near for c in centres) > 5
    assert sum(c.y > frame.top - near for c in centres) > 5
    assert sum(c.x < frame.left + near for c in centres) >= 3
    assert sum(c.x > frame.right - near for c in centres) >= 3


def test_p_ring_has_pselect_and_n_ring_a_well():
    p_ring = ring.layout(ring.GuardedMos("t_p", "p", 2000, 450, 4))
    n_ring = ring.layout(ring.GuardedMos("t_n", "n", 2000, 450, 4))
    p_activ = region(p_ring, "Activ")
    p_frame = next(p for p in p_activ.each() if p.holes() == 1)
    assert (kdb.Region(p_frame) - region(p_ring, "pSD")).is_empty()
    n_activ = region(n_ring, "Activ")
    n_frame = next(p for p in n_activ.each() if p.holes() == 1)
    assert (kdb.Region(n_frame) & region(n_ring, "pSD")).is_empty()
    assert (kdb.Region(n_frame).sized(ring.WELL_MARGIN - 5) - region(n_ring, "NWell")).is_empty()


def test_unknown_ring_kind_fails():
    with pytest.raises(ValueError, match="unknown ring kind"):
        ring.layout(ring.GuardedMos("t_x", "x", 2000, 450, 2))


def test_side_without_room_for_a_contact_fails():
    with pytest.raises(ValueError, match="holds no contact"):
        ring.contacts(None, "left", [[0, 0], [ring.ACTIV, ring.CONT - 5]])
