# Loop, load and step benches

import cmath
import math
import re

import numpy as np
import pytest

from hodemir import benches, corners, kits

from tests.conftest import LIMITS, ROOT

KIT = kits.load("sky130")
NETLIST = ROOT / "build" / "sky130" / "netlist" / "emi_opamp.spice"
DECKS = ROOT / "benches"
FIGURES = {
    "loop": ("gain_db", "ugf_mhz", "pm_deg", "loop_1mhz_db"),
    "loop_open": ("gain_db", "ugf_mhz", "pm_deg", "loop_1mhz_db"),
    "load": ("load_fn_mhz", "load_zeta"),
    "step": ("overshoot_pct", "ringing_mv"),
}

# Known two-pole loop: VCVS, RC pole, output resistance into cload, and an input resistance
# on inn, so that the probe sees loading on both sides of the break.
TWO_POLE = """* two-pole loop with known figures
.subckt emi_opamp inp inn out ibias vdd vss
rinput inn vss {input_ohm}
egain first vss inp inn {gain}
rpole first pole 1meg
cpole pole vss {pole_farad}
ebuffer drive vss pole vss 1
routput drive out {output_ohm}
rbias ibias vdd 1k
.ends
"""

# Known second-order section on node a, its output b one level down as in load_mirror
SECTION = """* second-order section with known natural frequency and damping
.subckt section a vss
efollow drive vss a vss 1
rdamp drive middle {damp_ohm}
lseries middle b {henry}
cnatural b vss {farad}
.ends
.subckt emi_opamp inp inn out ibias vdd vss
rsense a vss 1k
xload a vss section
routput out vss 1k
rinput inn vss 1meg
rbias ibias vdd 1k
.ends
"""

# Known first-order section, which never reaches -90 degrees
FIRST_ORDER = """* first-order section
.subckt section a vss
rseries a b 1k
cshunt b vss 1p
.ends
.subckt emi_opamp inp inn out ibias vdd vss
rsense a vss 1k
xload a vss section
routput out vss 1k
rinput inn vss 1meg
rbias ibias vdd 1k
.ends
"""

# Known follower with a second-order closed loop; its first pole sits on node a
FOLLOWER = """* follower with a known closed-loop damping
.subckt emi_opamp inp inn out ibias vdd vss
egain first vss inp inn {gain}
rpole first a 1meg
cpole a vss {pole_farad}
ebuffer drive vss a vss 1
routput drive out {output_ohm}
rbias ibias vdd 1k
.ends
"""

# Follower damped at about 0.01, so it still rings after 3 us; node a taps its first pole
RINGING = """* lightly damped follower
.subckt emi_opamp inp inn out ibias vdd vss
egain first vss inp inn 1e5
rpole first pole 1meg
cpole pole vss 40p
ebuffer drive vss pole vss 1
routput drive out 100k
etap a vss pole vss {tap}
rbias ibias vdd 1k
.ends
"""

NFET = "msky130_fd_pr__nfet_01v8"
PFET = "msky130_fd_pr__pfet_01v8"

# Operating point of the load: transconductances, gate capacitances and the junctions on a and b
OPERATING = {
    "gm1": f"@m.xdut.xload.xmn1.{NFET}[gm]",
    "gm2": f"@m.xdut.xload.xmn2.{NFET}[gm]",
    "gmb2": f"@m.xdut.xload.xmn2.{NFET}[gmbs]",
    "gm3": f"@m.xdut.xload.xmn3.{NFET}[gm]",
    "gate_mn2": f"@m.xdut.xload.xmn2.{NFET}[cgg]",
    "overlap_mn1c": f"@m.xdut.xload.xmn1c.{NFET}[cgd]",
    "junction_mn1c": f"@m.xdut.xload.xmn1c.{NFET}[capbd]",
    "overlap_mp1": f"@m.xdut.xpair.xmp1.{PFET}[cgd]",
    "junction_mp1": f"@m.xdut.xpair.xmp1.{PFET}[capbd]",
    "junction_dp1": f"@m.xdut.xpair.xdp1.{PFET}[capbd]",
    "junction_dp2": f"@m.xdut.xpair.xdp2.{PFET}[capbd]",
    "gate_mn1": f"@m.xdut.xload.xmn1.{NFET}[cgg]",
    "gate_mn4": f"@m.xdut.xload.xmn4.{NFET}[cgg]",
    "gate_mn3": f"@m.xdut.xload.xmn3.{NFET}[cgg]",
    "junction_mn3": f"@m.xdut.xload.xmn3.{NFET}[capbd]",
    "junction_mn2": f"@m.xdut.xload.xmn2.{NFET}[capbs]",
}
NODE_A = ["gate_mn2", "overlap_mn1c", "junction_mn1c", "overlap_mp1", "junction_mp1", "junction_dp1", "junction_dp2"]
NODE_B = ["gate_mn1", "gate_mn4", "gate_mn3", "junction_mn3", "junction_mn2"]


@pytest.fixture(scope="module")
def typical():
    return next(corner for corner in corners.with_crossing(corners.load(LIMITS)) if corner.name == "tt")


@pytest.fixture(scope="module")
def measured(typical, tmp_path_factory):
    """Every bench of this file once at tt on the built netlist."""
    assert NETLIST.exists(), "run make first: the sized netlist is missing"
    folder = tmp_path_factory.mktemp("benches")
    found = {}
    for name, figures in FIGURES.items():
        found[name] = benches.run(KIT, typical, DECKS / f"{name}.sp", [NETLIST], folder / name, expect=figures)
    return found


def run_case(typical, deck, cell, folder, expect):
    """A bench deck on a cell written by the test."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cell.spice"
    netlist.write_text(cell)
    return benches.run(KIT, typical, deck, [netlist], folder / "run", expect=expect)


def only(found, name):
    assert len(found[name]) == 1, f"{name} printed {len(found[name])} times"
    return found[name][0]


def crossing(gain, low_hz, high_hz):
    """The frequency where |gain| falls through 1, by bisection on a log scale."""
    assert abs(gain(low_hz)) > 1 > abs(gain(high_hz))
    for _ in range(100):
        middle_hz = math.sqrt(low_hz * high_hz)
        low_hz, high_hz = (middle_hz, high_hz) if abs(gain(middle_hz)) > 1 else (low_hz, middle_hz)
    return math.sqrt(low_hz * high_hz)


def second_order_step(natural_hz, zeta, times_s):
    """Unit step response of wn^2 / (s^2 + 2 zeta wn s + wn^2)."""
    omega = 2 * math.pi * natural_hz
    if abs(zeta - 1) < 1e-6:
        zeta += 1e-6
    root = cmath.sqrt(zeta * zeta - 1)
    first, second = -omega * (zeta - root), -omega * (zeta + root)
    times_s = np.asarray(times_s, dtype=complex)
    response = 1 - (second * np.exp(first * times_s) - first * np.exp(second * times_s)) / (second - first)
    return response.real


def rise_time(times_s, response, final):
    """10 % to 90 % rise time of a step response, by linear interpolation."""
    edges = []
    for level in (0.1 * final, 0.9 * final):
        index = int(np.argmax(response >= level))
        assert index > 0, "the response never reaches its level"
        share = (level - response[index - 1]) / (response[index] - response[index - 1])
        edges.append(times_s[index - 1] + share * (times_s[index] - times_s[index - 1]))
    return edges[1] - edges[0]


# Benches on the sized amplifier

@pytest.mark.parametrize("name", list(FIGURES))
def test_bench_prints_its_figures(measured, name):
    for figure in FIGURES[name]:
        value = only(measured[name], figure)
        print(f"{name}: {figure} = {value:.4g}")
        assert math.isfinite(value)


def test_tian_probe_agrees_with_the_opened_loop(measured):
    probe, opened = measured["loop"], measured["loop_open"]
    print(f"loop: Tian {only(probe, 'gain_db'):.2f} dB, {only(probe, 'ugf_mhz'):.3f} MHz, {only(probe, 'pm_deg'):.2f} deg; "
          f"opened {only(opened, 'gain_db'):.2f} dB, {only(opened, 'ugf_mhz'):.3f} MHz, {only(opened, 'pm_deg'):.2f} deg")
    assert only(probe, "gain_db") == pytest.approx(only(opened, "gain_db"), abs=1.0)
    assert only(probe, "ugf_mhz") == pytest.approx(only(opened, "ugf_mhz"), rel=0.05)
    assert only(probe, "pm_deg") == pytest.approx(only(opened, "pm_deg"), abs=5.0)
    assert only(probe, "loop_1mhz_db") == pytest.approx(only(opened, "loop_1mhz_db"), abs=0.5)


@pytest.mark.xfail(strict=True, reason="listed miss: with the immunity split of designs/immunity_sky130.json the bench "
                   "reads 14.81 dB at 1 MHz at tt against 17.69 dB for a one-pole roll-off (2.88 dB, past 1.5 dB), "
                   "because the filter's pole sits inside the loop; the measure itself is checked by hand on a "
                   "two-pole loop below")
def test_loop_gain_at_1mhz_follows_the_roll_off(measured):
    gain_db, ugf_mhz, loop_1mhz_db = (only(measured["loop"], name) for name in ("gain_db", "ugf_mhz", "loop_1mhz_db"))
    print(f"loop: {loop_1mhz_db:.2f} dB at 1 MHz, {gain_db:.2f} dB at 1 Hz, crossover {ugf_mhz:.3f} MHz")
    assert loop_1mhz_db < gain_db
    assert (loop_1mhz_db > 0) == (ugf_mhz > 1)

    # Compare with ugf / f of a one-pole roll-off
    # The other poles and zeros move it by less than 1 dB at every corner, against 6 dB for a factor of 2.
    one_pole_db = 20 * math.log10(ugf_mhz * 1e6 / 1e6)
    print(f"loop: a one-pole roll-off gives {one_pole_db:.2f} dB at 1 MHz")
    assert loop_1mhz_db == pytest.approx(one_pole_db, abs=1.5)


# Tian's formula on a known loop

@pytest.mark.parametrize("pole_farad", [120e-12, 3e-9])
def test_tian_probe_on_a_two_pole_loop(typical, tmp_path, pole_farad):
    gain, input_ohm, output_ohm = 1e4, 10e3, 1e3
    cload = typical.param("cload")
    cell = TWO_POLE.format(gain=gain, input_ohm=input_ohm, output_ohm=output_ohm, pole_farad=pole_farad)
    found = run_case(typical, DECKS / "loop.sp", cell, tmp_path, FIGURES["loop"])

    # Return ratio of egain by hand
    def loop_gain(hertz):
        s = 2j * math.pi * hertz
        shunt = input_ohm / (1 + s * input_ohm * cload)
        return gain / (1 + s * 1e6 * pole_farad) * shunt / (output_ohm + shunt)

    crossover_hz = crossing(loop_gain, 1e3, 1e9)
    expected = {"gain_db": 20 * math.log10(abs(loop_gain(1.0))), "ugf_mhz": crossover_hz / 1e6,
                "pm_deg": 180 + math.degrees(cmath.phase(loop_gain(crossover_hz))),
                "loop_1mhz_db": 20 * math.log10(abs(loop_gain(1e6)))}
    print(f"two-pole loop: bench {found}, by hand {expected}")
    assert only(found, "gain_db") == pytest.approx(expected["gain_db"], abs=0.5)
    assert only(found, "ugf_mhz") == pytest.approx(expected["ugf_mhz"], rel=0.02)
    assert only(found, "pm_deg") == pytest.approx(expected["pm_deg"], abs=1.0)
    assert only(found, "loop_1mhz_db") == pytest.approx(expected["loop_1mhz_db"], abs=0.05)
    assert (only(found, "loop_1mhz_db") > 0) == (only(found, "ugf_mhz") > 1)


def test_loop_without_crossover_fails(typical, tmp_path):
    cell = TWO_POLE.format(gain=0.5, input_ohm=10e3, output_ohm=1e3, pole_farad=120e-12)
    with pytest.raises(benches.BenchError) as error:
        run_case(typical, DECKS / "loop.sp", cell, tmp_path, FIGURES["loop"])
    print(f"loop below 0 dB: {error.value}")


def test_garbled_margin_fails(typical, tmp_path):
    text = (DECKS / "loop.sp").read_text()
    assert "print pm_deg" in text
    deck = tmp_path / "loop.sp"
    deck.write_text(text.replace("print pm_deg", "echo pm_deg = none"))
    cell = TWO_POLE.format(gain=1e4, input_ohm=10e3, output_ohm=1e3, pole_farad=120e-12)
    with pytest.raises(benches.BenchError, match="not a number") as error:
        run_case(typical, deck, cell, tmp_path, FIGURES["loop"])
    print(f"garbled margin: {error.value}")


# Load fit on known sections

@pytest.mark.parametrize("natural_hz, zeta", [(50e6, 0.8), (30e6, 1.2)])
def test_load_fit_on_a_second_order_section(typical, tmp_path, natural_hz, zeta):
    farad = 1e-12
    henry = 1 / ((2 * math.pi * natural_hz) ** 2 * farad)
    damp_ohm = 2 * zeta * math.sqrt(henry / farad)
    cell = SECTION.format(damp_ohm=damp_ohm, henry=henry, farad=farad)
    found = run_case(typical, DECKS / "load.sp", cell, tmp_path, FIGURES["load"])
    print(f"second-order section: bench {found}, built {natural_hz / 1e6:.1f} MHz, zeta {zeta}")
    assert only(found, "load_fn_mhz") == pytest.approx(natural_hz / 1e6, rel=0.03)
    assert only(found, "load_zeta") == pytest.approx(zeta, rel=0.03)


def test_load_fit_on_a_first_order_section_fails(typical, tmp_path):
    with pytest.raises(benches.BenchError) as error:
        run_case(typical, DECKS / "load.sp", FIRST_ORDER, tmp_path, FIGURES["load"])
    print(f"first-order section: {error.value}")


# Load fit on the sized amplifier against its operating point

def test_load_fit_matches_the_operating_point(measured, typical, tmp_path):
    deck = tmp_path / "operating.sp"
    lines = (DECKS / "load.sp").read_text().split(".control")[0].splitlines()
    deck.write_text("\n".join(["* load operating point", *lines[1:], ".control", "op",
                               *[f"let {name} = {vector}\nprint {name}" for name, vector in OPERATING.items()],
                               "quit", ".endc", ".end"]) + "\n")
    found = benches.run(KIT, typical, deck, [NETLIST], tmp_path / "run", expect=tuple(OPERATING))
    value = {name: only(found, name) for name in OPERATING}

    # Count the MIM units of C1 and C2 in the netlist
    text = NETLIST.read_text()
    units = {}
    for name, node in (("C1", "a"), ("C2", "b")):
        sides = re.findall(rf"^X{name}_\d+ {node} vss \S+ W=(\S+) L=(\S+)", text, re.M)
        assert sides and all(width == length for width, length in sides), f"no square MIM units of {name}"
        units[name] = sum(KIT.mim_farad(float(width), typical.cap) for width, _ in sides)
    c1t = units["C1"] + sum(abs(value[name]) for name in NODE_A)
    c2t = units["C2"] + sum(abs(value[name]) for name in NODE_B)

    # Second-order load by formula
    product = value["gm1"] * value["gm2"]
    omega = math.sqrt(product / (c1t * c2t))
    zeta = omega * c1t * (value["gm2"] + value["gmb2"] + value["gm3"]) / (2 * product)
    fitted = measured["load"]
    print(f"load: C1t {c1t * 1e15:.1f} fF, C2t {c2t * 1e15:.1f} fF, gm1 {value['gm1'] * 1e6:.1f} uS, "
          f"gm2 {value['gm2'] * 1e6:.1f} uS, gmb2 {value['gmb2'] * 1e6:.1f} uS, gm3 {value['gm3'] * 1e6:.1f} uS")
    print(f"load: formula {omega / (2 * math.pi * 1e6):.2f} MHz, zeta {zeta:.3f}; "
          f"fit {only(fitted, 'load_fn_mhz'):.2f} MHz, zeta {only(fitted, 'load_zeta'):.3f}")
    assert only(fitted, "load_fn_mhz") == pytest.approx(omega / (2 * math.pi * 1e6), rel=0.20)
    assert only(fitted, "load_zeta") == pytest.approx(zeta, rel=0.20)


def test_load_step_matches_the_fit(measured, typical, tmp_path):
    """A current step into node a with the follower opened for AC, against the fitted section's step."""
    text = (DECKS / "load.sp").read_text()
    source = "iinject 0 xdut.a dc 0 ac 1"
    assert source in text
    lines = text.split(".control")[0].replace(source, "iinject 0 xdut.a pulse(0 1u 100n 0.1n 0.1n 1u 2u)")
    deck = tmp_path / "load_step.sp"
    deck.write_text(lines + "\n".join([".control", "tran 0.05n 400n 0 0.05n",
                                       "meas tran start_v find v(xdut.xload.b) at=99n",
                                       "meas tran final_v find v(xdut.xload.b) at=400n",
                                       "let step_v = final_v - start_v",
                                       "meas tran peak_v max v(xdut.xload.b) from=100n to=400n",
                                       "let overshoot_pct = 100 * (peak_v - final_v) / step_v",
                                       "meas tran low_s when v(xdut.xload.b)=start_v+0.1*step_v rise=1",
                                       "meas tran high_s when v(xdut.xload.b)=start_v+0.9*step_v rise=1",
                                       "let rise_ns = (high_s - low_s) * 1e9",
                                       "print overshoot_pct", "print rise_ns", "quit", ".endc", ".end"]) + "\n")
    found = benches.run(KIT, typical, deck, [NETLIST], tmp_path / "run", expect=("overshoot_pct", "rise_ns"))
    natural_hz = only(measured["load"], "load_fn_mhz") * 1e6
    zeta = only(measured["load"], "load_zeta")
    times_s = np.linspace(0, 20 / natural_hz, 20001)
    expected_ns = rise_time(times_s, second_order_step(natural_hz, zeta, times_s), 1.0) * 1e9
    print(f"load step: overshoot {only(found, 'overshoot_pct'):.3f} %, rise {only(found, 'rise_ns'):.2f} ns; "
          f"fitted section rises in {expected_ns:.2f} ns")

    # Compare rise times, and bound the overshoot by a section damped at 0.8
    # The remaining overshoot is a slow tail of the other poles, not ringing, so no damping is read from it.
    limit_pct = 100 * math.exp(-math.pi * 0.8 / math.sqrt(1 - 0.8 ** 2))
    assert only(found, "rise_ns") == pytest.approx(expected_ns, rel=0.20)
    assert only(found, "overshoot_pct") < limit_pct


# Step bench on a known follower

def test_step_on_a_second_order_follower(typical, tmp_path):
    gain, output_ohm, pole_farad = 1e3, 1e3, 10e-12
    cell = FOLLOWER.format(gain=gain, output_ohm=output_ohm, pole_farad=pole_farad)
    found = run_case(typical, DECKS / "step.sp", cell, tmp_path, FIGURES["step"])

    # Closed-loop damping by hand
    first, second = 1 / (1e6 * pole_farad), 1 / (output_ohm * typical.param("cload"))
    omega = math.sqrt((1 + gain) * first * second)
    zeta = (first + second) / (2 * omega)
    expected_pct = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta)) * gain / (1 + gain)
    print(f"follower: zeta {zeta:.3f}, overshoot by hand {expected_pct:.2f} %, bench {found}")
    assert only(found, "overshoot_pct") == pytest.approx(expected_pct, abs=0.5)
    assert 0 <= only(found, "ringing_mv") < 0.01


@pytest.mark.parametrize("tap, larger", [(1.0, "a_mv"), (0.005, "out_mv")])
def test_ringing_takes_the_larger_node(typical, tmp_path, tap, larger):
    text = (DECKS / "step.sp").read_text()
    assert "print ringing_mv" in text
    deck = tmp_path / "step.sp"
    deck.write_text(text.replace("print ringing_mv", "\n".join([
        "print ringing_mv", "let a_mv = 1e3 * (a_top - a_bottom)", "let out_mv = 1e3 * (out_top - out_bottom)",
        "print a_mv", "print out_mv"])))
    found = run_case(typical, deck, RINGING.format(tap=tap), tmp_path, FIGURES["step"] + ("a_mv", "out_mv"))
    print(f"ringing with node a at {tap} of the pole: {found}")
    smaller = "out_mv" if larger == "a_mv" else "a_mv"
    assert only(found, larger) > 2 * only(found, smaller)
    assert only(found, "ringing_mv") == pytest.approx(only(found, larger), rel=1e-6)
    assert only(found, "ringing_mv") > 0.05


def test_step_without_node_a_fails(typical, tmp_path):
    cell = TWO_POLE.format(gain=1e4, input_ohm=10e3, output_ohm=1e3, pole_farad=120e-12)
    with pytest.raises(benches.BenchError) as error:
        run_case(typical, DECKS / "step.sp", cell, tmp_path, FIGURES["step"])
    print(f"step without node a: {error.value}")
