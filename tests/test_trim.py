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
import skrf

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


def two_port_text(freq, s11, s22, form="RI", falling=False):
    """A two-port file in MHz. S21 and S12 are half of S22, so a reader that
    takes any column but S11 finds another minimum."""
    def pair(value):
        angle = np.degrees(np.angle(value))
        if form == "RI":
            return f"{value.real:.9f} {value.imag:.9f}"
        if form == "MA":
            return f"{abs(value):.9f} {angle:.6f}"
        return f"{20 * np.log10(abs(value)):.9f} {angle:.6f}"

    order = slice(None, None, -1) if falling else slice(None)
    rows = [f"{f / 1e6:.6f} {pair(a)} {pair(0.5 * b)} {pair(0.5 * b)} {pair(b)}"
            for f, a, b in zip(freq[order], s11[order], s22[order])]
    return f"! two-port test file\n# MHz S {form} R 100\n" + "\n".join(rows) + "\n"


def write_bank_set(folder, minima, mapping=None, ports=1, falling=False):
    """One file a code. mapping(code) gives the code whose curve the file
    holds, as a damaged bank or a swapped file would. A two-port file holds
    the curve of the mirrored code (31 - code) in S22."""
    freq = make_cases.window(300, 600, 1)
    for code in range(32):
        source = code if mapping is None else mapping(code)
        s11 = make_cases.match_curve(freq, minima[source])
        if ports == 1:
            order = slice(None, None, -1) if falling else slice(None)
            text = make_cases.touchstone(freq[order], s11[order])
            name = f"s11_code{code:02d}.s1p"
        else:
            s22 = make_cases.match_curve(freq, minima[31 - source])
            text = two_port_text(freq, s11, s22, falling=falling)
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


@pytest.mark.xfail(strict=True, reason="the bank test now reads each bit from two codes inside the sweep, "
                   "and the edges set (400 to 470 MHz) holds codes 8 to 24, enough for every bit, so this "
                   "part trims to code 17; test_bank_test_needs_a_pair_for_every_bit holds sweeps that are "
                   "too narrow")
def test_bank_test_refuses_a_narrow_sweep():
    result = run_cli("--bisect", *files("edges"), bank_test=True)
    assert (result.returncode, result.stdout) == (1, "")
    assert result.stderr.startswith("code 0: minimum at or above 470.000 MHz (sweep edge) cannot be read "
                                    "by the bank test")


# BANK TEST WITH CODE 0 ABOVE THE SWEEP
# A short loop puts the low codes above 600 MHz while the high codes reach
# the band. Each bit is then read from the lowest code with the bit clear
# whose minimum and that of the code one weight above both lie inside the
# sweep.

def high_bank_minima(code0_hz, code31_hz):
    return list(np.linspace(code0_hz ** -2, code31_hz ** -2, 32) ** -0.5)


# code 0 and code 31 minima, the code picked, the codes above the sweep and
# the pairs of bits 0 to 4
HIGH_PARTS = {
    "code30": (660e6, 428e6, 30, 5, [(6, 7), (5, 7), (8, 12), (5, 13), (5, 21)]),
    "end-code31": (650e6, 434.5e6, 31, 5, [(6, 7), (5, 7), (8, 12), (5, 13), (5, 21)]),
    "code0-on-edge": (600e6, 428e6, 29, 1, [(2, 3), (1, 3), (1, 5), (1, 9), (1, 17)]),
}


@pytest.mark.parametrize("part", list(HIGH_PARTS))
def test_bank_test_with_code_0_above_the_sweep(tmp_path, part):
    code0_hz, code31_hz, expected, above, pairs = HIGH_PARTS[part]
    minima = high_bank_minima(code0_hz, code31_hz)
    paths = write_bank_set(tmp_path, minima)
    curves = {code: read_touchstone(path)[1:] for code, path in enumerate(paths)}

    result = trim.pick(curves)
    assert result.code == expected
    assert abs(result.freq_hz - minima[expected]) < 5e3
    assert [code for code in range(32) if result.minima[code].edge] == list(range(above))
    assert all(result.minima[code].edge == "high" for code in range(above))

    sweep, calls = counted(curves)
    assert trim.bisect(sweep).code == expected
    assert {code for pair in pairs for code in pair} <= set(calls)
    # the codes above the sweep cost one sweep each
    assert len(calls) == len(set(calls)) and len(calls) <= BISECT_SWEEPS + above

    for mode in ([], ["--bisect"]):
        result = run_cli(*mode, *paths, bank_test=True)
        assert (result.returncode, result.stdout, result.stderr) == (0, f"{expected}\n", "")


# The pair that reads a stuck bit. A bit stuck at 0 is read where the
# healthy part reads it. A bit stuck at 1 makes a low code act as a higher
# one inside the sweep, so its pair moves down to that code.
STUCK_PAIRS = {
    "normal": {(bit, stuck): (0, 1 << bit) for bit in range(5) for stuck in (0, 1)},
    "code0-above": {(0, 0): (6, 7), (0, 1): (4, 5), (1, 0): (5, 7), (1, 1): (4, 6), (2, 0): (8, 12),
                    (2, 1): (1, 5), (3, 0): (5, 13), (3, 1): (0, 8), (4, 0): (5, 21), (4, 1): (0, 16)},
}


@pytest.mark.parametrize("part", list(STUCK_PAIRS))
@pytest.mark.parametrize("bit", range(5))
@pytest.mark.parametrize("stuck", [0, 1])
def test_stuck_bit_is_named_with_its_pair(tmp_path, part, bit, stuck):
    def mapping(code):
        return code | (1 << bit) if stuck else code & ~(1 << bit)

    minima = bank_minima(target_code=12) if part == "normal" else high_bank_minima(660e6, 428e6)
    low, high = STUCK_PAIRS[part][bit, stuck]
    expected = (f"bit {bit} (t{bit}): code {high} steps the loop by 0.00 units from code {low} "
                f"against a weight of {1 << bit} (stuck or miswired bit)\n")
    paths = write_bank_set(tmp_path, minima, mapping)
    for mode in ([], ["--bisect"]):
        result = run_cli(*mode, *paths, bank_test=True)
        assert (result.returncode, result.stdout, result.stderr) == (1, "", expected)


@pytest.mark.parametrize("code0_hz, bit, low, high", [(800e6, 3, 16, 24), (800e6, 4, 10, 26), (890e6, 4, 12, 28)])
def test_stuck_bit_is_named_before_a_bit_without_a_pair(code0_hz, bit, low, high):
    # Codes 0 to 9 (800 MHz) or 0 to 11 (890 MHz) lie above the sweep. A
    # bit stuck at 0 then leaves another bit with no pair inside it, bit 4
    # for a stuck t3 and bit 3 (and bit 2 at 890 MHz) for a stuck t4.
    minima = high_bank_minima(code0_hz, 428e6)
    freq = make_cases.window(300, 600, 1)
    curves = {code: (freq, make_cases.match_curve(freq, minima[code & ~(1 << bit)])) for code in range(32)}
    message = (rf"^bit {bit} \(t{bit}\): code {high} steps the loop by 0\.00 units from code {low} "
               rf"against a weight of {1 << bit} \(stuck or miswired bit\)$")
    with pytest.raises(TrimError, match=message):
        trim.pick(curves)
    sweep, _ = counted(curves)
    with pytest.raises(TrimError, match=message):
        trim.bisect(sweep)


def test_swapped_bits_are_named_with_code_0_above_the_sweep(tmp_path):
    # t0 and t1 swapped: code 6 reads as code 5, so bit 0 steps 2 units
    # and bit 1 (codes 5 and 7, read as 6 and 7) steps 1 of its 2
    def mapping(code):
        return (code & ~3) | (code & 1) << 1 | (code & 2) >> 1

    paths = write_bank_set(tmp_path, high_bank_minima(660e6, 428e6), mapping)
    for mode in ([], ["--bisect"]):
        result = run_cli(*mode, *paths, bank_test=True)
        assert (result.returncode, result.stdout) == (1, "")
        assert result.stderr == ("bit 0 (t0): code 7 steps the loop by 2.00 units from code 6 against a "
                                 "weight of 1 (stuck or miswired bit)\n")


def test_bank_test_needs_a_pair_for_every_bit():
    minima = bank_minima(target_code=12)

    # 410 to 470 MHz holds codes 5 to 18, too few for two codes 16 apart
    freq = make_cases.window(410, 470, 1)
    curves = {code: (freq, make_cases.match_curve(freq, value)) for code, value in enumerate(minima)}
    message = (r"^bit 4 \(t4\): no two codes 16 apart that differ in this bit alone both have their "
               r"minimum inside the sweep, which the bank test needs \(edge-limited bank code\)$")
    with pytest.raises(TrimError, match=message):
        trim.pick(curves)
    sweep, _ = counted(curves)
    with pytest.raises(TrimError, match=message):
        trim.bisect(sweep)

    # 380 to 440 MHz holds codes 11 to 28 and reads bit 4 from codes 11 and 27
    freq = make_cases.window(380, 440, 1)
    curves = {code: (freq, make_cases.match_curve(freq, value)) for code, value in enumerate(minima)}
    result = trim.pick(curves)
    assert result.code == 12
    assert [code for code in range(32) if result.minima[code].edge is None] == list(range(11, 29))
    sweep, calls = counted(curves)
    assert trim.bisect(sweep).code == 12
    assert {11, 27} <= set(calls)


# TWO-PORT FILES AND THE INSTALLED COMMAND

def test_two_port_file_gives_its_s11(tmp_path):
    minima = bank_minima(target_code=12)
    (tmp_path / "one").mkdir()
    one = read_touchstone(write_bank_set(tmp_path / "one", minima)[5])
    two = read_touchstone(write_bank_set(tmp_path, minima, ports=2)[5])
    assert one[0] == two[0] == 5
    assert np.allclose(one[1], two[1]) and np.allclose(one[2], two[2], atol=1e-6)


def test_two_port_sweep_in_either_order_picks_the_same_code(tmp_path):
    minima = bank_minima(target_code=12)
    sets = {}
    for falling in (False, True):
        folder = tmp_path / ("falling" if falling else "rising")
        folder.mkdir()
        sets[falling] = write_bank_set(folder, minima, ports=2, falling=falling)
        assert len(sets[falling]) == 32

    curves = {}
    for falling, paths in sets.items():
        curves[falling] = {}
        for path in paths:
            code, freq, s11 = read_touchstone(path)
            curves[falling][code] = (freq, s11)
    for code in range(32):
        assert np.array_equal(curves[True][code][0], curves[False][code][0])
        assert np.array_equal(curves[True][code][1], curves[False][code][1])

    # code 12's file holds code 19's curve in S22
    s22 = skrf.Network(str(sets[False][12])).s[:, 1, 1]
    assert curve_minimum(curves[False][12][0], s22).freq_hz == pytest.approx(minima[19], abs=5e3)
    for falling in (False, True):
        assert curve_minimum(*curves[falling][12]).freq_hz == pytest.approx(minima[12], abs=5e3)
        assert trim.pick(curves[falling]).code == 12
        sweep, _ = counted(curves[falling])
        assert trim.bisect(sweep).code == 12
        for mode in ([], ["--bisect"]):
            result = run_cli(*mode, *sets[falling], bank_test=True)
            assert (result.returncode, result.stdout, result.stderr) == (0, "12\n", "")


@pytest.mark.parametrize("form", ["RI", "MA", "DB"])
def test_falling_two_port_file_keeps_every_row(tmp_path, form):
    freq = make_cases.window(300, 600, 1)
    s11 = make_cases.match_curve(freq, 433.3e6)
    s22 = make_cases.match_curve(freq, 520e6)
    rising = tmp_path / "rising_code07.s2p"
    rising.write_text(two_port_text(freq, s11, s22, form))
    lines = two_port_text(freq, s11, s22, form, falling=True).splitlines()
    lines[50] += " ! end of a row"
    lines.insert(100, "! comment between rows")
    falling = tmp_path / "falling_code07.s2p"
    falling.write_text("\n".join(lines) + "\n")

    up, down = read_touchstone(rising), read_touchstone(falling)
    assert up[0] == down[0] == 7
    assert np.array_equal(up[1], down[1]) and np.array_equal(up[2], down[2])
    assert np.allclose(down[1], freq, rtol=0, atol=1e-3)
    assert np.allclose(down[2], s11, rtol=0, atol=1e-8)
    assert curve_minimum(down[1], down[2]).freq_hz == pytest.approx(433.3e6, abs=5e3)


@pytest.mark.parametrize("falling", [False, True], ids=["rising", "falling"])
@pytest.mark.parametrize("ending", ["\r\n", "\r"], ids=["crlf", "cr"])
@pytest.mark.parametrize("ports", [1, 2])
def test_line_endings_in_either_order(tmp_path, ports, ending, falling):
    freq = make_cases.window(300, 600, 1)
    s11 = make_cases.match_curve(freq, 433.3e6)
    if ports == 1:
        order = slice(None, None, -1) if falling else slice(None)
        text = make_cases.touchstone(freq[order], s11[order])
    else:
        text = two_port_text(freq, s11, make_cases.match_curve(freq, 520e6), falling=falling)
    path = tmp_path / f"code07.s{ports}p"
    path.write_bytes(text.replace("\n", ending).encode())
    code, read_freq, read_s11 = read_touchstone(path)
    assert code == 7
    assert np.allclose(read_freq, freq, rtol=0, atol=1e-3)
    assert np.allclose(read_s11, s11, rtol=0, atol=1e-6)


def bad_two_port(fault, falling):
    freq = make_cases.window(300, 600, 1)
    lines = two_port_text(freq, make_cases.match_curve(freq, 434e6), make_cases.match_curve(freq, 520e6),
                          falling=falling).splitlines()
    header, rows = lines[:2], lines[2:]
    # row 40 is line 43
    tokens = rows[40].split()
    if fault == "empty":
        return "\n".join(header) + "\n"
    if fault == "truncated":
        return "\n".join(header + rows[:40] + [" ".join(tokens[:3])])
    if fault == "nonfinite":
        return "\n".join(header + rows[:40] + [" ".join(tokens[:1] + ["nan"] + tokens[2:])] + rows[41:]) + "\n"
    if fault == "duplicate":
        return "\n".join(header + rows[:41] + rows[40:]) + "\n"
    if fault == "garbled":
        return "\n".join(header + rows[:40] + [" ".join(tokens[:1] + ["0.1;0.2"] + tokens[3:])]
                         + rows[41:]) + "\n"
    if fault == "noise":
        noise = ["300 1.5 0.4 0.1 0.5", "400 1.6 0.4 0.1 0.5"]
        return "\n".join(header + rows + noise) + "\n"
    if fault == "one-port":
        return "\n".join(header + [" ".join(row.split()[:3]) for row in rows]) + "\n"
    raise ValueError(fault)


BAD_TWO_PORT = {
    "missing": lambda falling: r"cannot read \(No such file or directory\)",
    "empty": lambda falling: r"no data \(empty file\)",
    "truncated": lambda falling: r"line 43: 3 of 9 values \(truncated file\)",
    "nonfinite": lambda falling: r"line 43: non-finite value 'nan'",
    "duplicate": lambda falling: rf"duplicated frequency {560 if falling else 340}\.000 MHz",
    "garbled": lambda falling: r"line 43: '.*' is not a data row \(garbled line\)",
    # noise data after the sweep is refused, never taken as a falling sweep
    "noise": lambda falling: r"line 304: 5 values, a 2-port row has 9 \(garbled line\)",
    "one-port": lambda falling: r"line 3: 3 values, a 2-port row has 9 \(garbled line\)",
}


@pytest.mark.parametrize("falling", [False, True], ids=["rising", "falling"])
@pytest.mark.parametrize("fault", list(BAD_TWO_PORT))
def test_bad_two_port_file(tmp_path, fault, falling):
    path = tmp_path / "code05.s2p"
    if fault != "missing":
        path.write_text(bad_two_port(fault, falling))
    with pytest.raises(TrimError, match="^" + re.escape(str(path)) + ": " + BAD_TWO_PORT[fault](falling) + "$"):
        read_touchstone(path)


@pytest.mark.parametrize("falling", [False, True], ids=["rising", "falling"])
@pytest.mark.parametrize("fault", ["truncated", "garbled", "noise"])
def test_cli_bad_two_port_file(tmp_path, fault, falling, capsys):
    # bisection reads code 4 for the bank test
    paths = write_bank_set(tmp_path, bank_minima(target_code=12), ports=2, falling=falling)
    paths[4].write_text(bad_two_port(fault, falling))
    for mode in ([], ["--bisect"]):
        assert trim.main(mode + [str(path) for path in paths]) == 1
        captured = capsys.readouterr()
        assert captured.out == ""
        assert re.fullmatch(re.escape(str(paths[4])) + ": " + BAD_TWO_PORT[fault](falling) + "\n", captured.err)

    paths[4].unlink()
    assert trim.main([str(path) for path in paths if path.exists()]) == 1
    captured = capsys.readouterr()
    assert (captured.out, captured.err) == ("", "code 4: no curve given (missing code)\n")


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


# BISECTION RUN BY A TEST PROGRAM
# The test program runs soatune-trim --bisect on the sweeps it holds, sweeps
# the code named on the "next code" line and runs it again, until the exit
# status is 0 (trimmed) or 1 (rejected).

def run_installed(arguments, folder):
    command = Path(sys.executable).parent / "soatune-trim"
    assert command.is_file(), "soatune-trim is not installed in this Python's environment (make venv)"
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    environment["OMP_NUM_THREADS"] = "1"
    return subprocess.run([str(command), *arguments], capture_output=True, text=True, cwd=folder,
                          env=environment)


def run_test_program(tmp_path, minima, mapping=None):
    """The codes asked for in order, the last run and the library's own
    sweeps of the same files."""
    store = tmp_path / "store"
    store.mkdir()
    paths = write_bank_set(store, minima, mapping)
    station = tmp_path / "station"
    station.mkdir()

    asked = []
    while True:
        result = run_installed(["--bisect", *sorted(path.name for path in station.glob("*.s1p"))], station)
        if result.returncode != 3:
            break
        assert result.stderr == ""
        match = re.fullmatch(r"next code (\d+)\n", result.stdout)
        assert match, result.stdout
        code = int(match.group(1))
        assert code not in asked and len(asked) < 32
        asked.append(code)
        shutil.copy(paths[code], station / paths[code].name)

    curves = {code: read_touchstone(path)[1:] for code, path in enumerate(paths)}
    sweep, calls = counted(curves)
    outcome(lambda: trim.bisect(sweep))
    return asked, result, calls


TEST_PROGRAM_PARTS = {
    "trims": (lambda: bank_minima(target_code=12), None, 0, "12\n", ""),
    "code0-above": (lambda: high_bank_minima(660e6, 428e6), None, 0, "30\n", ""),
    "stuck-bit": (lambda: bank_minima(target_code=12), lambda code: code & ~4, 1, "",
                  "bit 2 (t2): code 4 steps the loop by 0.00 units from code 0 against a weight of 4 "
                  "(stuck or miswired bit)\n"),
    # code 9 holds code 11's curve
    "swapped-neighbours": (lambda: bank_minima(target_code=10), lambda code: {9: 11, 11: 9}.get(code, code),
                           1, "", r"code 10: minimum (\d+\.\d{3}) MHz is not below code 9's (\d+\.\d{3}) MHz "
                                  r"\(broken order\)\n"),
}


@pytest.mark.parametrize("part", list(TEST_PROGRAM_PARTS))
def test_cli_bisect_asks_for_one_code_at_a_time(tmp_path, part):
    minima, mapping, status, stdout, stderr = TEST_PROGRAM_PARTS[part]
    asked, result, calls = run_test_program(tmp_path, minima(), mapping)
    assert asked[0] == 15
    assert asked == calls
    if part == "trims":
        assert len(asked) <= BISECT_SWEEPS
    assert (result.returncode, result.stdout) == (status, stdout)
    if part == "swapped-neighbours":
        assert re.fullmatch(stderr, result.stderr)
        assert reported_mhz(result.stderr) == pytest.approx([minima()[10], minima()[11]], abs=5e3)
    else:
        assert result.stderr == stderr


def test_cli_next_code_from_a_part_sweep(tmp_path):
    paths = write_bank_set(tmp_path, bank_minima(target_code=12))
    curves = {code: read_touchstone(path)[1:] for code, path in enumerate(paths)}
    sweep, calls = counted(curves)
    assert trim.bisect(sweep).code == 12
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    environment = dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1")

    def run(*arguments):
        return subprocess.run([sys.executable, "-m", "soatune.trim", *arguments], capture_output=True,
                              text=True, cwd=elsewhere, env=environment)

    # every code but the last one swept
    given = [os.path.relpath(paths[code], elsewhere) for code in calls]
    result = run("--bisect", *given[:-1])
    assert (result.returncode, result.stdout, result.stderr) == (3, f"next code {calls[-1]}\n", "")
    result = run("--bisect", *given)
    assert (result.returncode, result.stdout, result.stderr) == (0, "12\n", "")

    # the full sweep still needs all 32 files and still exits 1 without one
    result = run(*given)
    missing = min(set(range(32)) - set(calls))
    assert (result.returncode, result.stdout) == (1, "")
    assert result.stderr == f"code {missing}: no curve given (missing code)\n"

    result = run()
    assert (result.returncode, result.stdout) == (2, "")
    assert result.stderr.startswith("usage: soatune-trim")
