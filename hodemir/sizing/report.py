# Sizing result and report

import json
import pathlib
import re

from hodemir import kits

ORDER = ("MP1", "MP2", "MPT", "MPB", "MPC", "MP7", "MN1", "MN4", "MN1C", "MN4C", "MN2", "MN3", "MN6", "MN6C", "MNC", "MND")
ROLES = {
    "MP1": "pair, inverting input (node A)",
    "MP2": "pair, non-inverting input (node C)",
    "MPT": "tail source",
    "MPB": "bias diode",
    "MPC": "cascode-bias mirror",
    "MP7": "second-stage load",
    "MN1": "load input",
    "MN4": "load output",
    "MN1C": "cascode of MN1",
    "MN4C": "cascode of MN4",
    "MN2": "load follower",
    "MN3": "load diode on node B",
    "MN6": "second stage",
    "MN6C": "second-stage cascode",
    "MNC": "cascode-bias diode",
    "MND": "cascode-bias lower device",
}


def write(result, json_path, report_path, extracted=None, signoff=None, split=None, immunity=None, perturbation=None):
    """Write the sizing result and its report. Nothing is written when either cannot be formed."""
    text = render(result, extracted, signoff, split, immunity, perturbation)
    data = json.dumps(result, indent=1, sort_keys=True) + "\n"
    for path, content in ((pathlib.Path(json_path), data), (pathlib.Path(report_path), text)):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(content)


def render(result, extracted=None, signoff=None, split=None, immunity=None, perturbation=None):
    kit = result["kit"]
    targets = result["targets"]
    lines = [
        f"<!-- Written by 'hodemir size --kit {kit}' from designs/opamp_{kit}.toml, the limits file and the lookup tables,"
        f" and again by 'hodemir report --kit {kit}' with the extracted cells and doc/extracted_{kit}.json. Do not edit. -->",
        "",
        f"# Sizing of the {kit.upper()} amplifier",
        "",
        "This report gives the sizing of the amplifier and its reference. The predicted figures per corner come from"
        f" the lookup tables at each corner, with the currents that the mirrors set from the {result['ibias_ua']:g} uA"
        " reference. The simulated figures come from the benches in benches/, run with ngspice on the schematic that"
        " xschem netlists (step 9 of the sizing); they are schematic figures, without layout parasitics. Step 9 runs"
        " the offset bench without mismatch, so its \\|systematic\\| + 3 sigma takes the tables' sigma, and sign-off's"
        " Monte Carlo measures the whole. " + passives_source(result),
        "",
        "MN1 and MN4 carry matched cascodes (MN1C and MN4C) on the cascode bias node, so that both drains sit within a"
        " few millivolts of each other at every corner. " + bare_load(result["without_load_cascodes"], result["amplifier"], result["corner_names"]),
        "",
        "The window is the input range in which the follower's output error stays within 10 mV of its value at vcm,"
        " as a DC sweep of the follower reads it. The saturation window in the tables below is the narrower range in"
        " which every device of the signal path keeps its drain-source voltage above its saturation voltage (at"
        " least 4 UT). The tables' window high edge ends where their operating point stops converging, as the tail"
        " source goes deep into triode, so it reads lower than the bench's.",
        "",
        "## Targets",
        "",
        "Each target is the specification's limit with its guard band at the worst corner.",
        "",
        "| figure | target |",
        "| --- | --- |",
        f"| DC gain | at least {targets['gain_db']:g} dB |",
        f"| unity-gain frequency | at least {targets['ugf_mhz']:g} MHz |",
        f"| phase margin | at least {targets['pm_deg']:g} deg |",
        f"| supply current | at most {targets['idd_ua']:g} uA |",
        f"| input offset, \\|systematic\\| + 3 sigma | at most {targets['offset_mv']:g} mV |",
        f"| input window | {targets['window_low_v']:.3f} V to {targets['window_high_v']:.3f} V |",
        f"| load natural frequency | at least {targets['wn_over_ugf']:g} times the unity-gain frequency |",
        f"| load damping | {targets['damping'][0]:g} to {targets['damping'][1]:g} |",
        "",
    ]

    # Shortfalls
    lines += ["## Shortfalls", ""]
    if result["shortfalls"]:
        lines += ["These targets are missed by the best sizing that the rounds reached:", ""]
        lines += [f"- {text}" for text in result["shortfalls"]]
    else:
        lines += ["Every target holds at every sign-off corner, and the window target holds at the slow and cold crossing too."]
    lines.append("")

    # The saturation window
    if result.get("saturation_misses"):
        lines += ["## Saturation window", "",
                  "The window target is held by the follower's output error, as the window bench measures it. The"
                  " tables show that a device of the signal path (MP1, MP2, MPT, MN6, MN6C or MP7, or the load's"
                  " cascodes) leaves saturation inside the target at these corners, where the DC error stays small"
                  " because the loop gain is still large but the tail current and the bandwidth fall:", ""]
        lines += [f"- {text}" for text in result["saturation_misses"]]
        lines.append("")

    # The crossing
    lines += ["## Slow and cold crossing", ""]
    if result.get("crossing_misses"):
        lines += ["At the crossing of the slow process, the lowest temperature and the lowest supply, these rows of the"
                  " specification are missed. The crossing is not a sign-off corner, so the sizing lists them and does"
                  " not size for them:", ""]
        lines += [f"- {text}" for text in result["crossing_misses"]]
    else:
        lines += ["Every row of the specification holds at the crossing of the slow process, the lowest temperature"
                  " and the lowest supply."]
    lines.append("")

    # Devices and passives
    for block, title in (("amplifier", "Amplifier"), ("reference", "Reference")):
        lines += devices_table(result[block], title, kits.load(kit).RESISTOR.rpartition("__")[2])
    order = result["corner_names"]
    lines += corner_table(result["corners"], "Predicted figures of the amplifier", order)
    if "simulated" in result:
        lines += corner_table(result["simulated"], "Simulated figures of the amplifier's schematic", order, SIMULATED_ROWS)
        lines += comparison(result["corners"], result["simulated"])
    if "emi" in result:
        lines += emi_table(result["emi"], order, result.get("tail_estimate"), result.get("immunity_file"))
    if signoff is not None:
        lines += extracted_emi_table(result.get("emi", {}), signoff, order)
    if split is not None:
        lines += split_table(split)
    if immunity is not None:
        lines += immunity_tables(immunity)
    if perturbation is not None and perturbation.get("split") == result.get("split"):
        lines += perturbation_table(perturbation)
    lines += corner_table(result["reference_corners"], "Predicted figures of the reference", order)
    lines += parasitics_table(extracted, result["amplifier"], signoff, result.get("tail_estimate"))
    if signoff is not None:
        lines += crossing_table(signoff["crossing"], result["targets"])
    if signoff is not None and "offset" in signoff:
        lines += offset_table(signoff["offset"], result["targets"], order)

    # Rounds and notes
    lines += ["## Rounds", ""]
    lines += [f"- {line}" for line in result["rounds"] + result["simulation_rounds"]]
    lines.append("")
    if result["notes"]:
        lines += ["## Notes", ""]
        lines += [f"- {line}" for line in result["notes"]]
        lines.append("")
    return "\n".join(lines)


def passives_source(result):
    """One sentence on where the filter, the tail-node capacitors, CC and RZ come from."""
    if result.get("immunity_file"):
        return (f"The filter, the tail-node capacitors, CC and RZ are those that the immunity sizing (step 8) chose and"
                f" stored in {result['immunity_file']}, held as fixed inputs of steps 1 and 2, and the 100 MHz EMI"
                " figures are that file's.")
    return ("The filter and tail-node capacitors keep the values of the design file, and steps 1 and 2 set CC and RZ,"
            " because no immunity file of step 8 exists for this kit.")


def immunity_tables(data):
    """The candidates of step 8: split, share, area, loop figures at every corner, margins, faults and the choice."""
    corners, faults = data["corners"], data["faults"]
    limits = data["limits"]
    counts = data["counts"]
    lines = ["## Immunity sizing (step 8)", "",
             f"'hodemir immunity --kit {data['kit']}' took {counts['splits']} symmetric splits from the design file's"
             f" ranges and ordered them by the share of a unit drive at inp that reaches inp_f at"
             f" {data['frequency_hz'] / 1e6:g} MHz, one AC run each at {data['worst_corner']}, the corner where the"
             " design file's own split passes the most. The loop model of the tables dropped a split whose predicted"
             f" unity-gain frequency fell below {limits['ugf_floor_mhz']:g} MHz or phase margin below"
             f" {limits['pm_floor_deg']:g} deg at a sign-off corner. Of the rest, {counts['simulated']} were sized with"
             " step 9 and simulated with the loop, rejection and 100 MHz EMI benches at every sign-off corner, on the"
             " sizing netlist that carries the tail's parasitic estimate, and the best got"
             f" {counts['fault_copies']} fault copies. The run took {data['minutes']:g} minutes.", ""]

    # Splits
    lines += ["| candidate | RF (kOhm) | CF (fF) | CT (fF) | CC (pF) | RZ (kOhm) | share at inp_f | passive area (um2) |"
              " outcome |", "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for entry in data["candidates"]:
        value = entry["values"]
        outcome = f"dropped: {entry['dropped']}" if entry.get("dropped") else _outcome(entry)
        lines.append(f"| {entry['name']} | {value['rf_kohm']:.2f} | {value['cf_ff']:.0f} | {value['ct_ff']:.0f} |"
                     f" {value['cc_pf']:.2f} | {value['rz_kohm']:.2f} | {entry['share']:.3f} | {entry['area_um2']:.0f} |"
                     f" {outcome} |")
    lines.append("")

    # Loop figures
    simulated = [entry for entry in data["candidates"] if "simulated" in entry]
    lines += ["Each cell gives the unity-gain frequency (MHz) and the phase margin (deg) that the tables predict, then"
              " those that the loop bench simulated. The last columns give the least loop gain at 1 MHz and the least"
              " CMRR at 1 MHz over the sign-off corners.", "",
              "| candidate | " + " | ".join(corners) + " | loop gain at 1 MHz (dB) | CMRR at 1 MHz (dB) |",
              "| --- |" + " --- |" * (len(corners) + 2)]
    for entry in simulated:
        cells = []
        for corner in corners:
            guess = entry["predicted"].get(corner, {})
            found = entry["simulated"].get(corner, {})
            cells.append(f"{_pair(guess)} ({_pair(found)})")
        loop = [found.get("loop_1mhz_db") for found in entry["simulated"].values() if found.get("loop_1mhz_db") is not None]
        rejection = [found["cmrr_db"] for found in entry["rejection"].values() if "cmrr_db" in found]
        loop_text = f"{min(loop):.1f}" if loop else "n/a"
        rejection_text = f"{min(rejection):.1f}" if rejection else "n/a"
        lines.append(f"| {entry['name']} | " + " | ".join(cells) + f" | {loop_text} | {rejection_text} |")
    lines.append("")

    # Margins with and without the faults
    lines += [f"Each cell gives the 100 MHz margin in dB, 'at least' where the amplifier did not cross below four times"
              f" the reference's threshold, and the transients that both searches used. The target is"
              f" {limits['margin_db'] + limits['guard_db']:g} dB at every corner, and a fault is caught where the"
              f" margin with it falls below {limits['margin_db']:g} dB at one corner or more, as in sign-off.", "",
              "| candidate | design | " + " | ".join(corners) + " |", "| --- | --- |" + " --- |" * len(corners)]
    for entry in simulated:
        for design, margins in [("clean", entry["margins"])] + [(name, entry["faults"][name])
                                                                for name in faults if name in entry.get("faults", {})]:
            cells = [_emi_cell(margins.get(corner, {"error": "not run"})) for corner in corners]
            lines.append(f"| {entry['name']} | {design} | " + " | ".join(cells) + " |")
    lines.append("")

    # The choice
    chosen = data["chosen"]
    entry = next(entry for entry in data["candidates"] if entry["name"] == chosen["name"])
    lines += [f"Step 8 kept {chosen['name']}: {chosen['why']}."]
    if "no_tail_cap" in entry.get("faults", {}):
        bought, bounded, missing = [], [], []
        for corner in corners:
            clean, bare = entry["margins"].get(corner, {}), entry["faults"]["no_tail_cap"].get(corner, {})
            if "margin_db" not in clean or "margin_db" not in bare:
                missing.append(corner)
            elif clean.get("note") and bare.get("note"):
                bounded.append(corner)
            else:
                bought.append(f"{'at least ' if clean.get('note') else ''}{clean['margin_db'] - bare['margin_db']:+.2f} dB"
                              f" at {corner}")
        text = "Its tail-node capacitors buy " + (", ".join(bought) or "no resolved figure") + \
            " of 100 MHz margin (clean less no_tail_cap)."
        if bounded:
            text += f" At {', '.join(bounded)} both margins are bounds, so the bench does not resolve what they buy."
        if missing:
            text += f" At {', '.join(missing)} a margin has no value."
        lines.append(text)
    if chosen["faults_missed"]:
        lines.append(f"It does not catch {', '.join(chosen['faults_missed'])}, which stays listed in signoff/pending.")
    return lines + [""]


def perturbation_table(data):
    """The 100 MHz margin and CMRR at 1 MHz of the sized amplifier, clean and with one patch, the sizing held."""
    corners = data["corners"]
    designs = list(data["figures"])
    lines = ["## Perturbation with the sizing held", "",
             f"'{data['generated'].split(chr(39))[1]}' netlisted the present sizing twice, clean and with"
             f" {data['patch']} applied to a copy of the package, each with the tail estimate, and ran the"
             f" {data['frequency_hz'] / 1e6:g} MHz EMI bench against the clean reference and the rejection bench at every"
             f" sign-off corner on the schematic. The patch: {_first_sentence(data['about'])}", "",
             "| design | " + " | ".join(f"margin at {corner} (dB)" for corner in corners) + " | "
             + " | ".join(f"CMRR at {corner} (dB)" for corner in corners) + " |",
             "| --- |" + " --- |" * (2 * len(corners))]
    for design in designs:
        found = data["figures"][design]
        margins = [_emi_cell(found[corner]["margin"]) for corner in corners]
        rejection = [f"{found[corner]['rejection']['cmrr_db']:.1f}" if "cmrr_db" in found[corner]["rejection"]
                     else "no value" for corner in corners]
        lines.append(f"| {design} | " + " | ".join(margins + rejection) + " |")
    lines += ["", "Each margin cell gives the margin and, in parentheses, the transients that both searches used."]

    # Differences where both designs give a value
    if len(designs) == 2:
        clean, other = (data["figures"][design] for design in designs)
        words = []
        for corner in corners:
            before, after = clean[corner]["margin"], other[corner]["margin"]
            if before.get("note") and after.get("note"):
                words.append(f"no resolved margin at {corner} (both bounds)")
            elif "margin_db" in before and "margin_db" in after:
                words.append(f"{before['margin_db'] - after['margin_db']:+.2f} dB of margin at {corner}")
            cmrr = [found[corner]["rejection"].get("cmrr_db") for found in (clean, other)]
            if None not in cmrr:
                words.append(f"{cmrr[0] - cmrr[1]:+.1f} dB of CMRR at {corner}")
        lines += ["", f"The clean design over {designs[1]}: " + ", ".join(words) + "."]
    return lines + [""]


def _first_sentence(text):
    text = " ".join(text.split()).removeprefix("Deliberate test bug: ")
    return text.split(". ")[0].rstrip(".") + "."


def _outcome(entry):
    if "simulated" not in entry:
        return "not simulated"
    words = []
    if entry["missed_rows"]:
        words.append("misses " + ", ".join(entry["missed_rows"]))
    if entry["shortfalls"]:
        words.append(f"{len(entry['shortfalls'])} guard-band shortfalls")
    caught = entry.get("faults_caught", {})
    if caught:
        words.append("catches " + (", ".join(name for name, value in caught.items() if value) or "no fault"))
    return "; ".join(words) or "holds every row with its guard band"


def _pair(figure):
    if "error" in figure or "ugf_mhz" not in figure:
        return "n/a"
    return f"{figure['ugf_mhz']:.2f} / {figure['pm_deg']:.1f}"


def _emi_cell(found):
    if "error" in found:
        return "no value: " + re.sub(r"^FAIL at [^:]*, corner [^:]*: ", "", found["error"])
    bound = "at least " if found.get("note") else ""
    return f"{bound}{found['margin_db']:.2f} ({found['runs']})"


def bare_load(bare, amplifier, order):
    """One sentence on the systematic offset that the same sizing has without the load's cascodes."""
    values = [bare["offset_systematic_mv"][name] for name in order if bare["offset_systematic_mv"].get(name) is not None]
    if not values:
        return "Without them the follower has no operating point in the tables."
    spread = max(values) - min(values)
    listed = ", ".join(f"{value:.1f}" for value in values)
    load_fingers = amplifier["devices"]["MN1"]["fingers"]
    return (f"Without them, and with the MN4 count that serves it best ({bare['mn4_fingers']} against MN1's "
            f"{load_fingers}), the tables give {listed} mV of systematic offset at the four corners of the table below,"
            f" a spread of {spread:.1f} mV. One step of MN4 (two fingers) moves the ratio by {200 / load_fingers:.0f} %.")


def devices_table(block, title, resistor_name):
    lines = [f"## {title}", "", "Each device's gm/ID, current and region are those of the follower at vcm at the typical corner.", "",
             "| device | role | fingers | W (um) | L (um) | gm/ID (1/V) | ID (uA) | region |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for name in ORDER:
        if name not in block["devices"]:
            continue
        device = block["devices"][name]
        lines.append(f"| {name} | {ROLES[name]} | {device['fingers']} | {device['width_um']:g} | {device['length_um']:g} "
                     f"| {device['gm_id']:g} | {device['id_ua']:.2f} | {device['region']} |")
    lines += ["", "| passive | value | made of |", "| --- | --- | --- |"]
    for name, capacitor in sorted(block["capacitors"].items()):
        lines.append(f"| {name} | {capacitor['value_ff']:.0f} fF | {capacitor['units']} MIM units of "
                     f"{capacitor['unit_um']:g} x {capacitor['unit_um']:g} um ({capacitor['rows']} x {capacitor['columns']}) |")
    for name, resistor in sorted(block["resistors"].items()):
        lines.append(f"| {name} | {resistor['ohm'] / 1e3:.2f} kOhm | {resistor['segments']} {resistor_name} segments of "
                     f"{resistor['width_um']:g} x {resistor['segment_length_um']:g} um |")
    return lines + [""]


# Predicted against simulated at the typical corner: figure, key, tolerance, kind
TOLERANCES = [
    ("DC gain", "gain_db", 3.0, "dB"),
    ("unity-gain frequency", "ugf_mhz", 0.20, "share"),
    ("phase margin", "pm_deg", 8.0, "deg"),
    ("systematic offset", "offset_systematic_mv", 1.0, "mV"),
    ("supply current", "idd_ua", 0.02, "share"),
    ("load natural frequency", "load_fn_mhz", 0.20, "share"),
    ("load damping", "load_zeta", 0.20, "share"),
]


def comparison(predicted, simulated, corner="tt"):
    """Rows of the tables' prediction against the schematic's simulation at one corner, each within its tolerance or not."""
    lines = [f"## Predicted against simulated at {corner}", "",
             "| figure | predicted | simulated | tolerance | within |", "| --- | --- | --- | --- | --- |"]
    for label, key, tolerance, kind in TOLERANCES:
        if "error" in predicted.get(corner, {"error": ""}) or "error" in simulated.get(corner, {"error": ""}):
            lines.append(f"| {label} | n/a | n/a | | no |")
            continue
        guess, found = predicted[corner][key], simulated[corner][key]
        if kind == "share":
            within = abs(guess - found) <= tolerance * abs(found)
            allowed = f"{100 * tolerance:g} %"
        else:
            within = abs(guess - found) <= tolerance
            allowed = f"{tolerance:g} {kind}"
        lines.append(f"| {label} | {guess:g} | {found:g} | {allowed} | {'yes' if within else 'no'} |")
    return lines + [""]


PREDICTED_ROWS = [
    ("DC gain (dB)", "gain_db", "{:.1f}"),
    ("unity-gain frequency (MHz)", "ugf_mhz", "{:.2f}"),
    ("phase margin (deg)", "pm_deg", "{:.1f}"),
    ("supply current (uA)", "idd_ua", "{:.1f}"),
    ("window low edge (V)", ("window_v", 0), "{:.3f}"),
    ("window high edge (V)", ("window_v", 1), "{:.3f}"),
    ("saturation window low edge (V)", ("saturated_v", 0), "{:.3f}"),
    ("saturation window high edge (V)", ("saturated_v", 1), "{:.3f}"),
    ("MN6 saturation margin at the window target's low end (mV)", "sat_margin_mn6_mv", "{:.0f}"),
    ("MN6C saturation margin at the window target's low end (mV)", "sat_margin_mn6c_mv", "{:.0f}"),
    ("load natural frequency, or mirror pole of a plain load (MHz)", "load_fn_mhz", "{:.1f}"),
    ("load damping", "load_zeta", "{:.2f}"),
    ("systematic offset (mV)", "offset_systematic_mv", "{:.2f}"),
    ("random offset, 1 sigma (mV)", "offset_sigma_mv", "{:.2f}"),
    ("\\|systematic\\| + 3 sigma (mV)", "offset_3sigma_mv", "{:.2f}"),
    ("second pole (MHz)", "p2_mhz", "{:.1f}"),
    ("zero of RZ and CC (MHz)", "zero_mhz", "{:.1f}"),
    ("3 dB corner of the filters in the loop (MHz)", "filter_mhz", "{:.1f}"),
]

# The simulated table holds what the benches measure, and the step's figures
SIMULATED_ROWS = [row for row in PREDICTED_ROWS if row[1] in (
    "gain_db", "ugf_mhz", "pm_deg", "idd_ua", "load_fn_mhz", "load_zeta", "offset_systematic_mv", "offset_3sigma_mv")
    or row[1] in (("window_v", 0), ("window_v", 1))] + [
    ("step overshoot (%)", "overshoot_pct", "{:.1f}"),
    ("step ringing (mV)", "ringing_mv", "{:.3f}"),
]


def emi_table(margins, order, estimate=None, immunity_file=None):
    """The EMI benches on the schematic: margin, and the amplifier's and the reference's thresholds."""
    names = [name for name in order if name in margins]
    if estimate is None:
        tail_text = (" The schematic has no n-well, junction or wiring capacitance on the tail node, so these margins"
                     " read high until the extracted top cell is measured.")
    else:
        tail_text = (f" The amplifier's netlist carries the tail estimate of {estimate['tail_vss_ff']:.1f} fF to vss, and"
                     " no other layout parasitic.")
    source = (f" The 100 MHz row is the chosen candidate's of {immunity_file}, and step 9 ran no EMI bench."
              if immunity_file else "")
    lines = ["## EMI margins of the schematic", "",
             "Each cell gives the margin of the amplifier's 100 mV threshold over the reference's, then both thresholds"
             " (peak mV), from the EMI benches on the schematic." + tail_text + source, "",
             "| frequency | " + " | ".join(names) + " |", "| --- |" + " --- |" * len(names)]
    frequencies = sorted({key for name in names for key in margins[name]}, key=float)
    for megahertz in frequencies:
        cells = []
        for name in names:
            found = margins[name].get(megahertz, {"error": "not run"})
            if "error" in found:
                cells.append(f"failed: {found['error']}")
            else:
                bound = "at least " if found["note"] else ""
                cells.append(f"{bound}{found['margin_db']:.2f} dB ({found['threshold_mv']:.0f} / {found['reference_mv']:.0f})")
        lines.append(f"| {megahertz} MHz | " + " | ".join(cells) + " |")
    return lines + [""]


def split_table(split, guard_db=2.0, caught_db=1.0, limit_db=6.0):
    """The attempts of the immunity split by hand: clean and faulted margins at every corner, and the outcome."""
    corners = split["corners"]
    megahertz = split["frequency_hz"] / 1e6
    lines = ["## Immunity split by hand", "",
             f"Sizing step 8 is not built, so the filter and tail-node capacitors are chosen by hand. '{split['written_by']}'"
             f" ran each attempt of {split['split_file']}: it sized the amplifier with the attempt's choices (step 9"
             " without its EMI benches), planted each fault of the sign-off configuration in a copy of the package,"
             f" and ran the EMI bench at {megahertz:g} MHz at every sign-off corner on the schematic, against the"
             f" attempt's own reference. The bench allowed a design {split['limit']} transients, against the EMI"
             f" method's {split['method_limit']} that sign-off keeps. A cell gives the margin in dB, 'at least' where"
             " the amplifier did not cross below its ceiling, and 'no value' with the bench's reason where a search"
             " failed. The worst column is the least margin measured. The target is"
             f" {limit_db + guard_db:g} dB clean at every corner. As in sign-off, the faults are judged only where the"
             f" clean design holds {limit_db:g} dB at every corner, and a fault is caught where its margin is at least"
             f" {caught_db:g} dB below {limit_db:g} dB at one corner or more.", "",
             "| attempt | design | " + " | ".join(corners) + " | worst |", "| --- | --- |" + " --- |" * (len(corners) + 1)]
    outcome = []
    for attempt in split["attempts"]:
        for design in ["clean"] + split["faults"]:
            figures = attempt["margins"][design]
            cells = []
            for corner in corners:
                found = figures.get(corner, {"error": "not run"})
                if "error" in found:
                    cells.append("no value: " + re.sub(r"^FAIL at [^:]*, corner [^:]*: ", "", found["error"]))
                else:
                    cells.append(f"{'at least ' if found['bound'] else ''}{found['margin_db']:.2f}")
            least = _least(figures, corners)
            cells.append("none" if least is None else f"{least[1]:.2f} ({least[0]})")
            lines.append(f"| {attempt['name']} | {design} | " + " | ".join(cells) + " |")

        # Judge the attempt's clean margin, then its faults where the clean design holds the limit everywhere
        clean_figures = attempt["margins"]["clean"]
        unmeasured = [corner for corner in corners if "margin_db" not in clean_figures.get(corner, {})]
        least = _least(clean_figures, corners)
        if least is None:
            clean = "no clean margin was measured"
        else:
            reaches = not unmeasured and least[1] >= limit_db + guard_db
            clean = (f"the least clean margin measured is {least[1]:.2f} dB at {least[0]}, "
                     + ("which reaches" if reaches else "short of") + f" {limit_db + guard_db:g} dB")
        if unmeasured:
            clean += f", with no value at {', '.join(unmeasured)}"
        if unmeasured or least[1] < limit_db:
            faults = f"the faults are not judged, because the clean design does not hold {limit_db:g} dB at every corner"
        else:
            caught = [name for name in split["faults"] if any(
                found.get("margin_db", limit_db) <= limit_db - caught_db and not found.get("bound")
                for found in attempt["margins"][name].values())]
            missed = [name for name in split["faults"] if name not in caught]
            faults = f"caught {', '.join(caught) or 'no fault'}, not caught {', '.join(missed) or 'none'}"
        shortfalls = "; ".join(attempt["shortfalls"]) or "none"
        outcome.append(f"- {attempt['name']} ({attempt['about']}): {clean}; {faults}; sizing shortfalls: {shortfalls}")
    return lines + ["", *outcome, ""]


def _least(figures, corners):
    """(corner, margin) of the least margin measured, or None where no corner has one."""
    measured = [(corner, figures[corner]["margin_db"]) for corner in corners
                if corner in figures and "margin_db" in figures[corner]]
    if not measured:
        return None

    # Take the first corner in the file's order on a tie
    return min(measured, key=lambda pair: pair[1])


def parasitics_table(extracted, amplifier, signoff=None, estimate=None):
    """The tail's capacitance to vss in the extracted input pair, beside what the sizing puts there."""
    lines = ["## Tail capacitance of the drawn pair", ""]
    if extracted is None:
        return lines + ["No extraction was given to this report. Run 'make report' after the layout to add it.", ""]
    pair = extracted["input_pair"]
    tail_caps = [amplifier["capacitors"][name]["value_ff"] for name in ("CT1", "CT2") if name in amplifier["capacitors"]]
    lines += ["Sign-off's extraction of input_pair (`signoff extract`) puts this capacitance from the tail to vss. Most"
              " of it is the pair's n-well, which sits on the tail. The n-well figure is its drawn area times the"
              " area capacitance of the kit's extraction rules, so the rest is wiring. The pair's junctions add"
              " nothing here, because the sources and the n-well are both the tail, and the drain junctions tie da"
              " and db to the tail, not to vss. " + _estimate_sentence(estimate), "",
              "| figure | extracted input_pair | the sizing |", "| --- | --- | --- |",
              f"| tail to vss | {pair['tail_vss_ff']:.1f} fF | {_estimated(estimate, 'tail_vss_ff')} |",
              f"| n-well of the pair | {pair['well_ff']:.1f} fF ({pair['well_um2']:.1f} um2) | "
              + (f"{estimate['well_area_ff']:.1f} fF ({estimate['well_um2']:.1f} um2) |" if estimate else "none |")]
    if signoff is not None:
        lines.append(f"| tail to vss in the extracted emi_opamp (sign-off's netlist) | {signoff['tail_vss_ff']:.1f} fF"
                     f" | {_estimated(estimate, 'tail_vss_ff')} |")
    if tail_caps:
        lines.append(f"| tail-node capacitors CT1, CT2 (tail to the filtered inputs) | | "
                     + ", ".join(f"{value:.0f} fF" for value in tail_caps) + " |")
    return lines + [""]


def _estimate_sentence(estimate):
    if estimate is None:
        return ("The sizing puts no capacitance from the tail to vss, because the tables' loop takes the tail as"
                " following the filtered inputs and the kit has no estimate of the pair's well yet.")
    return (f"The sizing's benches carry the estimate of {estimate['tail_vss_ff']:.1f} fF from the tail to vss as an"
            " include of their own, worked from the drawn pair (its n-well, the edge of its n-tap ring and its tail"
            " wiring), while the tables' loop takes the tail as following the filtered inputs.")


def _estimated(estimate, key):
    return f"{estimate[key]:.1f} fF (estimate)" if estimate else "0 fF"


def extracted_emi_table(schematic, signoff, order):
    """The EMI margins of the schematic beside those of the extracted amplifier in a sign-off run."""
    extracted = signoff["emi"]
    names = [name for name in order if any(name in corners for corners in extracted.values())]
    lines = ["## EMI margins after extraction", "",
             "Each cell gives the schematic's margin from step 9 above, then the extracted amplifier's margin from"
             f" sign-off's EMI benches, as {signoff['generator']} read them. Where step 9 ran no EMI bench at a"
             " frequency, the cell gives the extracted margin alone. The reference stays at schematic level in"
             " both.", "",
             "| frequency | " + " | ".join(names) + " |", "| --- |" + " --- |" * len(names)]
    for bench in sorted(extracted, key=lambda key: float(key.removeprefix("emi_").removesuffix("mhz"))):
        megahertz = bench.removeprefix("emi_").removesuffix("mhz")
        cells = []
        for name in names:
            before = schematic.get(name, {}).get(megahertz, {"error": "not run"})
            after = extracted[bench].get(name, {"error": "not run"})
            if before.get("error") == "not run":
                cells.append(_margin(after, after.get("bound")))
            else:
                cells.append(f"{_margin(before, before.get('note'))} / {_margin(after, after.get('bound'))}")
        lines.append(f"| {megahertz} MHz | " + " | ".join(cells) + " |")
    return lines + [""]


def _margin(found, bound):
    if "error" in found:
        return "failed"
    return f"{'at least ' if bound else ''}{found['margin_db']:.2f} dB"


def crossing_table(crossing, targets):
    """The window, loop, load and step benches at the slow and cold crossing on the extracted netlist."""
    value = crossing["figures"]
    low, high = targets["window_low_v"], targets["window_high_v"]
    rows = [
        ("window low edge (V)", f"{value['low_v']:.3f}", f"at most {low:.3f}", value["low_v"] <= low),
        ("window high edge (V)", f"{value['high_v']:.3f}", f"at least {high:.3f}", value["high_v"] >= high),
        ("DC gain (dB)", f"{value['gain_db']:.1f}", "at least 65", value["gain_db"] >= 65),
        ("unity-gain frequency (MHz)", f"{value['ugf_mhz']:.2f}", "at least 5", value["ugf_mhz"] >= 5),
        ("phase margin (deg)", f"{value['pm_deg']:.1f}", "at least 55", value["pm_deg"] >= 55),
        ("load damping", f"{value['load_zeta']:.2f}", "0.7 to 1.4", 0.7 <= value["load_zeta"] <= 1.4),
        ("load natural frequency (MHz)", f"{value['load_fn_mhz']:.1f}", "none", True),
        ("step overshoot (%)", f"{value['overshoot_pct']:.1f}", "none", True),
        ("step ringing (mV)", f"{value['ringing_mv']:.3f}", "at most 1", value["ringing_mv"] <= 1.0),
    ]
    lines = ["## Slow and cold crossing on the extracted netlist", "",
             f"The window, loop, load and step benches ran once at {crossing['corner']} (ss, the lowest temperature and"
             " supply of the limits file) on sign-off's extracted netlist, outside CI. The crossing is not a sign-off"
             " corner, so a row that misses here is listed in signoff/pending and not sized for.", "",
             "| figure | extracted | specification | holds |", "| --- | --- | --- | --- |"]
    lines += [f"| {name} | {text} | {limit} | {'yes' if holds else 'no'} |" for name, text, limit, holds in rows]
    return lines + [""]


def offset_table(offset, targets, order):
    """Sign-off's offset Monte Carlo on the extracted netlist beside the same seeds on the schematic."""
    names = [name for name in order if name in offset]
    limit = targets["limits"]["offset_mv"] if "limits" in targets else None
    lines = ["## Offset Monte Carlo, extracted against schematic", "",
             "Sign-off ran the offset bench with mismatch at each seed on the extracted netlist, and 'hodemir extracted'"
             " ran the same seeds and models on xschem's netlist. The extracted netlist numbers its devices otherwise,"
             " so one seed does not give a device the same mismatch in both, and only the statistics compare. Worst is"
             " the mean plus or minus 3 sigma (sample sigma), signed, as sign-off holds it"
             + (f" to {limit:g} mV." if limit else "."), "",
             "| corner | netlist | mean (mV) | sigma (mV) | worst (mV) |", "| --- | --- | --- | --- | --- |"]
    for name in names:
        for side in ("extracted", "schematic"):
            value = offset[name][side]
            lines.append(f"| {name} | {side} | {value['mean_mv']:+.3f} | {value['sigma_mv']:.3f} | {value['worst_mv']:+.3f} |")
    for name in names:
        extracted, schematic = offset[name]["extracted"], offset[name]["schematic"]
        lines.append("")
        lines.append(f"At {name} the layout's share (extracted less schematic) is {extracted['mean_mv'] - schematic['mean_mv']:+.3f} mV"
                     f" in the mean, {extracted['sigma_mv'] - schematic['sigma_mv']:+.3f} mV in sigma and"
                     f" {abs(extracted['worst_mv']) - abs(schematic['worst_mv']):+.3f} mV in the magnitude of the worst.")
    return lines + [""]


def corner_table(figures, title, order, rows=None):
    """One column a corner, in the order of the limits file and the crossing."""
    rows = rows or PREDICTED_ROWS
    names = [name for name in order if name in figures]
    lines = [f"## {title}", "", "| figure | " + " | ".join(names) + " |", "| --- |" + " --- |" * len(names)]
    for label, key, form in rows:
        cells = []
        for name in names:
            figure = figures[name]
            if "error" in figure:
                cells.append("no operating point")
                continue
            value = figure[key[0]][key[1]] if isinstance(key, tuple) and figure[key[0]] else figure.get(key if isinstance(key, str) else "")
            cells.append("n/a" if value is None else form.format(value))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    errors = [f"- {name}: {figures[name]['error']}" for name in names if "error" in figures[name]]
    lines += [""] + (errors + [""] if errors else [])
    if "slow_cold" in figures:
        lines.append("The crossing slow_cold is ss at the lowest temperature and supply of the limits file. The sizing"
                     " holds only the window there and lists the rows that it misses.")
    return lines + [""]
