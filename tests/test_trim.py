import importlib.util
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from soatune import trim
from soatune.trim import TARGET_HZ, TrimError, bisect, curve_minimum, pick, read_touchstone

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MANIFEST = json.loads((CASES / "cases.json").read_text())["sets"]
GOOD_SETS = [name for name, spec in MANIFEST.items() if spec["expected"] is not None]
FAULT_SETS = [name for name, spec in MANIFEST.items() if spec["fault"] is not None]

_spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_cases)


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


def run_cli(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "soatune.trim", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, env=environment)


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


# FULL SWEEP PICK

@pytest.mark.parametrize("name", GOOD_SETS)
def test_pick_known_code(name):
    result = pick(load(name))
    assert result.code == MANIFEST[name]["expected"]
    assert abs(result.freq_hz - MANIFEST[name]["minima_hz"][result.code]) < 50e3
    assert sorted(result.minima) == list(range(32))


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
    with pytest.raises(TrimError, match=r"^code 11: minimum 461\.3\d\d MHz is not below "
                                        r"code 10's 457\.4\d\d MHz \(broken order\)$"):
        pick(curves)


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
        assert len(calls) <= 6 and len(calls) == len(set(calls))
        picked.add(outcome(lambda: pick(curves)))
    # the shifted cases walk the pick across the whole code range
    assert set(range(32)) <= picked


def test_bisect_on_every_target():
    curves = load("nominal")
    for target in np.linspace(381e6, 499e6, 200):
        sweep, calls = counted(curves)
        assert bisect(sweep, target_hz=target).code == pick(curves, target_hz=target).code
        assert len(calls) <= 6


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
    assert result.stderr.startswith(f"{tmp_path / 's11_code11.s1p'} (code 11): minimum 461.3")
    assert result.stderr.endswith("below code 10's 457.450 MHz (broken order)\n")
    assert result.stderr.count("\n") == 1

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
