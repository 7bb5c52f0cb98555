"""The part as production trims it: the code is picked once at the test
temperature, 27 C, with the process, supply, res/cap and board of the run,
and the amplifier then runs at the run's temperature with that code.

The rows run every corner at -40 and 85 C (at = {temp = ...}), so each
process and supply is trimmed 67 C warmer or 58 C colder than it runs, and
hold the band figures to the specification's own limits. The code that a
trim at the run's own temperature would pick is printed beside it.
"""
import json
import os

import rig
from rig import figure, measure, trim

TEST_TEMP_C = 27.0


def bench(work):
    at_test = rig.sweep(rig.at_temperature(work, TEST_TEMP_C))
    code = at_test.code
    at_corner = rig.sweep(work)

    freq_hz, s4 = rig.band_sp(work, code)
    sdd, _ = measure.mixed_mode(s4)
    nf_db = rig.noise_figure_db(work, code)

    figures = {
        "test_temp_c": TEST_TEMP_C,
        "code": code,
        "code_at_corner": at_corner.code,
        "fmin_test_mhz": at_test.minima[code].freq_hz / 1e6,
        "fmin_mhz": at_corner.minima[code].freq_hz / 1e6,
        "fmin_shift_mhz": (at_corner.minima[code].freq_hz - at_test.minima[code].freq_hz) / 1e6,
        "nf_db": nf_db,
        "s11_band_db": measure.band_max_db(freq_hz, sdd[:, 0, 0], *trim.BAND_HZ),
        "s21_db": measure.at_db(freq_hz, sdd[:, 1, 0], trim.TARGET_HZ),
    }
    for name, value in figures.items():
        figure(name, value)
    # For the datasheet's plot of noise against temperature.
    report = {"corner": work.corner, "temp_c": work.temp_c, "lg": os.environ.get("SIGNOFF_LG") or "nominal",
              **figures}
    (work.folder / "drift_report.json").write_text(json.dumps(report, indent=1, default=float))


if __name__ == "__main__":
    rig.run(bench)
