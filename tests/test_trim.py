import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from soatune import trim
from soatune.trim import BAND_HZ, TARGET_HZ, TrimError, curve_minimum, read_touchstone

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MANIFEST = json.loads((CASES / "cases.json").read_text())["sets"]
GOOD_SETS = [name for name, spec in MANIFEST.items() if spec["expected"] is not None]
FAULT_SETS = [name for name, spec in MANIFEST.items() if spec["fault"] is not None]

_spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_cases)


# PICK WITHOUT THE BANK TEST
# Most synthetic sets are swept in windows that leave code 0 or code 16 at a
# sweep edge, where the bank test cannot read them, so the pick itself is
# tested without it. The bank test has its own tests below.

def pick(curves, **options):
    return trim.pick(curves, **{"bank_test": False, **options})


def bisect(sweep, **options):
    return trim.bisect(sweep, **{"bank_test": False, **options})


def files(name):
    return sorted((CASES / name).glob("*.s1p"))


def load(name):
    curves = {}
    for path in files(name):
        code, freq, s11 = read_touchstone(path)
        curves[code] = (freq, s11)
    return curves


def counted(curves):
    calls = []

    def sweep(code):
        calls.append(code)
        return curves[code]

    return sweep, calls


def copy_set(name, folder):
    for path in files(name):
        shutil.copy(path, folder / path.name)
    return folder


def run_cli(*arguments, bank_test=False):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1")
    options = [] if bank_test else ["--no-bank-test"]
    return subprocess.run([sys.executable, "-m", "soatune.trim", *options, *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, env=environment)


def bound_hz(freq, minimum_hz):
    """The documented error bound of the estimator on a series RLC: h^2 /
    (2 f0), h the widest step of the sweep, plus 1 % and 1 kHz for the
    rounding of Touchstone values."""
    step = np.max(np.abs(np.diff(np.sort(freq))))
    return 1.01 * step * step / (2 * minimum_hz) + 1e3


# Six sweeps for the search, the picked code's two neighbours and the five
# single-bit codes and code 0 of the bank test, less those already swept.
BISECT_SWEEPS = 6 + 2 + 6


def reported_mhz(message):
    return [float(value) * 1e6 for value in re.findall(r"(\d+\.\d+) MHz", message)]


# MINIMUM SEARCH

def test_minimum_between_grid_points():
    curves = load("nominal")
    for code, expected in enumerate(MANIFEST["nominal"]["minima_hz"]):
        minimum = curve_minimum(*curves[code])
        assert minimum.edge is None
        assert abs(minimum.freq_hz - expected) < 50e3
        # most minima are off the 2 MHz grid, so the fit has to move them
        assert expected % 2e6 == 0 or minimum.freq_hz % 2e6 != 0


def test_minimum_accepts_magnitude_and_either_order():
    freq = np.linspace(400e6, 470e6, 36)
    s11 = make_cases.match_curve(freq, 433.3e6)
    expected = curve_minimum(freq, s11).freq_hz
    assert abs(expected - 433.3e6) < 50e3
    assert curve_minimum(freq[::-1], s11[::-1]).freq_hz == pytest.approx(expected, abs=1)
    assert curve_minimum(freq, np.abs(s11)).freq_hz == pytest.approx(expected, abs=1)


def test_minimum_at_either_edge():
    freq = np.linspace(400e6, 470e6, 36)
    assert curve_minimum(freq, make_cases.match_curve(freq, 380e6)) == (400e6, "low")
    assert curve_minimum(freq, make_cases.match_curve(freq, 500e6)) == (470e6, "high")
    assert curve_minimum(freq[::-1], make_cases.match_curve(freq[::-1], 500e6)) == (470e6, "high")


def test_minimum_needs_s11_below_one():
    curves = load("nominal")
    freq, s11 = curves[9]
    lowest = int(np.argmin(np.abs(s11)))
    s11 = s11.copy()
    s11[lowest + 1] = 1.0
    curves[9] = (freq, s11)
    with pytest.raises(TrimError, match=rf"^code 9: \|S11\| is 1 or more at "
                                        rf"{freq[lowest + 1] / 1e6:.3f} MHz, next to the lowest "
                                        rf"sample at {freq[lowest] / 1e6:.3f} MHz \(dip not resolved\)$"):
        pick(curves)
    freq = np.linspace(400e6, 470e6, 36)
    with pytest.raises(TrimError, match=r"^lowest \|S11\| is 1\.0000 at 436\.000 MHz, "
                                        r"there is no dip below 1 \(no match\)$"):
        curve_minimum(freq, 1 + ((freq - 436e6) / 100e6) ** 2)


# SERIES RLC CURVES

# (reference impedance, series inductance): loaded Q about 3, 5 and 10
RLC_INPUTS = [(50.0, 110e-9), (100.0, 318e-9), (100.0, 600e-9)]
# (dip depth in dB, resistance above the reference): a deep and a shallow dip on each side
RLC_DEPTHS = [(-30.0, False), (-20.0, True), (-12.0, False), (-12.0, True)]
RLC_STEPS = [1e6, 5e6, 10e6]


def rlc(freq, minimum_hz, depth_db, z0, inductance, above=False):
    resistance = make_cases.resistance_for_depth(depth_db, z0, above)
    return make_cases.series_rlc(freq, minimum_hz, resistance, inductance, z0)


def check_rlc_estimate(freq, s11, minimum_hz):
    estimate = curve_minimum(freq, s11)
    assert estimate.edge is None
    error = estimate.freq_hz - minimum_hz
    # above the true minimum by at most about h^2 / (2 f0), never by 0.2 MHz
    assert -1 <= error <= bound_hz(freq, minimum_hz) - 1e3
    assert abs(error) < 0.2e6
    backward = curve_minimum(freq[::-1], s11[::-1])
    assert backward == pytest.approx(estimate, abs=1e-3)
    return error


@pytest.mark.parametrize("z0, inductance", RLC_INPUTS, ids=["50ohm-110nH", "100ohm-318nH",
                                                            "100ohm-600nH"])
@pytest.mark.parametrize("depth_db, above", RLC_DEPTHS, ids=["-30dB", "-20dB-high", "-12dB",
                                                            "-12dB-high"])
@pytest.mark.parametrize("step", RLC_STEPS, ids=["1MHz", "5MHz", "10MHz"])
def test_rlc_minimum_known_answer(z0, inductance, depth_db, above, step):
    for minimum_hz in (401.3e6, TARGET_HZ, 467.7e6):
        # the model's own answer: the dip is exactly at 1/(2 pi sqrt(LC)) and depth_db deep
        at = np.array([minimum_hz - 1e3, minimum_hz, minimum_hz + 1e3])
        level = np.abs(rlc(at, minimum_hz, depth_db, z0, inductance, above))
        assert 20 * np.log10(level[1]) == pytest.approx(depth_db, abs=1e-9)
        assert level[1] < level[0] and level[1] < level[2]

        errors = []
        for phase in np.linspace(0, 1, 20, endpoint=False):
            freq = np.arange(340e6, 530e6, step) + phase * step
            errors.append(check_rlc_estimate(
                freq, rlc(freq, minimum_hz, depth_db, z0, inductance, above), minimum_hz))
        # the grid phase moves the error, so the test did not only meet easy grids
        assert max(errors) > 0.5 * step * step / (2 * minimum_hz)


def test_rlc_minimum_on_uneven_grids():
    rng = np.random.default_rng(20240611)
    for _ in range(300):
        z0, inductance = RLC_INPUTS[rng.integers(len(RLC_INPUTS))]
        depth_db = rng.uniform(-30, -12)
        minimum_hz = rng.uniform(400e6, 470e6)
        freq = 330e6 + np.cumsum(rng.uniform(0.5e6, 10e6, 60))
        freq = freq[freq < 540e6]
        check_rlc_estimate(freq, rlc(freq, minimum_hz, depth_db, z0, inductance,
                                     rng.random() < 0.5), minimum_hz)


def rlc_grids():
    rng = np.random.default_rng(433)
    for step in RLC_STEPS:
        for phase in (0.0, 0.37, 0.71):
            yield f"{step / 1e6:g}MHz+{phase}", np.arange(370e6, 500e6, step) + phase * step
    for number in range(3):
        yield f"uneven{number}", 370e6 + np.cumsum(rng.uniform(1e6, 10e6, 40))


RLC_GRIDS = dict(rlc_grids())


def rlc_code_sets(freq, seed):
    """Sets of 32 series RLC curves whose minima fall 3 to 6 MHz a code,
    with the target walked across the gap between two codes."""
    rng = np.random.default_rng(seed)
    for spacing in (3e6, 4.5e6, 6e6, None):
        for anchor in (0, 9, 20, 30):
            for position in np.linspace(0, 1, 10, endpoint=False):
                gaps = rng.uniform(3e6, 6e6, 31) if spacing is None else np.full(31, spacing)
                # code anchor sits position * gap above the target, code anchor + 1 below it
                tops = np.concatenate(([0], np.cumsum(gaps)))
                minima = TARGET_HZ + position * gaps[anchor] + tops[anchor] - tops
                z0, inductance = RLC_INPUTS[rng.integers(len(RLC_INPUTS))]
                depths = rng.uniform(-30, -12, 32)
                above = rng.random(32) < 0.5
                yield minima, {code: (freq, rlc(freq, minima[code], depths[code], z0, inductance,
                                                 above[code])) for code in range(32)}


@pytest.mark.parametrize("grid", list(RLC_GRIDS))
def test_rlc_code_sets_pick_nearest(grid):
    decisive = 0
    for minima, curves in rlc_code_sets(RLC_GRIDS[grid], seed=17):
        distance = np.abs(minima - TARGET_HZ)
        nearest, second = np.argsort(distance)[:2]
        result = pick(curves).code
        if distance[second] - distance[nearest] > 0.5e6:
            decisive += 1
            assert result == nearest, f"true minima {minima[[nearest, second]]}"
        else:
            assert result in (nearest, second)
        sweep, calls = counted(curves)
        assert bisect(sweep).code == result
        assert len(calls) <= BISECT_SWEEPS
    assert decisive >= 120


# FULL SWEEP PICK

@pytest.mark.parametrize("name", GOOD_SETS)
def test_pick_known_code(name):
    curves = load(name)
    result = pick(curves)
    assert result.code == MANIFEST[name]["expected"]
    expected = MANIFEST[name]["minima_hz"][result.code]
    tolerance = max(50e3, bound_hz(curves[result.code][0], expected))
    assert abs(result.freq_hz - expected) < tolerance
    assert sorted(result.minima) == list(range(32))


def test_coarse_deep_dips():
    # 10 MHz steps and -30 dB dips: a parabola in dB picked code 18, 2.50 MHz
    # from the target, over code 17, 0.50 MHz from it
    curves = load("coarse")
    result = pick(curves)
    assert result.code == 17
    for code in (16, 17, 18):
        expected = MANIFEST["coarse"]["minima_hz"][code]
        assert 0 <= result.minima[code].freq_hz - expected < 0.2e6


def test_between_case_needs_the_fit():
    curves = load("between")
    nearest_sample = {}
    for code, (freq, s11) in curves.items():
        nearest_sample[code] = abs(freq[np.argmin(np.abs(s11))] - TARGET_HZ)
    assert min(nearest_sample, key=nearest_sample.get) == 18
    assert pick(curves).code == 17


def test_reversed_files_give_same_minima():
    forward = pick(load("between"))
    backward = pick(load("between_reversed"))
    assert backward.code == forward.code
    for code in range(32):
        assert backward.minima[code].freq_hz == pytest.approx(forward.minima[code].freq_hz, abs=1)


def test_reversed_arrays_give_same_pick():
    curves = load("nominal")
    flipped = {code: (freq[::-1], s11[::-1]) for code, (freq, s11) in curves.items()}
    assert pick(flipped).code == pick(curves).code == 17


def test_edge_minima_at_end_codes():
    result = pick(load("edges"))
    assert result.minima[0].edge == "high"
    assert result.minima[31].edge == "low"
    assert result.code == 17


# FILE FAULTS

@pytest.mark.parametrize("fault, message", [
    ("empty", r"s11_code05\.s1p: no data \(empty file\)"),
    ("truncated", r"s11_code05\.s1p: line 44: 2 of 3 values \(truncated file\)"),
    ("nonfinite", r"s11_code05\.s1p: line 44: non-finite value 'nan'"),
    ("duplicate", r"s11_code05\.s1p: duplicated frequency 440\.000 MHz"),
    ("garbled", r"s11_code05\.s1p: line 44: .* \(garbled line\)"),
])
def test_bad_file(fault, message):
    with pytest.raises(TrimError, match=message):
        read_touchstone(CASES / "bad" / fault / "s11_code05.s1p")


def test_zero_byte_file(tmp_path):
    path = tmp_path / "s11_code05.s1p"
    path.write_text("")
    with pytest.raises(TrimError, match=r"s11_code05\.s1p: no data \(empty file\)"):
        read_touchstone(path)


def test_file_name_without_code():
    with pytest.raises(TrimError, match=r"s11_codeX\.s1p: no code number at the end"):
        read_touchstone(CASES / "bad" / "stem" / "s11_codeX.s1p")


def test_code_from_file_name_and_any_z0(tmp_path):
    path = tmp_path / "sweep_code7.s1p"
    path.write_text("# MHz S MA R 50\n430 0.5 10\n433 0.1 20\n436 0.4 30\n")
    code, freq, s11 = read_touchstone(path)
    assert code == 7
    assert freq[1] == 433e6
    assert abs(s11[1]) == pytest.approx(0.1)


def test_garbled_option_line(tmp_path):
    path = tmp_path / "s11_code01.s1p"
    path.write_text("# MHz S XY R 100\n430 0.5 10\n433 0.1 20\n436 0.4 30\n")
    with pytest.raises(TrimError, match=r"line 1: option 'xy' not understood \(garbled line\)"):
        read_touchstone(path)


# PICK FAULTS

def test_missing_code():
    curves = load("nominal")
    del curves[5]
    with pytest.raises(TrimError, match=r"^code 5: no curve given \(missing code\)$"):
        pick(curves)


def test_code_out_of_range():
    curves = load("nominal")
    curves[32] = curves[31]
    with pytest.raises(TrimError, match=r"^code 32: outside the trim codes 0 to 31$"):
        pick(curves)


def test_nonfinite_array_names_code():
    curves = load("nominal")
    freq, s11 = curves[9]
    s11 = s11.copy()
    s11[4] = np.nan
    curves[9] = (freq, s11)
    with pytest.raises(TrimError, match=r"^code 9: non-finite value at 368\.000 MHz$"):
        pick(curves)


def test_duplicate_array_frequency_names_code():
    curves = load("nominal")
    freq, s11 = curves[3]
    freq = freq.copy()
    freq[7] = freq[6]
    curves[3] = (freq, s11)
    with pytest.raises(TrimError, match=r"^code 3: duplicated frequency 372\.000 MHz$"):
        pick(curves)


def test_sweep_cut_at_a_row_boundary():
    curves = load("nominal")
    freq, s11 = curves[5]
    curves[5] = (freq[:40], s11[:40])
    with pytest.raises(TrimError, match=r"^code 5: sweep covers .* \(truncated sweep\)$"):
        pick(curves)


def test_swapped_codes_break_order():
    curves = load("nominal")
    curves[10], curves[11] = curves[11], curves[10]
    with pytest.raises(TrimError, match=r"^code 11: minimum \d+\.\d{3} MHz is not below "
                                        r"code 10's \d+\.\d{3} MHz \(broken order\)$") as caught:
        pick(curves)
    # the minima named are those of the swapped curves, 461.290 and 457.419 MHz
    minima = MANIFEST["nominal"]["minima_hz"]
    assert reported_mhz(str(caught.value)) == pytest.approx([minima[10], minima[11]], abs=5e3)


def test_edge_minimum_counts_as_bound_in_order():
    curves = load("edges")
    curves[2], curves[29] = curves[29], curves[2]
    with pytest.raises(TrimError, match=r"^code 3: minimum at or above 470\.000 MHz \(sweep edge\) "
                                        r"is not below code 2's .* \(broken order\)$"):
        pick(curves)


def test_edge_limited_pick():
    with pytest.raises(TrimError, match=r"^code 16: picked code .* \(edge-limited pick\)$"):
        pick(load("pick_edge"))


def test_edge_limited_neighbour():
    with pytest.raises(TrimError, match=r"^code 18: .* cannot confirm code 17 \(edge-limited neighbour\)$"):
        pick(load("neighbour_edge"))


def test_target_outside_trim_range():
    curves = load("nominal")
    with pytest.raises(TrimError, match=r"^code 31: .* still above the target .* \(target outside"):
        pick(curves, target_hz=370e6)
    with pytest.raises(TrimError, match=r"^code 0: .* still below the target .* \(target outside"):
        pick(curves, target_hz=510e6)


# END CODES

@pytest.mark.parametrize("name, code", [("end31_in_band", 31), ("end0_in_band", 0)])
def test_end_code_meeting_the_band_is_picked(name, code):
    curves = load(name)
    minimum = MANIFEST[name]["minima_hz"][code]
    # the target lies beyond the end code, so no neighbour confirms it
    assert (minimum > TARGET_HZ) == (code == 31)
    assert BAND_HZ[0] < minimum < BAND_HZ[1]
    result = pick(curves)
    assert result.code == code
    assert abs(result.freq_hz - minimum) < 50e3
    sweep, calls = counted(curves)
    assert bisect(sweep).code == code
    assert len(calls) <= BISECT_SWEEPS


END_REFUSED = {
    "end31_out_of_band": r"^code 31: minimum 450\.0\d\d MHz is still above the target 433\.920 MHz "
                         r"and its S11 reaches -8\.58 dB at 433\.050 MHz, above -10 dB in the "
                         r"band 433\.050 to 434\.790 MHz \(target outside the trim range\)$",
    "end0_out_of_band": r"^code 0: minimum 418\.0\d\d MHz is still below the target 433\.920 MHz "
                        r"and its S11 reaches -8\.91 dB at 434\.790 MHz, above -10 dB in the "
                        r"band 433\.050 to 434\.790 MHz \(target outside the trim range\)$",
}


@pytest.mark.parametrize("name", list(END_REFUSED))
def test_end_code_missing_the_band_is_refused(name):
    curves = load(name)
    with pytest.raises(TrimError, match=END_REFUSED[name]):
        pick(curves)
    sweep, calls = counted(curves)
    with pytest.raises(TrimError, match=END_REFUSED[name]):
        bisect(sweep)
    assert len(calls) <= BISECT_SWEEPS


def v_dip(freq, minimum_hz, slope_db_per_hz, floor_db=-30.0):
    """|S11| falling linearly in dB to floor_db at minimum_hz."""
    level = np.minimum(floor_db + slope_db_per_hz * np.abs(freq - minimum_hz), -0.1)
    return 10 ** (level / 20)


@pytest.mark.parametrize("edge_db, picked", [(-10.0, True), (-9.99, False)])
def test_end_code_band_threshold(edge_db, picked):
    curves = load("end31_in_band")
    freq = np.arange(400e6, 520.1e6, 0.5e6)
    # S11 is edge_db at 433.05 MHz, between the samples at 433.0 and 433.5 MHz
    slope = (edge_db + 30) / (434.7e6 - BAND_HZ[0])
    curves[31] = (freq, v_dip(freq, 434.7e6, slope))
    sweep, _ = counted(curves)
    if picked:
        assert pick(curves).code == bisect(sweep).code == 31
    else:
        message = r"^code 31: .* reaches -9\.99 dB at 433\.050 MHz, above -10 dB .*\(target outside"
        with pytest.raises(TrimError, match=message):
            pick(curves)
        with pytest.raises(TrimError, match=message):
            bisect(sweep)


def test_band_edges_interpolated_in_db():
    curves = load("end31_in_band")
    freq = np.arange(400e6, 520.1e6, 2e6)
    level = np.full(freq.size, -1.0)
    for f_mhz, db in [(430, -3), (432, -5), (434, -15), (436, -25), (438, -20), (440, -15),
                      (442, -10), (444, -5)]:
        level[np.isclose(freq, f_mhz * 1e6)] = db
    curves[31] = (freq, 10 ** (level / 20))
    # 433.05 MHz lies 0.525 of the way from 432 to 434 MHz: -10.25 dB in dB, but
    # -8.87 dB if the magnitude were interpolated
    assert pick(curves).code == 31
    sweep, _ = counted(curves)
    assert bisect(sweep).code == 31


@pytest.mark.parametrize("code", [31, 0])
def test_end_code_band_outside_sweep(code):
    if code == 31:
        freq = np.arange(380e6, 434.61e6, 0.2e6)
        minima = make_cases.end_high_minima(434.2e6)
        message = r"^code 31: sweep covers 380\.000 MHz to 434\.600 MHz, not the whole band"
    else:
        freq = np.arange(433.2e6, 490e6, 0.2e6)
        minima = make_cases.end_low_minima(433.6e6)
        message = r"^code 0: sweep covers 433\.200 MHz to 489\.800 MHz, not the whole band"
    message += r" 433\.050 to 434\.790 MHz that an end code is judged over \(band outside the sweep\)$"
    curves = {number: (freq, make_cases.match_curve(freq, value))
              for number, value in enumerate(minima)}
    with pytest.raises(TrimError, match=message):
        pick(curves)
    sweep, calls = counted(curves)
    with pytest.raises(TrimError, match=message):
        bisect(sweep)
    assert len(calls) <= BISECT_SWEEPS


@pytest.mark.parametrize("band", [(434.79e6, 433.05e6), (433.05e6, np.nan), "band", (1, 2, 3)])
def test_bad_band(band):
    curves = load("nominal")
    with pytest.raises(TrimError, match=r"^band .* is not a"):
        pick(curves, band_hz=band)
    sweep, calls = counted(curves)
    with pytest.raises(TrimError, match=r"^band .* is not a"):
        bisect(sweep, band_hz=band)
    assert calls == []


# BISECTION

def shifted_cases():
    freq = make_cases.window(360, 520)
    for offset in np.arange(-68e6, 69e6, 1.7e6):
        minima = np.array(make_cases.nominal_minima()) + offset
        yield {code: (freq, make_cases.match_curve(freq, value)) for code, value in enumerate(minima)}


def outcome(function):
    try:
        return function().code
    except TrimError as error:
        return str(error)


def test_bisect_matches_full_pick():
    cases = [load(name) for name in GOOD_SETS + FAULT_SETS] + list(shifted_cases())
    picked = set()
    for curves in cases:
        sweep, calls = counted(curves)
        assert outcome(lambda: bisect(sweep)) == outcome(lambda: pick(curves))
        assert len(calls) <= BISECT_SWEEPS and len(calls) == len(set(calls))
        picked.add(outcome(lambda: pick(curves)))
    # the shifted cases walk the pick across the whole code range
    assert set(range(32)) <= picked


def test_bisect_on_every_target():
    curves = load("nominal")
    for target in np.linspace(381e6, 499e6, 200):
        sweep, calls = counted(curves)
        assert bisect(sweep, target_hz=target).code == pick(curves, target_hz=target).code
        assert len(calls) <= BISECT_SWEEPS


def test_bisect_reports_truncated_sweep():
    curves = load("nominal")
    freq, s11 = curves[23]
    curves[23] = (freq[:50], s11[:50])
    sweep, _ = counted(curves)
    with pytest.raises(TrimError, match=r"^code 23: sweep covers .* \(truncated sweep\)$"):
        bisect(sweep)


# COMMAND LINE

def test_cli_prints_code():
    result = run_cli(*files("between_reversed"))
    assert (result.returncode, result.stdout, result.stderr) == (0, "17\n", "")
    result = run_cli("--bisect", *files("edges"))
    assert (result.returncode, result.stdout, result.stderr) == (0, "17\n", "")


@pytest.mark.parametrize("fault", ["empty", "truncated", "nonfinite", "duplicate", "garbled"])
def test_cli_bad_file(tmp_path, fault, capsys):
    copy_set("nominal", tmp_path)
    shutil.copy(CASES / "bad" / fault / "s11_code05.s1p", tmp_path / "s11_code05.s1p")
    assert trim.main([str(path) for path in sorted(tmp_path.glob("*.s1p"))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1
    assert captured.err.startswith(str(tmp_path / "s11_code05.s1p") + ": ")


def test_cli_missing_and_swapped(tmp_path):
    copy_set("nominal", tmp_path)
    (tmp_path / "s11_code10.s1p").rename(tmp_path / "swap.tmp")
    (tmp_path / "s11_code11.s1p").rename(tmp_path / "s11_code10.s1p")
    (tmp_path / "swap.tmp").rename(tmp_path / "s11_code11.s1p")
    result = run_cli(*sorted(tmp_path.glob("*.s1p")))
    assert result.returncode == 1 and result.stdout == ""
    assert result.stderr.startswith(f"{tmp_path / 's11_code11.s1p'} (code 11): minimum ")
    assert result.stderr.endswith(" MHz (broken order)\n")
    assert result.stderr.count("\n") == 1
    # the true minima of the swapped curves are 461.290 and 457.419 MHz
    minima = MANIFEST["nominal"]["minima_hz"]
    named = reported_mhz(result.stderr.split("(code 11): ", 1)[1])
    assert named == pytest.approx([minima[10], minima[11]], abs=5e3)

    (tmp_path / "s11_code07.s1p").unlink()
    result = run_cli(*sorted(tmp_path.glob("*.s1p")))
    assert (result.returncode, result.stdout) == (1, "")
    assert result.stderr == "code 7: no curve given (missing code)\n"


def test_cli_bad_names(tmp_path, capsys):
    arguments = [str(path) for path in files("nominal")]
    assert trim.main(arguments + [str(CASES / "bad" / "stem" / "s11_codeX.s1p")]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.count("\n") == 1
    assert "s11_codeX.s1p: no code number" in captured.err

    assert trim.main(arguments + [arguments[3]]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.count("\n") == 1
    assert "code 3 is also given by" in captured.err

    assert trim.main([str(tmp_path / "s11_code04.s1p")] + arguments[:4]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "s11_code04.s1p: cannot read" in captured.err


@pytest.mark.parametrize("name, code", [("end31_in_band", 31), ("end0_in_band", 0), ("coarse", 17)])
def test_cli_picks_end_codes_and_coarse_sweeps(name, code):
    for mode in ([], ["--bisect"]):
        result = run_cli(*mode, *files(name))
        assert (result.returncode, result.stdout, result.stderr) == (0, f"{code}\n", "")


@pytest.mark.parametrize("name, code", [("end31_out_of_band", 31), ("end0_out_of_band", 0)])
def test_cli_refuses_end_code_missing_the_band(name, code):
    tail = END_REFUSED[name].split(": ", 1)[1]
    result = run_cli(*files(name))
    assert (result.returncode, result.stdout) == (1, "")
    path = CASES / name / f"s11_code{code:02d}.s1p"
    assert re.match(re.escape(f"{path} (code {code}): ") + tail, result.stderr.rstrip("\n"))
    assert result.stderr.count("\n") == 1
    result = run_cli("--bisect", *files(name))
    assert (result.returncode, result.stdout) == (1, "")
    assert re.match(END_REFUSED[name], result.stderr.rstrip("\n"))
    assert result.stderr.count("\n") == 1


# BANK TEST AND NEIGHBOURS
# The loop capacitance grows by one unit a code, so these sets place the
# minima at 1 / (2 pi sqrt(L (C0 + code Cu))), code 0 at 500 MHz and code 31
# at 380 MHz, and sweep 300 to 600 MHz in 1 MHz steps as production does.

def bank_minima(target_code=None):
    inverse = np.linspace(500e6 ** -2, 380e6 ** -2, 32)
    minima = inverse ** -0.5
    if target_code is not None:
        minima = minima * TARGET_HZ / minima[target_code]
    return list(minima)


def write_bank_set(folder, minima, mapping=None, ports=1):
    """One file a code. mapping(code) gives the code whose curve the file
    holds, as a damaged bank or a swapped file would."""
    freq = make_cases.window(300, 600, 1)
    for code in range(32):
        source = code if mapping is None else mapping(code)
        s11 = make_cases.match_curve(freq, minima[source])
        if ports == 1:
            text = make_cases.touchstone(freq, s11)
            name = f"s11_code{code:02d}.s1p"
        else:
            rows = [f"{f:.0f} {v.real:.6f} {v.imag:.6f} 0.5 0.1 0.001 0 0.2 -0.1"
                    for f, v in zip(freq, s11)]
            text = "! two-port test file\n# Hz S RI R 100\n" + "\n".join(rows) + "\n"
            name = f"code{code:02d}.s2p"
        (folder / name).write_text(text)
    return sorted(folder.glob(f"*.s{ports}p"))


def test_bank_test_passes_a_good_bank(tmp_path):
    paths = write_bank_set(tmp_path, bank_minima(target_code=12))
    for mode in ([], ["--bisect"]):
        result = run_cli(*mode, *paths, bank_test=True)
        assert (result.returncode, result.stdout, result.stderr) == (0, "12\n", "")


def test_bank_test_reads_the_single_bits(tmp_path):
    curves = load_bank(tmp_path, bank_minima(target_code=12))
    sweep, calls = counted(curves)
    assert trim.bisect(sweep).code == 12
    assert set(trim.BANK_CODES) | {11, 13} <= set(calls)
    assert len(calls) <= BISECT_SWEEPS and len(calls) == len(set(calls))


def load_bank(folder, minima, mapping=None):
    curves = {}
    for path in write_bank_set(folder, minima, mapping):
        code, freq, s11 = read_touchstone(path)
        curves[code] = (freq, s11)
    return curves


@pytest.mark.parametrize("bit", range(5))
@pytest.mark.parametrize("stuck", [0, 1])
def test_stuck_bit_is_named(tmp_path, bit, stuck):
    def mapping(code):
        return code | (1 << bit) if stuck else code & ~(1 << bit)

    paths = write_bank_set(tmp_path, bank_minima(target_code=12), mapping)
    for mode in ([], ["--bisect"]):
        result = run_cli(*mode, *paths, bank_test=True)
        assert (result.returncode, result.stdout) == (1, "")
        assert result.stderr.startswith(f"bit {bit} (t{bit}): code {1 << bit} steps the loop by 0.00 units")
        assert result.stderr.endswith("(stuck or miswired bit)\n")


def test_swapped_bits_are_named(tmp_path):
    swap = {1: 2, 2: 1}

    def mapping(code):
        low = code & 3
        return (code & ~3) | (swap.get(low, low))

    paths = write_bank_set(tmp_path, bank_minima(target_code=12), mapping)
    result = run_cli("--bisect", *paths, bank_test=True)
    assert result.returncode == 1
    assert result.stderr.startswith("bit 0 (t0): code 1 steps the loop by 2.")


def test_swapped_neighbours_fail_bisection(tmp_path):
    # The review's case: the files of codes 9 and 11 swapped around a
    # target at code 10, where a search without the neighbours picked 11.
    def mapping(code):
        return {9: 11, 11: 9}.get(code, code)

    paths = write_bank_set(tmp_path, bank_minima(target_code=10), mapping)
    for mode in ([], ["--bisect"]):
        result = run_cli(*mode, *paths, bank_test=True)
        assert (result.returncode, result.stdout) == (1, "")
        assert re.search(r"code 1[01]\)?: minimum .* \(broken order\)\n$", result.stderr)


def test_bank_test_refuses_a_narrow_sweep():
    result = run_cli("--bisect", *files("edges"), bank_test=True)
    assert (result.returncode, result.stdout) == (1, "")
    assert result.stderr.startswith("code 0: minimum at or above 470.000 MHz (sweep edge) cannot be read "
                                    "by the bank test")


# TWO-PORT FILES AND THE INSTALLED COMMAND

def test_two_port_file_gives_its_s11(tmp_path):
    minima = bank_minima(target_code=12)
    (tmp_path / "one").mkdir()
    one = read_touchstone(write_bank_set(tmp_path / "one", minima)[5])
    two = read_touchstone(write_bank_set(tmp_path, minima, ports=2)[5])
    assert one[0] == two[0] == 5
    assert np.allclose(one[1], two[1]) and np.allclose(one[2], two[2], atol=1e-6)


def test_installed_command_from_another_folder(tmp_path):
    command = Path(sys.executable).parent / "soatune-trim"
    assert command.is_file(), "soatune-trim is not installed in this Python's environment (make venv)"
    paths = write_bank_set(tmp_path, bank_minima(target_code=20), ports=2)
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    result = subprocess.run([str(command), "--bisect", *[os.path.relpath(path, elsewhere) for path in paths]],
                            capture_output=True, text=True, cwd=elsewhere, env=environment)
    assert (result.returncode, result.stdout, result.stderr) == (0, "20\n", "")
