# Operating point and small-signal figures from the tables

import cmath
import math

from hodemir.lut import TableError

BOLTZMANN_OVER_Q = 8.617333e-5


class NoOperatingPoint(ValueError):
    pass


class Circuit:
    """One block of a sizing: its devices and passives, read through one corner's table."""

    def __init__(self, block, table, corner, kit, load="4t"):
        self.block = block
        self.table = table
        self.corner = corner
        self.kit = kit
        self.load = load
        self.ut = BOLTZMANN_OVER_Q * (corner.temp + 273.15)
        self.cascoded = "MN1C" in block["devices"]

    # Per-device look-ups, scaled by the finger count
    def device(self, name):
        return self.block["devices"][name]

    # A device driven past its rail by a node that has not settled is read at zero volts
    def look(self, name, quantity, vgs, vds, vsb=0.0):
        device = self.device(name)
        return device["fingers"] * self.table.look(device["type"], device["length_um"], quantity, max(vgs, 0.0),
                                                   max(vds, 0.0), max(vsb, 0.0))

    def vgs(self, name, current, vds, vsb=0.0):
        device = self.device(name)
        return self.table.vgs_for(device["type"], device["length_um"], current / device["fingers"], max(vds, 0.0),
                                  max(vsb, 0.0))

    def saturation(self, name, vgs, vds, vsb=0.0):
        """The saturation voltage, at least 4 UT, because the model's vdsat falls below that in weak inversion."""
        device = self.device(name)
        vdsat = self.table.look(device["type"], device["length_um"], "vdsat", max(vgs, 0.0), max(vds, 0.0), max(vsb, 0.0))
        return max(vdsat, 4 * self.ut)

    def capacitor(self, name):
        entry = self.block["capacitors"][name]
        return entry["units"] * self.kit.mim_farad(entry["unit_um"], self.corner.cap)

    def resistor(self, name):
        entry = self.block["resistors"][name]
        return entry["segments"] * self.kit.resistor_ohm(entry["width_um"], entry["segment_length_um"], self.corner.res,
                                                          self.corner.temp)


def operating_point(circuit, vin, ibias, vdd=None):
    """Node voltages and currents of the follower with its input at vin.

    The mirrors follow MPB, the pair shares the tail between MN1 and MN4 (or
    the diode and MN4 of a plain load), and out = inn.
    """
    vdd = circuit.corner.vdd if vdd is None else vdd
    nodes = {"tail": min(vin + 0.9, vdd - 0.05), "a": 0.9, "b": 0.45, "c": 0.6, "x": 0.2, "nd": 0.15, "casc": 0.7, "out": vin,
             "na": 0.3, "nc": 0.3}
    try:
        vsg_bias = circuit.vgs("MPB", ibias, 0.8)
        for _ in range(4):
            vsg_bias = circuit.vgs("MPB", ibias, vsg_bias)
        for _ in range(3):
            nodes["nd"], nodes["casc"], cascode_current = cascode_bias(circuit, nodes["casc"], vsg_bias, vdd)
        for _ in range(80):
            previous = dict(nodes)
            nodes, currents = _settle(circuit, nodes, vin, vsg_bias, vdd, cascode_current)
            if max(abs(nodes[key] - previous[key]) for key in nodes) < 2e-6:
                break
        else:
            raise NoOperatingPoint(f"{circuit.corner.name}: the operating point did not settle at vin = {vin:.3f} V")
    except TableError as error:
        raise NoOperatingPoint(f"{circuit.corner.name}: no operating point at vin = {vin:.3f} V ({error})") from None
    nodes["ibias"] = vdd - vsg_bias
    return nodes, currents


def cascode_bias(circuit, casc, vsg_bias, vdd):
    """Nodes nd and casc of the stack: MNC a diode over MND, whose gate is on casc."""
    look, vgs = circuit.look, circuit.vgs
    current = look("MPC", "id", vsg_bias, vdd - casc)
    low, high = 1e-3, 0.6
    for _ in range(22):
        nd = (low + high) / 2
        gate = nd + vgs("MNC", current, max(casc - nd, 0.05), nd)
        if look("MND", "id", gate, nd) > current:
            high = nd
        else:
            low = nd
    return nd, gate, current


def _settle(circuit, nodes, vin, vsg_bias, vdd, cascode_current):
    """One relaxation step of every node but the cascode bias."""
    look, vgs = circuit.look, circuit.vgs
    new = dict(nodes)
    out = nodes["out"]
    casc = nodes["casc"]

    # Mirrors of MPB
    tail_current = look("MPT", "id", vsg_bias, vdd - nodes["tail"])
    second_current = look("MP7", "id", vsg_bias, vdd - out)

    # Second stage and its cascode
    new["x"] = _relax(nodes["x"], casc - vgs("MN6C", second_current, max(out - nodes["x"], 0.01), max(nodes["x"], 0.0)))
    new["c"] = vgs("MN6", second_current, max(nodes["x"], 0.01))

    # Load: the gate node b shares the tail current between MN1 and MN4, under their cascodes where they have them
    cascoded = circuit.cascoded
    drain_c = nodes["nc"] if cascoded else nodes["c"]
    low, high = 0.05, 1.2
    for _ in range(32):
        b = (low + high) / 2
        drain_a = nodes["na"] if cascoded else (nodes["a"] if circuit.load == "4t" else b)
        if look("MN1", "id", b, drain_a) + look("MN4", "id", b, drain_c) > tail_current:
            high = b
        else:
            low = b
    new["b"] = b
    first = look("MN1", "id", b, drain_a)
    fourth = tail_current - first
    if cascoded:
        new["na"] = _relax(nodes["na"], casc - vgs("MN1C", first, max(nodes["a"] - nodes["na"], 0.01), nodes["na"]))
        new["nc"] = _relax(nodes["nc"], casc - vgs("MN4C", fourth, max(nodes["c"] - nodes["nc"], 0.01), nodes["nc"]))
    follower = 0.0
    if circuit.load == "4t":
        follower = look("MN3", "id", b, b)
        new["a"] = _relax(nodes["a"], b + vgs("MN2", follower, vdd - b, b))
    else:
        new["a"] = b

    # Pair: MP2 on inp, MP1 on inn = out
    vsg_two = vgs("MP2", fourth, max(nodes["tail"] - nodes["c"], 0.01))
    vsg_one = vgs("MP1", first, max(nodes["tail"] - nodes["a"], 0.01))
    new["tail"] = _relax(nodes["tail"], min(vin + vsg_two, vdd - 1e-3))
    new["out"] = _relax(nodes["out"], nodes["tail"] - vsg_one)

    currents = {"tail": tail_current, "cascode": cascode_current, "second": second_current, "first": first, "fourth": fourth,
                "follower": follower, "vsg_one": vsg_one, "vsg_two": vsg_two}
    return new, currents


def _relax(old, new, weight=0.5):
    return old + weight * (new - old)


def margins(circuit, nodes, currents, vdd=None):
    """Source-drain or drain-source voltage over the saturation voltage, for each device that the window needs."""
    vdd = circuit.corner.vdd if vdd is None else vdd
    sat = circuit.saturation
    vsg_bias = vdd - nodes["ibias"]
    tail, out = nodes["tail"], nodes["out"]
    return {
        "MP1": tail - nodes["a"] - sat("MP1", currents["vsg_one"], tail - nodes["a"]),
        "MP2": tail - nodes["c"] - sat("MP2", currents["vsg_two"], tail - nodes["c"]),
        "MPT": vdd - tail - sat("MPT", vsg_bias, vdd - tail),
        **_load_margins(circuit, nodes),
        "MN6": nodes["x"] - sat("MN6", nodes["c"], nodes["x"]),
        "MN6C": out - nodes["x"] - sat("MN6C", nodes["casc"] - nodes["x"], out - nodes["x"], nodes["x"]),
        "MP7": vdd - out - sat("MP7", vsg_bias, vdd - out),
    }


def device_bias(circuit, nodes, currents):
    """(|vgs|, |vds|, |vsb|) of every device of the block at an operating point."""
    vdd = circuit.corner.vdd
    tail, out, a, b, c, x = (nodes[key] for key in ("tail", "out", "a", "b", "c", "x"))
    casc, nd, bias = nodes["casc"], nodes["nd"], vdd - nodes["ibias"]
    drain_a, drain_c = (nodes["na"], nodes["nc"]) if circuit.cascoded else (a, c)
    biases = {
        "MP1": (currents["vsg_one"], tail - a, 0.0),
        "MP2": (currents["vsg_two"], tail - c, 0.0),
        "MPT": (bias, vdd - tail, 0.0),
        "MPB": (bias, bias, 0.0),
        "MPC": (bias, vdd - casc, 0.0),
        "MP7": (bias, vdd - out, 0.0),
        "MN1": (b, drain_a, 0.0),
        "MN4": (b, drain_c, 0.0),
        "MN6": (c, x, 0.0),
        "MN6C": (casc - x, out - x, x),
        "MNC": (casc - nd, casc - nd, nd),
        "MND": (casc, nd, 0.0),
    }
    if circuit.cascoded:
        biases["MN1C"] = (casc - drain_a, a - drain_a, drain_a)
        biases["MN4C"] = (casc - drain_c, c - drain_c, drain_c)
    if circuit.load == "4t":
        biases["MN2"] = (a - b, vdd - b, b)
        biases["MN3"] = (b, b, 0.0)
    return {name: biases[name] for name in circuit.block["devices"]}


def _load_margins(circuit, nodes):
    """Saturation margins of MN1, MN4 and their cascodes, where the load has cascodes."""
    if not circuit.cascoded:
        return {}
    sat = circuit.saturation
    b, casc, na, nc = nodes["b"], nodes["casc"], nodes["na"], nodes["nc"]
    return {
        "MN1": na - sat("MN1", b, na),
        "MN4": nc - sat("MN4", b, nc),
        "MN1C": nodes["a"] - na - sat("MN1C", casc - na, nodes["a"] - na, na),
        "MN4C": nodes["c"] - nc - sat("MN4C", casc - nc, nodes["c"] - nc, nc),
    }


def window(circuit, vcm, ibias, error_v=0.010, step=0.002):
    """The input range around vcm in which the follower's output error stays within error_v, to step (V).

    The error is out - inp less its value at vcm, as a DC sweep of the follower reads it.
    """
    nodes, _ = operating_point(circuit, vcm, ibias)
    offset = nodes["out"] - vcm

    def inside(vin):
        try:
            nodes, _ = operating_point(circuit, vin, ibias)
        except NoOperatingPoint:
            return False
        return abs(nodes["out"] - vin - offset) <= error_v

    return _edges(inside, vcm, circuit.corner.vdd, step)


def saturation_window(circuit, vcm, ibias, step=0.002):
    """The input range around vcm in which every device of margins() stays saturated, to step (V). None if vcm is not."""

    def inside(vin):
        try:
            nodes, currents = operating_point(circuit, vin, ibias)
            return min(margins(circuit, nodes, currents).values()) >= 0
        except NoOperatingPoint:
            return False

    if not inside(vcm):
        return None
    return _edges(inside, vcm, circuit.corner.vdd, step)


def _edges(inside, vcm, vdd, step):
    """The lowest and highest inputs that inside() accepts, bisected from vcm towards each rail."""
    edges = []
    for outer in (0.0, vdd):
        good, bad = vcm, outer
        while abs(good - bad) > step:
            middle = (good + bad) / 2
            good, bad = (middle, bad) if inside(middle) else (good, middle)
        edges.append(good)
    return tuple(edges)


def small_signal(circuit, nodes, currents, filtered=True):
    """Loop gain of the unity-gain follower and the load's own loop."""
    look, capacitor = circuit.look, circuit.capacitor
    vdd = circuit.corner.vdd
    vsg_bias = vdd - nodes["ibias"]
    tail, out, a, b, c, x = (nodes[key] for key in ("tail", "out", "a", "b", "c", "x"))

    # Conductances
    gm_pair = look("MP2", "gm", currents["vsg_two"], tail - c)
    gds_two = look("MP2", "gds", currents["vsg_two"], tail - c)
    if circuit.cascoded:
        nc, casc = nodes["nc"], nodes["casc"]
        gds_lower = look("MN4", "gds", b, nc)
        gm_upper = look("MN4C", "gm", casc - nc, c - nc, nc) + look("MN4C", "gmbs", casc - nc, c - nc, nc)
        gds_upper = look("MN4C", "gds", casc - nc, c - nc, nc)
        gds_four = gds_lower * gds_upper / (gm_upper + gds_upper + gds_lower)
        drain_four = look("MN4C", "cdd", casc - nc, c - nc, nc)
    else:
        gds_four = look("MN4", "gds", b, c)
        drain_four = look("MN4", "cdd", b, c)
    gm_six = look("MN6", "gm", c, x)
    gds_six = look("MN6", "gds", c, x)
    gm_cascode = look("MN6C", "gm", nodes["casc"] - x, out - x, x) + look("MN6C", "gmbs", nodes["casc"] - x, out - x, x)
    gds_cascode = look("MN6C", "gds", nodes["casc"] - x, out - x, x)
    gds_seven = look("MP7", "gds", vsg_bias, vdd - out)

    # Capacitances of the inner nodes and the output
    cap_c = look("MN6", "cgg", c, x) + drain_four + look("MP2", "cdd", currents["vsg_two"], tail - c)
    cap_out = (circuit.corner.param("cload") + look("MP7", "cdd", vsg_bias, vdd - out)
               + look("MN6C", "cdd", nodes["casc"] - x, out - x, x))
    cap_x = look("MN6C", "cgs", nodes["casc"] - x, out - x, x) + look("MN6", "cdd", c, x)
    compensation = capacitor("CC")
    nulling = circuit.resistor("RZ")

    # Gains
    first_stage = gm_pair / (gds_two + gds_four)
    output_resistance = 1 / (gds_seven + gds_six * gds_cascode / (gm_cascode + gds_cascode))
    gain = first_stage * gm_six * output_resistance

    # Poles and the zero of the Miller loop
    dominant = 1 / (gm_six * output_resistance / (gds_two + gds_four) * compensation)
    second = gm_six * compensation / (cap_c * cap_out + compensation * (cap_c + cap_out))
    third = 1 / (nulling * cap_c)
    cascode_pole = gm_cascode / cap_x
    zero = 1 / (compensation * (nulling - 1 / gm_six))

    # The load's own loop, which half of the signal passes
    load = load_loop(circuit, nodes, currents)

    # Both filters sit inside the follower's loop: RF2 and CF2 on inn, and through the tail-node capacitors and the
    # gate-source capacitances, which tie each filtered input to the tail, RF1 and CF1 on inp. The tail follows the
    # mean of the two filtered inputs.
    network = None
    if filtered:
        coupling = (capacitor("CT1") + look("MP2", "cgs", currents["vsg_two"], tail - c),
                    capacitor("CT2") + look("MP1", "cgs", currents["vsg_one"], tail - a))
        resistors = (circuit.resistor("RF1"), circuit.resistor("RF2"))
        grounded = (capacitor("CF1"), capacitor("CF2"))

        def network(s):
            plus = 1 / resistors[0] + s * grounded[0] + s * coupling[0] / 2
            minus = 1 / resistors[1] + s * grounded[1] + s * coupling[1] / 2
            inn_f = (1 / resistors[1]) / (minus - (s * coupling[1] / 2) * (s * coupling[0] / 2) / plus)
            inp_f = inn_f * (s * coupling[0] / 2) / plus
            return inn_f - inp_f

    def loop(frequency):
        s = 2j * math.pi * frequency
        value = gain * (1 + s / zero) / ((1 + s / dominant) * (1 + s / second) * (1 + s / third) * (1 + s / cascode_pole))
        value *= (1 + load["transfer"](s)) / 2
        if network:
            value *= network(s)
        return value

    ugf = _crossing(loop)
    phase = math.degrees(cmath.phase(loop(ugf)))
    return {
        "gain_db": 20 * math.log10(gain),
        "ugf_mhz": ugf / 1e6,
        "pm_deg": 180 + phase if phase <= 0 else phase - 180,
        "p2_mhz": second / (2 * math.pi * 1e6),
        "zero_mhz": zero / (2 * math.pi * 1e6),
        "gm_pair_us": gm_pair * 1e6,
        "gm_six_us": gm_six * 1e6,
        "cap_c_ff": cap_c * 1e15,
        "load_fn_mhz": load["fn_mhz"],
        "load_zeta": load["zeta"],
        "filter_mhz": _corner_frequency(network) / 1e6 if network else None,
    }


def _corner_frequency(network, low=1e4, high=1e11):
    """The frequency at which the filters' feedback factor falls to 1 / sqrt(2) of its value at DC."""
    target = abs(network(2j * math.pi * low)) / math.sqrt(2)
    if abs(network(2j * math.pi * high)) > target:
        return high
    for _ in range(80):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(network(2j * math.pi * middle)) > target else (low, middle)
    return math.sqrt(low * high)


def load_loop(circuit, nodes, currents):
    """Natural frequency and damping of the 4-transistor load, or the mirror pole of a plain load."""
    look = circuit.look
    vdd = circuit.corner.vdd
    tail, a, b, c = (nodes[key] for key in ("tail", "a", "b", "c"))
    drain_a, drain_c = (nodes["na"], nodes["nc"]) if circuit.cascoded else (a, c)
    gm_one = look("MN1", "gm", b, drain_a)
    if circuit.cascoded:
        upper = look("MN1C", "cdd", nodes["casc"] - drain_a, a - drain_a, drain_a)
    else:
        upper = look("MN1", "cdd", b, a) + 2 * _dummy_drain(circuit, b, a)
    cap_a = upper + look("MP1", "cdd", currents["vsg_one"], tail - a)
    if circuit.load != "4t":
        cap_a += look("MN1", "cgg", b, a) + look("MN4", "cgg", b, c)
        pole = gm_one / cap_a

        def plain(s):
            return 1 / (1 + s / pole)

        return {"transfer": plain, "fn_mhz": pole / (2 * math.pi * 1e6), "zeta": None}

    gm_two = look("MN2", "gm", a - b, vdd - b, b)
    gmb_two = look("MN2", "gmbs", a - b, vdd - b, b)
    gm_three = look("MN3", "gm", b, b)
    cap_a += look("MN2", "cgg", a - b, vdd - b, b) + circuit.capacitor("C1")
    cap_b = (look("MN1", "cgg", b, drain_a) + look("MN4", "cgg", b, drain_c) + look("MN3", "cgg", b, b) + look("MN3", "cdd", b, b)
             + look("MN2", "csb", a - b, vdd - b, b) + circuit.capacitor("C2"))
    natural = math.sqrt(gm_one * gm_two / (cap_a * cap_b))
    zeta = natural * cap_a * (gm_two + gmb_two + gm_three) / (2 * gm_one * gm_two)

    def transfer(s):
        return natural ** 2 / (s * s + 2 * zeta * natural * s + natural ** 2)

    return {"transfer": transfer, "fn_mhz": natural / (2 * math.pi * 1e6), "zeta": zeta, "cap_a": cap_a, "cap_b": cap_b,
            "gm_one": gm_one, "gm_two": gm_two + gmb_two, "gm_three": gm_three}


def _dummy_drain(circuit, b, a):
    """Drain junction of one off dummy finger on node a."""
    device = circuit.device("MN1")
    return circuit.table.look(device["type"], device["length_um"], "cdd", 0.0, a)


def _crossing(loop, low=1e3, high=1e10):
    """The frequency at which |loop| falls through 1, by bisection in log frequency."""
    if abs(loop(low)) <= 1 or abs(loop(high)) >= 1:
        raise NoOperatingPoint("the loop gain does not cross unity between 1 kHz and 10 GHz")
    for _ in range(80):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return math.sqrt(low * high)


def random_offset(circuit, nodes, currents, avt):
    """One sigma of the input offset from threshold mismatch of the pair and of MN1 against MN4 (V)."""
    look = circuit.look

    def sigma(name):
        device = circuit.device(name)
        area = device["fingers"] * device["length_um"] * circuit.kit.FINGER_WIDTH_UM[device["type"]]
        return avt[device["type"]] / math.sqrt(area)

    tail, a, b, c = (nodes[key] for key in ("tail", "a", "b", "c"))
    gm_pair = look("MP2", "gm", currents["vsg_two"], tail - c)
    gm_load = look("MN4", "gm", b, nodes["nc"] if circuit.cascoded else c)
    pair = math.hypot(sigma("MP1"), sigma("MP2"))
    load = math.hypot(sigma("MN1"), sigma("MN4")) * gm_load / gm_pair
    return math.hypot(pair, load)
