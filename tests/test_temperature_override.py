"""The drift and model benches run a corner at another temperature by a .temp
card after the header's. These run ngspice on one resistor with a linear
temperature coefficient, through the benches' own deck writer."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import rig  # noqa: E402

OHMS = 1000.0
TC1 = 0.01
CONTROL = """.control
set num_threads=1
op
wrdata current i(vsense)
.endc"""


def current_a(work):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = rig.write_deck(work, "resistor", "one resistor", [], texts=[CONTROL])
    rig.simulate(work, deck, ["current"])
    return -rig.read_values(work.folder / "current", 1)[0]


@pytest.fixture
def work(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header as signoff writes it\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* one resistor\nvsense a 0 1\nr1 a 0 {OHMS:g} tc1={TC1}\n")
    return rig.Workspace(tmp_path, header, netlist, "tt", 27.0)


def expected_a(temp_c):
    return 1.0 / (OHMS * (1 + TC1 * (temp_c - 27.0)))


def test_header_temperature_without_override(work):
    assert current_a(work) == pytest.approx(expected_a(27.0), rel=1e-6)


@pytest.mark.parametrize("temp_c", [-40.0, 85.0])
def test_later_card_overrides_the_header(work, temp_c):
    hot = rig.at_temperature(work, temp_c)
    assert hot.folder != work.folder and hot.temp_c == temp_c
    assert current_a(hot) == pytest.approx(expected_a(temp_c), rel=1e-6)
