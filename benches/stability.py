import os
import sys
from pathlib import Path

import numpy as np

import rig
from rig import measure

CODES = 32
START_HZ = 10e6
STOP_HZ = 3e9


def read_code(folder, code):
    path = folder / f"s4_code{code}.txt"
    freq, s4 = rig.read_s4(path)
    if freq[0] > START_HZ * 1.001 or freq[-1] < STOP_HZ * (1 - 1e-6) or np.any(np.diff(freq) <= 0):
        raise measure.MeasureError(f"{path}: sweep {freq[0] / 1e6:.4g} to {freq[-1] / 1e6:.4g} MHz "
                                   f"does not cover {START_HZ / 1e6:.0f} to {STOP_HZ / 1e6:.0f} MHz")
    return freq, s4


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    k_min = np.inf
    k_cm_min = np.inf
    delta_max = 0.0
    try:
        for code in range(CODES):
            freq, s4 = read_code(folder, code)
            sdd, scc = measure.mixed_mode(s4)
            k, delta = measure.rollett(sdd)
            k_cm, _ = measure.rollett(scc)
            for name, values in (("K", k), ("delta", delta), ("common-mode K", k_cm)):
                if np.any(np.isnan(values)):
                    raise measure.MeasureError(f"code {code}: {name} is not a number")
            lowest = int(np.argmin(k))
            if k[lowest] < k_min:
                k_min, k_min_code, k_min_hz = k[lowest], code, freq[lowest]
            k_cm_min = min(k_cm_min, float(np.min(k_cm)))
            delta_max = max(delta_max, float(np.max(delta)))
    except measure.MeasureError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    if not np.isfinite(k_min) or not np.isfinite(k_cm_min):
        print("stability: K is infinite at every frequency, no transmission", file=sys.stderr)
        return 1

    print(f"k_min = {k_min:.4f}")
    print(f"delta_max = {delta_max:.4f}")
    print(f"k_cm_min = {k_cm_min:.4f}")
    print(f"k_min_code = {k_min_code}")
    print(f"k_min_mhz = {k_min_hz / 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
