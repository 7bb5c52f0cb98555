import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_lowres"]
BAND_HZ = (433.05e6, 434.79e6)
DRIFT_TEMPS_C = [-40.0, 27.0, 85.0]
TEST_TEMP_C = 27.0
STYLE = {"figure.figsize": (6.4, 4.0), "figure.dpi": 90, "font.size": 9, "axes.grid": True, "grid.alpha": 0.3}


def load(runs, corner):
    path = runs / corner / "model_report.json"
    if not path.is_file():
        sys.exit(f"datasheet_plots: {path} missing, run the model bench at every corner first")
    report = json.loads(path.read_text())
    for key in ("freq_hz", "s11_db", "transistor_fmin_hz", "model_fmin_hz", "model_nf_db", "model_code_test", "nf_db",
                "temp_c"):
        if key not in report:
            sys.exit(f"datasheet_plots: {path} has no {key}")
    return report


def finish(figure, axes, xlabel, ylabel, title, name):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / name)
    plt.close(figure)


def s11_every_code(report):
    freq_mhz = np.array(report["freq_hz"]) / 1e6
    figure, axes = plt.subplots()
    colours = plt.cm.viridis(np.linspace(0, 1, 32))
    for code in range(32):
        axes.plot(freq_mhz, report["s11_db"]["transistors"][str(code)], color=colours[code], linewidth=0.8)
    axes.axvspan(BAND_HZ[0] / 1e6, BAND_HZ[1] / 1e6, color="red", alpha=0.3, linewidth=0)
    axes.axhline(-10, color="black", linewidth=0.6, linestyle="--")
    picked = report["code"]
    axes.plot(freq_mhz, report["s11_db"]["transistors"][str(picked)], color="red", linewidth=1.6,
              label=f"picked code {picked}")
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Differential S11 (dB)")
    axes.set_ylim(-40, 0)
    axes.set_title("S11 of every code at tt, extracted core (codes 0 to 31, right to left)")
    axes.legend(loc="lower left")
    figure.colorbar(plt.cm.ScalarMappable(cmap="viridis", norm=plt.Normalize(0, 31)), ax=axes, label="code")
    figure.tight_layout()
    figure.savefig(DOC / "datasheet_s11.png")
    plt.close(figure)


def minimum_against_code(reports):
    figure, axes = plt.subplots()
    codes = np.arange(32)
    for corner, report in reports.items():
        transistors = [report["transistor_fmin_hz"][str(code)] / 1e6 for code in codes]
        line, = axes.plot(codes, transistors, marker="o", markersize=2.5, linewidth=0, label=f"{corner}")
        axes.plot(codes, [report["model_fmin_hz"][str(code)] / 1e6 for code in codes], color=line.get_color(),
                  linewidth=0.9)
    axes.axhline(433.92, color="red", linewidth=0.6)
    axes.axhline(470, color="black", linewidth=0.6, linestyle="--")
    axes.axhline(400, color="black", linewidth=0.6, linestyle="--")
    finish(figure, axes, "Trim code", "S11 minimum (MHz)",
           "S11 minimum against code: extracted core (dots) and model (lines)", "datasheet_fmin.png")


def load_drift(runs):
    """Nominal-board runs of the drift bench, by corner and temperature."""
    found = {}
    for path in sorted(runs.glob("*/drift_report.json")):
        report = json.loads(path.read_text())
        for key in ("corner", "temp_c", "lg", "code", "nf_db"):
            if key not in report:
                sys.exit(f"datasheet_plots: {path} has no {key}")
        if report["lg"] == "nominal":
            found.setdefault(report["corner"], {})[float(report["temp_c"])] = report
    for corner in CORNERS:
        temps = sorted(found.get(corner, {}))
        if temps != DRIFT_TEMPS_C:
            sys.exit(f"datasheet_plots: drift runs of {corner} at {temps} C, expected {DRIFT_TEMPS_C}")
    return found


def noise_against_temperature(reports, drift):
    figure, axes = plt.subplots()
    for corner, report in reports.items():
        temps = sorted(report["model_nf_db"], key=float)
        line, = axes.plot([float(t) for t in temps], [report["model_nf_db"][t] for t in temps], linewidth=0.9,
                          label=f"{corner}: model code {report['model_code_test']}, "
                                f"transistors code {drift[corner][TEST_TEMP_C]['code']}")
        axes.plot(DRIFT_TEMPS_C, [drift[corner][t]["nf_db"] for t in DRIFT_TEMPS_C], marker="x", markersize=6,
                  linewidth=0, color=line.get_color())
    axes.axhline(3.5, color="black", linewidth=0.6, linestyle="--")
    finish(figure, axes, "Temperature (C)", "Noise figure at 433.92 MHz (dB)",
           "NF of a part trimmed at 27 C, each corner's process and supply:\n"
           "model (lines) and extracted core (crosses)", "datasheet_nf.png")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: datasheet_plots.py MODEL_RUNS DRIFT_RUNS (the model and drift benches' folders of runs)")
    plt.rcParams.update(STYLE)
    reports = {corner: load(Path(sys.argv[1]), corner) for corner in CORNERS}
    drift = load_drift(Path(sys.argv[2]))
    s11_every_code(reports["tt"])
    minimum_against_code(reports)
    noise_against_temperature(reports, drift)
    for name in ("datasheet_s11.png", "datasheet_fmin.png", "datasheet_nf.png"):
        print(f"wrote doc/{name}")


if __name__ == "__main__":
    main()
