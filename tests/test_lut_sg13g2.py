# SG13G2 lookup tables and ngspice runs

import math
import pathlib
import re
import types

import pytest

from hodemir import benches, corners, kits, lut
from tests import conftest

ROOT = pathlib.Path(__file__).parents[1]
LIMITS = ROOT / "signoff" / "opamp_sg13g2.limits.toml"


@pytest.fixture(scope="session")
def kit():
    return kits.load("sg13g2")


@pytest.fixture(scope="session")
def sign_off():
    return {corner.name: corner for corner in corners.with_crossing(corners.load(LIMITS))}


@pytest.fixture(scope="session")
def table(kit, sign_off, tmp_path_factory):
    """The tt table that make built, when it is fresh, or a new one."""
    built = ROOT / "build" / "lut"
    try:
        found = lut.load(kit, sign_off["tt"], built)
        print(f"\nlut: using the fresh sg13g2 tt table in {built}")
        return found
    except lut.TableError as error:
        out = tmp_path_factory.mktemp("lut_sg13g2")
        print(f"\nlut: {error}; building the sg13g2 tt table in {out}")
        lut.build(kit, [sign_off["tt"]], out, jobs=1)
        return lut.load(kit, sign_off["tt"], out)


def printed(kit, corner, lines, analysis, vectors, folder):
    """Run one analysis of the instance lines and return {vector: value} of what the deck prints."""
    body = [f"* sg13g2 check at {corner.name}", lut.header(kit, corner).rstrip(), *lines]
    body += [".control", analysis, *[f"print {vector}" for vector in vectors], "quit", ".endc", ".end"]
    return conftest.printed(lut.run("\n".join(body) + "\n", folder, "check", kit), vectors)


# Kit and corners


def test_sg13g2_is_listed_and_names_its_devices(kit):
    print(f"kit: {kit.NAME} devices {kit.DEVICES}, finger widths {kit.FINGER_WIDTH_UM}")
    assert "sg13g2" in kits.KNOWN and kit.NAME == "sg13g2"
    assert kit.DEVICES == {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "mim": "cap_cmim"}
    assert kit.RESISTOR == "rppd"
    assert kit.MIN_LENGTH_UM == {"nmos": 0.13, "pmos": 0.13}


def test_wrong_kit_name_is_refused():
    with pytest.raises(kits.UnknownKit, match="unknown kit 'nokit'; known kits: sky130, sg13g2"):
        kits.load("nokit")
    print("kit: nokit is refused")


def test_slow_cold_crossing_is_ss_cold_and_low(sign_off):
    crossing = sign_off["slow_cold"]
    print(f"corners: sg13g2 crossing {crossing.process}, {crossing.temp} C, {crossing.vdd} V")
    assert (crossing.process, crossing.temp, crossing.vdd) == ("ss", -40.0, 1.08)


def test_bench_header_names_the_corner_sections(kit, sign_off):
    plain = benches.header(kit, sign_off["ss_hot"])
    seeded = benches.header(kit, sign_off["ff_cold"], seed=3)
    print(f"benches: sg13g2 ss_hot header\n{plain}")
    assert re.search(r"^\.lib \S+/cornerMOSlv\.lib mos_ss$", plain, re.M)
    assert re.search(r"^\.lib \S+/cornerRES\.lib res_wcs$", plain, re.M)
    assert re.search(r"^\.lib \S+/cornerCAP\.lib cap_wcs$", plain, re.M)
    assert ".temp 85\n" in plain and ".param vdd=1.08\n" in plain
    for section in ("mos_ff_mismatch", "res_bcs_mismatch", "cap_bcs_mismatch"):
        assert re.search(rf"^\.lib \S+ {section}$", seeded, re.M)
    assert ".option seed=3\n" in seeded


def test_passive_corner_missing_from_the_kit_fails(kit, sign_off):
    odd = corners.Corner("odd", "tt", 27.0, 1.2, res="high")
    with pytest.raises(benches.BenchError, match="cornerRES.lib: no section res_high"):
        benches.header(kit, odd)
    with pytest.raises(lut.TableError, match="cornerRES.lib: no section 'res_high'"):
        lut.header(kit, odd)
    print("benches: a resistor corner that the kit lacks fails")


# Start-up file


def test_own_start_up_file_runs_with_the_other_kit_in_pdk(kit, sign_off, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    lines = ["vg g 0 0.6", "vd d 0 0.6", kit.finger("xn", "d g 0 0", "nmos", 5.0, 1.0)]
    vector = kit.vector("xn", "nmos", "ids")
    id_a = printed(kit, sign_off["tt"], lines, "op", [vector], tmp_path)[vector]
    startup = (tmp_path / ".spiceinit").read_text()
    print(f"lut: sg13g2 W 5 um L 1 um at Vgs 0.6 V carries {id_a * 1e6:.2f} uA with PDK=sky130A")
    assert "$" not in startup and "sky130A" not in startup
    assert f"osdi '{kits.expand(kit.OSDI[0])}'" in startup
    assert 1e-6 < id_a < 1e-3


def test_run_without_the_compiled_models_fails(kit, sign_off, tmp_path):
    lines = ["* no compiled models", lut.header(kit, sign_off["tt"]).rstrip(), "vg g 0 0.6", "vd d 0 0.6",
             kit.finger("xn", "d g 0 0", "nmos", 5.0, 1.0), ".control", "op", "quit", ".endc", ".end"]
    with pytest.raises(lut.TableError, match="ngspice failed"):
        lut.run("\n".join(lines) + "\n", tmp_path, "op")
    print("lut: the sg13g2 deck without its compiled models fails")


def test_missing_compiled_model_fails_and_writes_nothing(kit, sign_off, tmp_path):
    members = {name: getattr(kit, name) for name in dir(kit) if not name.startswith("_")}
    members["OSDI"] = ("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/none.osdi",)
    with pytest.raises(lut.TableError, match="none.osdi: no such compiled model"):
        lut.build(types.SimpleNamespace(**members), [sign_off["tt"]], tmp_path)
    assert not list(tmp_path.rglob("*.npz"))
    print("lut: a missing compiled model fails before ngspice runs")


# Whole devices against the table


def test_multi_finger_devices_match_fingers_times_table(kit, sign_off, table, tmp_path):
    # Biases on the grid, then halfway between its points
    cases = [("xmn", "nmos", 1.0, 0.45, 0.6), ("xmp", "pmos", 0.5, 0.55, 0.5),
             ("xmn2", "nmos", 1.0, 0.4625, 0.625), ("xmp2", "pmos", 0.5, 0.5625, 0.525)]
    fingers = 16
    lines, vectors = [], []
    for name, kind, length, vgs, vds in cases:
        sign = 1 if kind == "nmos" else -1
        width = fingers * kit.FINGER_WIDTH_UM[kind]
        lines += [f"vg{name} g{name} 0 {sign * vgs}", f"vd{name} d{name} 0 {sign * vds}",
                  f"{name} d{name} g{name} 0 0 {kit.DEVICES[kind]} w={width:g}u l={length:g}u ng={fingers}"]
        vectors += [kit.vector(name, kind, output) for output in ("ids", "gm")]
    simulated = printed(kit, sign_off["tt"], lines, "op", vectors, tmp_path)

    for name, kind, length, vgs, vds in cases:
        for output, quantity in (("ids", "id"), ("gm", "gm")):
            direct = abs(simulated[kit.vector(name, kind, output)])
            tabled = fingers * table.look(kind, length, quantity, vgs, vds)
            error = tabled / direct - 1
            print(f"lut: sg13g2 {kind} {fingers} fingers L = {length} um, Vgs {vgs} V, Vds {vds} V, {quantity} "
                  f"simulated {direct:.4g}, table {tabled:.4g} ({100 * error:+.3f} %)")
            assert abs(error) < 0.05


def test_one_finger_wider_than_the_table_does_not_match(kit, sign_off, table, tmp_path):
    lines = ["vg g 0 0.45", "vd d 0 0.6", "xwide d g 0 0 sg13_lv_nmos w=80u l=1u ng=1"]
    vector = kit.vector("xwide", "nmos", "ids")
    direct = printed(kit, sign_off["tt"], lines, "op", [vector], tmp_path)[vector]
    tabled = 16 * table.look("nmos", 1.0, "id", 0.45, 0.6)
    print(f"lut: sg13g2 nmos W 80 um in one finger {direct:.4g} A, 16 table fingers {tabled:.4g} A")
    assert abs(tabled / direct - 1) > 0.05


def test_look_matches_an_operating_point_between_grid_points(kit, sign_off, table, tmp_path):
    vgs, vds, vsb, length = 0.4375, 0.525, 0.15, 1.0
    lines = [f"vg g 0 {vgs}", f"vd d 0 {vds}", f"vb b 0 {-vsb}",
             f"vgp gp 0 {-vgs}", f"vdp dp 0 {-vds}", f"vbp bp 0 {vsb}",
             kit.finger("xn", "d g 0 b", "nmos", kit.FINGER_WIDTH_UM["nmos"], length),
             kit.finger("xp", "dp gp 0 bp", "pmos", kit.FINGER_WIDTH_UM["pmos"], length)]
    devices = (("xn", "nmos"), ("xp", "pmos"))
    vectors = [kit.vector(name, kind, output) for name, kind in devices for output in kit.LUT_OUTPUTS]
    simulated = printed(kit, sign_off["tt"], lines, "op", vectors, tmp_path)

    for name, kind in devices:
        direct = kit.lut_quantities(lambda output: simulated[kit.vector(name, kind, output)])
        for quantity in lut.QUANTITIES:
            tabled = table.look(kind, length, quantity, vgs, vds, vsb)
            error = tabled / direct[quantity] - 1
            print(f"lut: sg13g2 {kind} {quantity} simulated {direct[quantity]:.4g}, table {tabled:.4g} "
                  f"({100 * error:+.2f} %)")
            assert abs(error) < 0.03


def test_gate_and_drain_capacitances_match_ac_currents(kit, sign_off, table, tmp_path):
    frequency_hz = 1e6
    for vgs, vds, vsb, length in ((0.45, 0.6, 0.2, 1.0), (0.2, 0.3, 0.0, 0.13), (0.8, 0.1, 0.4, 4.0)):
        for driven, quantity in (("g", "cgg"), ("d", "cdd")):
            def source(node, value):
                return f"v{node} {node} 0 {value}" + (" ac 1" if node.startswith(driven) else "")
            lines = [source("g", vgs), source("d", vds), f"vb b 0 {-vsb}",
                     source("gp", -vgs), source("dp", -vds), f"vbp bp 0 {vsb}",
                     kit.finger("xn", "d g 0 b", "nmos", kit.FINGER_WIDTH_UM["nmos"], length),
                     kit.finger("xp", "dp gp 0 bp", "pmos", kit.FINGER_WIDTH_UM["pmos"], length)]
            vectors = [f"imag(i(v{driven}))", f"imag(i(v{driven}p))"]
            currents = printed(kit, sign_off["tt"], lines, f"ac lin 1 {frequency_hz:g} {frequency_hz:g}", vectors,
                               tmp_path)
            for kind, vector in zip(("nmos", "pmos"), vectors):
                measured = abs(currents[vector]) / (2 * math.pi * frequency_hz)
                tabled = table.look(kind, length, quantity, vgs, vds, vsb)
                print(f"lut: sg13g2 {kind} L = {length} um, Vgs {vgs} V, Vds {vds} V, Vsb {vsb} V: {quantity} "
                      f"from ac {measured:.4g} F, table {tabled:.4g} F")
                assert tabled == pytest.approx(measured, rel=0.02)


def test_pmos_values_are_magnitudes(table):
    for quantity in ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cdd"):
        assert table.look("pmos", 0.5, quantity, 0.8, 0.6, 0.3) > 0
    print("lut: sg13g2 pmos values are positive")


def test_bias_just_past_the_grid_fails(table):
    assert table.look("nmos", 1.0, "id", 1.4, 1.4, 0.6) > 0
    for vgs, vds, vsb, name in ((1.401, 0.6, 0.0, "vgs"), (0.6, 1.401, 0.0, "vds"), (0.6, 0.6, 0.601, "vsb")):
        with pytest.raises(lut.TableError, match=f"{name} = .* is outside the table"):
            table.look("nmos", 1.0, "id", vgs, vds, vsb)
    print("lut: sg13g2 biases past the grid fail")
