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
STYLE = {"figure.figsize": (6.4, 4.0), "figure.dpi": 90, "font.size": 9, "axes.grid": True, "grid.alpha": 0.3}


def load(runs, corner):
    path = runs / corner / "model_report.json"
    if not path.is_file():
        sys.exit(f"datasheet_plots: {path} missing, run the model bench at every corner first")
    report = json.loads(path.read_text())
    for key in ("freq_hz", "s11_db", "transistor_fmin_hz", "model_fmin_hz", "model_nf_db", "nf_db", "temp_c"):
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


def noise_against_temperature(reports):
    figure, axes = plt.subplots()
    for corner, report in reports.items():
        temps = sorted(float(t) for t in report["model_nf_db"])
        values = [report["model_nf_db"][str(int(t))] for t in temps]
        line, = axes.plot(temps, values, linewidth=0.9, label=f"{corner} (code {report['code']})")
        axes.plot([report["temp_c"]], [report["nf_db"]], marker="o", color=line.get_color())
    axes.axhline(3.5, color="black", linewidth=0.6, linestyle="--")
    finish(figure, axes, "Temperature (C)", "Noise figure at 433.92 MHz (dB)",
           "NF: model with each corner's parameters (lines), extracted core (dots)", "datasheet_nf.png")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: datasheet_plots.py RUNS (the model bench's folder of corners)")
    plt.rcParams.update(STYLE)
    reports = {corner: load(Path(sys.argv[1]), corner) for corner in CORNERS}
    s11_every_code(reports["tt"])
    minimum_against_code(reports)
    noise_against_temperature(reports)
    for name in ("datasheet_s11.png", "datasheet_fmin.png", "datasheet_nf.png"):
        print(f"wrote doc/{name}")


if __name__ == "__main__":
    main()
