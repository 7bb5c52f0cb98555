import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
COLUMNS = ("p_avail_dbm", "p_out_dbm", "gain_db", "supply_ma", "power_mw", "out_cm_v")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: drive_plot.py SWEEP_CSV (the p1db bench's drive_sweep.csv)")
    path = Path(sys.argv[1])
    if not path.is_file():
        sys.exit(f"drive_plot: {path} missing, run make drive-sweep first")
    header = path.read_text().splitlines()[0].split(",")
    if tuple(header) != COLUMNS:
        sys.exit(f"drive_plot: {path} has columns {header}, expected {list(COLUMNS)}")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    power, gain, supply, common_mode = data[:, 0], data[:, 2], data[:, 3], data[:, 5]

    # The last steps lie past the 1 dB point, where the bench stops.
    plt.rcParams.update({"figure.figsize": (6.4, 4.0), "figure.dpi": 90, "font.size": 9})
    figure, current_axes = plt.subplots()
    current_axes.plot(power, supply, "o-", color="tab:blue", markersize=3)
    current_axes.set_xlabel("Available input power (dBm)")
    current_axes.set_ylabel("Supply and reference current (mA)", color="tab:blue")
    current_axes.grid(alpha=0.3)
    level_axes = current_axes.twinx()
    level_axes.plot(power, 1e3 * common_mode, "s-", color="tab:red", markersize=3)
    level_axes.set_ylabel("Output common mode (mV)", color="tab:red")
    compressed = np.nonzero(gain < gain[0] - 1.0)[0]
    if compressed.size:
        current_axes.axvline(power[compressed[0]], color="black", linewidth=0.6, linestyle="--")
    current_axes.set_title("Supply current and output common mode against input power, tt, picked code")
    figure.tight_layout()
    out = ROOT / "doc" / "datasheet_drive.png"
    figure.savefig(out)
    print(f"wrote {out.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
