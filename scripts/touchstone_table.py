import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from soatune import trim  # noqa: E402

PICK_HZ = (300e6, 600e6)  # the window of the trim sweep
TERMS = (("s11", 0, 0), ("s21", 1, 0), ("s12", 0, 1), ("s22", 1, 1))


def read_corner(folder):
    import skrf

    networks = {}
    for path in sorted(folder.glob("code*.s2p")):
        networks[int(path.stem.removeprefix("code"))] = skrf.Network(path)
    if len(networks) != trim.CODES:
        raise SystemExit(f"{folder}: {len(networks)} files, expected {trim.CODES}")
    return networks


def at_target(network, row, column):
    """S at 433.92 MHz, interpolated on the complex value between the
    file's 2 MHz samples, since a dB interpolation bends near a deep match."""
    values = network.s[:, row, column]
    real = np.interp(trim.TARGET_HZ, network.f, values.real)
    imaginary = np.interp(trim.TARGET_HZ, network.f, values.imag)
    return 20 * np.log10(abs(complex(real, imaginary)))


def main():
    parser = argparse.ArgumentParser(description="Sdd at 433.92 MHz at the code that the trim procedure picks")
    parser.add_argument("runs", type=Path, help="the touchstone bench's folder, OUT/spec/touchstone")
    arguments = parser.parse_args()

    corners = sorted(folder for folder in arguments.runs.iterdir() if folder.is_dir())
    if not corners:
        raise SystemExit(f"{arguments.runs}: no corner folders")

    for folder in corners:
        networks = read_corner(folder)

        # TRIM ON S11
        curves = {}
        for code, network in networks.items():
            window = (network.f >= PICK_HZ[0]) & (network.f <= PICK_HZ[1])
            curves[code] = (network.f[window], network.s[window, 0, 0])
        pick = trim.pick(curves)

        # FIGURES AT THE PICKED CODE
        network = networks[pick.code]
        figures = [f"code={pick.code}"]
        figures += [f"{name}_db={at_target(network, row, column):.2f}" for name, row, column in TERMS]
        print(f"{folder.name}: " + ", ".join(figures))


if __name__ == "__main__":
    main()
