# Fixed offsets of the primitives against the kit's rules

import pytest

from hodemir import kits
from hodemir.layout import cells
from hodemir.layout import primitives as prim

RULES = kits.load("sky130").RULES


def at_least(value, bound):
    return value >= bound - 1e-9


def test_contact_strip_holds_a_licon_between_gates():
    assert at_least(prim.CONTACT_STRIP, RULES["licon.size"] + 2 * RULES["licon.gate_space"])
    assert at_least(prim.CONTACT_STRIP, RULES["poly.space"])
    assert at_least(prim.CONTACT_STRIP - RULES["licon.size"], 2 * RULES["licon.diff_enclose"])


def test_gate_head_clears_the_diffusion():
    assert at_least(prim.HEAD_GAP, RULES["licon.poly_diff_space"])
    assert at_least(prim.HEAD_GAP - RULES["npc.enclose_licon"] + RULES["licon.diff_enclose"], 0.09)


def test_straps_and_tracks_hold_their_vias():
    assert at_least(prim.STRAP, RULES["via1.size"] + 2 * RULES["met1.enclose_via1_side"])
    assert at_least(prim.STRAP, RULES["mcon.size"] + 2 * 0.03)
    assert at_least(prim.TRACK_PITCH - prim.STRAP, RULES["met2.space"])
    assert at_least(cells.END, RULES["via1.size"] / 2 + RULES["met2.enclose_via1"])


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_shortest_gate_keeps_the_straps_apart(kind):
    length = kits.load("sky130").MIN_LENGTH_UM[kind]
    assert at_least(length + prim.CONTACT_STRIP - prim.STRAP, RULES["met1.space"])
    assert at_least(length, RULES["licon.size"] + 2 * RULES["licon.poly_enclose"])


def test_ring_holds_its_contacts():
    assert at_least(prim.RING_WIDTH, RULES["licon.size"] + 2 * RULES["licon.tap_enclose"])
    assert at_least(prim.RING_WIDTH + 2 * RULES["implant.enclose_diff"], RULES["implant.width"])


def test_ring_clearance_keeps_diffusion_off_the_tap():
    assert at_least(cells.CLEARANCE + RULES["implant.enclose_diff"], RULES["diff.tap_space"])
    assert at_least(cells.WELL_TO_RING, RULES["nwell.space_ptap"])
