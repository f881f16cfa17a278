# Miller op-amp sizing

import math
import os
import pathlib
import re

from hodemir import corners as corner_files
from hodemir import design as designs
from hodemir import lut, tail
from hodemir.design import DesignError
from hodemir.sizing import choices as choice_files
from hodemir.sizing.simulate import emi_margins, simulate
from hodemir.sizing.analysis import (Circuit, NoOperatingPoint, cascode_bias, device_bias, load_loop, margins,
                                     operating_point, random_offset, saturation_window, small_signal, window)

MATCHED = ("MP1", "MN1")  # rounded to multiples of four fingers for the ABBA rows


def size(kit, design_path, limits_path, tables_folder, simulation_folder=None, emi=True, log=print, split=None,
         emi_frequencies=(100e6, 300e6, 1e9)):
    """Size the amplifier and its reference. Return the sizing result as a dictionary.

    With a simulation folder, step 9 simulates each round's schematic with the benches and repeats until the
    simulated figures hold too, and the chosen round's schematic gets the EMI benches unless emi is false. A split
    ({rf_ohm, cf_units, ct_units, cc_units, rz_ohm}) holds the filter, the tail-node capacitors, CC and RZ, as the
    immunity sizing chose them, in place of the design file's filter and the CC and RZ of steps 1 and 2.
    """
    choices = choice_files.load(design_path, kit.NAME)
    targets = choice_files.targets(limits_path, choices)
    signoff_corners = corner_files.load(limits_path)
    every_corner = corner_files.with_crossing(signoff_corners)
    tables = {corner.name: lut.load(kit, corner, tables_folder) for corner in every_corner}
    typical = next((corner for corner in signoff_corners if corner.process == "tt"), None)
    if typical is None:
        raise DesignError(f"{limits_path}: no tt corner to size at")
    avt = mismatch(kit)
    sizer = Sizer(kit, choices, targets, typical, tables, avt, log, held(split))
    best = predicted_rounds(sizer, sizer.start(), every_corner, signoff_corners, log)
    rounds, simulation_rounds = list(best["rounds"]), []

    # Step 9: simulate the best predicted sizing, and size again from the simulated shortfalls
    if simulation_folder is not None:
        count = int(choices.rounds["simulation"])
        chosen = None
        for round_number in range(1, count + 1):
            result = assemble(sizer, kit, choices, targets, best, signoff_corners)
            simulated = simulate(kit, result, every_corner, pathlib.Path(simulation_folder) / f"round_{round_number}", log=log)
            for name, figure in simulated.items():
                if "error" not in figure and "error" not in best["figures"].get(name, {"error": ""}):
                    sigma = best["figures"][name]["offset_sigma_mv"]
                    figure["offset_sigma_mv"] = sigma
                    figure["offset_3sigma_mv"] = round(abs(figure["offset_systematic_mv"]) + 3 * sigma, 3)
            shortfalls = judge(simulated, targets, signoff_corners) + ringing(simulated, signoff_corners)
            key = standing(simulated, shortfalls, targets, signoff_corners)
            log(f"size: simulation round {round_number} of {count}, {key[0]} rows missed, {len(shortfalls)} shortfalls")
            simulation_rounds.append(f"simulation round {round_number}: {sizer.describe(best['state'])}; "
                                     + ("every target holds" if not shortfalls else
                                        "; ".join(text for text, _ in shortfalls)))
            if chosen is None or key < chosen[0]:
                chosen = (key, best, result, simulated, shortfalls, round_number)
            if not shortfalls:
                break
            state = sizer.adjust(best["state"], simulated, shortfalls)
            if state is None:
                simulation_rounds.append("no adjustment is left for the remaining simulated shortfalls")
                break
            best = predicted_rounds(sizer, state, every_corner, signoff_corners, log, count=1)
            rounds += best["rounds"]
        _, best, result, simulated, shortfalls, _ = chosen
        result["simulated"] = simulated
        if emi:
            result["emi"] = emi_margins(kit, signoff_corners, pathlib.Path(simulation_folder) / f"round_{chosen[5]}",
                                        frequencies=emi_frequencies, log=log)
        result["chosen_round"] = chosen[5]
        result["shortfalls"] = [text for text, _ in shortfalls] + result["supply_match"]
        result["crossing_misses"] = crossing_misses(simulated, targets, signoff_corners)
    else:
        result = assemble(sizer, kit, choices, targets, best, signoff_corners)
        result["crossing_misses"] = crossing_misses(best["figures"], targets, signoff_corners)
    if tail.known(kit):
        result["tail_estimate"] = {key: round(value, 3) if isinstance(value, float) else value
                                   for key, value in tail.estimate(kit, designs.from_sizing(result)).items()}
    result["rounds"] = rounds
    result["simulation_rounds"] = simulation_rounds
    result["corner_names"] = [corner.name for corner in every_corner]
    result["saturation_misses"] = saturation_misses(result["corners"], targets)
    return result


def saturation_misses(figures, targets):
    """Corners at which the tables' saturation window does not hold the window target."""
    misses = []
    for corner, figure in figures.items():
        if "error" in figure:
            continue
        edges = figure["saturated_v"]
        if edges is None:
            misses.append(f"{corner}: a device of the signal path is out of saturation at vcm")
        elif edges[0] > targets.window_low_v or edges[1] < targets.window_high_v:
            misses.append(f"{corner}: the devices stay saturated from {edges[0]:.3f} V to {edges[1]:.3f} V only")
    return misses


def predicted_rounds(sizer, state, every_corner, signoff_corners, log, count=None):
    """Steps 1 to 7, repeated with adjusted choices on the tables' predictions. Return the best round."""
    best, lines = None, []
    rounds = count or int(sizer.choices.rounds["bandwidth"])
    for round_number in range(1, rounds + 1):
        sizer.notes = []
        amplifier = sizer.amplifier(state)
        figures = sizer.predict(amplifier, every_corner, "4t")
        shortfalls = judge(figures, sizer.targets, signoff_corners)
        score = standing(figures, shortfalls, sizer.targets, signoff_corners)
        log(f"size: round {round_number} of {rounds}, {score[0]} rows missed, {len(shortfalls)} shortfalls")
        lines.append(f"round {round_number}: {sizer.describe(state)}; "
                     + ("every target holds" if not shortfalls else "; ".join(text for text, _ in shortfalls)))
        if best is None or score < best["score"]:
            best = {"score": score, "state": state, "amplifier": amplifier, "figures": figures, "shortfalls": shortfalls,
                    "notes": list(sizer.notes)}
        if not shortfalls:
            break
        state = sizer.adjust(state, figures, shortfalls)
        if state is None:
            lines.append("no adjustment is left for the remaining shortfalls")
            break
    best["rounds"] = lines
    return best


def assemble(sizer, kit, choices, targets, best, signoff_corners):
    """The sizing result of one round: both blocks, at their typical operating points, with the predictions."""
    sizer.notes = list(best["notes"])
    amplifier = {key: (dict(value) if isinstance(value, dict) else value) for key, value in best["amplifier"].items()}
    amplifier["devices"] = {name: dict(entry) for name, entry in best["amplifier"]["devices"].items()}
    reference = sizer.reference(best["state"], amplifier)
    sizer.operate(amplifier, "4t")
    sizer.operate(reference, "plain")
    reference_figures = sizer.predict(reference, signoff_corners, "plain")
    supply = [text for text, _ in supply_match(best["figures"], reference_figures)]
    return {
        "split": {"rf_ohm": choices.filter["rf_ohm"], "cf_units": int(choices.filter["cf_units"]),
                  "ct_units": int(choices.filter["ct_units"]), "cc_units": amplifier["capacitors"]["CC"]["units"],
                  "rz_ohm": amplifier["resistors"]["RZ"]["ohm"], "held": False} if sizer.split is None
        else dict(sizer.split, held=True),
        "without_load_cascodes": sizer.without_cascodes(amplifier),
        "generator": f"hodemir size --kit {kit.NAME}",
        "kit": kit.NAME,
        "dummy_fingers": int(choices.units["dummy_fingers"]),
        "ibias_ua": choices.bias["ibias_ua"],
        "targets": vars(targets),
        "amplifier": amplifier,
        "reference": reference,
        "corners": best["figures"],
        "reference_corners": reference_figures,
        "notes": sizer.notes,
        "supply_match": supply,
        "shortfalls": [text for text, _ in best["shortfalls"]] + supply,
    }


def crossing_misses(figures, targets, signoff_corners):
    """Rows of the specification that a crossing outside the sign-off corners misses. They are listed, not sized for."""
    names = {corner.name for corner in signoff_corners}
    limits = targets.limits
    misses = []
    for corner, figure in figures.items():
        if corner in names:
            continue
        if "error" in figure:
            misses.append(f"{corner}: {figure['error']}")
            continue
        for label, key, unit, low in (("gain", "gain_db", "dB", True), ("unity-gain frequency", "ugf_mhz", "MHz", True),
                                      ("phase margin", "pm_deg", "deg", True), ("supply current", "idd_ua", "uA", False)):
            value = figure.get(key)
            if value is not None and (value < limits[key] if low else value > limits[key]):
                misses.append(f"{corner}: {label} {value:g} {unit} misses the specification's {limits[key]:g} {unit}")
        if figure.get("window_v") is None:
            misses.append(f"{corner}: vcm lies outside the input window")
    return misses


def ringing(figures, signoff_corners, limit_mv=1.0):
    """Corners whose follower rings by more than limit_mv after a step, a row of the project's own."""
    names = {corner.name for corner in signoff_corners}
    return [(f"{name}: step ringing {figure['ringing_mv']:.3f} mV exceeds {limit_mv:g} mV", figure["ringing_mv"])
            for name, figure in figures.items()
            if name in names and "error" not in figure and figure["ringing_mv"] > limit_mv]


def mismatch(kit):
    """Threshold mismatch (V um) of each device type, read from the kit's model parameters."""
    path = os.path.expandvars(kit.MISMATCH_FILE)
    try:
        text = open(path).read()
    except OSError:
        raise DesignError(f"{path}: the kit's mismatch parameters cannot be read") from None
    values = {}
    for kind, name in kit.MISMATCH_PARAMETERS.items():
        match = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise DesignError(f"{path}: no parameter {name}")
        values[kind] = float(match[1])
    return values


def supply_match(amplifier, reference, tolerance_pct=2.0):
    """Corners at which the reference's supply current differs from the amplifier's by more than tolerance_pct."""
    misses = []
    for corner, figure in reference.items():
        if "error" in figure or "error" in amplifier.get(corner, {"error": ""}):
            continue
        difference = 100 * (figure["idd_ua"] - amplifier[corner]["idd_ua"]) / amplifier[corner]["idd_ua"]
        if abs(difference) > tolerance_pct:
            misses.append((f"{corner}: the reference draws {figure['idd_ua']:.1f} uA against the amplifier's "
                           f"{amplifier[corner]['idd_ua']:.1f} uA ({difference:+.1f} %, more than {tolerance_pct:g} %)",
                           abs(difference)))
    return misses


def judge(figures, targets, signoff_corners):
    """Every miss of a target with its guard band, as (text, size of the miss in its unit)."""
    shortfalls = []
    names = {corner.name for corner in signoff_corners}
    for corner, figure in figures.items():
        if "error" in figure:
            shortfalls.append((f"{corner}: {figure['error']}", 100.0))
            continue
        low, high = figure["window_v"] or (None, None)
        if low is None:
            shortfalls.append((f"{corner}: vcm lies outside the input window", 100.0))
        else:
            if low > targets.window_low_v:
                shortfalls.append((f"{corner}: window low edge {low:.3f} V is {1e3 * (low - targets.window_low_v):.0f} mV "
                                   f"above {targets.window_low_v:.3f} V", 100 * (low - targets.window_low_v)))
            if high < targets.window_high_v:
                shortfalls.append((f"{corner}: window high edge {high:.3f} V is {1e3 * (targets.window_high_v - high):.0f} mV "
                                   f"below {targets.window_high_v:.3f} V", 100 * (targets.window_high_v - high)))
        if corner not in names:
            continue
        checks = [
            ("gain", figure["gain_db"], targets.gain_db, "dB", 1),
            ("unity-gain frequency", figure["ugf_mhz"], targets.ugf_mhz, "MHz", 1),
            ("phase margin", figure["pm_deg"], targets.pm_deg, "deg", 1),
            ("supply current", -figure["idd_ua"], -targets.idd_ua, "uA", -1),
            ("input offset", -figure["offset_3sigma_mv"], -targets.offset_mv, "mV", -1),
        ]
        for name, value, target, unit, sign in checks:
            if value < target:
                shortfalls.append((f"{corner}: {name} {sign * value:.2f} {unit} misses {sign * target:.2f} {unit} "
                                   f"by {target - value:.2f} {unit}", (target - value) / abs(target) * 10))

        # The load's own loop, which the loop gain cannot see
        natural = targets.wn_over_ugf * figure["ugf_mhz"]
        if figure["load_fn_mhz"] < natural:
            shortfalls.append((f"{corner}: load natural frequency {figure['load_fn_mhz']:.2f} MHz is below "
                               f"{targets.wn_over_ugf:g} times the unity-gain frequency ({natural:.2f} MHz)",
                               (natural - figure["load_fn_mhz"]) / natural * 10))
        low, high = targets.damping
        if not low <= figure["load_zeta"] <= high:
            shortfalls.append((f"{corner}: load damping {figure['load_zeta']:.3f} lies outside {low:g} to {high:g}",
                               abs(figure["load_zeta"] - 1.0) * 10))
    return shortfalls


# Binding rows at the specification's limit: row, figure, bound of targets.limits or of the own rows, side
ROWS = (
    ("dc_gain", "gain_db", "gain_db", "min"),
    ("unity_gain_frequency", "ugf_mhz", "ugf_mhz", "min"),
    ("phase_margin", "pm_deg", "pm_deg", "min"),
    ("supply_current", "idd_ua", "idd_ua", "max"),
    ("input_offset", "offset_3sigma_mv", "offset_mv", "max"),
)


def missed_rows(figures, targets, signoff_corners, ringing_limit_mv=1.0):
    """Binding rows that the figures miss at the specification's limit at one sign-off corner or more, sorted.

    The own rows count as well: the window edges, the load's damping and the step's ringing, where the figures
    carry them. A corner without figures misses every row.
    """
    names = {corner.name for corner in signoff_corners}
    every = [row for row, _, _, _ in ROWS] + ["window_low", "window_high", "load_damping", "step_ringing"]
    missed = set()
    for corner, figure in figures.items():
        if corner not in names:
            continue
        if "error" in figure:
            return every
        for row, key, bound, side in ROWS:
            value, limit = figure.get(key), targets.limits[bound]
            if value is None or (value < limit if side == "min" else value > limit):
                missed.add(row)
        edges = figure.get("window_v")
        if edges is None or edges[0] > targets.window_low_v:
            missed.add("window_low")
        if edges is None or edges[1] < targets.window_high_v:
            missed.add("window_high")
        zeta = figure.get("load_zeta")
        if zeta is None or not targets.damping[0] <= zeta <= targets.damping[1]:
            missed.add("load_damping")
        if figure.get("ringing_mv", 0.0) > ringing_limit_mv:
            missed.add("step_ringing")
    return sorted(missed)


def standing(figures, shortfalls, targets, signoff_corners):
    """Sort key of a round: binding rows missed at the limit, then guard-band shortfalls, then their summed size.

    A guard band is a target, so a sizing that meets every row with a guard band short ranks above one that holds
    every guard band and misses a row.
    """
    return (len(missed_rows(figures, targets, signoff_corners)), len(shortfalls),
            round(sum(short for _, short in shortfalls), 9))


def held(split):
    """The split that the immunity sizing holds, checked; None where the design file's filter and steps 1 and 2 rule."""
    if split is None:
        return None
    keys = ("rf_ohm", "cf_units", "ct_units", "cc_units", "rz_ohm")
    missing = [key for key in keys if not isinstance(split.get(key), (int, float)) or isinstance(split.get(key), bool)
               or split[key] <= 0]
    if missing:
        raise DesignError(f"the held split gives no positive {', '.join(missing)}")
    return {key: (int(split[key]) if key.endswith("units") else float(split[key])) for key in keys}


class Sizer:
    """Steps 1 to 7 of the sizing from one set of choices."""

    def __init__(self, kit, choices, targets, typical, tables, avt, log, split=None):
        self.kit, self.choices, self.targets, self.typical = kit, choices, targets, typical
        self.split = split
        self.tables, self.avt, self.log = tables, avt, log
        self.table = tables[typical.name]
        self.vdd, self.vcm, self.cload = typical.vdd, typical.param("vcm"), typical.param("cload")
        self.ibias = choices.bias["ibias_ua"] * 1e-6
        self.unit_cap = kit.mim_farad(choices.units["mim_um"])
        self.notes = []

    # State of the loops
    def start(self):
        devices = self.choices.devices
        return {
            "ugf_scale": 1.0,
            "p2_scale": 1.0,
            "wn_scale": 1.0,
            "gm_id": {name: choice.gm_id for name, choice in devices.items()},
            "length": {name: choice.lengths_um[0] for name, choice in devices.items()},
            "window_rounds": 0,
        }

    def describe(self, state):
        lengths = ", ".join(f"{name} L = {state['length'][name]:g}" for name in ("MP1", "MN1", "MN6", "MP7"))
        return (f"UGF scale {state['ugf_scale']:.3f}, p2 scale {state['p2_scale']:.3f}, wn scale {state['wn_scale']:.3f}, "
                f"pair gm/ID {state['gm_id']['MP1']:g}, {lengths}")

    def adjust(self, state, figures, shortfalls):
        """Move the choices against the shortfalls of one round. None when nothing is left to move."""
        new = {key: (dict(value) if isinstance(value, dict) else value) for key, value in state.items()}
        texts = " ".join(text for text, _ in shortfalls)
        moved = False
        sign_off = [figure for figure in figures.values() if "error" not in figure and figure.get("signoff")]
        if "unity-gain frequency" in texts and sign_off:
            worst = min(figure["ugf_mhz"] for figure in sign_off)
            new["ugf_scale"] *= min(1.3, 1.02 * self.targets.ugf_mhz / worst)
            moved = True
        if "phase margin" in texts and "supply current" not in texts:
            new["p2_scale"] *= 1.1
            moved = True
        if "supply current" in texts and "phase margin" not in texts:
            new["p2_scale"] *= 0.9
            moved = True
        natural = [figure["load_fn_mhz"] / (self.targets.wn_over_ugf * figure["ugf_mhz"]) for figure in sign_off]
        if "load natural frequency" in texts and natural:
            new["wn_scale"] = min(1.5, new["wn_scale"] * min(1.3, 1.02 / min(natural)))
            moved = True
        if "gain" in texts.replace("unity-gain", ""):
            moved = self._longer(new, ("MP7", "MN6")) or moved
        if "input offset" in texts:
            moved = self._longer(new, ("MP1", "MN1")) or moved
        # The window moves for the sign-off corners only. The crossing's shortfall is printed, because moving the
        # pair for it gives up the sign-off corners (see the sizing report).
        crossing = [name for name, figure in figures.items() if not figure.get("signoff")]
        window_texts = " ".join(text for text, _ in shortfalls if "window" in text and text.split(":")[0] not in crossing)
        if window_texts and new["window_rounds"] < self.choices.rounds["window"]:
            new["window_rounds"] += 1
            low_short = "low edge" in window_texts
            high_short = "high edge" in window_texts or "outside the input window" in window_texts
            if low_short and not high_short:
                new["gm_id"]["MP1"] -= 1.0
            elif high_short and not low_short:
                new["gm_id"]["MP1"] += 1.0
            else:
                new["gm_id"]["MN1"] += 1.0
                new["gm_id"]["MN2"] += 1.0
                new["gm_id"]["MPT"] += 1.0
            moved = True
        return new if moved else None

    def _longer(self, state, names):
        """Step the first of names that has a longer length on its list."""
        for name in names:
            lengths = self.choices.devices[name].lengths_um
            index = lengths.index(state["length"][name])
            if index + 1 < len(lengths):
                state["length"][name] = lengths[index + 1]
                return True
        return False

    # Device helpers
    def per_finger(self, kind, length, gm_id, vds, vsb=0.0):
        return self.table.at_gm_id(kind, length, gm_id, vds, vsb)["id"]

    def device(self, kind, fingers, length, current, gm_id):
        width = self.kit.FINGER_WIDTH_UM[kind]
        return {"type": kind, "fingers": int(fingers), "length_um": length, "finger_width_um": width,
                "width_um": round(fingers * width, 3), "id_ua": round(current * 1e6, 4), "gm_id": round(gm_id, 3)}

    def fingers(self, current, per_finger, multiple=1):
        count = max(multiple, round(current / per_finger / multiple) * multiple)
        return int(count)

    def capacitor(self, farad):
        """The least even count of unit MIMs that reaches farad, in an array two units high."""
        units = max(2, 2 * math.ceil(farad / self.unit_cap / 2 - 1e-9))
        return self._array(units)

    def _array(self, units):
        rows = 2 if units % 2 == 0 else 1
        columns = units // rows
        unit = self.choices.units["mim_um"]
        return {"rows": rows, "columns": columns, "unit_um": unit, "units": units,
                "value_ff": round(units * self.kit.mim_farad(unit) * 1e15, 2)}

    def resistor(self, ohm):
        """Equal segments of the kit's resistor at the chosen width, each at most the chosen length."""
        width = self.choices.units["resistor_width_um"]
        longest = self.choices.units["resistor_segment_max_um"]
        segments = 1
        while self.kit.resistor_ohm(width, longest) * segments < ohm:
            segments += 1
        low, high = 0.0, longest
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if self.kit.resistor_ohm(width, middle) * segments < ohm else (low, middle)
        grid = self.kit.GRID_UM
        length = max(round(round(high / grid) * grid, 4), 1.0)
        return {"width_um": width, "segment_length_um": length, "segments": segments,
                "ohm": round(segments * self.kit.resistor_ohm(width, length), 1)}

    # Steps 1 to 7
    def amplifier(self, state):
        gm_id, length = state["gm_id"], state["length"]
        vdd, vcm = self.vdd, self.vcm
        ugf = 2 * math.pi * self.targets.ugf_mhz * 1e6 * state["ugf_scale"]

        # Step 1: CC from the load, or held from the immunity split, then the pair's gm
        if self.split:
            compensation = self._array(self.split["cc_units"])
        else:
            compensation = self.capacitor(self.choices.compensation["cc_over_cload"] * self.cload)
        cc = compensation["value_ff"] * 1e-15
        gm_pair = ugf * cc
        pair_current = gm_pair / gm_id["MP1"]

        # Step 2: gm of MN6 for the second pole, counting its gate with the load
        p2 = self.choices.compensation["p2_over_ugf"] * ugf * state["p2_scale"]
        cap_c = 0.2e-12
        for _ in range(4):
            gm_six = p2 * (cap_c * self.cload + cc * (cap_c + self.cload)) / cc
            second_current = gm_six / gm_id["MN6"]
            six = self.table.at_gm_id("nmos", length["MN6"], gm_id["MN6"], 0.25)
            cap_c = second_current / six["id"] * six["cgg"] + 0.05e-12
        if self.split:
            nulling = self.resistor(self.split["rz_ohm"])
        else:
            nulling = self.resistor(1 / gm_six + 1 / (self.choices.compensation["zero_over_ugf"] * ugf * cc))

        # Step 3: currents and finger counts
        devices = {}
        per = self.per_finger
        pair_fingers = self.fingers(pair_current, per("pmos", length["MP1"], gm_id["MP1"], 0.4), 4)
        for name in ("MP1", "MP2"):
            devices[name] = self.device("pmos", pair_fingers, length["MP1"], pair_current, gm_id["MP1"])

        # Bias diode and its mirrors, at the tail's length and density
        bias_fingers = self.fingers(self.ibias, per("pmos", length["MPT"], gm_id["MPT"], 0.8))
        devices["MPB"] = self.device("pmos", bias_fingers, length["MPT"], self.ibias, gm_id["MPT"])
        vsg_bias = self.table.vgs_for("pmos", length["MPT"], self.ibias / bias_fingers, 0.8)
        for _ in range(4):
            vsg_bias = self.table.vgs_for("pmos", length["MPT"], self.ibias / bias_fingers, vsg_bias)

        def mirror(name, current, vsd, mirror_length):
            fingers = self.fingers(current, self.table.look("pmos", mirror_length, "id", vsg_bias, vsd))
            return self.device("pmos", fingers, mirror_length, current, gm_id["MPT"])

        tail_vsd = vdd - vcm - 0.9
        devices["MPT"] = mirror("MPT", 2 * pair_current, max(tail_vsd, 0.2), length["MPT"])
        devices["MP7"] = mirror("MP7", second_current, vdd - vcm, length["MP7"])

        # Load: MN1 in weak inversion, MN3 a share of it on the same gate, MN2 the follower
        load_fingers = self.fingers(pair_current, per("nmos", length["MN1"], gm_id["MN1"], 0.9), 4)
        devices["MN1"] = self.device("nmos", load_fingers, length["MN1"], pair_current, gm_id["MN1"])
        devices["MN4"] = dict(devices["MN1"])

        # Matched cascodes on MN1 and MN4, gates on casc, which hold both drains near one voltage
        upper = per("nmos", length["MN1C"], gm_id["MN1C"], 0.6, 0.35)
        for name in ("MN1C", "MN4C"):
            devices[name] = self.device("nmos", self.fingers(pair_current, upper, 2), length["MN1C"], pair_current,
                                        gm_id["MN1C"])
        diode_fingers = max(1, round(load_fingers * self.choices.load["follower_share"]))
        follower_current = pair_current * diode_fingers / load_fingers
        devices["MN3"] = self.device("nmos", diode_fingers, length["MN1"], follower_current, gm_id["MN1"])
        follower_fingers = self.fingers(follower_current, per("nmos", length["MN2"], gm_id["MN2"], vdd - 0.45, 0.45))
        devices["MN2"] = self.device("nmos", follower_fingers, length["MN2"], follower_current, gm_id["MN2"])

        # Second stage and cascode
        devices["MN6"] = self.device("nmos", self.fingers(second_current, six["id"]), length["MN6"], second_current, gm_id["MN6"])
        cascode = per("nmos", length["MN6C"], gm_id["MN6C"], 0.25, 0.2)
        devices["MN6C"] = self.device("nmos", self.fingers(second_current, cascode), length["MN6C"], second_current,
                                      gm_id["MN6C"])

        # Cascode bias: MNC a diode over MND, whose gate is on casc. The stack must put casc where x lands at
        # MN6's saturation voltage plus the margin, so the cascode current, MND's length and its finger count are
        # searched together on the table.
        six_gate = self.table.vgs_for("nmos", length["MN6"], second_current / devices["MN6"]["fingers"], 0.25)
        ut = 8.617333e-5 * (self.typical.temp + 273.15)
        saturation = max(self.table.look("nmos", length["MN6"], "vdsat", six_gate, 0.25), 4 * ut)
        node = saturation + self.choices.cascode["margin_v"]
        gate = node + self.table.vgs_for("nmos", length["MN6C"], second_current / devices["MN6C"]["fingers"],
                                         max(vcm - 0.07 - node, 0.05), node)
        self.bias_stack(devices, gate, vsg_bias, length, gm_id)
        # Filter and tail-node capacitors as the immunity split or the design file gives them
        split = self.split or self.choices.filter
        filter_resistor = self.resistor(split["rf_ohm"])
        amplifier = {
            "devices": devices,
            "capacitors": {"CC": compensation,
                           "CF1": self._array(int(split["cf_units"])),
                           "CF2": self._array(int(split["cf_units"])),
                           "CT1": self._array(int(split["ct_units"])),
                           "CT2": self._array(int(split["ct_units"]))},
            "resistors": {"RF1": dict(filter_resistor), "RF2": dict(filter_resistor), "RZ": nulling},
        }

        # Step 5: the MN4 to MN1 ratio that best cancels the systematic offset over the corners
        amplifier["capacitors"]["C1"] = self._array(2)
        amplifier["capacitors"]["C2"] = self._array(2)
        devices["MN4"] = self.device("nmos", self.ratio(amplifier), length["MN1"], pair_current, gm_id["MN1"])

        # Step 7: C1 and C2 for critical damping at wn
        self.load_capacitors(amplifier, state)
        for name in devices:
            devices[name]["region"] = region(devices[name]["gm_id"])
        devices["MND"]["region"] = "triode"
        return amplifier

    def bias_stack(self, devices, gate, vsg_bias, length, gm_id):
        """MPC, MNC and MND whose stack puts casc nearest to gate, at the least current of at least the chosen one."""
        least = self.choices.bias["cascode_ua"] * 1e-6
        per_bias = self.table.look("pmos", length["MPT"], "id", vsg_bias, self.vdd - gate)
        best = None
        for bias_fingers in range(max(1, round(least / per_bias)), max(1, round(least / per_bias)) + 4):
            current = bias_fingers * per_bias
            upper = self.table.at_gm_id("nmos", length["MNC"], gm_id["MNC"], 0.5, 0.2)
            candidate = {
                "MPC": self.device("pmos", bias_fingers, length["MPT"], current, gm_id["MPT"]),
                "MNC": self.device("nmos", self.fingers(current, upper["id"]), length["MNC"], current, gm_id["MNC"]),
            }
            for lower_length in self.table.lengths("nmos"):
                if lower_length < length["MNC"] - 1e-9:
                    continue
                for lower_fingers in range(1, 9):
                    candidate["MND"] = self.device("nmos", lower_fingers, lower_length, current, 1.0)
                    circuit = Circuit({"devices": candidate}, self.table, self.typical, self.kit)
                    try:
                        casc = gate
                        for _ in range(3):
                            nd, casc, _ = cascode_bias(circuit, casc, vsg_bias, self.vdd)
                    except lut.TableError:
                        continue
                    error = abs(casc - gate)
                    if best is None or error < best[0] - 0.005:
                        best = (error, {name: dict(entry) for name, entry in candidate.items()}, nd, casc)
        if best is None:
            raise DesignError("no cascode bias stack of the tables reaches the gate voltage that MN6C needs")
        error, chosen, nd, casc = best
        if error > 0.02:
            self.note(f"the cascode bias reaches casc = {casc:.3f} V against {gate:.3f} V at the typical corner")
        lower = chosen["MND"]
        current = lower["id_ua"] * 1e-6
        lower["gm_id"] = round(self.table.look("nmos", lower["length_um"], "gm", casc, nd)
                               / self.table.look("nmos", lower["length_um"], "id", casc, nd), 3)
        devices.update(chosen)

    def ratio(self, amplifier):
        """Even MN4 finger count with the least worst systematic offset over the sign-off corners and the crossing."""
        load_fingers = amplifier["devices"]["MN1"]["fingers"]
        best = None
        for fingers in range(max(2, load_fingers - load_fingers // 4 // 2 * 2), load_fingers + load_fingers // 4 + 2, 2):
            amplifier["devices"]["MN4"] = dict(amplifier["devices"]["MN1"], fingers=fingers)
            worst = 0.0
            for name, table in self.tables.items():
                try:
                    nodes, _ = operating_point(Circuit(amplifier, table, table.corner, self.kit), self.vcm, self.ibias)
                    worst = max(worst, abs(nodes["out"] - self.vcm))
                except NoOperatingPoint:
                    worst = math.inf
            if best is None or worst < best[0] - 1e-9:
                best = (worst, fingers)
        return best[1]

    def without_cascodes(self, amplifier):
        """The systematic offset per corner with MN1C and MN4C taken out, at the MN4 count that serves it best."""
        bare = {key: dict(value) for key, value in amplifier.items()}
        bare["devices"] = {name: dict(entry) for name, entry in amplifier["devices"].items() if name not in ("MN1C", "MN4C")}
        fingers = self.ratio(bare)
        bare["devices"]["MN4"]["fingers"] = fingers
        offsets = {}
        for name, table in self.tables.items():
            try:
                nodes, _ = operating_point(Circuit(bare, table, table.corner, self.kit), table.corner.param("vcm"), self.ibias)
                offsets[name] = round((nodes["out"] - table.corner.param("vcm")) * 1e3, 3)
            except NoOperatingPoint:
                offsets[name] = None
        return {"mn4_fingers": fingers, "offset_systematic_mv": offsets}

    def load_capacitors(self, amplifier, state):
        circuit = Circuit(amplifier, self.table, self.typical, self.kit)
        nodes, currents = operating_point(circuit, self.vcm, self.ibias)
        loop = load_loop(circuit, nodes, currents)
        parasitic_a = loop["cap_a"] - circuit.capacitor("C1")
        parasitic_b = loop["cap_b"] - circuit.capacitor("C2")
        gm_one, gm_two, gm_three = loop["gm_one"], loop["gm_two"], loop["gm_three"]
        natural = (self.choices.load["wn_over_ugf"] * 2 * math.pi * self.targets.ugf_mhz * 1e6 * state["ugf_scale"]
                   * state["wn_scale"])
        second = (gm_two + gm_three) / (2 * natural)
        if second <= parasitic_b:
            moved = (gm_two + gm_three) / (2 * (parasitic_b + self.unit_cap))
            self.note(f"the parasitic capacitance on node b ({parasitic_b * 1e15:.0f} fF) exceeds C2 at wn = "
                      f"2 pi {natural / 2 / math.pi / 1e6:.1f} MHz, so wn moves to 2 pi {moved / 2 / math.pi / 1e6:.1f} MHz "
                      "with one C2 unit")
            natural = moved
        first = 2 * gm_one * gm_two / (natural * (gm_two + gm_three))
        second = gm_one * gm_two / (natural ** 2 * first)
        amplifier["capacitors"]["C1"] = self.capacitor(max(first - parasitic_a, self.unit_cap))
        amplifier["capacitors"]["C2"] = self.capacitor(max(second - parasitic_b, self.unit_cap))

    def note(self, text):
        if text not in self.notes:
            self.notes.append(text)

    # Reference amplifier
    def reference(self, state, amplifier):
        """The unhardened reference: no filter, no tail-node capacitors, a plain load, the same second stage and bias.

        The tail takes the follower's current too, so that both draw the same supply current.
        """
        devices = {name: dict(amplifier["devices"][name]) for name in ("MPB", "MPC", "MP7", "MN6", "MN6C", "MNC", "MND")}
        gm_id, length = state["gm_id"], state["length"]
        extra = amplifier["devices"]["MN2"]["id_ua"] * 1e-6
        pair_current = amplifier["devices"]["MP1"]["id_ua"] * 1e-6 + extra / 2
        pair_fingers = self.fingers(pair_current, self.per_finger("pmos", length["MP1"], gm_id["MP1"], 0.4), 4)
        for name in ("MP1", "MP2"):
            devices[name] = self.device("pmos", pair_fingers, length["MP1"], pair_current, gm_id["MP1"])
        tail = amplifier["devices"]["MPT"]
        tail_fingers = round(tail["fingers"] * 2 * pair_current / (tail["id_ua"] * 1e-6))
        devices["MPT"] = self.device("pmos", tail_fingers, tail["length_um"], 2 * pair_current, tail["gm_id"])
        load_fingers = self.fingers(pair_current, self.per_finger("nmos", length["MN1"], gm_id["MN1"], 0.5))
        for name in ("MN1", "MN4"):
            devices[name] = self.device("nmos", load_fingers, length["MN1"], pair_current, gm_id["MN1"])

        # Same unity-gain frequency as the amplifier, so CC follows the pair's gm
        compensation = amplifier["capacitors"]["CC"]
        units = max(2, 2 * round(compensation["units"] * pair_current / (amplifier["devices"]["MP1"]["id_ua"] * 1e-6) / 2))
        for name in devices:
            devices[name]["region"] = region(devices[name]["gm_id"])
        devices["MND"]["region"] = "triode"
        return {"devices": devices, "capacitors": {"CC": self._array(units)},
                "resistors": {"RZ": dict(amplifier["resistors"]["RZ"])}}

    def operate(self, block, load):
        """Replace each device's chosen gm/ID and current by those of the typical operating point, and name its region."""
        circuit = Circuit(block, self.table, self.typical, self.kit, load)
        try:
            nodes, currents = operating_point(circuit, self.vcm, self.ibias)
        except NoOperatingPoint as error:
            self.note(f"the {load} block has no operating point at the typical corner, so its devices show the chosen gm/ID ({error})")
            return
        for name, (vgs, vds, vsb) in device_bias(circuit, nodes, currents).items():
            device = block["devices"][name]
            current = circuit.look(name, "id", vgs, vds, vsb)
            gm_id = circuit.look(name, "gm", vgs, vds, vsb) / current
            device["id_ua"] = round(current * 1e6, 4)
            device["gm_id"] = round(gm_id, 2)
            triode = vds < circuit.saturation(name, vgs, vds, vsb)
            device["region"] = "triode" if triode else region(gm_id)

    # Predictions at every corner
    def predict(self, block, every_corner, load):
        figures = {}
        for corner in every_corner:
            table = self.tables[corner.name]
            circuit = Circuit(block, table, corner, self.kit, load)
            vcm = corner.param("vcm")
            try:
                nodes, currents = operating_point(circuit, vcm, self.ibias)
                signal = small_signal(circuit, nodes, currents, filtered=(load == "4t"))
                edges = window(circuit, vcm, self.ibias)
                strict = saturation_window(circuit, vcm, self.ibias)
                bottom, bottom_currents = operating_point(circuit, self.targets.window_low_v, self.ibias)
                saturation = margins(circuit, bottom, bottom_currents)
                sigma = random_offset(circuit, nodes, currents, self.avt)
            except (NoOperatingPoint, lut.TableError) as error:
                figures[corner.name] = {"error": str(error), "signoff": corner.name != "slow_cold"}
                continue
            supply = currents["tail"] + currents["cascode"] + currents["second"] + currents["follower"] + self.ibias
            systematic = nodes["out"] - vcm
            figures[corner.name] = {
                "signoff": corner.name != "slow_cold",
                "process": corner.process, "temp": corner.temp, "vdd": corner.vdd,
                "gain_db": round(signal["gain_db"], 2),
                "ugf_mhz": round(signal["ugf_mhz"], 3),
                "pm_deg": round(signal["pm_deg"], 2),
                "idd_ua": round(supply * 1e6, 2),
                "window_v": [round(edges[0], 3), round(edges[1], 3)] if edges else None,
                "saturated_v": [round(strict[0], 3), round(strict[1], 3)] if strict else None,
                "sat_margin_mn6_mv": round(saturation["MN6"] * 1e3, 1),
                "sat_margin_mn6c_mv": round(saturation["MN6C"] * 1e3, 1),
                "load_fn_mhz": round(signal["load_fn_mhz"], 2),
                "load_zeta": round(signal["load_zeta"], 3) if signal["load_zeta"] is not None else None,
                "offset_systematic_mv": round(systematic * 1e3, 3),
                "offset_sigma_mv": round(sigma * 1e3, 3),
                "offset_3sigma_mv": round((abs(systematic) + 3 * sigma) * 1e3, 3),
                "p2_mhz": round(signal["p2_mhz"], 2),
                "zero_mhz": round(signal["zero_mhz"], 2),
                "filter_mhz": round(signal["filter_mhz"], 2) if signal["filter_mhz"] else None,
                "nodes_v": {key: round(value, 4) for key, value in sorted(nodes.items())},
            }
        return figures


def region(gm_id):
    """Inversion level by gm/ID (1/V): weak above 20, strong below 10."""
    if gm_id >= 20:
        return "weak"
    return "moderate" if gm_id >= 10 else "strong"
