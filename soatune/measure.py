import math
from pathlib import Path

import numpy as np

Z0_SINGLE = 50.0


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def _real(values, name, minimum_size=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not numeric") from None
    if array.size < minimum_size:
        raise MeasureError(f"{name}: {array.size} values, at least {minimum_size} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: non-finite value")
    return array


def _complex(values, name, shape):
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not numeric") from None
    if array.ndim == len(shape) - 1:
        array = array[np.newaxis]
    if array.ndim != len(shape) or array.shape[1:] != shape[1:] or array.shape[0] < 1:
        raise MeasureError(f"{name}: shape {array.shape}, expected (N, {shape[1]}, {shape[2]})")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: non-finite value")
    return array


def _response(freq_hz, s):
    freq = _real(freq_hz, "frequency").ravel()
    try:
        values = np.asarray(s)
        values = np.abs(values.astype(complex if np.iscomplexobj(values) else float)).ravel()
    except (TypeError, ValueError):
        raise MeasureError("S data: not numeric") from None
    if values.size != freq.size:
        raise MeasureError(f"{freq.size} frequencies but {values.size} S values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("S data: non-finite value")
    order = np.argsort(freq, kind="stable")
    freq = freq[order]
    if np.any(np.diff(freq) == 0):
        raise MeasureError("frequency: duplicated point")
    with np.errstate(divide="ignore"):
        level_db = 20 * np.log10(values[order])
    return freq, level_db


def _interpolate(freq, values, at_hz):
    at = float(at_hz)
    tolerance = 1e-12 * max(abs(freq[-1]), 1.0)
    if not freq[0] - tolerance <= at <= freq[-1] + tolerance:
        raise MeasureError(f"{at / 1e6:.6g} MHz is outside the data "
                           f"({freq[0] / 1e6:.6g} to {freq[-1] / 1e6:.6g} MHz)")
    if freq.size == 1:
        return float(values[0])
    return float(np.interp(min(max(at, freq[0]), freq[-1]), freq, values))


# S-PARAMETERS

def mixed_mode(s4):
    """(Sdd, Scc) of a single-ended 4-port [in_p, in_n, out_p, out_n] at
    50 ohm, referenced to 100 ohm differential and 25 ohm common mode."""
    import skrf

    s = _complex(s4, "S", (None, 4, 4))
    frequency = skrf.Frequency.from_f(np.arange(1, s.shape[0] + 1, dtype=float), unit="hz")
    network = skrf.Network(frequency=frequency, s=s, z0=Z0_SINGLE)

    # scikit-rf pairs ports (0, 1) and (2, 3) with the first port positive,
    # which is already the bench order. Its result is [d1, d2, c1, c2].
    network.se2gmm(p=2)
    return network.s[:, :2, :2].copy(), network.s[:, 2:, 2:].copy()


def rollett(s2):
    """Rollett K and |delta| over frequency, delta = S11 S22 - S12 S21."""
    s = _complex(s2, "S", (None, 2, 2))
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta ** 2) / (2 * np.abs(s12 * s21))
    # A unilateral network has K = +inf, kept as such.
    k = np.where(np.abs(s12 * s21) == 0, np.inf, k)
    return k, delta


def imbalance_db(s4, freq_hz, at_hz):
    """Gain of the p half minus the n half under differential drive, in dB,
    and its negative."""
    s = _complex(s4, "S", (None, 4, 4))
    freq = _real(freq_hz, "frequency").ravel()
    if freq.size != s.shape[0]:
        raise MeasureError(f"{freq.size} frequencies but {s.shape[0]} S matrices")
    order = np.argsort(freq, kind="stable")
    freq, s = freq[order], s[order]
    if np.any(np.diff(freq) == 0):
        raise MeasureError("frequency: duplicated point")

    drive = np.array([1, -1, 0, 0]) / math.sqrt(2)
    wave = s @ drive
    with np.errstate(divide="ignore", invalid="ignore"):
        pn_db = 20 * np.log10(np.abs(wave[:, 2])) - 20 * np.log10(np.abs(wave[:, 3]))
    if not np.all(np.isfinite(pn_db)):
        raise MeasureError("imbalance: an output half carries no signal")
    pn = _interpolate(freq, pn_db, at_hz)
    return pn, -pn


def band_max_db(freq_hz, s, lo_hz, hi_hz):
    """Largest 20 log10|s| over [lo_hz, hi_hz], with the band edges
    interpolated between samples."""
    freq, level_db = _response(freq_hz, s)
    if not lo_hz < hi_hz:
        raise MeasureError(f"band {lo_hz / 1e6:.6g} to {hi_hz / 1e6:.6g} MHz is empty")
    edges = [_interpolate(freq, level_db, lo_hz), _interpolate(freq, level_db, hi_hz)]
    inside = level_db[(freq > lo_hz) & (freq < hi_hz)]
    return float(max(np.max(inside, initial=-np.inf), *edges))


def at_db(freq_hz, s, at_hz):
    """20 log10|s| interpolated at one frequency."""
    freq, level_db = _response(freq_hz, s)
    return _interpolate(freq, level_db, at_hz)


# NOISE

def noise_figure_db(total_out, source_out):
    """10 log10 of the total output noise density over the part due to the
    source resistors."""
    total = _real(total_out, "total noise")
    source = _real(source_out, "source noise")
    if total.shape != source.shape:
        raise MeasureError(f"total noise shape {total.shape} differs from source noise {source.shape}")
    if np.any(source <= 0):
        raise MeasureError("source noise: not positive")
    # Allow rounding in the simulator's own sum, nothing more.
    if np.any(total < source * (1 - 1e-9)):
        raise MeasureError("total noise is below the source part")
    figure = 10 * np.log10(total / source)
    return float(figure) if figure.ndim == 0 else figure


# TRANSIENT AND LARGE SIGNAL

def _waveform(t, v):
    time = _real(t, "time", 4).ravel()
    value = _real(v, "signal", 4).ravel()
    if time.size != value.size:
        raise MeasureError(f"{time.size} time points but {value.size} values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time: not strictly increasing")
    return time, value


def fundamental(t, v, f_hz, periods):
    """Amplitude of the Fourier fundamental at f_hz over the last whole
    periods of a transient."""
    from scipy.interpolate import CubicSpline

    time, value = _waveform(t, v)
    if not f_hz > 0 or int(periods) != periods or periods < 1:
        raise MeasureError(f"need a positive frequency and whole periods, got {f_hz}, {periods}")

    period = 1.0 / f_hz
    start = time[-1] - periods * period
    if start < time[0] - 1e-9 * period:
        raise MeasureError(f"transient spans {(time[-1] - time[0]) / period:.3g} periods, "
                           f"{periods} requested")

    # ngspice steps are uneven, so resample onto a uniform grid first.
    # A spline keeps the amplitude error well below that of linear
    # interpolation at 20 to 30 points per period.
    first = max(int(np.searchsorted(time, start)) - 2, 0)
    spline = CubicSpline(time[first:], value[first:])
    count = int(periods) * 256
    grid = start + np.arange(count) * (periods * period / count)
    phasor = np.exp(-2j * np.pi * f_hz * (grid - start))
    return float(2 * abs(np.sum(spline(grid) * phasor)) / count)


def input_p1db_dbm(p_avail_dbm, p_out_dbm):
    """Available input power where the transducer gain falls 1 dB below its
    small-signal value, taken from the three lowest steps."""
    p_in = _real(p_avail_dbm, "available power", 4).ravel()
    p_out = _real(p_out_dbm, "output power", 4).ravel()
    if p_in.size != p_out.size:
        raise MeasureError(f"{p_in.size} input steps but {p_out.size} output values")
    order = np.argsort(p_in, kind="stable")
    p_in, p_out = p_in[order], p_out[order]
    if np.any(np.diff(p_in) == 0):
        raise MeasureError("available power: duplicated step")

    gain = p_out - p_in
    drop = np.mean(gain[:3]) - gain
    beyond = np.nonzero(drop >= 1.0)[0]
    if beyond.size == 0:
        raise MeasureError(f"gain falls only {np.max(drop):.2f} dB up to "
                           f"{p_in[-1]:.1f} dBm, 1 dB compression not reached")
    index = int(beyond[0])
    if index < 3:
        raise MeasureError("gain already compressed within the small-signal steps")
    fraction = (1.0 - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(p_in[index - 1] + fraction * (p_in[index] - p_in[index - 1]))


def ripple_pp(t, v, start, step_limit=None):
    """Peak-to-peak of what is left of v after a least-squares quadratic
    over t >= start, which removes the slow settling of the bias and keeps
    any ringing. With step_limit, a larger time step in the window fails."""
    time, value = _waveform(t, v)
    window = time >= start
    if np.count_nonzero(window) < 16:
        raise MeasureError(f"only {np.count_nonzero(window)} points after {start:.4g} s")
    time, value = time[window], value[window]
    if step_limit is not None and np.max(np.diff(time)) > step_limit * (1 + 1e-6):
        raise MeasureError(f"time step {np.max(np.diff(time)):.3g} s exceeds {step_limit:.3g} s")

    # Fit on a scaled time axis to keep the normal equations well conditioned.
    scaled = (time - time[0]) / (time[-1] - time[0])
    coefficients = np.polyfit(scaled, value, 2)
    return float(np.ptp(value - np.polyval(coefficients, scaled)))


# NGSPICE OUTPUT

def read_wrdata(path, columns=None, time=False):
    """Rows of an ngspice wrdata file as a float array. Every non-blank line
    must hold the same number of columns (columns, if given). With time, the
    first column is a transient's time (see merge_repeated_times)."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(f"{path}: line {number}: {line.strip()[:40]!r} does not parse") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: line {number}: non-finite value")
        expected = columns if columns is not None else (len(rows[0]) if rows else len(row))
        if len(row) != expected:
            raise MeasureError(f"{path}: line {number}: {len(row)} columns, expected {expected}")
        rows.append(row)

    if not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    return merge_repeated_times(data, path) if time else data


def merge_repeated_times(data, name="wrdata"):
    """Rows of a transient with each repeated time reduced to its last row.
    Next to a breakpoint such as a pwl edge, ngspice can print two points
    with one time, either stored at that time or closer than the nine digits
    that wrdata prints. Both are accepted solutions and the following steps
    continue from the last, so the last is kept. A time that falls fails."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] < 1:
        raise MeasureError(f"{name}: shape {data.shape}, expected rows of time and values")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        row = int(np.nonzero(steps < 0)[0][0]) + 1
        raise MeasureError(f"{name}: row {row + 1}: time {data[row, 0]:.9g} s falls "
                           f"below {data[row - 1, 0]:.9g} s")
    return data[np.r_[steps > 0, True]]
