import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from soatune import measure, trim  # noqa: E402

BENCHES = ROOT / "benches"
UPPER_LEVELS = ("ip/lna_core.spice", "ip/lna.spice", "board/board.spice")
CODES = 32
SOURCE_KELVIN = 290.0
PORTS = 4
LOAD_OHM = 100.0
PERIODS = 120  # least run of a power step
SETTLE_WINDOW = 20  # periods
SETTLE_DB = 0.05
LONGEST_STEP = 1000  # periods
KEPT_PERIODS = 10

# Lines of an ngspice log that void a run. A control-section error does not
# change the exit status of ngspice, so the log itself is searched.
FAILURE = re.compile(r"error|aborted|timestep too small|no such vector|not available|not found", re.IGNORECASE)


class BenchError(Exception):
    pass


class Workspace(NamedTuple):
    folder: Path
    header: Path
    netlist: Path
    corner: str
    temp_c: float
    # A temperature other than the header's, written as a later .temp card,
    # which ngspice takes over the header's.
    temp_override: float | None = None


# RUN FOLDER

def workspace():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set, run the bench through signoff")
        values[name] = Path(value).resolve()
    if not values["SIGNOFF_DIR"].is_dir():
        raise BenchError(f"{values['SIGNOFF_DIR']}: run folder missing")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not values[name].is_file():
            raise BenchError(f"{values[name]}: file missing")
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_TEMP is not set to a temperature, run the bench through signoff") from None
    return Workspace(values["SIGNOFF_DIR"], values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"],
                     os.environ.get("SIGNOFF_CORNER", "unknown"), temp_c)


def at_temperature(work, temp_c):
    """The same corner at another temperature, in a folder of its own."""
    folder = work.folder / f"temp{temp_c:g}"
    folder.mkdir(exist_ok=True)
    return work._replace(folder=folder, temp_c=float(temp_c), temp_override=float(temp_c))


# DECKS

def source_dtemp(temp_c):
    """dtemp that holds a resistor at SOURCE_KELVIN at circuit temperature temp_c."""
    return SOURCE_KELVIN - 273.15 - temp_c


def defined_cells(path):
    return {line.split()[1].lower() for line in path.read_text(errors="replace").splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def write_deck(work, name, title, bodies, params=None, texts=()):
    lines = [f"* {title}",
             f".include {work.header}",
             f".include {work.netlist}"]
    if work.temp_override is not None:
        lines.append(f".temp {work.temp_override:g}")

    # A drawn level comes extracted in the netlist and replaces its schematic.
    given = defined_cells(work.netlist)
    for level in UPPER_LEVELS:
        path = ROOT / level
        if not path.is_file():
            raise BenchError(f"{path}: file missing")
        if path.stem.lower() not in given:
            lines.append(f".include {path}")
    # The gate coil moves only when a row asks for a detuned board. The
    # source coil and the bond wires move only in the board variants of
    # doc/crossings.rst, run by hand with --at ls=... or --at lbond=...
    lines.append(f".param lg={os.environ.get('SIGNOFF_LG') or '{lg_nominal}'}")
    for part in ("ls", "lbond"):
        value = os.environ.get(f"SIGNOFF_{part.upper()}")
        if value:
            lines.append(f".param {part}_nominal={value}")
    for key, value in (params or {}).items():
        lines.append(f".param {key}={value}")
    for body in bodies:
        path = BENCHES / body
        if not path.is_file():
            raise BenchError(f"{path}: file missing")
        lines += ["", path.read_text().rstrip()]
    for text in texts:
        lines += ["", text.rstrip()]
    lines += ["", ".end", ""]

    deck = work.folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    return deck


def simulate(work, deck, outputs, stale=()):
    for output in outputs:
        (work.folder / output).unlink(missing_ok=True)
    for pattern in stale:
        for path in work.folder.glob(pattern):
            path.unlink()

    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work.folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with status {result.returncode}, see {log}")
    for line in text.splitlines():
        if FAILURE.search(line):
            raise BenchError(f"{deck.name}: {line.strip()}")
    for output in outputs:
        if not (work.folder / output).is_file():
            raise BenchError(f"{deck.name}: {output} was not written, see {log}")


# RESULT FILES

def read_s4(path):
    data = measure.read_wrdata(path, 1 + 2 * PORTS * PORTS)
    s4 = (data[:, 1::2] + 1j * data[:, 2::2]).reshape(-1, PORTS, PORTS)
    return data[:, 0], s4


def read_values(path, count):
    """Columns after the scale of a one-row wrdata file (operating point or
    single-frequency noise)."""
    data = measure.read_wrdata(path, 1 + count)
    if data.shape[0] != 1:
        raise BenchError(f"{path}: {data.shape[0]} rows, expected one")
    return data[0, 1:]


# TRIM SWEEP AND PICK

def sweep(work):
    names = [f"sweep{code}" for code in range(CODES)]
    deck = write_deck(work, "sweep", f"trim sweep at {work.corner}", ["ports.cir", "sweep.cir"], {"code": 0})
    simulate(work, deck, names)

    curves = {}
    for code, name in enumerate(names):
        freq_hz, s4 = read_s4(work.folder / name)
        sdd, _ = measure.mixed_mode(s4)
        curves[code] = (freq_hz, sdd[:, 0, 0])
    return trim.pick(curves)


# BAND FIGURES AT ONE CODE

def band_sp(work, code):
    """Frequencies and 4-port S-parameters around the band; the output bias
    with ports stays in rf_op."""
    deck = write_deck(work, "rf_sp", f"band S-parameters at {work.corner}", ["ports.cir", "rf_sp.cir"],
                      {"code": code})
    simulate(work, deck, ["rf_op", "rf_sp"])
    return read_s4(work.folder / "rf_sp")


def noise_figure_db(work, code):
    """Differential noise figure at 433.92 MHz, source at 290 K; the operating
    point without ports stays in noise_op."""
    # An instance temp on a resistor does not give 290 K in ngspice-45, while
    # dtemp against the circuit temperature does.
    params = {"code": code, "source_dtemp": f"{source_dtemp(work.temp_c):.4f}"}
    deck = write_deck(work, "rf_noise", f"noise figure at {work.corner}", ["rf_noise.cir"], params)
    simulate(work, deck, ["noise_op", "noise_total", "noise_amplifier"])
    total = read_values(work.folder / "noise_total", 1)[0]
    amplifier = read_values(work.folder / "noise_amplifier", 1)[0]
    return measure.noise_figure_db(total, total - amplifier)


# LARGE SIGNAL AT THE PICKED CODE

class Drive(NamedTuple):
    """One row a power step, from the last KEPT_PERIODS of the step."""
    p_avail_dbm: np.ndarray
    p_out_dbm: np.ndarray
    supply_ma: np.ndarray
    power_mw: np.ndarray
    out_cm_v: np.ndarray
    quiescent_power_mw: float
    quiescent_out_cm_v: float


STEP_END = re.compile(r"^step_end (\d+) (\S+)\s*$", re.MULTILINE)


def window_mean(time, value, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"no samples from {start:.4g} to {end:.4g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def large_signal(work, name, code, first_dbm, step_db=2.0, last_dbm=None):
    """Available power, output power, supply power and output common mode of
    each transient step. The deck stops stepping on its own once the output
    is well compressed."""
    if last_dbm is None:
        last_dbm = first_dbm
    steps = int(round((last_dbm - first_dbm) / step_db)) + 1
    params = {"code": code, "first_dbm": first_dbm, "step_db": step_db, "steps": steps,
              "periods": PERIODS, "window": SETTLE_WINDOW, "longest": LONGEST_STEP,
              "settle_db": SETTLE_DB}
    deck = write_deck(work, name, f"large signal at {work.corner}", ["large_signal.cir"], params)
    simulate(work, deck, ["large"])

    data = measure.read_wrdata(work.folder / "large", 5, time=True)
    time, vout, vcm, supply, vddb = data.T
    text = deck.with_suffix(".log").read_text()
    ends = {int(step): float(end) for step, end in STEP_END.findall(text)}
    if sorted(ends) != list(range(len(ends))) or not ends:
        raise BenchError(f"{deck.name}: step ends missing from the log")

    period = 1.0 / trim.TARGET_HZ
    rows = {key: [] for key in Drive._fields[:5]}
    for step in range(len(ends)):
        end = ends[step]
        start = end - KEPT_PERIODS * period
        kept = (time >= start - period) & (time <= end)
        amplitude = measure.fundamental(time[kept], vout[kept], trim.TARGET_HZ, KEPT_PERIODS)
        if not amplitude > 0:
            raise BenchError(f"step {step}: no output at {trim.TARGET_HZ / 1e6:.2f} MHz")
        rows["p_avail_dbm"].append(first_dbm + step * step_db)
        rows["p_out_dbm"].append(10 * np.log10(amplitude ** 2 / (2 * LOAD_OHM) / 1e-3))
        rows["supply_ma"].append(1e3 * window_mean(time, supply, start, end))
        rows["power_mw"].append(1e3 * window_mean(time, supply * vddb, start, end))
        rows["out_cm_v"].append(window_mean(time, vcm, start, end))
    return Drive(**{key: np.array(value) for key, value in rows.items()},
                 quiescent_power_mw=1e3 * supply[0] * vddb[0], quiescent_out_cm_v=float(vcm[0]))


# FIGURES

def figure(name, value):
    if isinstance(value, (int, np.integer)):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {float(value) + 0.0:.6g}")


def run(bench):
    name = Path(sys.argv[0]).stem
    try:
        bench(workspace())
    except (BenchError, trim.TrimError, measure.MeasureError, OSError) as error:
        reason = str(error)
    except Exception as error:  # noqa: BLE001  (signoff reads one line, not a traceback)
        reason = f"{type(error).__name__}: {error}"
    else:
        return
    sys.stdout.flush()
    sys.exit(f"{name}: {' '.join(reason.split())}")
