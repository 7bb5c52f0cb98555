import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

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


def s_at_target_network(freq_hz, s):
    import skrf

    return skrf.Network(frequency=skrf.Frequency.from_f(freq_hz, unit="Hz"), s=s, z0=100.0)


def test_table_takes_each_term_from_its_own_place():
    from touchstone_table import at_target

    freq_hz = np.array([430e6, 432e6, 434e6, 436e6])
    s = np.zeros((4, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.1
    s[:, 1, 0] = 10.0
    s[:, 0, 1] = 0.001
    s[:, 1, 1] = 0.5j
    network = s_at_target_network(freq_hz, s)
    assert at_target(network, 0, 0) == pytest.approx(-20.0)
    assert at_target(network, 1, 0) == pytest.approx(20.0)
    assert at_target(network, 0, 1) == pytest.approx(-60.0)
    assert at_target(network, 1, 1) == pytest.approx(20 * np.log10(0.5))


def test_table_interpolates_the_complex_value():
    from touchstone_table import at_target

    # S11 passes through zero between samples: 433.92 MHz lies 96% of the way
    # from 432 to 434 MHz, so the complex value is 0.04 * (-1) + 0.96 * 1.
    freq_hz = np.array([432e6, 434e6])
    s = np.zeros((2, 2, 2), dtype=complex)
    s[:, 0, 0] = [-1.0, 1.0]
    network = s_at_target_network(freq_hz, s)
    assert at_target(network, 0, 0) == pytest.approx(20 * np.log10(0.92), abs=1e-9)
