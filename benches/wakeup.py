import numpy as np

import rig
from rig import BenchError, figure, measure, trim

CODE = 16
DRIVE_DBM = -40.0
EDGE_S = 50e-9
RUN_S = 7e-6
WINDOW_PERIODS = 10
TOLERANCE_DB = 0.5
# Each side's EMF, for the available power from the 100 ohm differential source
SOURCE_AMPLITUDE = float(np.sqrt(800 * 1e-3 * 10 ** (DRIVE_DBM / 10)) / 2)
SCHEMATIC_RUN = "xboard.xdut.xcore.xprecharge.run"
EXTRACTED_RUN = "xboard.xdut.xcore.xprecharge_run"


def run_node(work):
    """The latch output by its schematic name, or as the drawn core's
    extraction flattens it."""
    if "precharge" in rig.defined_cells(work.netlist):
        return SCHEMATIC_RUN
    return EXTRACTED_RUN


def settled_amplitude(work):
    """Output amplitude with en held high from the operating point, as the
    function bench takes it."""
    drive = rig.large_signal(work, "wakeup_settled", CODE, DRIVE_DBM)
    return float(np.sqrt(2 * rig.LOAD_OHM * 1e-3 * 10 ** (drive.p_out_dbm[0] / 10)))


def wake(work):
    node = run_node(work)
    period = 1.0 / trim.TARGET_HZ
    step = period / 64
    control = f""".control
set num_threads=1
set wr_singlescale
option noinit
save v(outp) v(outn) v(xboard.inp) v(xboard.inn) v(xboard.iref) v({node})
tran {step:.6g} {EDGE_S + RUN_S:.6g} 0 {step:.6g}
let vout = v(outp) - v(outn)
wrdata wakeup vout v(xboard.inp) v(xboard.inn) v(xboard.iref) v({node})
.endc"""
    params = {"code": CODE, "edge": f"{EDGE_S:.6g}", "amplitude": f"{SOURCE_AMPLITUDE:.6g}"}
    deck = rig.write_deck(work, "wakeup", f"wake-up from power-down at {work.corner}", ["wakeup.cir"],
                          params, [control])
    rig.simulate(work, deck, ["wakeup"])
    data = measure.read_wrdata(work.folder / "wakeup", 6)
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4], data[:, 5]


def bench(work):
    reference = settled_amplitude(work)
    if not reference > 0:
        raise BenchError("no settled output at 433.92 MHz")
    time, vout, gate_p, gate_n, bias, run = wake(work)
    period = 1.0 / trim.TARGET_HZ

    # PRECHARGE END
    # The latch output falls once the gate has reached its bias.
    high = float(np.max(run))
    after = np.nonzero((time > EDGE_S) & (run > high / 2))[0]
    if after.size == 0:
        raise BenchError("the precharge never started")
    falls = np.nonzero((time > time[after[0]]) & (run < high / 2))[0]
    if falls.size == 0:
        raise BenchError("the precharge never ended")
    end = time[falls[0]]
    if end < time[0] + period:
        raise BenchError("the precharge ended within the first period")

    # The tone rides on the gate, so the distance is averaged over the last
    # period before the end.
    grid = np.linspace(end - period, end, 257)
    distance_p = np.mean(np.interp(grid, time, gate_p - bias))
    distance_n = np.mean(np.interp(grid, time, gate_n - bias))

    # GAIN AGAINST TIME
    # Each window's fundamental against the settled one. The wake-up ends
    # with the last window outside the tolerance.
    width = WINDOW_PERIODS * period
    ends = np.arange(EDGE_S + width, time[-1] + 1e-15, width)
    deviation = []
    for window_end in ends:
        last = int(np.searchsorted(time, window_end, side="right"))
        amplitude = measure.fundamental(time[:last], vout[:last], trim.TARGET_HZ, WINDOW_PERIODS)
        deviation.append(20 * np.log10(max(amplitude, 1e-12) / reference))
    deviation = np.array(deviation)
    outside = np.nonzero(np.abs(deviation) > TOLERANCE_DB)[0]
    if outside.size and outside[-1] == len(ends) - 1:
        print(f"gain still {deviation[-1]:+.2f} dB from settled at the end of the run")
    wakeup = ends[outside[-1]] - EDGE_S if outside.size else width

    figure("code", CODE)
    figure("settled_gain_db", 20 * np.log10(reference / SOURCE_AMPLITUDE))
    figure("precharge_us", 1e6 * (end - EDGE_S))
    figure("gate_distance_p_mv", 1e3 * distance_p)
    figure("gate_distance_n_mv", 1e3 * distance_n)
    figure("final_deviation_db", deviation[-1])
    figure("wakeup_us", 1e6 * wakeup)


if __name__ == "__main__":
    rig.run(bench)
