# Fixed offsets of the primitives against the kit's rules

import pytest

from hodemir import design, kits
from hodemir.layout import cells
from hodemir.layout import primitives as prim
from hodemir.layout.canvas import Canvas, new_layout

KIT = kits.load("sky130")
RULES = KIT.RULES
NETS = {"common": "s", "drain_first": "da", "drain_second": "db", "gate_first": "ga", "gate_second": "gb", "dummy_gate": "gd"}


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


def device(name, fingers, length_um=1.0, kind="nmos"):
    return design.Device(name, kind, fingers, length_um, 5.0, 1.0, 20.0)


def pair(first, second, dummies=1):
    return prim.interdigitated_pair(device("A", first), device("B", second), dummies=dummies, **NETS)


# Two-finger units and unequal counts
COUNTS = [(8, 8), (16, 18), (18, 16), (16, 20), (20, 16), (14, 16), (16, 14), (2, 8), (8, 2), (12, 6), (6, 12)]


@pytest.mark.parametrize("dummies", [1, 2])
@pytest.mark.parametrize("first, second", COUNTS)
def test_pair_draws_each_count_in_two_finger_units(first, second, dummies):
    segments = pair(first, second, dummies)
    assert len(segments) == 1
    strips, gates = segments[0].strips, segments[0].gates

    # Each gate between a source strip and its own drain, the dummies between sources
    counts = {"ga": 0, "gb": 0, "gd": 0}
    for index, gate in enumerate(gates):
        counts[gate] += 1
        sides = {strips[index], strips[index + 1]}
        allowed = {"ga": {"s", "da"}, "gb": {"s", "db"}, "gd": {"s"}}[gate]
        assert sides == allowed, f"{gate} between {sides}"

    # One drain strip for every two fingers, each with a gate of its own device on both sides
    drains = {"da": 0, "db": 0}
    for index, strip in enumerate(strips):
        if strip in drains:
            drains[strip] += 1
            assert gates[index - 1] == gates[index] == {"da": "ga", "db": "gb"}[strip]
    print(f"primitives: A {first}, B {second}, {dummies} dummies -> gates {counts}, drain strips {drains}")
    assert counts == {"ga": first, "gb": second, "gd": 2 * dummies}
    assert drains == {"da": first // 2, "db": second // 2}
    assert gates[:dummies] == gates[-dummies:] == ["gd"] * dummies


@pytest.mark.parametrize("first, second", COUNTS)
def test_pair_reads_the_same_from_both_ends(first, second):
    segment, = pair(first, second)
    assert segment.strips == segment.strips[::-1] and segment.gates == segment.gates[::-1]

    # Gate centres of each device mirror about the middle of the row
    canvas = Canvas(KIT, new_layout(KIT), "row")
    row = prim.device_row(canvas, [segment], 0.0, 0.0, 5.0, {"s": 1.0, "da": 2.0, "db": 3.0}, {"ga": 6.0, "gb": 6.5, "gd": 7.0})
    centre = (row.gates[0][0] + row.gates[-1][0]) / 2
    for net in ("ga", "gb"):
        xs = sorted(x for x, name in row.gates if name == net)
        assert max(abs(a + b - 2 * centre) for a, b in zip(xs, reversed(xs))) <= KIT.GRID_UM
    print(f"primitives: A {first}, B {second} mirrors about x = {centre:.3f} um")


def test_equal_pairs_interleave_their_units():
    segment, = pair(16, 16)
    units = "".join({"ga": "A", "gb": "B"}[gate] for gate in segment.gates[1:-1:2])
    print(f"primitives: A 16, B 16 -> units {units}")
    assert units == "ABBAABBAABBAABBA"


def test_pair_refuses_odd_counts_and_mixed_devices():
    with pytest.raises(ValueError, match=r"B \(17\) is drawn in two-finger units, so it needs an even finger count"):
        pair(16, 17)
    with pytest.raises(ValueError, match=r"A \(7\) is drawn in two-finger units"):
        pair(7, 8)
    with pytest.raises(ValueError, match=r"A \(6\) and B \(10\) are both an odd number of two-finger units"):
        pair(6, 10)
    with pytest.raises(ValueError, match=r"A \(10\) and B \(6\) are both an odd number"):
        pair(10, 6)
    with pytest.raises(ValueError, match="A and B need one length and one type"):
        prim.interdigitated_pair(device("A", 8, 1.0), device("B", 8, 1.05), **NETS)
    with pytest.raises(ValueError, match="A and B need one length and one type"):
        prim.interdigitated_pair(device("A", 8, kind="nmos"), device("B", 8, kind="pmos"), **NETS)
    print("primitives: odd counts, odd unit counts on both, unequal lengths and mixed types are refused")


# Separate matched devices
def test_matched_pair_draws_two_segments_of_their_own():
    segments = prim.matched_pair(device("A", 4, 0.5), device("B", 4, 0.5), "sa", "sb", "da", "db", "g")
    print(f"primitives: matched pair strips {[segment.strips for segment in segments]}")
    assert [segment.strips for segment in segments] == [["sa", "da", "sa", "da", "sa"], ["sb", "db", "sb", "db", "sb"]]
    assert all(segment.gates == ["g"] * 4 and segment.length == 0.5 for segment in segments)


@pytest.mark.parametrize("first, second, length_first, length_second, message", [
    (4, 6, 0.5, 0.5, r"A \(4\) and B \(6\) need equal, even"),
    (6, 4, 0.5, 0.5, r"A \(6\) and B \(4\) need equal, even"),
    (3, 3, 0.5, 0.5, r"A \(3\) and B \(3\) need equal, even"),
    (4, 4, 0.5, 0.55, "A and B need one length"),
    (4, 4, 0.55, 0.5, "A and B need one length"),
])
def test_matched_pair_refuses_unequal_devices(first, second, length_first, length_second, message):
    with pytest.raises(ValueError, match=message):
        prim.matched_pair(device("A", first, length_first), device("B", second, length_second), "sa", "sb", "da", "db", "g")
    print(f"primitives: matched pair of {first} x {length_first} and {second} x {length_second} refused")


def test_matched_pair_refuses_mixed_types():
    with pytest.raises(ValueError, match="A and B need one length and one type"):
        prim.matched_pair(device("A", 4, kind="nmos"), device("B", 4, kind="pmos"), "sa", "sb", "da", "db", "g")
    print("primitives: matched pair of an nmos and a pmos refused")
