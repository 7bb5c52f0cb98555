import numpy as np

import rig
from rig import BenchError, figure, measure, trim

BAND_HZ = (433.05e6, 434.79e6)
DC_SHIFT_LIMIT_V = 10e-3


def bench(work):
    pick = rig.sweep(work)
    params = {"code": pick.code}

    # S-PARAMETERS AT THE PICKED CODE
    deck = rig.write_deck(work, "rf_sp", f"band S-parameters at {work.corner}", ["ports.cir", "rf_sp.cir"], params)
    rig.simulate(work, deck, ["rf_op", "rf_sp"])
    freq_hz, s4 = rig.read_s4(work.folder / "rf_sp")
    sdd, _ = measure.mixed_mode(s4)
    s11_band_db = measure.band_max_db(freq_hz, sdd[:, 0, 0], *BAND_HZ)
    s21_db = measure.at_db(freq_hz, sdd[:, 1, 0], trim.TARGET_HZ)
    imbalance_pn_db, imbalance_np_db = measure.imbalance_db(s4, freq_hz, trim.TARGET_HZ)
    out_ports_v = rig.read_values(work.folder / "rf_op", 2)

    # NOISE AT THE PICKED CODE
    # An instance temp on a resistor does not give 290 K in ngspice-45, while
    # dtemp against the circuit temperature does.
    noise_params = dict(params, source_dtemp=f"{rig.source_dtemp(work.temp_c):.4f}")
    deck = rig.write_deck(work, "rf_noise", f"noise figure at {work.corner}", ["rf_noise.cir"], noise_params)
    rig.simulate(work, deck, ["noise_op", "noise_total", "noise_amplifier"])
    total = rig.read_values(work.folder / "noise_total", 1)[0]
    amplifier = rig.read_values(work.folder / "noise_amplifier", 1)[0]
    nf_db = measure.noise_figure_db(total, total - amplifier)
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
