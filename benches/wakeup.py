import numpy as np

import rig
from rig import BenchError, figure, measure, trim

CODE = 16
DRIVE_DBM = -40.0
EDGE_S = 50e-9
RISE_S = 1e-9
# Each wake-up has this long before en falls again; the gain at its end has
# not settled (settled_amplitude).
SEGMENT_S = 5.5e-6
# After the first wake-up en falls for each of these, and the amplifier
# wakes again from a state that the first never saw: gates partly emptied,
# iref collapsed and the comparator left as the last precharge set it.
OFF_S = (100e-9, 1e-6)
WINDOW_PERIODS = 10
TOLERANCE_DB = 0.5
SETTLED_DB = 0.15
# Each side's EMF, for the available power from the 100 ohm differential source
SOURCE_AMPLITUDE = float(np.sqrt(800 * 1e-3 * 10 ** (DRIVE_DBM / 10)) / 2)
SCHEMATIC_RUN = "xboard.xdut.xcore.xprecharge.run"
EXTRACTED_RUN = "xboard.xdut.xcore.xprecharge_run"


def rises():
    times = [EDGE_S]
    for off in OFF_S:
        times.append(times[-1] + SEGMENT_S + off)
    return times


def enable_source():
    points = [(0.0, "0")]
    for index, rise in enumerate(rises()):
        points += [(rise, "0"), (rise + RISE_S, "{vdd}")]
        if index < len(OFF_S):
            fall = rise + SEGMENT_S
            points += [(fall, "{vdd}"), (fall + RISE_S, "0")]
    return "ven en 0 pwl(" + " ".join(f"{time:.6g} {level}" for time, level in points) + ")"


def run_node(work):
    """The latch output by its schematic name, or as the drawn core's
    extraction flattens it."""
    if "precharge" in rig.defined_cells(work.netlist):
        return SCHEMATIC_RUN
    return EXTRACTED_RUN


def wake(work):
    node = run_node(work)
    period = 1.0 / trim.TARGET_HZ
    # A coarser step moves the wake-up at ff_cold, where the gain creeps
    # through the tolerance at about 0.005 dB a window. At period/32 it read
    # 1.959 us there, against 1.936 us at period/64.
    step = period / 64
    stop = rises()[-1] + SEGMENT_S
    control = f""".control
set num_threads=1
set wr_singlescale
option noinit
option method=gear
save v(outp) v(outn) v(xboard.inp) v(xboard.inn) v(xboard.iref) v({node})
tran {step:.6g} {stop:.6g} 0 {step:.6g}
let vout = v(outp) - v(outn)
wrdata wakeup vout v(xboard.inp) v(xboard.inn) v(xboard.iref) v({node})
.endc"""
    params = {"code": CODE, "amplitude": f"{SOURCE_AMPLITUDE:.6g}"}
    deck = rig.write_deck(work, "wakeup", f"wake-up from power-down at {work.corner}", ["wakeup.cir"],
                          params, [enable_source(), control])
    rig.simulate(work, deck, ["wakeup"])
    data = measure.read_wrdata(work.folder / "wakeup", 6, time=True)
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4], data[:, 5]


def one_wake(label, rise, reference, time, vout, gate_p, gate_n, bias, run):
    """Precharge end, gate distance and wake-up time of the wake that starts
    at rise and runs for SEGMENT_S."""
    period = 1.0 / trim.TARGET_HZ
    stop = rise + SEGMENT_S

    # PRECHARGE END
    # The latch output falls once the gate has reached its bias.
    high = float(np.max(run))
    after = np.nonzero((time > rise) & (time < stop) & (run > high / 2))[0]
    if after.size == 0:
        raise BenchError(f"{label}: the precharge never started")
    falls = np.nonzero((time > time[after[0]]) & (time < stop) & (run < high / 2))[0]
    if falls.size == 0:
        raise BenchError(f"{label}: the precharge never ended")
    end = time[falls[0]]
    if end < rise + period:
        raise BenchError(f"{label}: the precharge ended within the first period")

    # The tone rides on the gate, so the distance is averaged over the last
    # period before the end.
    grid = np.linspace(end - period, end, 257)
    distance_p = np.mean(np.interp(grid, time, gate_p - bias))
    distance_n = np.mean(np.interp(grid, time, gate_n - bias))

    # GAIN AGAINST TIME
    # Each window's fundamental against the reference, the gain at the end of
    # the run. The figure ends with the last window outside the tolerance.
    width = WINDOW_PERIODS * period
    ends = np.arange(rise + width, stop + 1e-15, width)
    deviation = []
    for window_end in ends:
        last = int(np.searchsorted(time, window_end, side="right"))
        amplitude = measure.fundamental(time[:last], vout[:last], trim.TARGET_HZ, WINDOW_PERIODS)
        deviation.append(20 * np.log10(max(amplitude, 1e-12) / reference))
    deviation = np.array(deviation)
    outside = np.nonzero(np.abs(deviation) > TOLERANCE_DB)[0]
    if outside.size and outside[-1] == len(ends) - 1:
        raise BenchError(f"{label}: gain still {deviation[-1]:+.2f} dB from settled "
                         f"{1e6 * SEGMENT_S:.1f} us after en rose")
    wakeup = ends[outside[-1]] - rise if outside.size else width
    return end - rise, distance_p, distance_n, deviation[-1], wakeup


def settled_amplitude(time, vout):
    """Output amplitude at the end of the run, 5.5 us after the last rise,
    checked against the end of every wake-up before it. The check shows only
    that the three wake-ups end alike. All three end while the gates' offset
    still drains through the 44 kohm chokes into the 100 pF DC blocks, so the
    reference lies above the steady gain, and a wake-up read against it is
    not the time to come within 0.5 dB of the steady gain."""
    period = 1.0 / trim.TARGET_HZ
    amplitudes = []
    for rise in rises():
        last = int(np.searchsorted(time, rise + SEGMENT_S, side="right"))
        amplitudes.append(measure.fundamental(time[:last], vout[:last], trim.TARGET_HZ, WINDOW_PERIODS))
    reference = amplitudes[-1]
    if not reference > 0:
        raise BenchError("no output at 433.92 MHz at the end of the run")
    spread = 20 * np.log10(np.array(amplitudes) / reference)
    if np.max(np.abs(spread)) > SETTLED_DB:
        raise BenchError(f"the gain at the end of each wake-up differs by up to {np.max(np.abs(spread)):.2f} dB, "
                         "so it has not settled")
    return reference


def bench(work):
    waves = wake(work)
    time, vout = waves[0], waves[1]
    reference = settled_amplitude(time, vout)
    starts = rises()

    precharge, distance_p, distance_n, final, wakeup = one_wake("first wake-up", starts[0], reference, *waves)
    figure("code", CODE)
    figure("settled_gain_db", 20 * np.log10(reference / SOURCE_AMPLITUDE))
    figure("precharge_us", 1e6 * precharge)
    figure("gate_distance_p_mv", 1e3 * distance_p)
    figure("gate_distance_n_mv", 1e3 * distance_n)
    figure("final_deviation_db", final)
    figure("wakeup_us", 1e6 * wakeup)

    # WAKE-UPS AFTER A SHORT POWER-DOWN
    worst = 0.0
    for off, rise in zip(OFF_S, starts[1:]):
        label = f"wake-up after {1e9 * off:g} ns off"
        precharge, distance_p, distance_n, _, again = one_wake(label, rise, reference, *waves)
        name = f"after_{1e9 * off:g}ns"
        figure(f"precharge_{name}_us", 1e6 * precharge)
        figure(f"gate_distance_{name}_mv", 1e3 * max(distance_p, distance_n, key=abs))
        figure(f"wakeup_{name}_us", 1e6 * again)
        worst = max(worst, again)
    figure("rewake_us", 1e6 * worst)


if __name__ == "__main__":
    rig.run(bench)
