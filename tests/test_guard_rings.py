import pytest
import klayout.db as kdb

from papril.checks import ring as ring_check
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


# contacts by hand: (side - 2 x 480 corner - 160) // 400 + 1, on sides of 7.98 (p) or 8.68 um (n) and 5.2 um
@pytest.mark.parametrize("kind, line, along", [("p", "  diffusion loop, p+: closed", 18),
                                               ("n", "  diffusion loop, n+: closed", 19)])
def test_drawn_ring_passes_the_ring_check(kind, line, along, tmp_path):
    p = ring.GuardedMos(f"t_ring_{kind}", kind, 2000, 450, 4)
    path = tmp_path / f"{p.name}.gds"
    export.write_gds(ring.layout(p), path)
    passed, lines = ring_check.check(path)
    assert passed, lines
    assert lines[0].startswith(line)
    assert lines[2] == f"  contacts: bottom {along}, right 11, top {along}, left 11"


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
