import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import rig  # noqa: E402

BOLTZMANN = 1.380649e-23
OHMS = 50.0

DECK = """* source resistor noise temperature
vin in 0 dc 0 ac 1
rsource in out {ohms} dtemp={dtemp}
.temp {temp}
.control
set num_threads=1
noise v(out) vin lin 1 433.92meg 433.92meg 1
print onoise_spectrum
.endc
.end
"""


def noise_kelvin(folder, temp_c):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = folder / f"resistor_{temp_c:+.0f}.sp"
    deck.write_text(DECK.format(ohms=OHMS, dtemp=rig.source_dtemp(temp_c), temp=temp_c))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line for line in result.stdout.splitlines() if line.strip().startswith("onoise_spectrum")]
    assert len(lines) == 1, result.stdout
    density = float(lines[0].split("=")[1])
    return density ** 2 / (4 * BOLTZMANN * OHMS)


@pytest.mark.parametrize("temp_c", [-40.0, 85.0])
def test_source_resistor_is_held_at_290_kelvin(tmp_path, temp_c):
    assert noise_kelvin(tmp_path, temp_c) == pytest.approx(290.0, rel=1e-3)


def test_dtemp_follows_the_circuit_temperature():
    assert rig.source_dtemp(27.0) == pytest.approx(-10.15)
    assert rig.source_dtemp(-40.0) == pytest.approx(56.85)
