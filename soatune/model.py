import math
import re
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
import skrf

from soatune import trim

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHM = 50.0  # each half of the 100 ohm differential source and load
BITS = 5


class ModelError(ValueError):
    pass


def _finite(owner, values):
    for name, value in values.items():
        if value is None:
            raise ModelError(f"{owner}: {name} is missing")
        try:
            number = complex(value)
        except (TypeError, ValueError):
            raise ModelError(f"{owner}: {name} is not a number ({value!r})") from None
        if not (math.isfinite(number.real) and math.isfinite(number.imag)):
            raise ModelError(f"{owner}: {name} is not finite ({value!r})")


class _Checked:
    """Every field must be given and finite."""

    def __post_init__(self):
        _finite(type(self).__name__, {item.name: getattr(self, item.name) for item in fields(self)
                                      if not isinstance(getattr(self, item.name), (_Checked, tuple))})

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ModelError(f"{cls.__name__}: expected a table, got {type(data).__name__}")
        missing = [item.name for item in fields(cls) if item.name not in data]
        if missing:
            raise ModelError(f"{cls.__name__}: {', '.join(missing)} missing")
        return cls(**{item.name: data[item.name] for item in fields(cls)})


# BOARD

_SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    match = _SPICE_NUMBER.match(text.strip())
    if not match:
        raise ModelError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    if match.group(2):
        value *= _SPICE_SCALE[match.group(2).lower()]
    return value


@dataclass(frozen=True)
class Board(_Checked):
    """Half of the application board: DC block, gate and source coils, and
    the bond wire and pad of each pin."""
    block_c: float
    block_esr: float
    block_esl: float
    gate_l: float
    source_l: float
    coil_q: float
    coil_q_hz: float
    bond_l: float
    bond_r: float
    gate_pad_c: float
    source_pad_c: float

    def coil_r(self, inductance):
        return 2 * math.pi * self.coil_q_hz * inductance / self.coil_q

    @classmethod
    def from_spice(cls, path, gate_l=None):
        """Element values of board/board.spice. The gate coil is the nominal
        one unless gate_l (H or a SPICE number) is given."""
        text = Path(path).read_text()
        subckts = {}
        for match in re.finditer(r"^\.subckt\s+(\S+)(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL):
            subckts[match.group(1).lower()] = match.group(2)

        def element(subckt, name):
            body = subckts.get(subckt)
            if body is None:
                raise ModelError(f"{path}: subcircuit {subckt} missing")
            found = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)", body, re.IGNORECASE | re.MULTILINE)
            if not found:
                raise ModelError(f"{path}: {name} missing in {subckt}")
            return found.group(1)

        def default(subckt, parameter):
            body = subckts.get(subckt, "")
            found = re.search(rf"\b{parameter}\s*=\s*(\S+)", body.splitlines()[0] if body else "", re.IGNORECASE)
            if not found:
                raise ModelError(f"{path}: default {parameter} missing in {subckt}")
            return found.group(1)

        def value(text_value):
            # A board value may name a global .param of the file, {name}.
            named = re.fullmatch(r"\{\s*(\w+)\s*\}", text_value)
            if not named:
                return spice_number(text_value)
            found = re.search(rf"^\.param\s+{named.group(1)}\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE)
            if not found:
                raise ModelError(f"{path}: .param {named.group(1)} missing")
            return spice_number(found.group(1))

        loss = re.fullmatch(r"\{\s*([0-9.eE+-]+)\s*\*\s*inductance\s*/\s*([0-9.eE+-]+)\s*\}", element("coil", "rloss"))
        if not loss:
            raise ModelError(f"{path}: coil loss is not of the form {{K*inductance/Q}}")
        nominal = re.search(r"^\.param\s+lg_nominal\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE)
        if not nominal:
            raise ModelError(f"{path}: .param lg_nominal missing")
        q = float(loss.group(2))
        # The pad's metal alone. The ESD diodes depend on the pin's bias, and
        # the model bench adds them from a simulation of the pad.
        pad_metal = spice_number(element("rf_bond", "cpadvdd")) + spice_number(element("rf_bond", "cpadvss"))
        return cls(block_c=spice_number(element("dcblock", "cblock")),
                   block_esr=spice_number(element("dcblock", "resr")),
                   block_esl=spice_number(element("dcblock", "lesl")),
                   gate_l=spice_number(gate_l) if isinstance(gate_l, str) else (gate_l or spice_number(nominal.group(1))),
                   source_l=value(default("lna_board", "ls")),
                   coil_q=q,
                   coil_q_hz=float(loss.group(1)) / (2 * math.pi),
                   bond_l=value(element("rf_bond", "lbond")),
                   bond_r=spice_number(element("rf_bond", "rbond")),
                   gate_pad_c=pad_metal, source_pad_c=pad_metal)

    def gate_ladder(self, frequency):
        """Two-port from the source to the gate pin."""
        media = skrf.media.DefinedGammaZ0(frequency, z0=SOURCE_OHM)
        return (media.capacitor(self.block_c) ** media.resistor(self.block_esr) ** media.inductor(self.block_esl)
                ** media.inductor(self.gate_l) ** media.resistor(self.coil_r(self.gate_l))
                ** media.resistor(self.bond_r) ** media.inductor(self.bond_l)
                ** media.shunt_capacitor(self.gate_pad_c))

    def source_return(self, frequency):
        """Impedance from the source pin to ground."""
        media = skrf.media.DefinedGammaZ0(frequency, z0=SOURCE_OHM)
        network = (media.shunt_capacitor(self.source_pad_c) ** media.inductor(self.bond_l) ** media.resistor(self.bond_r)
                   ** media.inductor(self.source_l) ** media.resistor(self.coil_r(self.source_l)) ** media.short())
        return network.z[:, 0, 0]

    def loss_ohm(self):
        """Series loss of the gate loop, dominated by the coils."""
        return (self.block_esr + 2 * self.bond_r + self.coil_r(self.gate_l) + self.coil_r(self.source_l))


# CORE

@dataclass(frozen=True)
class Branch(_Checked):
    """A capacitance with a shunt conductance, or in series with a resistance."""
    c: float
    g: float = 0.0
    r: float = 0.0

    def admittance(self, omega):
        omega = np.asarray(omega, dtype=float)
        if self.r:
            return 1 / (self.r + 1 / (1j * omega * self.c)) + self.g
        return self.g + 1j * omega * self.c


@dataclass(frozen=True)
class BitState(_Checked):
    gate_source: Branch
    gate: Branch  # to ground
    source: Branch  # to ground


@dataclass(frozen=True)
class Bit(_Checked):
    on: BitState
    off: BitState


@dataclass(frozen=True)
class Device(_Checked):
    """M1 of one half at its operating point."""
    current: float
    gm: float
    gds: float
    c_gs: float
    c_gd: float
    drain_noise: float  # A^2/Hz at the block's own temperature
    kelvin: float


@dataclass(frozen=True)
class Core(_Checked):
    """Differential half of the core at code 0, as the stage's equations
    take it: the whole gate-source capacitance, the transconductance seen at
    the pins, a shunt on each pin, the drain load and the follower."""
    m1: Device
    c_fix: float
    c_wiring: float  # gate to source, all that M1, Cfix and the bank leave
    g_gate_source: float
    gm: float
    gm_delay: float
    gmb: float  # body effect of M1, whose bulk is vss while its source swings
    gate: Branch
    source: Branch
    r_load: float
    c_load: float
    follower_gain: float
    follower_phase: float
    bits: tuple

    def __post_init__(self):
        super().__post_init__()
        if len(self.bits) != BITS:
            raise ModelError(f"Core: {len(self.bits)} bank bits, expected {BITS}")
        for value, name in ((self.gm, "gm"), (self.r_load, "r_load"), (self.m1.c_gs, "m1.c_gs"),
                            (self.c_fix, "c_fix")):
            if value <= 0:
                raise ModelError(f"Core: {name} must be positive, got {value}")

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ModelError("Core: expected a table")
        values = dict(data)
        for name, kind in (("m1", Device), ("gate", Branch), ("source", Branch)):
            values[name] = kind.from_dict(values.get(name))
        bits = values.get("bits")
        if not isinstance(bits, (list, tuple)):
            raise ModelError("Core: bits missing")
        values["bits"] = tuple(Bit(on=_state(bit, "on"), off=_state(bit, "off")) for bit in bits)
        return super(Core, cls).from_dict(values)

    def to_dict(self):
        return asdict(self)

    # STAGE AT A CODE

    def gate_source(self, code, omega):
        """Whole gate-source admittance: M1, Cfix, the wiring and the bank."""
        c_fixed = self.m1.c_gs + self.c_fix + self.c_wiring
        total = self.g_gate_source + 1j * np.asarray(omega, dtype=float) * c_fixed
        for bit, state in self._states(code):
            total = total + state.gate_source.admittance(omega)
        return total

    def shunts(self, code, omega):
        gate = self.gate.admittance(omega)
        source = self.source.admittance(omega)
        for bit, state in self._states(code):
            gate = gate + state.gate.admittance(omega) - bit.off.gate.admittance(omega)
            source = source + state.source.admittance(omega) - bit.off.source.admittance(omega)
        return gate, source

    def transconductance(self, omega):
        return self.gm * np.exp(-1j * np.asarray(omega, dtype=float) * self.gm_delay)

    def load(self, omega):
        return 1 / (1 / self.r_load + 1j * np.asarray(omega, dtype=float) * self.c_load)

    def _states(self, code):
        if not 0 <= code < 2 ** BITS:
            raise ModelError(f"code {code} outside 0 to {2 ** BITS - 1}")
        return [(bit, bit.on if code >> k & 1 else bit.off) for k, bit in enumerate(self.bits)]


def _state(bit, name):
    if not isinstance(bit, dict) or not isinstance(bit.get(name), dict):
        raise ModelError(f"Bit: {name} state missing")
    state = bit[name]
    return BitState(**{part: Branch.from_dict(state.get(part)) for part in ("gate_source", "gate", "source")})


# EQUATIONS

def series_resonance_hz(inductance, capacitance):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def degenerated_input(y_gate_source, gm, z_source):
    """Input impedance of a source-degenerated stage between its gate and
    ground: 1/(jwC) + Zs (1 + gm/(jwC)), with jwC the whole gate-source
    admittance. With Zs = jwLs its real part is gm Ls / C."""
    return 1 / y_gate_source + z_source * (1 + gm / y_gate_source)


def _scalar_or_array(freq_hz, values):
    return values[0] if np.ndim(freq_hz) == 0 else values


def input_impedance(core, board, code, freq_hz):
    """Impedance at the gate pin with the source pin returned through the board."""
    freq_hz = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    omega = 2 * np.pi * freq_hz
    frequency = skrf.Frequency.from_f(freq_hz, unit="hz")
    y_gate, y_source = core.shunts(code, omega)
    z_source = 1 / (y_source + 1 / board.source_return(frequency))
    z_branch = degenerated_input(core.gate_source(code, omega), core.transconductance(omega), z_source)
    return 1 / (1 / z_branch + y_gate)


def s11(core, board, code, freq_hz):
    """Differential S11 at the board side of the DC blocks, 100 ohm."""
    given = freq_hz
    freq_hz = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    frequency = skrf.Frequency.from_f(freq_hz, unit="hz")
    z_chip = input_impedance(core, board, code, freq_hz)
    chip = skrf.Network(frequency=frequency, s=((z_chip - SOURCE_OHM) / (z_chip + SOURCE_OHM)).reshape(-1, 1, 1),
                        z0=SOURCE_OHM)
    return _scalar_or_array(given, (board.gate_ladder(frequency) ** chip).s[:, 0, 0])


def s11_minimum_hz(core, board, code, freq_hz):
    """The trim procedure's own estimate of the S11 minimum."""
    minimum = trim.curve_minimum(freq_hz, s11(core, board, code, freq_hz))
    if minimum.edge:
        raise ModelError(f"code {code}: model S11 minimum at the {minimum.edge} edge of the sweep")
    return minimum.freq_hz


def _loop(core, board, code, freq_hz):
    """Gate voltage across the gate-source capacitance per volt of source
    EMF, and the loop's parts at the gate pin."""
    freq_hz = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    omega = 2 * np.pi * freq_hz
    frequency = skrf.Frequency.from_f(freq_hz, unit="hz")
    ladder = board.gate_ladder(frequency)

    # Thevenin equivalent of the source through the ladder
    a, b, c, d = (ladder.a[:, 0, 0], ladder.a[:, 0, 1], ladder.a[:, 1, 0], ladder.a[:, 1, 1])
    z_thevenin = (d * SOURCE_OHM + b) / (c * SOURCE_OHM + a)
    v_thevenin = 1 / (a + c * SOURCE_OHM)

    y_gate, y_source = core.shunts(code, omega)
    y_cgs = core.gate_source(code, omega)
    gm = core.transconductance(omega)
    z_source = 1 / (y_source + 1 / board.source_return(frequency))
    z_branch = degenerated_input(y_cgs, gm, z_source)

    # Gate shunt folded into the source side
    z_side = 1 / (1 / z_thevenin + y_gate)
    v_side = v_thevenin * z_side / z_thevenin
    current = v_side / (z_side + z_branch)
    v_gs = current / y_cgs
    v_source = (y_cgs + gm) * v_gs * z_source
    return {"v_gs": v_gs, "v_source": v_source, "z_source": z_source, "z_side": z_side, "z_branch": z_branch, "z_loop": z_side + z_branch,
            "gm": gm, "omega": omega, "y_cgs": y_cgs,
            "v_side": v_side, "y_gate": y_gate}


def _drain_current(core, loop):
    return loop["gm"] * loop["v_gs"] - core.gmb * loop["v_source"]


def gain_db(core, board, code, freq_hz):
    """Transducer gain, 100 ohm differential source into 100 ohm differential
    load: S21 = 2 Vout / E."""
    loop = _loop(core, board, code, freq_hz)
    v_drain = -core.load(loop["omega"]) * _drain_current(core, loop)
    v_out = core.follower_gain * np.exp(1j * core.follower_phase) * v_drain
    return _scalar_or_array(freq_hz, 20 * np.log10(np.abs(2 * v_out)))


def noise_factor_parts(core, board, code, freq_hz, temp_c):
    """F - 1 of each contributor, from the classic equations of the
    degenerated stage: series loss of the loop, M1's drain noise reduced by
    the degeneration, the gate shunt, and the drain load. The source is at
    290 K and every other part at temp_c. The cascode and the follower are
    left out."""
    loop = _loop(core, board, code, freq_hz)
    kelvin = temp_c + 273.15
    omega = loop["omega"]
    source_power = 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHM

    # transconductance from the source EMF to the drain current
    big_gm = np.abs(_drain_current(core, loop))

    r_series = board.loss_ohm() + np.real(1 / loop["y_cgs"]) + 0 * omega
    loss = 4 * BOLTZMANN * kelvin * r_series / source_power

    drain_noise = core.m1.drain_noise * kelvin / core.m1.kelvin
    # Drain noise returns through the source coil, so part of it is cancelled
    # at the drain.
    i_gate = -loop["z_source"] / loop["z_loop"]
    v_source = (i_gate * (1 + loop["gm"] / loop["y_cgs"]) + 1) * loop["z_source"]
    share = np.abs(loop["gm"] * i_gate / loop["y_cgs"] - core.gmb * v_source + 1)
    device = drain_noise * share ** 2 / (big_gm ** 2 * source_power)

    gate = (4 * BOLTZMANN * kelvin * np.real(loop["y_gate"]) * np.abs(loop["z_side"]) ** 2
            / (np.abs(loop["v_side"]) ** 2 * source_power))

    load = 4 * BOLTZMANN * kelvin / core.r_load / (big_gm ** 2 * source_power)
    return {name: _scalar_or_array(freq_hz, value)
            for name, value in (("loss", loss), ("m1", device), ("gate_shunt", gate), ("load", load))}


def noise_figure_db(core, board, code, freq_hz, temp_c):
    parts = noise_factor_parts(core, board, code, freq_hz, temp_c)
    return 10 * np.log10(1 + sum(parts.values()))
