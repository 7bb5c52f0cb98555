import numpy as np

import rig
from rig import BenchError, figure, measure, trim

DC_SHIFT_LIMIT_V = 10e-3


def bench(work):
    pick = rig.sweep(work)

    # S-PARAMETERS AND NOISE AT THE PICKED CODE
    freq_hz, s4 = rig.band_sp(work, pick.code)
    sdd, _ = measure.mixed_mode(s4)
    s11_band_db = measure.band_max_db(freq_hz, sdd[:, 0, 0], *trim.BAND_HZ)
    s21_db = measure.at_db(freq_hz, sdd[:, 1, 0], trim.TARGET_HZ)
    imbalance_pn_db, imbalance_np_db = measure.imbalance_db(s4, freq_hz, trim.TARGET_HZ)
    out_ports_v = rig.read_values(work.folder / "rf_op", 2)
    nf_db = rig.noise_figure_db(work, pick.code)
    operating_point = rig.read_values(work.folder / "noise_op", 4)
    out_open_v = operating_point[:2]
    iref_pin_v, supply_v = operating_point[2:]

    figure("code", pick.code)
    figure("fmin_mhz", pick.freq_hz / 1e6)
    figure("nf_db", nf_db)
    figure("s11_band_db", s11_band_db)
    figure("s21_db", s21_db)
    figure("gain_imbalance_pn_db", imbalance_pn_db)
    figure("gain_imbalance_np_db", imbalance_np_db)
    figure("iref_pin_v", iref_pin_v)
    figure("iref_compliance_v", supply_v - iref_pin_v)

    # OUTPUT BIAS WITH AND WITHOUT PORTS
    shift_v = out_ports_v - out_open_v
    worst = int(np.argmax(np.abs(shift_v)))
    figure("out_dc_ports_v", float(np.mean(out_ports_v)))
    figure("out_dc_open_v", float(np.mean(out_open_v)))
    figure("out_dc_shift_mv", 1e3 * shift_v[worst])
    if abs(shift_v[worst]) > DC_SHIFT_LIMIT_V:
        side = ("outp", "outn")[worst]
        raise BenchError(f"{side} moves {1e3 * shift_v[worst]:.1f} mV when the ports are connected, "
                         f"more than {1e3 * DC_SHIFT_LIMIT_V:.0f} mV")


if __name__ == "__main__":
    rig.run(bench)
