import os
import sys
from pathlib import Path

import rig
from rig import measure

CODES = (0, 31)
WINDOW_START_S = 1.0e-6
STEP_LIMIT_S = 10e-12


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    worst = {"vcas": 0.0, "out_cm": 0.0}
    level = {}
    try:
        for code in CODES:
            path = folder / f"settle_code{code}"
            data = measure.read_wrdata(path, 3, time=True)
            for column, name in ((1, "vcas"), (2, "out_cm")):
                ripple = measure.ripple_pp(data[:, 0], data[:, column], WINDOW_START_S, STEP_LIMIT_S)
                worst[name] = max(worst[name], ripple)
                level[f"{name}_code{code}"] = data[-1, column]
    except measure.MeasureError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    print(f"vcas_ripple_mv = {1e3 * worst['vcas']:.6g}")
    print(f"out_cm_ripple_mv = {1e3 * worst['out_cm']:.6g}")
    for name, value in level.items():
        print(f"{name}_v = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
