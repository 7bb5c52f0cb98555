import os
import sys
from pathlib import Path

import rig
from rig import measure, trim

CODES = (0, 31)
POINTS = 401


def minimum_mhz(folder, code):
    path = folder / f"s4_code{code}.txt"
    freq_hz, s4 = rig.read_s4(path)
    if len(freq_hz) != POINTS:
        raise measure.MeasureError(f"{path}: {len(freq_hz)} points, expected {POINTS}")
    sdd, _ = measure.mixed_mode(s4)
    minimum = trim.curve_minimum(freq_hz, sdd[:, 0, 0])
    if minimum.edge:
        raise trim.TrimError(f"{path}: S11 minimum at the {minimum.edge} sweep edge "
                             f"({minimum.freq_hz / 1e6:.1f} MHz)")
    return minimum.freq_hz / 1e6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = {code: minimum_mhz(folder, code) for code in CODES}
    except (measure.MeasureError, trim.TrimError) as error:
        print(f"pretrim: {error}", file=sys.stderr)
        return 1
    for code, value in figures.items():
        print(f"fmin_code{code}_mhz = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
