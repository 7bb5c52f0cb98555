import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

OMEGA = bench.OMEGA

# A few lines in the shape of Magic's extraction of the core: flat, with the
# inner nets named after their schematic instances and the diffusions in
# either order.
EXTRACTED = """\
* lna_core, extracted by Magic
.subckt lna_core inp inn srcp srcn dp dn vsink vcas t4 t3 t2 t1 t0 iref vdd vss
X0 dp vcas xpair_dsp vss sky130_fd_pr__nfet_01v8 ad=0.725 as=0.76 pd=5.29 ps=5.58 l=0.25 w=5 mult=72 m=72
X1 srcp inp xpair_dsp vss sky130_fd_pr__nfet_01v8 ad=0.845 as=0.825 pd=5.48 ps=5.33 l=0.15 w=5 mult=144 m=144
X4 srcn inn xpair_dsn vss sky130_fd_pr__nfet_01v8 ad=0.845 as=0.825 pd=5.48 ps=5.33 l=0.15 w=5 mult=144 m=144
X161 inp srcp sky130_fd_pr__cap_mim_m3_1 l=19.85 w=19.85
{bits}
Cw1 inp xbankp_n0 3.6e-15
Cw2 xbankp_n0 vss 1.2e-15
.ends lna_core
"""
BIT = """\
X{k}1 inp xbankp_n{k} sky130_fd_pr__cap_mim_m3_1 l=5.3 w=5.3 mult={units} m={units}
X{k}2 srcp t{k} xbankp_n{k} vss sky130_fd_pr__nfet_01v8 ad=1.16 as=0.66 pd=8.58 ps=4.33 l=0.15 w=4 mult={units} m={units}
X{k}3 srcp vss xbankp_n{k} vss sky130_fd_pr__nfet_01v8 ad=0.12 as=0.12 pd=1.42 ps=1.42 l=1 w=0.42
X{k}4 srcn t{k} xbankn_n{k} vss sky130_fd_pr__nfet_01v8 ad=1.16 as=0.66 pd=8.58 ps=4.33 l=0.15 w=4 mult={units} m={units}
X{k}5 inn xbankn_n{k} sky130_fd_pr__cap_mim_m3_1 l=5.3 w=5.3 mult={units} m={units}"""


def extracted(tmp_path, skip_bit=None):
    bits = "\n".join(BIT.format(k=k, units=2 ** k) for k in range(5) if k != skip_bit)
    path = tmp_path / "lna_core.spice"
    path.write_text(EXTRACTED.format(bits=bits))
    return path


def schematic(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("".join((ROOT / "ip" / name).read_text()
                            for name in ("input_pair.spice", "trim_bank.spice", "bias_mirror.spice", "lna_core.spice")))
    return path


# NETLIST

def test_pair_found_in_the_schematic(tmp_path):
    m1, m2, drain = bench.find_pair(bench.read_subckts(schematic(tmp_path)))
    assert sorted(e.name for e in m1) == ["xm1pa", "xm1pb"]
    assert [e.name for e in m2] == ["xm2p"]
    assert drain == "dsp"


def test_pair_found_in_the_extraction(tmp_path):
    m1, m2, drain = bench.find_pair(bench.read_subckts(extracted(tmp_path)))
    assert [e.name for e in m1] == ["x1"]
    assert [e.name for e in m2] == ["x0"]
    assert drain == "xpair_dsp"
    assert "mult=144" in m1[0].rest


def test_bank_found_in_the_schematic(tmp_path):
    bits = bench.find_bank(bench.read_subckts(schematic(tmp_path)))
    assert len(bits) == 5
    assert {bit["gate"] for bit in bits} == {"gate"}
    assert {bit["source"] for bit in bits} == {"source"}
    assert sorted(e.name for e in bits[4]["elements"]) == ["xc4", "xh4", "xs4"]


def test_bank_found_in_the_extraction_on_the_p_side(tmp_path):
    bits = bench.find_bank(bench.read_subckts(extracted(tmp_path)))
    assert [bit["floating"] for bit in bits] == [f"xbankp_n{k}" for k in range(5)]
    assert {bit["gate"] for bit in bits} == {"inp"}
    names = sorted(e.name for e in bits[0]["elements"])
    assert names == ["cw1", "cw2", "x01", "x02", "x03"]


def test_lifted_element_keeps_its_sizes_and_grounds_other_nets(tmp_path):
    bit = bench.find_bank(bench.read_subckts(extracted(tmp_path)))[3]
    switch = next(e for e in bit["elements"] if e.name == "x32")
    line = switch.line("xcopy", {"srcp": "source3", "t3": "control3", "xbankp_n3": "floating3"})
    assert line.split()[:6] == ["xcopy", "source3", "control3", "floating3", "0", "sky130_fd_pr__nfet_01v8"]
    assert "mult=8" in line and "w=4" in line


def test_cfix_found_in_both(tmp_path):
    assert [e.name for e in bench.find_cfix(bench.read_subckts(schematic(tmp_path)))] == ["xcfixp"]
    assert [e.name for e in bench.find_cfix(bench.read_subckts(extracted(tmp_path)))] == ["x161"]


def test_missing_bit_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="bit 2"):
        bench.find_bank(bench.read_subckts(extracted(tmp_path, skip_bit=2)))


def test_missing_input_device_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt lna_core inp srcp\nX161 inp srcp sky130_fd_pr__cap_mim_m3_1 l=19 w=19\n.ends\n")
    with pytest.raises(bench.BenchError, match="inp"):
        bench.find_pair(bench.read_subckts(path))
    with pytest.raises(bench.BenchError):
        bench.find_bank(bench.read_subckts(path))


def test_missing_cfix_fails(tmp_path):
    path = tmp_path / "nocfix.spice"
    path.write_text(".subckt lna_core inp srcp\n.ends\n")
    with pytest.raises(bench.BenchError, match="Cfix"):
        bench.find_cfix(bench.read_subckts(path))


# ADMITTANCES

def test_series_branch_from_its_admittance():
    r, c = 220.0, 62e-15
    branch = bench._branch(1 / (r + 1 / (1j * OMEGA * c)), series=True)
    assert branch.r == pytest.approx(r)
    assert branch.c == pytest.approx(c)


def test_shunt_branch_from_its_admittance():
    branch = bench._branch(2e-5 + 1j * OMEGA * 0.49e-12)
    assert branch.g == pytest.approx(2e-5)
    assert branch.c == pytest.approx(0.49e-12)


def test_pi_network_from_its_two_port():
    # Unequal parts, so a swapped leg or sign shows.
    y_gs, y_g, y_s = 1j * OMEGA * 60e-15, 1j * OMEGA * 3e-15, 1j * OMEGA * 7e-15
    y = np.array([[y_gs + y_g, -y_gs], [-y_gs, y_gs + y_s]])
    state = bench._state(y, series=False)
    assert state.gate_source.c == pytest.approx(60e-15)
    assert state.gate.c == pytest.approx(3e-15)
    assert state.source.c == pytest.approx(7e-15)
    assert math.isclose(state.gate_source.admittance(OMEGA).imag, y_gs.imag)
