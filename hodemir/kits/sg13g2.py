# SG13G2 1.2 V kit

from hodemir.kits import expand, library_section

NAME = "sg13g2"

# Models, one corner library each for the MOS devices, resistors and capacitors
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
MODEL_LIBRARY = f"{MODELS}/cornerMOSlv.lib"
RESISTOR_LIBRARY = f"{MODELS}/cornerRES.lib"
CAPACITOR_LIBRARY = f"{MODELS}/cornerCAP.lib"

# Compiled models to load at start-up: PSP, its NQS form, the r3 resistor and the MOS varactor
OSDI = tuple(f"$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/{name}"
             for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"))

# Devices
DEVICES = {
    "nmos": "sg13_lv_nmos",
    "pmos": "sg13_lv_pmos",
    "mim": "cap_cmim",
}

# Resistor of the filter and the nulling resistor. The kit sets only a least
# rppd width (Rppd.a, 0.5 um), so the sizing picks from a short list that
# starts there and doubles, to keep the resistor cells to a few drawn widths.
RESISTOR = "rppd"
RESISTOR_WIDTHS_UM = (0.5, 1.0, 2.0, 4.0)

# Passive models as the kit writes them, for each passive corner (typ, wcs,
# bcs): cmim's area capacitance (cornerCAP.lib) with its fixed edge term, and
# rppd's sheet resistance (cornerRES.lib) with its width growth and the head
# resistance of each end, which has its own temperature coefficient
MIM_AREA_F_UM2 = {"typ": 1.5e-15, "wcs": 1.65e-15, "bcs": 1.35e-15}
MIM_EDGE_F_UM = 40e-18
RES_SHEET_OHM = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
RES_WIDTH_GROWTH_UM = 0.012
RES_HEAD_OHM_UM = 35.0
RES_TC1 = 170e-6
RES_TC2 = 0.4e-6
RES_HEAD_TC1 = -950e-6
RES_TNOM = 27.0

# Mismatch of the threshold voltage (V um), sigma = value / sqrt(W L), read
# from the kit's mismatch parameters
MISMATCH_FILE = f"{MODELS}/sg13g2_moslv_mismatch.lib"
MISMATCH_PARAMETERS = {"nmos": "sg13g2_lv_nmos_delvto_mm", "pmos": "sg13g2_lv_pmos_delvto_mm"}


def mim_farad(unit_um, corner="typ"):
    """One square cmim unit, at 27 C (its temperature coefficients move it by 0.03 % over the corners)."""
    return MIM_AREA_F_UM2[corner] * unit_um * unit_um + MIM_EDGE_F_UM * 4 * unit_um


def resistor_ohm(width_um, length_um, corner="typ", temp=27.0):
    """One rppd segment: the body and both heads."""
    delta = temp - RES_TNOM
    body = RES_SHEET_OHM[corner] * length_um / (width_um + RES_WIDTH_GROWTH_UM) * (1 + RES_TC1 * delta + RES_TC2 * delta * delta)
    heads = 2 * RES_HEAD_OHM_UM / width_um * (1 + RES_HEAD_TC1 * delta)
    return body + heads


# Every device is a whole number of fingers of this width (um), because the
# current per width is not constant across widths. 5 um lies inside the
# models' fitted range of 0.15 to 10 um a finger and in the span of 3 to 10 um
# where the PMOS current per width stays within 4 % of its value at 5 um,
# while the NMOS current per width still rises by 2 to 8 % per um there.
FINGER_WIDTH_UM = {"nmos": 5.0, "pmos": 5.0}
MIN_LENGTH_UM = {"nmos": 0.13, "pmos": 0.13}

# Drawing grid (um) and database unit
GRID_UM = 0.005
DBU_UM = 0.001

# Rules that the sizing reads (um): the least side of a cap_cmim unit, the
# kit's cmim_minLW in its sg13g2_tech.json
RULES = {
    "capm.width": 1.14,
}

# Lookup tables
# One finger of each type is swept at every length (um), up to the models'
# longest. Bias grids are (start, stop, step) in V, except the body bias,
# which is a list.
LUT_LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0)
LUT_VGS_V = (0.0, 1.4, 0.025)
LUT_VDS_V = (0.0, 1.4, 0.05)
LUT_VSB_V = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6)

# Drain and source strip of the swept finger (um from the gate edge), the
# models' z1. The tables hold the junction capacitances of an unshared finger.
LUT_DIFFUSION_UM = 0.34

# PSP outputs saved for each finger
LUT_OUTPUTS = ("ids", "gm", "gds", "gmb", "vth", "vdss", "cgg", "cgs", "cgd", "cgb", "cdd", "cjd", "cjs",
               "cgsol", "cgdol", "lp_cgbov")


def libraries(corner, mismatch=False):
    """Model library sections of a corner, as (library, section): transistors, resistors, capacitors."""
    suffix = "_mismatch" if mismatch else ""
    return [(MODEL_LIBRARY, f"mos_{corner.process}{suffix}"), (RESISTOR_LIBRARY, f"res_{corner.res}{suffix}"),
            (CAPACITOR_LIBRARY, f"cap_{corner.cap}{suffix}")]


def model_cards(corner, mismatch=False):
    """The .lib cards of a corner, each section checked in its library."""
    cards = []
    for library, section in libraries(corner, mismatch):
        path = expand(library)
        library_section(path, section)
        cards.append(f".lib {path} {section}")
    return cards


def finger(name, nodes, kind, width_um, length_um):
    """Instance line of one finger, whose diffusion the model draws from z1."""
    return (f"{name} {nodes} {DEVICES[kind]} w={width_um:g}u l={length_um:g}u ng=1 "
            f"z1={LUT_DIFFUSION_UM:g}u")


def vector(name, kind, output):
    """ngspice name of one output of the PSP device inside the subcircuit instance name."""
    return f"@n.{name}.n{DEVICES[kind]}[{output}]"


def lut_quantities(get):
    """Stored quantities from the PSP outputs, overlaps added to the intrinsic capacitances.

    PSP gives its intrinsic capacitances as positive values, without the
    overlaps (cgsol, cgdol and the gate-bulk lp_cgbov) or the junctions (cjs, cjd).
    """
    return {
        "id": get("ids"), "gm": get("gm"), "gds": get("gds"), "gmbs": get("gmb"),
        "vth": abs(get("vth")), "vdsat": abs(get("vdss")),
        "cgg": get("cgg") + get("cgsol") + get("cgdol") + get("lp_cgbov"),
        "cgs": get("cgs") + get("cgsol"),
        "cgd": get("cgd") + get("cgdol"),
        "cgb": get("cgb") + get("lp_cgbov"),
        "cdd": get("cdd") + get("cjd") + get("cgdol"),
        "cdb": get("cjd"),
        "csb": get("cjs"),
    }
