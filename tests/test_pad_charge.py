import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
LIB = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# Sidewall potential of the kit's diodes at 27 C and its temperature slope
# (pw2nd_11v0: php, tphp; pd2nw_11v0: php, tphp). ngspice's default fcs is 0.5.
SIDEWALL = {"vss": (0.29067, 0.00099005), "vdd": (1.0, 0.0)}
FCS = 0.5

# A forward ramp across one diode, its charge taken as the integral of its
# current. The ramp spans the point fcs*php with about 14 uV a sample.
DECK = """* pad diode charge
.lib {lib} tt
.include {board}
.temp {temp}
vramp ramp 0 pwl(0 {start} 10n {stop})
vmeter ramp {anode} 0
{device}
.control
set num_threads=1
set wr_singlescale
tran 1p 10n 0 1p
let charge = integ(i(vmeter))
wrdata charge v(ramp) charge
.endc
.end
"""

DEVICES = {
    ("vss", "kit"): "xdiode anode 0 sky130_fd_pr__diode_pw2nd_11v0 area=50 perim=102 rs_int=0",
    ("vss", "pad"): "xdiode 0 anode pad_diode_vss",
    ("vdd", "kit"): "xdiode anode 0 sky130_fd_pr__diode_pd2nw_11v0 area=50 perim=102 rs_int=0",
    ("vdd", "pad"): "xdiode anode 0 pad_diode_vdd",
}


def step_voltage(rail, temp_c):
    php, slope = SIDEWALL[rail]
    return FCS * (php - slope * (temp_c - 27.0))


def charge_curve(folder, rail, kind, temp_c):
    if shutil.which("ngspice") is None or not LIB.is_file():
        pytest.fail("ngspice or the SKY130 kit is missing")
    centre = step_voltage(rail, temp_c)
    deck = folder / f"{rail}_{kind}_{temp_c:+.0f}.sp"
    deck.write_text(DECK.format(lib=LIB, board=ROOT / "board/board.spice", temp=temp_c,
                                start=centre - 0.07, stop=centre + 0.07, anode="anode",
                                device=DEVICES[rail, kind]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "error" not in log.lower(), log
    data = np.loadtxt(folder / "charge")
    return data[:, 1], data[:, 2]


def largest_jump(voltage, charge):
    """Charge gained in one sample beyond what the capacitance of the
    samples either side accounts for, and where."""
    dv, dq = np.diff(voltage), np.diff(charge)
    rising = dv > 0
    dv, dq, at = dv[rising], dq[rising], voltage[1:][rising]
    capacitance = dq / dv
    local = np.median(np.lib.stride_tricks.sliding_window_view(np.pad(capacitance, 5, mode="edge"), 11), axis=1)
    excess = dq - local * dv
    index = int(np.argmax(np.abs(excess)))
    return float(excess[index]), float(at[index])


@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 85.0])
def test_vss_diode_charge_steps_without_the_pair(tmp_path, temp_c):
    jump, at = largest_jump(*charge_curve(tmp_path, "vss", "kit", temp_c))
    assert 1.5e-15 < jump < 3e-15
    assert at == pytest.approx(step_voltage("vss", temp_c), abs=1e-3)


@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 85.0])
def test_vss_diode_charge_is_continuous_with_the_pair(tmp_path, temp_c):
    kit_voltage, kit_charge = charge_curve(tmp_path, "vss", "kit", temp_c)
    voltage, charge = charge_curve(tmp_path, "vss", "pad", temp_c)
    jump, _ = largest_jump(voltage, charge)
    assert abs(jump) < 1e-17

    # Below the step the pad's charge is the kit's; above it, the kit's less the step.
    below = step_voltage("vss", temp_c) - 0.01
    above = step_voltage("vss", temp_c) + 0.01
    assert np.interp(below, voltage, charge) == pytest.approx(np.interp(below, kit_voltage, kit_charge), rel=1e-4)
    kit_jump, _ = largest_jump(kit_voltage, kit_charge)
    assert np.interp(above, voltage, charge) == pytest.approx(
        np.interp(above, kit_voltage, kit_charge) - kit_jump, rel=2e-3)


@pytest.mark.parametrize("temp_c", [-40.0, 85.0])
def test_vdd_diode_charge_is_continuous_with_the_pair(tmp_path, temp_c):
    jump, at = largest_jump(*charge_curve(tmp_path, "vdd", "kit", temp_c))
    assert abs(jump) > 1e-15 and at == pytest.approx(step_voltage("vdd", temp_c), abs=1e-3)
    jump, _ = largest_jump(*charge_curve(tmp_path, "vdd", "pad", temp_c))
    assert abs(jump) < 1e-17


def test_step_voltage_follows_the_kit_sidewall_potential():
    assert step_voltage("vss", 27.0) == pytest.approx(0.145335)
    assert step_voltage("vss", -40.0) == pytest.approx(0.178502, abs=1e-6)
    assert step_voltage("vss", 85.0) == pytest.approx(0.116623, abs=1e-6)
    assert step_voltage("vdd", 85.0) == pytest.approx(0.5)
