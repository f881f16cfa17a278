# SKY130 1.8 V kit

import os
import pathlib

from hodemir.kits import ModelError, library_section

NAME = "sky130"

# Models, one library with a section for each process corner
MODEL_LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

# Devices
DEVICES = {
    "nmos": "sky130_fd_pr__nfet_01v8",
    "pmos": "sky130_fd_pr__pfet_01v8",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
}

# Resistor of the filter and the nulling resistor
RESISTOR = "sky130_fd_pr__res_high_po"
RESISTOR_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)

# Passive models as the kit writes them: the MIM's area capacitance and edge
# growth, and res_high_po's body sheet, head and width loss, for each passive
# corner (typ, high, low)
MIM_AREA_F_UM2 = {"typ": 2.0e-15, "high": 2.23e-15, "low": 1.78e-15}
MIM_GROWTH_UM = {"typ": 0.15, "high": 0.245, "low": 0.055}
RES_SHEET_OHM = {"typ": 325.0, "high": 370.0, "low": 277.0}
RES_HEAD_OHM_UM = {"typ": 345.8312, "high": 389.06, "low": 302.60}
RES_TC1 = 0.514e-3
RES_TC2 = 0.122e-5
RES_TNOM = 30.0

# n-well to substrate capacitance per area, the figure of the kit's Magic extraction rules
NWELL_AREA_F_UM2 = 120e-18
# n-well fringe to substrate: none, sky130A.tech's extraction rules give the n-well an area capacitance only
NWELL_PERIMETER_F_UM = 0.0

# Wiring capacitances of the same rules (sky130A.tech, nominal variant): each
# conductor's area and perimeter capacitance to substrate, and its area
# capacitance over a conductor below it, where tap stands for Magic's active
# outside devices
WIRE_AREA_F_UM2 = {"poly": 106.13e-18, "li": 36.99e-18, "met1": 25.78e-18, "met2": 17.5e-18}
WIRE_PERIMETER_F_UM = {"poly": 55.27e-18, "li": 40.70e-18, "met1": 40.57e-18, "met2": 37.76e-18}
WIRE_OVERLAP_F_UM2 = {
    ("li", "tap"): 55.3e-18, ("li", "poly"): 94.16e-18,
    ("met1", "tap"): 33.6e-18, ("met1", "poly"): 44.81e-18, ("met1", "li"): 114.20e-18,
    ("met2", "tap"): 20.8e-18, ("met2", "poly"): 24.50e-18, ("met2", "li"): 37.56e-18, ("met2", "met1"): 133.86e-18,
}

# Mismatch of the threshold voltage (V um), sigma = value / sqrt(W L), read
# from the kit's global model parameters
MISMATCH_FILE = "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice"
MISMATCH_PARAMETERS = {"nmos": "sw_mm_vth0_sky130_fd_pr__nfet_01v8", "pmos": "sw_mm_vth0_sky130_fd_pr__pfet_01v8"}


def mim_farad(unit_um, corner="typ"):
    """One square MIM unit."""
    side = unit_um + MIM_GROWTH_UM[corner]
    return MIM_AREA_F_UM2[corner] * side * side


def resistor_ohm(width_um, length_um, corner="typ", temp=27.0):
    """One res_high_po segment: the lumped heads and the body."""
    weff = width_um - 0.001 - 0.0672 * max(0.69 - width_um, 0.0)
    head = RES_HEAD_OHM_UM[corner] / (weff + 0.1558)
    delta = temp - RES_TNOM
    body = RES_SHEET_OHM[corner] * (length_um + 0.247) / weff * (1 + RES_TC1 * delta + RES_TC2 * delta * delta)
    return head + body


# Every device is a whole number of fingers of this width (um), because the
# current per width is not constant across widths on this kit.
FINGER_WIDTH_UM = {"nmos": 5.0, "pmos": 5.0}
MIN_LENGTH_UM = {"nmos": 0.35, "pmos": 0.35}

# Drawing grid (um) and database unit
GRID_UM = 0.005
DBU_UM = 0.001

# GDS layers: name -> (layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "pwell_label": (64, 59),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_rs": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "text": (83, 44),
}

# LEF layers of the metals: name in LAYERS -> name in the kit's technology LEF
LEF_LAYERS = {
    "li": "li1",
    "met1": "met1",
    "met2": "met2",
    "met3": "met3",
    "met4": "met4",
}

# Implant that marks each device and tap type
IMPLANT = {"nmos": "nsdm", "pmos": "psdm", "ptap": "psdm", "ntap": "nsdm"}

# Rules that the primitives need (um). Names follow the generic layer names.
RULES = {
    # diffusion and tap
    "diff.width": 0.15,
    "diff.space": 0.27,
    "tap.width": 0.15,
    "diff.tap_space": 0.27,
    # well
    "nwell.width": 0.84,
    "nwell.space": 1.27,
    "nwell.enclose_pdiff": 0.18,
    "nwell.enclose_ntap": 0.18,
    "nwell.space_ndiff": 0.34,
    "nwell.space_ptap": 0.13,
    # implants
    "implant.width": 0.38,
    "implant.space": 0.38,
    "implant.enclose_diff": 0.125,
    # poly
    "poly.width": 0.15,
    "poly.space": 0.21,
    "poly.endcap": 0.13,
    "poly.space_diff": 0.075,
    # local interconnect contact
    "licon.size": 0.17,
    "licon.space": 0.17,
    "licon.diff_enclose": 0.06,
    "licon.tap_enclose": 0.12,
    "licon.poly_enclose": 0.08,
    "licon.gate_space": 0.055,
    "licon.poly_diff_space": 0.19,
    "npc.enclose_licon": 0.1,
    "npc.width": 0.27,
    # local interconnect
    "li.width": 0.17,
    "li.space": 0.17,
    "li.enclose_licon": 0.08,
    "li.area": 0.0561,
    # first metal and its contact
    "mcon.size": 0.17,
    "mcon.space": 0.19,
    "met1.enclose_mcon": 0.06,
    "met1.width": 0.14,
    "met1.space": 0.14,
    "met1.area": 0.083,
    # via1 and second metal
    "via1.size": 0.15,
    "via1.space": 0.17,
    "met1.enclose_via1": 0.085,
    "met1.enclose_via1_side": 0.055,
    "met2.enclose_via1": 0.085,
    "met2.enclose_via1_side": 0.055,
    "met2.width": 0.14,
    "met2.space": 0.14,
    "met2.area": 0.0676,
    # via2 and third metal
    "via2.size": 0.2,
    "via2.space": 0.2,
    "met2.enclose_via2": 0.085,
    "met3.enclose_via2": 0.085,
    "met3.width": 0.3,
    "met3.space": 0.3,
    "met3.area": 0.24,
    # via3 and fourth metal
    "via3.size": 0.2,
    "via3.space": 0.2,
    "met3.enclose_via3": 0.09,
    "met4.enclose_via3": 0.065,
    "met4.width": 0.3,
    "met4.space": 0.3,
    # MIM capacitor
    "capm.width": 1.0,
    "capm.space": 0.84,
    "met3.enclose_capm": 0.14,
    "capm.enclose_via3": 0.14,
    "capm.space_via3": 0.14,
    "capm.space_met3": 0.5,
    "mim.bottom_space_met3": 1.2,
    # precision poly resistor, marked by poly_rs over its body
    "rpm.width": 1.27,
    "rpm.enclose_resistor": 0.2,
    "psdm.enclose_resistor": 0.11,
    "npc.enclose_resistor": 0.095,
    "resistor.space_poly": 0.48,
    "resistor.space_tap": 0.48,
    "resistor.contact_run": 2.16,
    # contact slots on a resistor head, long side along the resistor
    "licon.slot_width": 0.19,
    "licon.slot_length": 2.0,
    "licon.slot_poly_enclose": 0.08,
    "licon.slot_side_space": 0.51,
}

# Lookup tables
# One finger of each type is swept at every length (um). Bias grids are
# (start, stop, step) in V, except the body bias, which is a list.
LUT_LENGTHS_UM = (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
LUT_VGS_V = (0.0, 2.0, 0.025)
LUT_VDS_V = (0.0, 2.0, 0.05)
LUT_VSB_V = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0)

# Drain and source strip of the swept finger (um from the gate edge). The
# tables hold the junction capacitances of an unshared finger.
LUT_DIFFUSION_UM = 0.29

# BSIM4 outputs saved for each finger
LUT_OUTPUTS = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cgb", "cdd", "capbd", "capbs",
               "cgso", "cgdo", "cgbo")

# Compiled models to load at start-up
OSDI = ()


def libraries(corner):
    """Model library sections that the lookup tables load at a corner, as (library, section)."""
    return [(MODEL_LIBRARY, corner.process)]


def model_cards(corner, mismatch=False):
    """Cards of the corner's process section written out, with the passive corner swapped in."""
    section = corner.process + ("_mm" if mismatch else "")
    library = pathlib.Path(os.path.expandvars(MODEL_LIBRARY))
    lines = list(_section(library, section))

    # The kit pairs its passive corners with typical transistors only, so they are swapped in here
    if corner.res != "typ" or corner.cap != "typ":
        text = "\n".join(lines)
        if "res_nom" not in text or "cap_nom" not in text:
            raise ModelError(f"section {section} of {library} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        lines = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}").split("\n")
    return lines


def finger(name, nodes, kind, width_um, length_um):
    """Instance line of one unshared finger."""
    area, perimeter = width_um * LUT_DIFFUSION_UM, 2 * (width_um + LUT_DIFFUSION_UM)
    return (f"{name} {nodes} {DEVICES[kind]} w={width_um:g} l={length_um:g} nf=1 "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def vector(name, kind, output):
    """ngspice name of one output of the BSIM4 device inside the subcircuit instance name."""
    return f"@m.{name}.m{DEVICES[kind]}[{output}]"


def lut_quantities(get):
    """Stored quantities from the BSIM4 outputs, overlaps added to the intrinsic capacitances."""
    return {
        "id": get("id"), "gm": get("gm"), "gds": get("gds"), "gmbs": get("gmbs"),
        "vth": abs(get("vth")), "vdsat": abs(get("vdsat")),
        "cgg": get("cgg") + get("cgso") + get("cgdo") + get("cgbo"),
        "cgs": get("cgso") - get("cgs"),
        "cgd": get("cgdo") - get("cgd"),
        "cgb": get("cgbo") - get("cgb"),
        "cdd": get("cdd") + get("capbd") + get("cgdo"),
        "cdb": get("capbd"),
        "csb": get("capbs"),
    }


def _section(path, name):
    """The cards of a model library's section, with whole paths, and the sections that it calls written out."""
    for line in library_section(path, name).split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line
