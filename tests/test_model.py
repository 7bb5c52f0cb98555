import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from soatune import model

ROOT = Path(__file__).resolve().parents[1]
BOARD_SPICE = ROOT / "board" / "board.spice"
K = model.BOLTZMANN
T0 = model.REFERENCE_KELVIN
F0 = 433.92e6
W0 = 2 * math.pi * F0


# IDEAL PARTS

def ideal_board(gate_l=40e-9, source_l=5e-9):
    return model.Board(block_c=1.0, block_esr=0.0, block_esl=0.0, gate_l=gate_l, source_l=source_l,
                       coil_q=1e12, coil_q_hz=F0, bond_l=0.0, bond_r=0.0, gate_pad_c=0.0,
                       source_pad_c=0.0)


def open_branch():
    return model.Branch(c=0.0)


def plain_bit(c_on=0.0, c_off=0.0, r_on=0.0):
    on = model.Branch(c=c_on, r=r_on) if r_on else model.Branch(c=c_on)
    return model.Bit(on=model.BitState(gate_source=on, gate=open_branch(), source=open_branch()),
                     off=model.BitState(gate_source=model.Branch(c=c_off), gate=open_branch(), source=open_branch()))


def ideal_core(c_gs=0.5e-12, c_fix=0.7e-12, c_wiring=0.0, gm=20e-3, gmb=0.0, r_load=200.0,
               follower_gain=0.75, drain_noise=0.0, bits=None):
    device = model.Device(current=1.2e-3, gm=gm, gds=0.0, c_gs=c_gs, c_gd=0.0, drain_noise=drain_noise, kelvin=T0)
    return model.Core(m1=device, c_fix=c_fix, c_wiring=c_wiring, g_gate_source=0.0, gm=gm, gm_delay=0.0, gmb=gmb,
                      gate=open_branch(), source=open_branch(), r_load=r_load, c_load=0.0,
                      follower_gain=follower_gain, follower_phase=0.0,
                      bits=tuple(bits or [plain_bit() for _ in range(model.BITS)]))


def matched_core(board, c_total, **kwargs):
    """A core whose gm Ls / C is exactly the 50 ohm source."""
    gm = model.SOURCE_OHM * c_total / board.source_l
    return ideal_core(c_gs=c_total / 2, c_fix=c_total / 2, gm=gm, **kwargs)


# BOARD

def test_board_reads_the_application_board():
    board = model.Board.from_spice(BOARD_SPICE)
    assert board.block_c == pytest.approx(100e-12)
    assert board.block_esr == pytest.approx(0.2)
    assert board.block_esl == pytest.approx(0.4e-9)
    assert board.gate_l == pytest.approx(46.5e-9)
    assert board.source_l == pytest.approx(6.2e-9)
    assert board.coil_q == pytest.approx(30)
    assert board.coil_q_hz == pytest.approx(433.92e6, rel=1e-4)
    assert (board.bond_l, board.bond_r) == pytest.approx((1.2e-9, 0.15))
    assert (board.gate_pad_c, board.source_pad_c) == pytest.approx((410e-15, 410e-15))
    assert board.coil_r(46.5e-9) == pytest.approx(W0 * 46.5e-9 / 30, rel=1e-4)


def test_board_takes_a_detuned_gate_coil():
    assert model.Board.from_spice(BOARD_SPICE, "40.45n").gate_l == pytest.approx(40.45e-9)


def test_board_reads_its_named_coil_and_bond_values(tmp_path):
    copy = tmp_path / "board.spice"
    text = BOARD_SPICE.read_text()
    for name, old, new in (("ls", "6.2n", "7.44n"), ("lbond", "1.2n", "1.8n")):
        assert f".param {name}_nominal={old}\n" in text
        text = text.replace(f".param {name}_nominal={old}\n", f".param {name}_nominal={new}\n")
    copy.write_text(text)
    board = model.Board.from_spice(copy)
    assert (board.source_l, board.bond_l) == pytest.approx((7.44e-9, 1.8e-9))


@pytest.mark.parametrize("cut", ["cpadvdd chip vdd 198f\n", ".param lg_nominal=46.5n\n",
                                 "rloss mid b {2.72640e9*inductance/30}\n"])
def test_board_with_a_part_missing_fails(tmp_path, cut):
    copy = tmp_path / "board.spice"
    text = BOARD_SPICE.read_text()
    assert cut in text
    copy.write_text(text.replace(cut, ""))
    with pytest.raises(model.ModelError):
        model.Board.from_spice(copy)


@pytest.mark.parametrize("text, value", [("46.5n", 46.5e-9), ("0.3p", 0.3e-12), ("1k", 1e3), ("2meg", 2e6),
                                         ("100", 100.0), ("1.2e-9", 1.2e-9)])
def test_spice_numbers(text, value):
    assert model.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "n", "1..2", "{lg}"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(model.ModelError):
        model.spice_number(text)


# RESONANCE

def test_lossless_series_loop_resonates_at_the_lc_frequency():
    inductance, capacitance = 50e-9, 2.5e-12
    f0 = model.series_resonance_hz(inductance, capacitance)
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(inductance * capacitance)))
    freq = np.array([0.99, 1.0, 1.01]) * f0
    omega = 2 * np.pi * freq
    z = model.degenerated_input(1j * omega * capacitance, 0.0, 1j * omega * inductance)
    assert abs(z[1].imag) < 1e-9
    assert z[0].imag < 0 < z[2].imag
    assert np.all(np.abs(z.real) < 1e-9)


def test_degenerated_stage_real_part_is_gm_ls_over_c():
    gm, source_l, capacitance = 25e-3, 6e-9, 2.0e-12
    for freq in (300e6, 433.92e6, 600e6):
        omega = 2 * math.pi * freq
        z = model.degenerated_input(1j * omega * capacitance, gm, 1j * omega * source_l)
        assert z.real == pytest.approx(gm * source_l / capacitance, rel=1e-9)


def test_whole_chain_minimum_at_the_loop_resonance():
    board = ideal_board()
    c_total = 2.2e-12
    core = matched_core(board, c_total)
    freq = np.linspace(300e6, 600e6, 301)
    expected = model.series_resonance_hz(board.gate_l + board.source_l, c_total)
    assert model.s11_minimum_hz(core, board, 0, freq) == pytest.approx(expected, rel=2e-4)
    assert abs(model.s11(core, board, 0, expected)) < 1e-3


def test_every_capacitance_counts_once_at_every_code():
    # Unequal values, so a part counted twice or left out moves the minimum.
    board = ideal_board()
    bits = [plain_bit(c_on=(k + 1) * 60e-15, c_off=(k + 2) * 1e-15) for k in range(model.BITS)]
    core = ideal_core(c_gs=0.45e-12, c_fix=0.70e-12, c_wiring=0.09e-12, bits=bits)
    freq = np.linspace(300e6, 700e6, 401)
    for code in (0, 1, 6, 21, 31):
        c_total = 0.45e-12 + 0.70e-12 + 0.09e-12
        for k in range(model.BITS):
            c_total += (k + 1) * 60e-15 if code >> k & 1 else (k + 2) * 1e-15
        core = replace(core, gm=model.SOURCE_OHM * c_total / board.source_l)
        expected = model.series_resonance_hz(board.gate_l + board.source_l, c_total)
        assert model.s11_minimum_hz(core, board, code, freq) == pytest.approx(expected, rel=3e-4), code


def test_higher_code_lowers_the_minimum():
    board = model.Board.from_spice(BOARD_SPICE)
    bits = [plain_bit(c_on=59e-15 * 2 ** k, c_off=0.6e-15 * 2 ** k, r_on=220.0 / 2 ** k) for k in range(model.BITS)]
    core = ideal_core(bits=bits)
    freq = np.linspace(250e6, 700e6, 451)
    minima = [model.s11_minimum_hz(core, board, code, freq) for code in range(32)]
    assert np.all(np.diff(minima) < 0)


def test_pad_moves_the_minimum_down():
    board = ideal_board()
    core = matched_core(board, 2.0e-12)
    freq = np.linspace(300e6, 700e6, 401)
    bare = model.s11_minimum_hz(core, board, 0, freq)
    padded = model.s11_minimum_hz(core, replace(board, gate_pad_c=0.3e-12), 0, freq)
    assert padded < 0.99 * bare


def test_code_outside_the_bank_fails():
    with pytest.raises(model.ModelError):
        model.input_impedance(ideal_core(), ideal_board(), 32, F0)


# GAIN

def test_gain_of_the_matched_stage():
    # At resonance the loop holds 100 ohm, so vgs = e / (j w C 100) and the
    # drain current is gm vgs; S21 = 2 Af RL |id| / e.
    board = ideal_board()
    c_total = 2.0e-12
    core = matched_core(board, c_total, r_load=180.0, follower_gain=0.7)
    f0 = model.series_resonance_hz(board.gate_l + board.source_l, c_total)
    expected = 2 * 0.7 * 180.0 * core.gm / (2 * math.pi * f0 * c_total * 100.0)
    assert model.gain_db(core, board, 0, f0) == pytest.approx(20 * math.log10(expected), abs=1e-3)


def test_body_effect_enters_the_gain():
    board = ideal_board()
    c_total = 2.0e-12
    core = matched_core(board, c_total)
    f0 = model.series_resonance_hz(board.gate_l + board.source_l, c_total)
    omega = 2 * math.pi * f0
    v_gs = 1 / (1j * omega * c_total * 100.0)
    v_source = (1j * omega * c_total + core.gm) * v_gs * 1j * omega * board.source_l
    gmb = 5e-3
    expected = 2 * core.follower_gain * core.r_load * abs(core.gm * v_gs - gmb * v_source)
    assert model.gain_db(replace(core, gmb=gmb), board, 0, f0) == pytest.approx(20 * math.log10(expected), abs=1e-3)


# NOISE

def test_drain_noise_of_the_matched_stage():
    # Lee: half of the drain noise is cancelled through Ls when matched.
    board = ideal_board()
    c_total = 2.0e-12
    drain_noise = 4 * K * T0 * 1.4 * 20e-3
    core = matched_core(board, c_total, drain_noise=drain_noise)
    f0 = model.series_resonance_hz(board.gate_l + board.source_l, c_total)
    big_gm = core.gm / (2 * math.pi * f0 * c_total * 100.0)
    expected = drain_noise * 0.25 / (big_gm ** 2 * 4 * K * T0 * model.SOURCE_OHM)
    parts = model.noise_factor_parts(core, board, 0, f0, T0 - 273.15)
    assert parts["m1"] == pytest.approx(expected, rel=1e-6)
    assert parts["loss"] == pytest.approx(0.0, abs=1e-9)


def test_load_and_loss_noise_follow_temperature():
    board = replace(ideal_board(), block_esr=5.0)
    c_total = 2.0e-12
    core = matched_core(board, c_total, r_load=200.0)
    f0 = model.series_resonance_hz(board.gate_l + board.source_l, c_total)
    hot = model.noise_factor_parts(core, board, 0, f0, 2 * T0 - 273.15)
    cold = model.noise_factor_parts(core, board, 0, f0, T0 - 273.15)
    assert hot["load"] == pytest.approx(2 * cold["load"], rel=1e-9)
    assert hot["loss"] == pytest.approx(2 * cold["loss"], rel=1e-9)
    # 5 ohm in a 105 ohm loop at 290 K
    assert cold["loss"] == pytest.approx(5.0 / 50.0, rel=1e-6)
    big_gm = core.gm / (2 * math.pi * f0 * c_total * 105.0)
    assert cold["load"] == pytest.approx(1 / (200.0 * big_gm ** 2 * 50.0), rel=1e-6)


def test_noise_figure_adds_the_parts():
    board = model.Board.from_spice(BOARD_SPICE)
    core = ideal_core(drain_noise=4 * K * 300 * 20e-3)
    parts = model.noise_factor_parts(core, board, 0, F0, 27)
    assert model.noise_figure_db(core, board, 0, F0, 27) == pytest.approx(10 * math.log10(1 + sum(parts.values())))


# PARAMETERS

def core_dict():
    return ideal_core(bits=[plain_bit(60e-15, 1e-15, 200.0) for _ in range(model.BITS)]).to_dict()


def test_core_round_trips_through_a_table():
    assert model.Core.from_dict(core_dict()) == model.Core.from_dict(model.Core.from_dict(core_dict()).to_dict())


@pytest.mark.parametrize("path", [("c_fix",), ("gmb",), ("m1", "drain_noise"), ("gate", "c"), ("bits",)])
def test_missing_parameter_fails(path):
    data = core_dict()
    target = data
    for key in path[:-1]:
        target = target[key]
    del target[path[-1]]
    with pytest.raises(model.ModelError):
        model.Core.from_dict(data)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "fast"])
def test_non_finite_parameter_fails(value):
    data = core_dict()
    data["m1"]["gm"] = value
    with pytest.raises(model.ModelError):
        model.Core.from_dict(data)


def test_bank_must_have_five_bits():
    data = core_dict()
    data["bits"] = data["bits"][:4]
    with pytest.raises(model.ModelError):
        model.Core.from_dict(data)


def test_negative_transconductance_fails():
    data = core_dict()
    data["gm"] = -0.02
    with pytest.raises(model.ModelError):
        model.Core.from_dict(data)


def test_series_resistance_of_an_on_bit_is_loop_loss():
    board = ideal_board()
    c_total, r_on = 2.0e-12, 4.0
    bits = [plain_bit(c_on=c_total, r_on=r_on)] + [plain_bit() for _ in range(model.BITS - 1)]
    core = ideal_core(c_gs=1e-18, c_fix=1e-18, bits=bits)
    core = replace(core, gm=model.SOURCE_OHM * c_total / board.source_l)
    f0 = model.series_resonance_hz(board.gate_l + board.source_l, c_total)
    parts = model.noise_factor_parts(core, board, 1, f0, T0 - 273.15)
    assert parts["loss"] == pytest.approx(r_on / model.SOURCE_OHM, rel=1e-3)
    assert model.noise_factor_parts(core, board, 0, f0, T0 - 273.15)["loss"] == pytest.approx(0.0, abs=1e-9)


def test_drain_capacitance_enters_the_load():
    board = ideal_board()
    c_total = 2.0e-12
    core = matched_core(board, c_total, r_load=200.0)
    f0 = model.series_resonance_hz(board.gate_l + board.source_l, c_total)
    c_load = 1.0 / (2 * math.pi * f0 * 200.0)  # pole at f0, so the load falls by sqrt(2)
    drop = model.gain_db(core, board, 0, f0) - model.gain_db(replace(core, c_load=c_load), board, 0, f0)
    assert drop == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_gate_shunt_noise():
    board = ideal_board()
    c_total, conductance = 2.0e-12, 1e-6
    core = replace(matched_core(board, c_total), gate=model.Branch(c=0.0, g=conductance))
    f0 = model.series_resonance_hz(board.gate_l + board.source_l, c_total)
    z_source_side = model.SOURCE_OHM + 2j * math.pi * f0 * board.gate_l
    expected = conductance * abs(z_source_side) ** 2 / model.SOURCE_OHM
    assert model.noise_factor_parts(core, board, 0, f0, T0 - 273.15)["gate_shunt"] == pytest.approx(expected, rel=1e-3)
