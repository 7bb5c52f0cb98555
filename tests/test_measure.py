import math

import numpy as np
import pytest

from soatune.measure import (MeasureError, at_db, band_max_db, fundamental, imbalance_db, ripple_pp,
                             input_p1db_dbm, merge_repeated_times, mixed_mode, noise_figure_db, read_wrdata,
                             rollett)

BOLTZMANN = 1.380649e-23
T0 = 290.0
F0 = 433.92e6


# ATTENUATOR REFERENCE

def tee_pad(loss_db, z0=50.0):
    ratio = 10 ** (loss_db / 20)
    return z0 * (ratio - 1) / (ratio + 1), 2 * z0 * ratio / (ratio ** 2 - 1)


def tee_s21(series, shunt, z0=50.0):
    arm = np.array([[1, series], [0, 1]])
    leg = np.array([[1, 0], [1 / shunt, 1]])
    (a, b), (c, d) = arm @ leg @ arm
    return 2 / (a + b / z0 + c * z0 + d)


def tee_output_noise(series, shunt, z0=50.0):
    # Nodes: 0 input, 1 centre, 2 output. The load is noiseless, as the
    # source part is defined against a noiseless termination.
    g_source, g_series, g_shunt, g_load = 1 / z0, 1 / series, 1 / shunt, 1 / z0
    admittance = np.array([
        [g_source + g_series, -g_series, 0],
        [-g_series, 2 * g_series + g_shunt, -g_series],
        [0, -g_series, g_series + g_load],
    ])
    impedance = np.linalg.inv(admittance)
    resistors = {"source": (0, None, z0), "arm1": (0, 1, series),
                 "shunt": (1, None, shunt), "arm2": (1, 2, series)}
    parts = {}
    for name, (node_a, node_b, resistance) in resistors.items():
        transfer = impedance[2, node_a] - (impedance[2, node_b] if node_b is not None else 0)
        parts[name] = abs(transfer) ** 2 * 4 * BOLTZMANN * T0 / resistance
    return sum(parts.values()), parts["source"]


@pytest.mark.parametrize("loss_db", [3.0, 6.0, 10.0])
def test_attenuator_gain_and_noise_figure(loss_db):
    series, shunt = tee_pad(loss_db)
    s21 = tee_s21(series, shunt)
    freq = np.array([400e6, F0, 470e6])
    assert at_db(freq, np.full(3, s21), F0) == pytest.approx(-loss_db, abs=1e-9)

    total, source = tee_output_noise(series, shunt)
    assert total == pytest.approx(BOLTZMANN * T0 * 50.0, rel=1e-12)
    assert noise_figure_db(total, source) == pytest.approx(loss_db, abs=1e-9)


def test_noise_figure_arrays_and_faults():
    figure = noise_figure_db([2e-18, 4e-18], [1e-18, 1e-18])
    assert figure == pytest.approx([10 * math.log10(2), 10 * math.log10(4)])
    assert noise_figure_db(1e-18, 1e-18) == 0.0
    with pytest.raises(MeasureError, match="below the source part"):
        noise_figure_db(0.9e-18, 1e-18)
    with pytest.raises(MeasureError, match="non-finite"):
        noise_figure_db(float("nan"), 1e-18)
    with pytest.raises(MeasureError, match="not positive"):
        noise_figure_db(1e-18, 0.0)
    with pytest.raises(MeasureError, match="shape"):
        noise_figure_db([1e-18, 2e-18], [1e-18])
    with pytest.raises(MeasureError, match="not numeric"):
        noise_figure_db("abc", 1e-18)


# MIXED MODE

def test_mixed_mode_differential_loads():
    def series(resistance):
        return np.array([[resistance, 100], [100, resistance]]) / (resistance + 100)

    s4 = np.zeros((1, 4, 4), complex)
    s4[0, :2, :2] = series(50.0)
    s4[0, 2:, 2:] = series(300.0)
    sdd, scc = mixed_mode(s4)
    assert sdd.shape == scc.shape == (1, 2, 2)
    assert sdd[0] == pytest.approx(np.array([[-1 / 3, 0], [0, 0.5]]), abs=1e-12)
    assert scc[0] == pytest.approx(np.eye(2), abs=1e-12)


def test_mixed_mode_crossed_paths():
    s4 = np.zeros((2, 4, 4), complex)
    s4[:, 3, 0] = 0.5  # in_p to out_n
    s4[:, 2, 1] = 0.3  # in_n to out_p
    s4[:, 0, 3] = 0.05
    s4[:, 1, 2] = 0.01
    s4[1] *= 1j
    sdd, scc = mixed_mode(s4)
    assert sdd[0] == pytest.approx(np.array([[0, -0.03], [-0.4, 0]]), abs=1e-12)
    assert scc[0] == pytest.approx(np.array([[0, 0.03], [0.4, 0]]), abs=1e-12)
    assert sdd[1, 1, 0] == pytest.approx(-0.4j, abs=1e-12)


def test_mixed_mode_bad_input():
    with pytest.raises(MeasureError, match="shape"):
        mixed_mode(np.zeros((3, 2, 2)))
    bad = np.zeros((1, 4, 4), complex)
    bad[0, 1, 1] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        mixed_mode(bad)


# STABILITY

def test_rollett_known_two_ports():
    s2 = np.array([
        [[0.5, 0.2], [2.0, 0.5]],
        [[0.0, 0.5], [0.5, 0.0]],
        [[0.3, 0.0], [4.0, 0.2]],
    ], complex)
    k, delta = rollett(s2)
    assert delta == pytest.approx([0.15, 0.25, 0.06], abs=1e-12)
    assert k[:2] == pytest.approx([0.653125, 2.125], abs=1e-12)
    assert k[2] == np.inf


def test_rollett_single_matrix_and_faults():
    k, delta = rollett(np.array([[0.5j, 0.2], [2.0, -0.5j]]))
    assert delta[0] == pytest.approx(0.15, abs=1e-12)
    assert k[0] == pytest.approx(0.653125, abs=1e-12)
    with pytest.raises(MeasureError, match="shape"):
        rollett(np.zeros((4, 4)))
    with pytest.raises(MeasureError, match="non-finite"):
        rollett(np.array([[np.inf, 0], [1, 0]]))


# IMBALANCE

def halves(pn_db):
    s4 = np.zeros((4, 4), complex)
    s4[2, 0], s4[3, 1] = 4 * 10 ** (pn_db / 20), 4
    return s4


@pytest.mark.parametrize("pn", [1.5, -1.5])
def test_imbalance_sign(pn):
    s4 = np.stack([halves(pn), halves(pn)])
    assert imbalance_db(s4, [400e6, 470e6], F0) == pytest.approx((pn, -pn), abs=1e-12)


def test_imbalance_uses_differential_drive():
    s4 = np.zeros((1, 4, 4), complex)
    s4[0, 2, :2] = 3, -1
    s4[0, 3, :2] = -1, 2
    pn, np_db = imbalance_db(s4, [F0], F0)
    assert pn == pytest.approx(20 * math.log10(4 / 3), abs=1e-12)
    assert np_db == -pn


def test_imbalance_interpolates_and_checks_range():
    s4 = np.stack([halves(3.0), halves(1.0)])
    assert imbalance_db(s4, [460e6, 400e6], 430e6)[0] == pytest.approx(2.0, abs=1e-12)
    with pytest.raises(MeasureError, match="outside the data"):
        imbalance_db(s4, [400e6, 460e6], 480e6)
    with pytest.raises(MeasureError, match="2 frequencies but 1"):
        imbalance_db(s4[:1], [400e6, 460e6], 430e6)
    with pytest.raises(MeasureError, match="no signal"):
        imbalance_db(np.zeros((1, 4, 4)), [F0], F0)


# BAND FIGURES

BAND_FREQ = np.arange(400e6, 471e6, 10e6)
BAND_DB = np.array([-3, -6, -10, -14, -20, -12, -8, -5], float)


def complex_from_db(level_db):
    return 10 ** (level_db / 20) * np.exp(1j * np.linspace(0, 3, level_db.size))


def test_band_max_worst_at_either_edge():
    rising = complex_from_db(BAND_DB)
    assert band_max_db(BAND_FREQ, rising, 415e6, 445e6) == pytest.approx(-8.0, abs=1e-12)
    mirrored = complex_from_db(BAND_DB[::-1])
    assert band_max_db(BAND_FREQ, mirrored, 425e6, 455e6) == pytest.approx(-8.0, abs=1e-12)
    assert band_max_db(BAND_FREQ[::-1], rising[::-1], 415e6, 445e6) == pytest.approx(-8.0, abs=1e-12)


def test_band_max_worst_inside():
    freq = np.arange(5.0)
    for level in ([-10, -3, -12, -5, -11], [-11, -5, -12, -3, -10]):
        magnitude = 10 ** (np.array(level, float) / 20)
        assert band_max_db(freq, magnitude, 0.5, 3.5) == pytest.approx(-3.0, abs=1e-12)


def test_band_max_faults():
    with pytest.raises(MeasureError, match="outside the data"):
        band_max_db(BAND_FREQ, complex_from_db(BAND_DB), 395e6, 445e6)
    with pytest.raises(MeasureError, match="empty"):
        band_max_db(BAND_FREQ, complex_from_db(BAND_DB), 445e6, 415e6)
    with pytest.raises(MeasureError, match="non-finite"):
        band_max_db(BAND_FREQ, np.r_[np.nan, complex_from_db(BAND_DB)[1:]], 415e6, 445e6)
    with pytest.raises(MeasureError, match="duplicated"):
        band_max_db(np.r_[BAND_FREQ[:-1], 460e6], complex_from_db(BAND_DB), 415e6, 445e6)


def test_at_db():
    s = complex_from_db(BAND_DB)
    assert at_db(BAND_FREQ, s, 415e6) == pytest.approx(-8.0, abs=1e-12)
    assert at_db(BAND_FREQ[::-1], s[::-1], 430e6) == pytest.approx(-14.0, abs=1e-12)
    with pytest.raises(MeasureError, match="outside the data"):
        at_db(BAND_FREQ, s, 480e6)
    with pytest.raises(MeasureError, match="8 frequencies but 7"):
        at_db(BAND_FREQ, s[1:], 430e6)


# TRANSIENT

def uneven_transient(periods=12.3, seed=4):
    period = 1 / F0
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, 400)
    time = np.r_[0, np.cumsum(steps)] * periods * period / np.sum(steps)
    amplitude = np.where(time < 4 * period, 0.1, 0.25)
    phase = 2 * np.pi * F0 * time
    value = 0.8 + amplitude * np.sin(phase + 0.7) + 0.05 * np.sin(2 * phase) + 0.02 * np.cos(3 * phase)
    return time, value


def test_fundamental_last_periods():
    time, value = uneven_transient()
    assert fundamental(time, value, F0, 5) == pytest.approx(0.25, rel=2e-3)


def test_fundamental_faults():
    time, value = uneven_transient()
    with pytest.raises(MeasureError, match="periods requested|12.3 periods"):
        fundamental(time, value, F0, 13)
    with pytest.raises(MeasureError, match="whole periods"):
        fundamental(time, value, F0, 2.5)
    with pytest.raises(MeasureError, match="not strictly increasing"):
        fundamental(time[::-1], value, F0, 5)
    value = value.copy()
    value[50] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        fundamental(time, value, F0, 5)


# COMPRESSION

def test_p1db_piecewise():
    p_in = np.arange(-40.0, 0.5, 1.0)
    gain = 15 - 0.4 * np.clip(p_in + 20, 0, None)
    assert input_p1db_dbm(p_in, p_in + gain) == pytest.approx(-17.5, abs=1e-12)
    assert input_p1db_dbm(p_in[::-1], (p_in + gain)[::-1]) == pytest.approx(-17.5, abs=1e-12)


def test_p1db_ignores_gain_expansion():
    p_in = np.arange(-40.0, 0.5, 1.0)
    gain = np.interp(p_in, [-40, -25, -20, 0], [15.0, 15.0, 15.6, 7.6])
    assert input_p1db_dbm(p_in, p_in + gain) == pytest.approx(-16.0, abs=1e-12)


def test_p1db_soft_compression():
    saturation = -10.0
    p_in = np.arange(-40.0, 0.1, 0.5)
    gain = 18 - 10 * np.log10(1 + 10 ** ((p_in - saturation) / 10))
    expected = saturation + 10 * math.log10(10 ** 0.1 - 1)
    assert input_p1db_dbm(p_in, p_in + gain) == pytest.approx(expected, abs=0.02)


def test_p1db_faults():
    p_in = np.arange(-40.0, 0.5, 1.0)
    with pytest.raises(MeasureError, match="not reached"):
        input_p1db_dbm(p_in, p_in + 15 - 0.01 * (p_in + 40))
    with pytest.raises(MeasureError, match="non-finite"):
        input_p1db_dbm(p_in, np.r_[p_in[:-1] + 15, np.nan])
    with pytest.raises(MeasureError, match="41 input steps but 40"):
        input_p1db_dbm(p_in, p_in[1:] + 15)
    with pytest.raises(MeasureError, match="duplicated"):
        input_p1db_dbm(np.r_[p_in[:-1], -1.0], p_in + 15)
    with pytest.raises(MeasureError, match="not numeric"):
        input_p1db_dbm(["a", "b", "c", "d"], [1, 2, 3, 4])


# WRDATA

def test_read_wrdata(tmp_path):
    path = tmp_path / "s11.txt"
    path.write_text(" 4.00000000e+08  1.00000000e-01 -2.00000000e-01 \n"
                    " 4.10000000e+08  1.50000000e-01 -2.50000000e-01 \n\n")
    data = read_wrdata(path, 3)
    assert data.shape == (2, 3)
    assert data[1] == pytest.approx([410e6, 0.15, -0.25])
    assert read_wrdata(path).shape == (2, 3)


@pytest.mark.parametrize("text, columns, message", [
    ("1 2 3 4\n1 2 3\n", 4, "line 2: 3 columns, expected 4"),
    ("1 2\n3 4\n", 4, "line 1: 2 columns, expected 4"),
    ("1 2 3 4\n1 x 3 4\n", 4, "line 2: .* does not parse"),
    ("1 2 3 4\n1 nan 3 4\n", None, "line 2: non-finite"),
    ("\n\n", 2, "no data"),
])
def test_read_wrdata_faults(tmp_path, text, columns, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path, columns)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "none.txt", 2)


# REPEATED TIME POINTS

def write_transient(path, time, value):
    path.write_text("".join(f" {t:.8e}  {v:.8e} \n" for t, v in zip(time, value)))


def test_repeated_time_keeps_last_row():
    data = np.array([[0, 1, 5], [1, 2, 6], [1, 3, 7], [1, 4, 8], [2, 5, 9], [2, 5, 9], [3, 6, 10]], dtype=float)
    merged = merge_repeated_times(data)
    assert merged.tolist() == [[0, 1, 5], [1, 4, 8], [2, 5, 9], [3, 6, 10]]
    assert merge_repeated_times(data[:1]).tolist() == [[0, 1, 5]]


def test_transient_with_repeated_time_gives_its_fundamental(tmp_path):
    time, value = uneven_transient()
    # Print the point at an edge twice, first with a value off the waveform.
    edge = 330
    time = np.insert(time, edge, time[edge])
    value = np.insert(value, edge, value[edge] + 1.0)
    path = tmp_path / "wakeup"
    write_transient(path, time, value)

    data = read_wrdata(path, 2, time=True)
    assert data.shape == (len(time) - 1, 2)
    assert np.all(np.diff(data[:, 0]) > 0)
    assert fundamental(data[:, 0], data[:, 1], F0, 5) == pytest.approx(0.25, rel=2e-3)
    with pytest.raises(MeasureError, match="not strictly increasing"):
        fundamental(*read_wrdata(path, 2).T, F0, 5)


def test_time_going_back_fails(tmp_path):
    path = tmp_path / "wakeup"
    path.write_text("0 1\n1e-9 2\n2e-9 3\n1.5e-9 4\n3e-9 5\n")
    with pytest.raises(MeasureError, match="row 4: time 1.5e-09 s falls below 2e-09 s"):
        read_wrdata(path, 2, time=True)
    with pytest.raises(MeasureError, match="falls"):
        merge_repeated_times([[0, 1], [0, 2], [-1, 3]])


@pytest.mark.parametrize("text, message", [
    ("0 1\n1e-9 2\n1e-9 x\n", "line 3: .* does not parse"),
    ("0 1\n1e-9 2\n1e-9\n", "line 3: 1 columns, expected 2"),
    ("0 1\n1e-9 inf\n", "line 2: non-finite"),
    ("", "no data"),
])
def test_garbled_transient_fails(tmp_path, text, message):
    path = tmp_path / "wakeup"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path, 2, time=True)


def test_missing_transient_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "wakeup", 2, time=True)


# RIPPLE AFTER SETTLING

def settling(time):
    return 0.8 - 0.05 * np.exp(-time / 300e-9)


def test_ripple_of_ringing_on_a_settling_level():
    time = np.arange(0, 200e-9, 5e-12) + 1e-6
    ringing = 1e-3 * np.sin(2 * np.pi * 7e9 * time)
    assert ripple_pp(time, settling(time) + ringing, 1e-6) == pytest.approx(2e-3, rel=0.02)
    assert ripple_pp(time, settling(time) + 0.5 * ringing, 1e-6) == pytest.approx(1e-3, rel=0.02)
    assert ripple_pp(time, settling(time), 1e-6) < 20e-6


def test_ripple_window_and_step():
    time = np.arange(0, 400e-9, 10e-12)
    value = np.where(time < 200e-9, 5e-3 * np.sin(2 * np.pi * 3e9 * time), 0.7)
    assert ripple_pp(time, value, 200e-9) < 1e-9
    assert ripple_pp(time, value, 0) > 5e-3
    with pytest.raises(MeasureError, match="time step"):
        ripple_pp(time, value, 0, step_limit=5e-12)


@pytest.mark.parametrize("time, value, message", [
    (np.arange(32), np.zeros(31), "time points"),
    (np.arange(32)[::-1], np.zeros(32), "increasing"),
    (np.arange(32), np.r_[np.zeros(31), np.nan], "non-finite"),
    (np.arange(32), np.zeros(32), "only"),
])
def test_ripple_faults(time, value, message):
    with pytest.raises(MeasureError, match=message):
        ripple_pp(time, value, 20)
