import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from touchstone import write_s2p  # noqa: E402


def test_written_file_reads_back(tmp_path):
    import skrf

    freq_hz = np.linspace(10e6, 3e9, 7)
    rng = np.random.default_rng(7)
    sdd = rng.normal(size=(7, 2, 2)) + 1j * rng.normal(size=(7, 2, 2))
    path = write_s2p(tmp_path / "code05", freq_hz, sdd, ["corner tt, trim code 5"])

    assert path.name == "code05.s2p"
    text = path.read_text()
    assert text.startswith("!corner tt, trim code 5\n")
    assert "# Hz S RI R 100" in text
    network = skrf.Network(path)
    assert np.allclose(network.f, freq_hz)
    assert np.allclose(network.s, sdd)
    assert np.allclose(network.z0, 100.0)


def test_written_file_keeps_its_port_order(tmp_path):
    import skrf

    sdd = np.zeros((3, 2, 2), dtype=complex)
    sdd[:, 1, 0] = 4.0  # S21 alone, so a swapped order shows
    path = write_s2p(tmp_path / "code00", [400e6, 433.92e6, 450e6], sdd, ["forward gain only"])
    network = skrf.Network(path)
    assert network.s[:, 1, 0] == pytest.approx([4.0] * 3)
    assert network.s[:, 0, 1] == pytest.approx([0.0] * 3)
