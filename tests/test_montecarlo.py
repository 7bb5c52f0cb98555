import math
import statistics
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import montecarlo  # noqa: E402
from montecarlo import SummaryError, collect, figures, main, read_table  # noqa: E402

CONFIG = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "nf"
figure = "rf.nf_db"
max = 3.5
unit = "dB"

[[spec]]
name = "nf_mismatch"
figure = "rf.nf_db"
max = 3.5
unit = "dB"
samples = 10

[[spec]]
name = "imbalance_pn"
figure = "rf.gain_imbalance_pn_db"
max = 0.3
unit = "dB"
samples = 30
statistic = "3sigma"
stretch = true
"""

WAKEUP_ROWS = """
[[spec]]
name = "wakeup"
figure = "wakeup.wakeup_us"
max = 5
unit = "us"

[[spec]]
name = "wakeup_again"
figure = "wakeup.rewake_us"
max = 5
unit = "us"
"""

NF = [3.0, 3.2, 3.4, 3.6]
IMBALANCE = [0.0, 0.1, -0.1, 0.2]
WAKEUP = [0.76, 0.81, 5.2]
REWAKE = [0.74, 0.79, 0.70]


# RUN TREE

def write_runs(folder, nf=NF, imbalance=IMBALANCE, broken=(), table=True):
    runs = folder / "runs"
    spec = runs / "rf" / "spec"
    nominal = spec / "rf" / "tt"
    nominal.mkdir(parents=True)
    (nominal / "cells.spice").write_text("* The cells of bench rf\n* lna_core, extracted by the project\n")
    (nominal / "command.log").write_text("code = 10\nnf_db = 3.1\ngain_imbalance_pn_db = 0.01\n")

    for seed, (value, offset) in enumerate(zip(nf, imbalance), start=1):
        run = spec / "rf" / f"tt_sample_{seed}"
        run.mkdir()
        if seed in broken:
            (run / "command.log").write_text("code = 10\nrf: rf_noise.sp: ngspice exited with status 1\n")
        else:
            (run / "command.log").write_text(f"code = 10\nnf_db = {value}\ngain_imbalance_pn_db = {offset}\n")

    if table:
        lines = ["row,where,value,unit,netlist", "nf,tt,3.1,dB,schematic"]
        if not broken:
            lines += [f"nf_mismatch,tt sample {seed},{value},dB,schematic" for seed, value in enumerate(nf, start=1)]
            mean, sigma = statistics.fmean(imbalance), statistics.stdev(imbalance)
            where = f'"tt, 3sigma of {len(imbalance)} samples"'
            lines += [f"imbalance_pn,{where},{mean - 3 * sigma!r},dB,schematic",
                      f"imbalance_pn,{where},{mean + 3 * sigma!r},dB,schematic"]
        (spec / "values.csv").write_text("\n".join(lines) + "\n")
    return runs


def write_wakeup_runs(runs, wakeup=WAKEUP, rewake=REWAKE, broken=(), nominal=(0.7605, 0.7375)):
    spec = runs / "wakeup" / "spec"
    folder = spec / "wakeup" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench wakeup\n* lna_core, extracted by the project\n")
    (folder / "command.log").write_text(f"code = 16\nwakeup_us = {nominal[0]}\nrewake_us = {nominal[1]}\n")
    for seed, (first, again) in enumerate(zip(wakeup, rewake), start=1):
        run = spec / "wakeup" / f"tt_sample_{seed}"
        run.mkdir()
        if seed in broken:
            (run / "command.log").write_text("code = 16\nwakeup: time: not strictly increasing\n")
        else:
            (run / "command.log").write_text(f"code = 16\nwakeup_us = {first}\nrewake_us = {again}\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "wakeup,tt,0.7605,us,extracted\nwakeup_again,tt,0.7375,us,extracted\n")
    return runs


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "soatune.toml"
    path.write_text(CONFIG)
    return path


@pytest.fixture
def wakeup_config(tmp_path):
    path = tmp_path / "soatune.toml"
    path.write_text(CONFIG + WAKEUP_ROWS)
    return path


def by_name(summaries):
    return {summary.figure.name: summary for summary in summaries}


# STATISTICS

def test_known_table(tmp_path, config):
    runs = write_runs(tmp_path)
    summaries = by_name(collect(runs, figures(config, tmp_path), len(NF)))

    nf = summaries["nf_db"]
    assert nf.count == 4
    assert nf.mean == pytest.approx(3.3)
    assert nf.sigma == pytest.approx(math.sqrt(0.2 / 3))
    assert nf.bound == pytest.approx(3.3 + 3 * math.sqrt(0.2 / 3))
    assert nf.missed == {4: 3.6}
    assert nf.status == "1 missed"
    assert nf.nominal == pytest.approx(3.1)

    imbalance = summaries["gain_imbalance_pn_db"]
    assert imbalance.bound == pytest.approx(0.05 + 3 * statistics.stdev(IMBALANCE))
    assert imbalance.status == "missed"
    assert imbalance.figure.stretch

    code = summaries["code"]
    assert code.bound is None and code.status == ""


def test_lower_limit_takes_mean_less_three_sigma():
    summary = montecarlo.Summary(montecarlo.Figure("rf", "s21_db", minimum=10.0), values={1: 11.0, 2: 12.0, 3: 13.0})
    assert summary.bound == pytest.approx(12.0 - 3.0)
    assert summary.missed == {}
    assert summary.status == "met"


def test_document_lists_misses(tmp_path, config):
    runs = write_runs(tmp_path)
    output = tmp_path / "montecarlo.rst"
    status = main(["--samples", "4", "--config", str(config), "--runs", str(runs), "--output", str(output)])
    text = output.read_text()
    assert status == 1
    assert text.startswith(montecarlo.STAMP)
    assert "sample 4 (3.6)" in text
    assert "Every run gave a value for every figure." in text


# FAILED RUNS AND BAD FILES

def test_failed_run_is_listed_with_its_reason(tmp_path, config):
    runs = write_runs(tmp_path, broken=(3,))
    summaries = by_name(collect(runs, figures(config, tmp_path), len(NF)))
    nf = summaries["nf_db"]
    assert nf.count == 3
    assert nf.failed == {3: "rf: rf_noise.sp: ngspice exited with status 1"}
    assert nf.status == "no value in 1 of 4 runs"
    assert summaries["code"].count == 4

    output = tmp_path / "montecarlo.rst"
    assert main(["--samples", "4", "--config", str(config), "--runs", str(runs), "--output", str(output)]) == 1
    assert "Bench rf, sample 3, no nf_db, gain_imbalance_pn_db" in output.read_text()


def test_missing_run_folder_is_a_failed_run(tmp_path, config):
    runs = write_runs(tmp_path, broken=(2,))
    summaries = by_name(collect(runs, figures(config, tmp_path), 5))
    assert summaries["nf_db"].failed[5] == "no run folder"


def test_garbled_figure_is_no_value(tmp_path, config):
    runs = write_runs(tmp_path, broken=(1,))
    (runs / "rf" / "spec" / "rf" / "tt_sample_1" / "command.log").write_text("nf_db = 2.x1\n")
    summaries = by_name(collect(runs, figures(config, tmp_path), len(NF)))
    assert summaries["nf_db"].failed[1] == "nf_db printed as '2.x1'"


def test_missing_values_file_fails(tmp_path, config):
    runs = write_runs(tmp_path, table=False)
    output = tmp_path / "montecarlo.rst"
    with pytest.raises(SummaryError, match="cannot read"):
        collect(runs, figures(config, tmp_path), len(NF))
    assert main(["--samples", "4", "--config", str(config), "--runs", str(runs), "--output", str(output)]) == 2
    assert not output.exists()


@pytest.mark.parametrize("text, fault", [
    ("", "header missing"),
    ("row;where;value;unit;netlist\n", "header"),
    ("row,where,value,unit,netlist\nnf,tt,abc,dB,schematic\n", "does not parse"),
    ("row,where,value,unit,netlist\nnf,tt,3.1\n", "3 fields"),
])
def test_garbled_values_file_fails(tmp_path, text, fault):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(SummaryError, match=fault):
        read_table(path)


def test_values_file_must_agree_with_the_runs(tmp_path, config):
    runs = write_runs(tmp_path)
    table = runs / "rf" / "spec" / "values.csv"
    table.write_text(table.read_text().replace("nf_mismatch,tt sample 2,3.2", "nf_mismatch,tt sample 2,3.25"))
    with pytest.raises(SummaryError, match="differs"):
        collect(runs, figures(config, tmp_path), len(NF))


def test_runs_beyond_the_samples_fail(tmp_path, config):
    runs = write_runs(tmp_path)
    with pytest.raises(SummaryError, match="beyond"):
        collect(runs, figures(config, tmp_path), 3)


# WAKE-UP WITHOUT SAMPLED ROWS

def test_wakeup_rows_are_tabulated_from_their_own_samples(tmp_path, wakeup_config):
    runs = write_wakeup_runs(write_runs(tmp_path))
    wanted = figures(wakeup_config, tmp_path)
    assert [(figure.name, figure.sampled) for figure in wanted if figure.bench == "wakeup"] == \
        [("wakeup_us", False), ("rewake_us", False)]
    summaries = by_name(collect(runs, wanted, len(NF), {"wakeup": len(WAKEUP)}))

    first = summaries["wakeup_us"]
    assert first.count == 3
    assert first.nominal == pytest.approx(0.7605)
    assert max(first.values.values()) == pytest.approx(5.2)
    assert max(first.values.values()) - min(first.values.values()) == pytest.approx(4.44)
    assert first.missed == {3: 5.2}
    assert first.status == "1 missed"

    again = summaries["rewake_us"]
    assert max(again.values.values()) == pytest.approx(0.79)
    assert max(again.values.values()) - min(again.values.values()) == pytest.approx(0.09)
    assert again.missed == {}
    assert again.status == "met"
    assert summaries["nf_db"].count == len(NF)


def test_document_gives_the_wakeup_command_and_misses(tmp_path, wakeup_config):
    runs = write_wakeup_runs(write_runs(tmp_path))
    output = tmp_path / "montecarlo.rst"
    status = main(["--samples", "4", "--samples-of", "wakeup=3", "--config", str(wakeup_config),
                   "--runs", str(runs), "--output", str(output)])
    text = output.read_text()
    assert status == 1
    assert "``signoff sim signoff/soatune.toml rf --corner tt --samples 4 -j 3``" in text
    assert "``signoff sim signoff/soatune.toml wakeup --corner tt --samples 3 -j 3``" in text
    assert "Wake-up from power-down (us), at most 5: sample 3 (5.2)." in text
    row = next(line for line in text.splitlines() if line.startswith("Wake-up after 100 ns or 1 us off"))
    assert row.split()[-9:] == ["0.7375", "3", "0.7433", "0.0451", "0.7", "0.79", "0.8786", "0", "met"]


def test_failed_wakeup_run_is_no_value(tmp_path, wakeup_config):
    runs = write_wakeup_runs(write_runs(tmp_path), broken=(2,))
    summaries = by_name(collect(runs, figures(wakeup_config, tmp_path), len(NF), {"wakeup": 3}))
    assert summaries["wakeup_us"].failed == {2: "wakeup: time: not strictly increasing"}
    assert summaries["wakeup_us"].status == "no value in 1 of 3 runs"
    assert not summaries["rewake_us"].good


def test_wakeup_seeds_beyond_its_samples_fail(tmp_path, wakeup_config):
    runs = write_wakeup_runs(write_runs(tmp_path))
    with pytest.raises(SummaryError, match="wakeup: runs of seeds \\[3\\] beyond the 2 samples"):
        collect(runs, figures(wakeup_config, tmp_path), len(NF), {"wakeup": 2})


def test_wakeup_nominal_must_agree_with_values_file(tmp_path, wakeup_config):
    runs = write_wakeup_runs(write_runs(tmp_path), nominal=(0.8, 0.7375))
    with pytest.raises(SummaryError, match="row wakeup at tt gives \\[0.7605\\], the nominal run 0.8"):
        collect(runs, figures(wakeup_config, tmp_path), len(NF), {"wakeup": 3})


def test_samples_of_a_bench_without_rows_fails(tmp_path, config):
    runs = write_wakeup_runs(write_runs(tmp_path))
    output = tmp_path / "montecarlo.rst"
    assert main(["--samples", "4", "--samples-of", "wakeup=3", "--config", str(config), "--runs", str(runs),
                 "--output", str(output)]) == 2
    assert not output.exists()
    with pytest.raises(SystemExit):
        main(["--samples", "4", "--samples-of", "wakeup", "--config", str(config), "--runs", str(runs)])
    with pytest.raises(SystemExit):
        main(["--samples", "4", "--samples-of", "wakeup=1", "--config", str(config), "--runs", str(runs)])
