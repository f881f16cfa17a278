# Lookup tables

import math
import pathlib
import shutil
import subprocess
import sys
import types

import numpy as np
import pytest

from hodemir import corners, kits, lut
from tests.conftest import printed

ROOT = pathlib.Path(__file__).parents[1]
LIMITS = ROOT / "signoff" / "opamp_sky130.limits.toml"
AGAIN = "run 'hodemir lut --kit sky130'"


@pytest.fixture(scope="session")
def kit():
    return kits.load("sky130")


@pytest.fixture(scope="session")
def sign_off():
    return {corner.name: corner for corner in corners.with_crossing(corners.load(LIMITS))}


@pytest.fixture(scope="session")
def folder(kit, sign_off, tmp_path_factory):
    out = tmp_path_factory.mktemp("lut")
    print(f"\nlut: building the tt table in {out}")
    lut.build(kit, [sign_off["tt"]], out, jobs=1)
    return out


@pytest.fixture(scope="session")
def table(kit, sign_off, folder):
    return lut.load(kit, sign_off["tt"], folder)


def copy_of(kit, **changes):
    """A stand-in for the kit module, with some constants changed."""
    members = {name: getattr(kit, name) for name in dir(kit) if not name.startswith("_")}
    members.update(changes)
    return types.SimpleNamespace(**members)


def simulate_op(kit, corner, instances, folder):
    """Run an operating point of the instances and return {vector: value} of what the deck prints."""
    vectors = [f"@m.{name}.m{kit.DEVICES[kind]}[{output}]" for name, kind, _ in instances for output in ("id", "gm")]
    body = [f"* multi-finger check at {corner.name}", lut.header(kit, corner).rstrip()]
    body += [line for _, _, line in instances]
    body += [".control", "op", *[f"print {vector}" for vector in vectors], "quit", ".endc", ".end"]
    return printed(lut.run("\n".join(body) + "\n", folder, "op"), vectors)


# Whole devices against the table


def test_multi_finger_devices_match_fingers_times_table(kit, sign_off, table, tmp_path):
    corner = sign_off["tt"]
    instances = [
        ("xmn", "nmos", "vgn gn 0 0.5\nvdn dn 0 0.6\nxmn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16"),
        ("xmp", "pmos", "vgp gp 0 -0.9\nvdp dp 0 -0.5\nxmp dp gp 0 0 sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8"),
        ("xmn2", "nmos", "vgn2 gn2 0 0.5125\nvdn2 dn2 0 0.625\nxmn2 dn2 gn2 0 0 sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16"),
        ("xmp2", "pmos", "vgp2 gp2 0 -0.9125\nvdp2 dp2 0 -0.525\nxmp2 dp2 gp2 0 0 sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8"),
    ]
    simulated = simulate_op(kit, corner, instances, tmp_path)

    # Biases on the grid, then halfway between its points
    cases = [("xmn", "nmos", 16, 1.0, 0.5, 0.6), ("xmp", "pmos", 8, 0.5, 0.9, 0.5),
             ("xmn2", "nmos", 16, 1.0, 0.5125, 0.625), ("xmp2", "pmos", 8, 0.5, 0.9125, 0.525)]
    for name, kind, fingers, length, vgs, vds in cases:
        for output in ("id", "gm"):
            direct = abs(simulated[f"@m.{name}.m{kit.DEVICES[kind]}[{output}]"])
            tabled = fingers * table.look(kind, length, output, vgs, vds)
            error = tabled / direct - 1
            print(f"lut: {kind} {fingers} fingers L = {length} um, Vgs {vgs} V, Vds {vds} V, {output} simulated {direct:.4g}, "
                  f"table {tabled:.4g} ({100 * error:+.2f} %)")
            assert abs(error) < 0.05


# Hand checks


def test_weak_inversion_gm_id_lies_between_the_slope_limits(table):
    thermal_v = 1.380649e-23 * (27 + 273.15) / 1.602176634e-19
    for kind in lut.TYPES:
        gm_id = table.look(kind, 1.0, "gm", 0.2, 0.6) / table.look(kind, 1.0, "id", 0.2, 0.6)
        print(f"lut: {kind} L = 1 um, Vgs 0.2 V: gm/ID {gm_id:.2f} 1/V, slope factor {1 / (gm_id * thermal_v):.2f}")
        assert 1 / (1.6 * thermal_v) < gm_id < 1 / thermal_v


def test_gm_is_the_slope_of_id_over_vgs(table):
    step = 0.025
    for kind in lut.TYPES:
        for vgs in (0.3, 0.6, 0.9, 1.2):
            ids = [table.look(kind, 1.0, "id", vgs + offset, 0.6) for offset in (-step, 0.0, step)]
            slope = (math.log(ids[2]) - math.log(ids[0])) / (2 * step) * ids[1]
            gm = table.look(kind, 1.0, "gm", vgs, 0.6)
            print(f"lut: {kind} Vgs {vgs} V: gm {gm:.4g} S, slope of id {slope:.4g} S")
            assert gm == pytest.approx(slope, rel=0.03)


def test_gds_is_the_slope_of_id_over_vds(table):
    step = 0.05
    for kind in lut.TYPES:
        for vds in (0.6, 1.0, 1.4):
            ids = [table.look(kind, 1.0, "id", 0.9, vds + offset) for offset in (-step, step)]
            slope = (ids[1] - ids[0]) / (2 * step)
            gds = table.look(kind, 1.0, "gds", 0.9, vds)
            print(f"lut: {kind} Vds {vds} V: gds {gds:.4g} S, slope of id {slope:.4g} S")
            assert gds == pytest.approx(slope, rel=0.05)


def test_look_passes_through_the_grid(kit, sign_off, folder, table):
    with np.load(folder / "sky130" / "tt.npz") as stored:
        lengths, vgs, vds, vsb = stored["lengths_um"], stored["vgs"], stored["vds"], stored["vsb"]
        for kind, quantity in (("nmos", "id"), ("pmos", "gm"), ("nmos", "cgg")):
            values = stored[f"{kind}.{quantity}"]
            for index in ((3, 0, 12, 24), (1, 2, 20, 40)):
                looked = table.look(kind, lengths[index[0]], quantity, vgs[index[3]], vds[index[2]], vsb[index[1]])
                assert looked == pytest.approx(float(values[index]), rel=1e-6)


def test_pmos_values_are_magnitudes(table):
    for quantity in ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg"):
        assert table.look("pmos", 0.5, quantity, 1.2, 0.9, 0.4) > 0


# Inversions


def test_vgs_for_inverts_look(table):
    for kind, length, top_a in (("nmos", 1.0, 1e-4), ("pmos", 0.5, 1e-4), ("nmos", 8.0, 1e-5)):
        for id_a in (1e-8, 1e-6, top_a):
            vgs = table.vgs_for(kind, length, id_a, 0.6, 0.2)
            back = table.look(kind, length, "id", vgs, 0.6, 0.2)
            again = table.vgs_for(kind, length, back, 0.6, 0.2)
            print(f"lut: {kind} L = {length} um, {id_a:.0e} A at Vgs {vgs:.4f} V")
            assert back == pytest.approx(id_a, rel=1e-6)
            assert abs(again - vgs) < 1e-3


def test_at_gm_id_hits_the_asked_ratio(table):
    for kind in lut.TYPES:
        for gm_id in (5.0, 10.0, 15.0, 20.0):
            point = table.at_gm_id(kind, 0.5, gm_id, 0.5)
            ratio = table.look(kind, 0.5, "gm", point["vgs"], 0.5) / table.look(kind, 0.5, "id", point["vgs"], 0.5)
            print(f"lut: {kind} gm/ID {gm_id} at Vgs {point['vgs']:.4f} V, {point['id'] * 1e6:.3f} uA per finger")
            assert ratio == pytest.approx(gm_id, rel=0.01)
            assert set(lut.QUANTITIES) <= set(point) and point["gm_id"] == pytest.approx(gm_id, rel=0.01)


def test_higher_gm_id_sits_at_lower_vgs(table):
    low, high = table.at_gm_id("nmos", 1.0, 10.0, 0.6), table.at_gm_id("nmos", 1.0, 20.0, 0.6)
    assert high["vgs"] < low["vgs"] and high["id"] < low["id"]


def test_gm_id_above_the_peak_fails(table):
    with pytest.raises(lut.TableError, match="above the nmos table's peak"):
        table.at_gm_id("nmos", 1.0, 40.0, 0.6)


def test_gm_id_just_below_the_peak_passes_and_just_above_fails(table):
    with pytest.raises(lut.TableError, match="peak") as refused:
        table.at_gm_id("pmos", 2.0, 100.0, 0.6, 0.4)
    peak = float(str(refused.value).split("peak ")[1].split()[0])
    print(f"lut: pmos L = 2 um gm/ID peak {peak} 1/V")
    assert table.at_gm_id("pmos", 2.0, 0.999 * peak, 0.6, 0.4)["gm_id"] == pytest.approx(0.999 * peak, rel=1e-3)
    with pytest.raises(lut.TableError, match="above the pmos table's peak"):
        table.at_gm_id("pmos", 2.0, 1.001 * peak, 0.6, 0.4)


def test_current_past_the_table_fails(table):
    with pytest.raises(lut.TableError, match="outside the nmos table"):
        table.vgs_for("nmos", 8.0, 1.0, 0.6)
    with pytest.raises(lut.TableError, match="not positive"):
        table.vgs_for("nmos", 8.0, 0.0, 0.6)


# Inputs past the table


def test_length_not_in_the_table_fails(table):
    assert 0.5 in table.lengths("nmos")
    with pytest.raises(lut.TableError, match=r"L = 0.45 um is not tabulated for nmos; tabulated lengths \(um\): 0.35, 0.5"):
        table.look("nmos", 0.45, "id", 0.6, 0.6)


def test_vgs_just_past_the_grid_fails(table):
    assert table.look("nmos", 1.0, "id", 2.0, 0.6) > 0
    for vgs in (2.001, -0.001):
        with pytest.raises(lut.TableError, match="vgs = .* is outside the table"):
            table.look("nmos", 1.0, "id", vgs, 0.6)


def test_vds_and_vsb_past_the_grid_fail(table):
    with pytest.raises(lut.TableError, match="vds = 2.01 V is outside"):
        table.look("pmos", 1.0, "id", 1.0, 2.01)
    with pytest.raises(lut.TableError, match="vsb = 1.01 V is outside"):
        table.look("pmos", 1.0, "id", 1.0, 1.0, 1.01)


def test_unknown_quantity_and_type_fail(table):
    with pytest.raises(lut.TableError, match="no quantity 'ft'"):
        table.look("nmos", 1.0, "ft", 1.0, 1.0)
    with pytest.raises(lut.TableError, match="no device type 'jfet'"):
        table.look("jfet", 1.0, "id", 1.0, 1.0)


# Table files


def test_missing_table_fails_with_the_command(kit, sign_off, tmp_path):
    with pytest.raises(lut.TableError, match=f"no lookup table for corner ss_hot; {AGAIN}"):
        lut.load(kit, sign_off["ss_hot"], tmp_path)


def test_garbled_table_fails(kit, sign_off, tmp_path):
    (tmp_path / "sky130").mkdir()
    (tmp_path / "sky130" / "tt.npz").write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(lut.TableError, match=f"not a readable lookup table.*{AGAIN}"):
        lut.load(kit, sign_off["tt"], tmp_path)


def test_stale_table_fails(kit, sign_off, folder, tmp_path):
    with np.load(folder / "sky130" / "tt.npz") as stored:
        arrays = {name: stored[name] for name in stored.files}
    arrays["fingerprint"] = np.array(str(arrays["fingerprint"])[:-1] + "0")
    (tmp_path / "sky130").mkdir()
    np.savez(tmp_path / "sky130" / "tt.npz", **arrays)
    with pytest.raises(lut.TableError, match=f"stale.*{AGAIN}"):
        lut.load(kit, sign_off["tt"], tmp_path)


def test_table_of_another_corner_is_stale(kit, sign_off, folder, tmp_path):
    (tmp_path / "sky130").mkdir()
    shutil.copy(folder / "sky130" / "tt.npz", tmp_path / "sky130" / "ss_hot.npz")
    with pytest.raises(lut.TableError, match="stale"):
        lut.load(kit, sign_off["ss_hot"], tmp_path)


def test_table_without_an_array_fails(kit, sign_off, folder, tmp_path):
    with np.load(folder / "sky130" / "tt.npz") as stored:
        arrays = {name: stored[name] for name in stored.files if name != "pmos.cgd"}
    (tmp_path / "sky130").mkdir()
    np.savez(tmp_path / "sky130" / "tt.npz", **arrays)
    with pytest.raises(lut.TableError, match="incomplete.*pmos.cgd"):
        lut.load(kit, sign_off["tt"], tmp_path)


def test_fingerprint_follows_the_temperature(kit, sign_off):
    tt = sign_off["tt"]
    warmer = corners.Corner(tt.name, tt.process, tt.temp + 1, tt.vdd)
    assert lut.fingerprint(kit, tt) == lut.fingerprint(kit, tt)
    assert lut.fingerprint(kit, warmer) != lut.fingerprint(kit, tt)


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ta\tvoltage\n\t1\tb\tvoltage\nBinary:\n"
                     + np.zeros(5).tobytes())
    with pytest.raises(lut.TableError, match="5 values, not 2 x 3"):
        lut.read_raw(path)
    path.write_text("Title: x\nValues:\n")
    with pytest.raises(lut.TableError, match="not a binary raw file"):
        lut.read_raw(path)


# Failed builds


def test_unknown_kit_is_refused():
    with pytest.raises(kits.UnknownKit, match="unknown kit 'nokit'"):
        kits.load("nokit")
    done = subprocess.run([sys.executable, "-m", "hodemir", "lut", "--kit", "nokit"], capture_output=True, text=True,
                          cwd=ROOT)
    print(f"lut: lut --kit nokit exited {done.returncode}")
    assert done.returncode == 2 and "unknown kit 'nokit'" in done.stderr


def test_missing_pdk_root_fails_and_writes_nothing(kit, sign_off, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(lut.TableError, match="PDK_ROOT is not set"):
        lut.build(kit, [sign_off["tt"]], tmp_path)
    assert not list(tmp_path.rglob("*.npz"))


def test_missing_ngspice_fails(kit, sign_off, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(lut.TableError, match="ngspice is not on PATH"):
        lut.build(kit, [sign_off["tt"]], tmp_path)


def test_failing_deck_fails_and_leaves_no_table(kit, sign_off, folder, tmp_path):
    (tmp_path / "sky130").mkdir()
    shutil.copy(folder / "sky130" / "tt.npz", tmp_path / "sky130" / "tt.npz")
    short = copy_of(kit, LUT_LENGTHS_UM=(0.1,))
    with pytest.raises(lut.TableError, match="ngspice failed .*could not find a valid modelname"):
        lut.build(short, [sign_off["tt"]], tmp_path, jobs=1)
    assert not list(tmp_path.rglob("*.npz"))
