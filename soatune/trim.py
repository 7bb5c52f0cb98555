import io
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

TARGET_HZ = 433.92e6
CODES = 32
BAND_HZ = (433.05e6, 434.79e6)
MATCH_DB = -10.0  # an end code beyond which the target lies must meet this over the band
BITS = 5
BANK_CODES = (0, 1, 2, 4, 8, 16)  # the bank test's codes when code 0 is inside the sweep
# A bit's step may lie this far from its weight times the median unit step.
# The drawn bank stays within 6% at tt, and a stuck, open or swapped bit
# reads 0, 0.5 or 2.
STEP_TOLERANCE = 0.35

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
_NONFINITE = re.compile(r"[+-]?(nan|inf|infinity)$", re.IGNORECASE)
_OPTION_UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}

# Exit statuses of soatune-trim
TRIMMED = 0
REJECTED = 1
USAGE = 2
NEXT_CODE = 3  # --bisect needs one more sweep


class TrimError(ValueError):
    pass


class CodeNeeded(Exception):
    def __init__(self, code):
        super().__init__(f"next code {code}")
        self.code = code


class Minimum(NamedTuple):
    freq_hz: float
    edge: str | None  # None, "low" or "high"


class Pick(NamedTuple):
    code: int
    freq_hz: float
    minima: dict


# CURVE CHECKS

def _mhz(freq_hz):
    return f"{freq_hz / 1e6:.3f} MHz"


def _fail(label, fault):
    text = f"{label}: {fault}" if label else fault
    raise TrimError(" ".join(text.split()))


def _curve(freq_hz, s11, label=None):
    try:
        freq = np.asarray(freq_hz, dtype=float).ravel()
        values = np.asarray(s11)
        if not np.iscomplexobj(values):
            values = values.astype(float)
        values = values.ravel()
    except (TypeError, ValueError):
        _fail(label, "frequency or S11 data is not numeric")

    if freq.size != values.size:
        _fail(label, f"{freq.size} frequencies but {values.size} S11 values")
    if freq.size < 3:
        _fail(label, f"only {freq.size} points, at least 3 are needed")
    if not np.all(np.isfinite(freq)):
        _fail(label, "non-finite frequency")
    bad = ~np.isfinite(values)
    if np.any(bad):
        _fail(label, f"non-finite value at {_mhz(freq[np.argmax(bad)])}")

    order = np.argsort(freq, kind="stable")
    freq = freq[order]
    magnitude = np.abs(values[order])
    same = np.diff(freq) == 0
    if np.any(same):
        _fail(label, f"duplicated frequency {_mhz(freq[np.argmax(same)])}")
    return freq, magnitude


def _vertex(x, y):
    # Work relative to the middle point to keep the fit well conditioned in Hz.
    x0, x2 = x[0] - x[1], x[2] - x[1]
    y0, y2 = y[0] - y[1], y[2] - y[1]
    denominator = x0 * y2 - x2 * y0
    if denominator == 0:
        return float(x[1])
    offset = 0.5 * (x0 * x0 * y2 - x2 * x2 * y0) / denominator
    return float(np.clip(x[1] + offset, x[0], x[2]))


def _level_db(magnitude):
    return 20 * np.log10(np.maximum(magnitude, 1e-300))


def _minimum(freq_hz, s11, label=None):
    freq, magnitude = _curve(freq_hz, s11, label)
    lowest = int(np.argmin(magnitude))

    if lowest == 0:
        return Minimum(float(freq[0]), "low"), freq, magnitude
    if lowest == freq.size - 1:
        return Minimum(float(freq[-1]), "high"), freq, magnitude
    span = slice(lowest - 1, lowest + 2)
    near = magnitude[span]
    if near[1] >= 1:
        _fail(label, f"lowest |S11| is {near[1]:.4f} at {_mhz(freq[lowest])}, "
              f"there is no dip below 1 (no match)")
    if np.any(near >= 1):
        where = freq[span][int(np.argmax(near >= 1))]
        _fail(label, f"|S11| is 1 or more at {_mhz(where)}, next to the lowest sample at "
              f"{_mhz(freq[lowest])} (dip not resolved)")
    # Reflected over delivered power. For a series RLC input it is
    # ((R - Z0)^2 + X^2) / (4 R Z0), a parabola in the reactance X.
    reflected = near * near / (1 - near * near)
    return Minimum(_vertex(freq[span], reflected), None), freq, magnitude


def curve_minimum(freq_hz, s11):
    """Frequency of the S11 minimum, from a parabola through the lowest
    sample and its two neighbours in |S11|^2 / (1 - |S11|^2), the ratio of
    reflected to delivered power.

    For a series RLC input with a constant resistance R that ratio is
    ((R - Z0)^2 + X^2) / (4 R Z0), exactly quadratic in the reactance X,
    whatever the depth of the dip. What is left is the bend of X in
    frequency: the estimate lies above the true minimum by at most about
    h^2 / (2 f0), h the wider of the two sample spacings and f0 the minimum
    (0.12 MHz with 10 MHz steps at 434 MHz, 0.03 MHz with 5 MHz steps).
    Other curve shapes get no such bound.

    A minimum on the first or last sample is returned at that sample with
    edge "low" or "high". |S11| of 1 or more on the three samples raises
    TrimError, since the ratio has no parabola there."""
    return _minimum(freq_hz, s11)[0]


def _describe(minimum):
    if minimum.edge == "low":
        return f"at or below {_mhz(minimum.freq_hz)} (sweep edge)"
    if minimum.edge == "high":
        return f"at or above {_mhz(minimum.freq_hz)} (sweep edge)"
    return _mhz(minimum.freq_hz)


def _bounds(minimum):
    if minimum.edge == "low":
        return -math.inf, minimum.freq_hz
    if minimum.edge == "high":
        return minimum.freq_hz, math.inf
    return minimum.freq_hz, minimum.freq_hz


# SELECTION

def _code_label(code):
    return f"code {code}"


def _check_band(band_hz):
    try:
        low, high = (float(value) for value in band_hz)
    except (TypeError, ValueError):
        _fail(None, f"band {band_hz!r} is not a pair of frequencies")
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        _fail(None, f"band {band_hz!r} is not a rising pair of positive frequencies")
    return low, high


def _worst_in_band(freq, magnitude, band_hz, label):
    """(level in dB, frequency) of the highest S11 over the band, from the
    samples inside it and the band edges interpolated linearly in dB."""
    low, high = band_hz
    if low < freq[0] or high > freq[-1]:
        _fail(label, f"sweep covers {_mhz(freq[0])} to {_mhz(freq[-1])}, not the whole band "
              f"{low / 1e6:.3f} to {_mhz(high)} that an end code is judged over "
              f"(band outside the sweep)")
    level = _level_db(magnitude)
    inside = (freq > low) & (freq < high)
    where = np.concatenate(([low], freq[inside], [high]))
    levels = np.concatenate(([np.interp(low, freq, level)], level[inside],
                             [np.interp(high, freq, level)]))
    worst = int(np.argmax(levels))
    return float(levels[worst]), float(where[worst])


def _check_order(minima, label):
    codes = sorted(minima)
    for lower, higher in zip(codes, codes[1:]):
        # An edge minimum is only a bound, so it breaks the order only when
        # the bound itself proves the higher code sits higher.
        if _bounds(minima[higher])[0] >= _bounds(minima[lower])[1]:
            _fail(label(higher), f"minimum {_describe(minima[higher])} is not below "
                  f"code {lower}'s {_describe(minima[lower])} (broken order)")


def _check_spans(spans, label, reference=None):
    if reference is None:
        reference = (np.median([span[0] for span in spans.values()]),
                     np.median([span[1] for span in spans.values()]))
    start, stop = float(reference[0]), float(reference[1])
    tolerance = 1e-9 * stop
    for code, (low, high) in sorted(spans.items()):
        if high < stop - tolerance or low > start + tolerance:
            _fail(label(code), f"sweep covers {_mhz(low)} to {_mhz(high)}, the other codes "
                  f"{_mhz(start)} to {_mhz(stop)} (truncated sweep)")


def _bank_pairs(minimum, codes=CODES):
    """For each bit, the lowest code with that bit clear whose minimum and
    that of the code one weight above it both lie inside the sweep, as a
    (low, high) pair, or None. minimum(code) gives a code's Minimum, so
    bisection sweeps only the codes asked for. With codes 0 to 16 inside
    the sweep the pairs hold codes 0, 1, 2, 4, 8 and 16."""
    pairs = []
    for bit in range(BITS):
        weight = 1 << bit
        pair = None
        # No shortcut from the order of the minima here. A stuck bit breaks
        # that order, and the search must still find the bit's own pair.
        for low in range(codes - weight):
            if not low & weight and minimum(low).edge is None and minimum(low + weight).edge is None:
                pair = (low, low + weight)
                break
        pairs.append(pair)
    return pairs


def _bank_test(minima, label, codes=CODES):
    """Each bit's step in 1/f^2 of the S11 minimum against its weight, read
    between two codes that differ in that bit alone. The loop capacitance
    grows with the code by a fixed unit, so 1/f^2 rises by the same amount
    for each unit."""
    pairs = dict(enumerate(_bank_pairs(minima.__getitem__, codes)))
    found = {bit: pair for bit, pair in pairs.items() if pair}

    # Judge the bits that have a pair before naming one without. A stuck bit
    # can leave another bit with no pair inside the sweep, and the stuck bit
    # is the fault to report. Three steps at least give a usable median.
    if len(found) >= 3:
        steps = {bit: (minima[high].freq_hz ** -2 - minima[low].freq_hz ** -2) / (high - low)
                 for bit, (low, high) in found.items()}
        unit = float(np.median(list(steps.values())))
        if not unit > 0:
            _fail(None, f"the bank test reads no step in at least {(len(steps) + 1) // 2} of the "
                  f"{len(steps)} bits (median step {unit:.3g} per unit, broken bank)")
        for bit, (low, high) in found.items():
            ratio = steps[bit] / unit
            if abs(ratio - 1) > STEP_TOLERANCE:
                _fail(None, f"bit {bit} (t{bit}): code {high} steps the loop by {ratio * (high - low):.2f} "
                      f"units from code {low} against a weight of {high - low} (stuck or miswired bit)")

    for bit, pair in pairs.items():
        if pair is None:
            _fail(None, f"bit {bit} (t{bit}): no two codes {1 << bit} apart that differ in this bit alone "
                  f"both have their minimum inside the sweep, which the bank test needs "
                  f"(edge-limited bank code)")


def _choose(minima, curves, target_hz, band_hz, codes, label):
    candidates = sorted(minima)
    distance = [abs(minima[code].freq_hz - target_hz) for code in candidates]
    code = candidates[int(np.argmin(distance))]
    chosen = minima[code]
    if chosen.edge:
        _fail(label(code), f"picked code has its minimum {_describe(chosen)}, "
              f"target {_mhz(target_hz)} is not resolved (edge-limited pick)")
    if chosen.freq_hz == target_hz:
        return Pick(code, chosen.freq_hz, minima)

    # The neighbour on the far side of the target must be resolved too,
    # otherwise the pick is not confirmed.
    neighbour = code + 1 if chosen.freq_hz > target_hz else code - 1
    side = "above" if chosen.freq_hz > target_hz else "below"
    if not 0 <= neighbour < codes:
        # The target lies beyond an end code. That code is still good when
        # its own curve meets the match over the whole band.
        level, where = _worst_in_band(*curves[code], band_hz, label(code))
        # The tolerance only absorbs rounding in the dB conversion.
        if level <= MATCH_DB + 1e-9:
            return Pick(code, chosen.freq_hz, minima)
        _fail(label(code), f"minimum {_mhz(chosen.freq_hz)} is still {side} the target "
              f"{_mhz(target_hz)} and its S11 reaches {level:.2f} dB at {_mhz(where)}, above "
              f"{MATCH_DB:.0f} dB in the band {band_hz[0] / 1e6:.3f} to {_mhz(band_hz[1])} "
              f"(target outside the trim range)")
    if neighbour not in minima:
        _fail(label(neighbour), f"not measured, needed to confirm code {code}")
    if minima[neighbour].edge:
        _fail(label(neighbour), f"minimum {_describe(minima[neighbour])} cannot confirm "
              f"code {code} (edge-limited neighbour)")
    return Pick(code, chosen.freq_hz, minima)


def _pick(curves, target_hz, band_hz, label, bank_test=True):
    for code in curves:
        if not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
            _fail(label(code), f"outside the trim codes 0 to {CODES - 1}")
    for code in range(CODES):
        if code not in curves:
            _fail(_code_label(code), "no curve given (missing code)")

    band_hz = _check_band(band_hz)
    minima = {}
    measured = {}
    spans = {}
    for code in range(CODES):
        freq_hz, s11 = curves[code]
        minima[code], freq, magnitude = _minimum(freq_hz, s11, label(code))
        measured[code] = (freq, magnitude)
        spans[code] = (freq[0], freq[-1])
    _check_spans(spans, label)
    if bank_test:
        _bank_test(minima, label)
    _check_order(minima, label)
    return _choose(minima, measured, target_hz, band_hz, CODES, label)


def pick(curves, target_hz=TARGET_HZ, band_hz=BAND_HZ, bank_test=True):
    """Code whose S11 minimum lies nearest the target. curves maps every
    code 0..31 to (freq_hz, s11). When that code is 0 or 31 and the target
    lies beyond it, the code is taken only if its S11 is at most -10 dB
    over the whole band_hz, judged from its samples with the band edges
    interpolated in dB. The bank test reads each bit between two codes that
    differ in that bit alone and lie inside the sweep (codes 0, 1, 2, 4, 8
    and 16 when code 0 is inside it), and refuses a bit whose step is far
    from its weight."""
    return _pick(curves, target_hz, band_hz, _code_label, bank_test)


def bisect(sweep, target_hz=TARGET_HZ, codes=CODES, band_hz=BAND_HZ, bank_test=True):
    """Same pick as the full sweep, end-code rule included, from
    ceil(log2(codes + 1)) calls of sweep(code) -> (freq_hz, s11) for the
    search, then the picked code's two neighbours and, with bank_test, the
    bank test's codes that are not yet swept. When code 0 lies outside the
    sweep, the bank test also sweeps every code below the first one inside
    it."""
    band_hz = _check_band(band_hz)
    minima = {}
    measured = {}
    spans = {}
    swept = []

    def measure(code):
        if code not in minima:
            swept.append(code)
            freq_hz, s11 = sweep(code)
            minima[code], freq, magnitude = _minimum(freq_hz, s11, _code_label(code))
            measured[code] = (freq, magnitude)
            spans[code] = (freq[0], freq[-1])
        return minima[code]

    # Minima fall as the code rises, so search for the first code whose
    # minimum is at or below the target. Codes -1 and codes stand in for
    # the ends and are never swept.
    above, below = -1, codes
    while below - above > 1:
        middle = (above + below) // 2
        if _bounds(measure(middle))[0] > target_hz:
            above = middle
        else:
            below = middle

    # The search alone trusts the mapping, so the bank's single bits and
    # both neighbours of the picked code are read as well, and the order
    # check then holds over all of them.
    if bank_test:
        _bank_pairs(measure, codes)
    while True:
        nearest = min(minima, key=lambda code: abs(minima[code].freq_hz - target_hz))
        missing = [code for code in (nearest - 1, nearest + 1) if 0 <= code < codes and code not in minima]
        if not missing:
            break
        for code in missing:
            measure(code)

    # Every sweep must cover the window of the first one.
    _check_spans(spans, _code_label, spans[swept[0]])
    if bank_test:
        _bank_test(minima, _code_label, codes)
    _check_order(minima, _code_label)
    return _choose(minima, measured, target_hz, band_hz, codes, _code_label)


# TOUCHSTONE INPUT

def _code_from_name(path):
    match = re.search(r"(\d+)$", Path(path).stem)
    if not match:
        _fail(path, "no code number at the end of the file name")
    return int(match.group(1))


def _data_lines(lines):
    return [number for number, line in enumerate(lines)
            if line.split("!", 1)[0].strip() and not line.lstrip().startswith(("#", "["))]


def _scan(path, text, ports=1):
    columns = 1 + 2 * ports * ports
    lines = text.splitlines()
    unit = 1e9
    options = 0
    rows = []
    data_lines = _data_lines(lines)
    last_line = data_lines[-1] if data_lines else None

    for number, line in enumerate(lines):
        body = line.split("!", 1)[0].strip()
        if not body or body.startswith("["):
            continue
        where = f"line {number + 1}"

        if body.startswith("#"):
            options += 1
            if options > 1 or rows:
                _fail(path, f"{where}: extra option line (garbled line)")
            for token in body[1:].lower().split():
                if token in _OPTION_UNITS:
                    unit = _OPTION_UNITS[token]
                elif token not in ("s", "y", "z", "g", "h", "ma", "db", "ri", "r") \
                        and not _NUMBER.match(token):
                    _fail(path, f"{where}: option {token!r} not understood (garbled line)")
            continue

        tokens = body.split()
        last = number == last_line
        cut = last and not text.endswith("\n")
        if len(tokens) < columns and last:
            _fail(path, f"{where}: {len(tokens)} of {columns} values (truncated file)")
        for token in tokens:
            if _NONFINITE.match(token):
                _fail(path, f"{where}: non-finite value {token!r}")
            if not _NUMBER.match(token):
                if cut:
                    _fail(path, f"{where}: ends inside a value (truncated file)")
                _fail(path, f"{where}: {body[:40]!r} is not a data row (garbled line)")
        if len(tokens) != columns:
            _fail(path, f"{where}: {len(tokens)} values, a {ports}-port row has {columns} (garbled line)")
        values = [float(token) for token in tokens]
        if not all(math.isfinite(value) for value in values):
            _fail(path, f"{where}: non-finite value")
        rows.append(values[0] * unit)

    if not rows:
        _fail(path, "no data (empty file)")
    return np.array(rows)


def read_touchstone(path):
    """(code, freq_hz, s11) from a one-port Touchstone file, or S11 of a
    two-port one (the differential Sdd that make touchstone writes). The
    code is the number at the end of the file stem (s11_code07.s1p and
    code07.s2p are code 7)."""
    import skrf

    name = str(path)
    code = _code_from_name(name)
    ports = {".s1p": 1, ".s2p": 2}.get(Path(name).suffix.lower())
    if ports is None:
        _fail(name, f"{Path(name).suffix or 'no suffix'} is not a one-port or two-port Touchstone file "
              f"(.s1p or .s2p)")
    try:
        text = Path(name).read_bytes().decode("utf-8")
    except OSError as error:
        _fail(name, f"cannot read ({error.strerror})")
    except UnicodeDecodeError:
        _fail(name, "not a text file (garbled line)")

    freq = _scan(name, text, ports)
    if np.unique(freq).size != freq.size:
        values, counts = np.unique(freq, return_counts=True)
        _fail(name, f"duplicated frequency {_mhz(values[counts > 1][0])}")

    # Hand scikit-rf the rows in rising frequency. In a two-port file it takes
    # a falling frequency as the start of noise data and drops the rest.
    if np.any(np.diff(freq) < 0):
        lines = text.splitlines()
        rows = _data_lines(lines)
        rising = [lines[rows[index]] for index in np.argsort(freq, kind="stable")]
        for number, line in zip(rows, rising):
            lines[number] = line
        text = "\n".join(lines) + "\n"
    source = io.StringIO(text, newline=None)  # any line ending, as a file opened for reading
    source.name = name

    try:
        network = skrf.Network(source)
    except Exception as error:
        reason = (str(error).splitlines() or [type(error).__name__])[0]
        _fail(name, f"scikit-rf cannot read it ({reason})")
    if network.nports != ports or network.f.size != freq.size:
        _fail(name, f"not a {ports}-port Touchstone file")

    _curve(network.f, network.s[:, 0, 0], name)
    return code, network.f.copy(), network.s[:, 0, 0].copy()


# COMMAND LINE

def _read_all(paths):
    files = {}
    curves = {}
    for path in paths:
        code, freq_hz, s11 = read_touchstone(path)
        if code in files:
            _fail(path, f"code {code} is also given by {files[code]}")
        files[code] = path
        curves[code] = (freq_hz, s11)
    return files, curves


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    use_bisect = "--bisect" in argv
    # Only for sweeps too narrow for the bank test, never in production.
    bank_test = "--no-bank-test" not in argv
    paths = [argument for argument in argv if argument not in ("--bisect", "--no-bank-test")]
    # Bisection starts from no sweeps and asks for one code a run.
    if not (paths or use_bisect) or any(path.startswith("-") for path in paths):
        print("usage: soatune-trim [--no-bank-test] FILE...\n"
              "       soatune-trim --bisect [--no-bank-test] [FILE...]", file=sys.stderr)
        return USAGE

    try:
        if use_bisect:
            files = {}
            for path in paths:
                code = _code_from_name(path)
                if not 0 <= code < CODES:
                    _fail(path, f"code {code} is outside the trim codes 0 to {CODES - 1}")
                if code in files:
                    _fail(path, f"code {code} is also given by {files[code]}")
                files[code] = path

            def sweep(code):
                if code not in files:
                    raise CodeNeeded(code)
                return read_touchstone(files[code])[1:]

            result = bisect(sweep, bank_test=bank_test)
        else:
            files, curves = _read_all(paths)

            def label(code):
                return f"{files[code]} (code {code})" if code in files else _code_label(code)

            result = _pick(curves, TARGET_HZ, BAND_HZ, label, bank_test)
    except CodeNeeded as request:
        print(f"next code {request.code}")
        return NEXT_CODE
    except TrimError as error:
        print(str(error), file=sys.stderr)
        return REJECTED

    print(result.code)
    return TRIMMED


if __name__ == "__main__":
    sys.exit(main())
