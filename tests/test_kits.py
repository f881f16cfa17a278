# Kit modules and the command line

import subprocess
import sys

import pytest

from hodemir import kits


def test_sky130_names_its_devices_and_finger_widths():
    kit = kits.load("sky130")
    print("kit: sky130 devices", kit.DEVICES)
    assert kit.DEVICES == {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8", "mim": "sky130_fd_pr__cap_mim_m3_1"}
    assert kit.FINGER_WIDTH_UM == {"nmos": 5.0, "pmos": 5.0}
    assert kit.LAYERS["capm"] == (89, 44) and kit.LAYERS["met1"] == (68, 20)


def test_every_length_rule_is_on_the_grid():
    kit = kits.load("sky130")
    for name, value in kit.RULES.items():
        if name.endswith(".area"):
            continue
        steps = value / kit.GRID_UM
        assert abs(steps - round(steps)) < 1e-6, name


def test_unknown_kit_is_refused():
    with pytest.raises(kits.UnknownKit, match="unknown kit 'nokit'; known kits: sky130"):
        kits.load("nokit")


@pytest.mark.parametrize("command", ["layout", "netlist"])
def test_unknown_kit_ends_the_command_line(command):
    done = subprocess.run([sys.executable, "-m", "hodemir", command, "--kit", "nokit"], capture_output=True, text=True)
    print(f"cli: {command} --kit nokit exited {done.returncode}")
    assert done.returncode != 0
    assert "unknown kit 'nokit'; known kits: sky130" in done.stderr
