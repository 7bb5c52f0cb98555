import json
import math
import os
import re
from dataclasses import replace

import numpy as np

import rig
from rig import BenchError, figure, measure, trim
from soatune import model

FREQ_HZ = trim.TARGET_HZ
OMEGA = 2 * math.pi * FREQ_HZ
SINGLE_BITS = [0] + [1 << k for k in range(model.BITS)]
# The noise against temperature: block simulations at each of these, for a
# part trimmed at the test temperature as in production.
TEMPS_C = (-40.0, -10.0, 27.0, 55.0, 85.0)
TEST_TEMP_C = 27.0
NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"


# NETLIST OF THE CORE
# The blocks are lifted from the netlist that signoff gives, so that the
# drawn core is read as extracted. Schematic and extracted nets differ only
# inside the bank (gate and source against inp and srcp).

class Element:
    def __init__(self, tokens):
        self.name = tokens[0]
        model_at = next((i for i, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")), None)
        if model_at is None:
            self.model = None
            self.nodes = tokens[1:3]
            self.rest = tokens[3:]
        else:
            self.model = tokens[model_at]
            self.nodes = tokens[1:model_at]
            self.rest = tokens[model_at + 1:]

    def line(self, name, mapping):
        nodes = [mapping.get(node, "0") for node in self.nodes]
        body = [self.model] if self.model else []
        return " ".join([name] + nodes + body + self.rest)


def read_subckts(path):
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        text = raw.split("$")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)

    subckts = {}
    current = None
    for text in lines:
        tokens = text.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = subckts.setdefault(tokens[1].lower(), {"ports": [t.lower() for t in tokens[2:]
                                                                        if "=" not in t], "elements": []})
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xc":
            current["elements"].append(Element([t.lower() if "=" not in t else t for t in tokens]))
    return subckts


def _nfets(elements):
    return [e for e in elements if e.model == NFET and len(e.nodes) == 4]


def find_pair(subckts):
    """M1 of the p half (gate inp, a diffusion on srcp) and its cascode."""
    for subckt in subckts.values():
        elements = subckt["elements"]
        m1 = [e for e in _nfets(elements) if e.nodes[1] == "inp" and "srcp" in (e.nodes[0], e.nodes[2])]
        if not m1:
            continue
        drains = {e.nodes[2] if e.nodes[0] == "srcp" else e.nodes[0] for e in m1}
        if len(drains) != 1:
            raise BenchError(f"M1 of the p half has drains on {sorted(drains)}")
        drain = drains.pop()
        m2 = [e for e in _nfets(elements) if e.nodes[1] == "vcas" and drain in (e.nodes[0], e.nodes[2])]
        if not m2:
            raise BenchError(f"no cascode with its gate on vcas above net {drain}")
        return m1, m2, drain
    raise BenchError("no nfet with its gate on inp and a diffusion on srcp in the netlist")


def find_bank(subckts):
    """For each bit of the p half: its MIM, switch, hold device and the
    capacitances on its floating node, with the nets they touch."""
    bits = []
    for k in range(model.BITS):
        control = f"t{k}"
        found = None
        for subckt in subckts.values():
            ports = subckt["ports"]
            elements = subckt["elements"]
            for switch in _nfets(elements):
                if switch.nodes[1] != control:
                    continue
                diffusions = (switch.nodes[0], switch.nodes[2])
                # The p half: srcp when extracted, the bank's own source port on the schematic
                source = next((n for n in diffusions if n in ports and n in ("srcp", "source")), None)
                if source is None:
                    continue
                floating = diffusions[1] if diffusions[0] == source else diffusions[0]
                mims = [e for e in elements if e.model == MIM and floating in e.nodes]
                gates = {n for e in mims for n in e.nodes if n != floating}
                if len(gates) != 1:
                    raise BenchError(f"bit {k}: the MIM on {floating} does not reach one gate net")
                gate = gates.pop()
                switches = [e for e in _nfets(elements) if e.nodes[1] == control
                            and floating in (e.nodes[0], e.nodes[2])]
                holds = [e for e in _nfets(elements) if e.nodes[1] != control
                         and floating in (e.nodes[0], e.nodes[2])]
                wires = [e for e in elements if e.model is None and floating in e.nodes]
                found = {"gate": gate, "source": source, "floating": floating, "control": control,
                         "elements": mims + switches + holds + wires}
                break
            if found:
                break
        if not found:
            raise BenchError(f"bit {k}: no switch with its gate on {control} in the netlist")
        bits.append(found)
    return bits


def find_cfix(subckts):
    for subckt in subckts.values():
        mims = [e for e in subckt["elements"] if e.model == MIM and set(e.nodes) == {"inp", "srcp"}]
        if mims:
            return mims
    raise BenchError("no MIM from inp to srcp (Cfix) in the netlist")


# BLOCK DECKS

def core_block(work):
    deck = rig.write_deck(work, "core", f"model core block at {work.corner}", ["model_core.cir"],
                          {"code": 0, "drive_gate": 0, "drive_source": 0})
    outputs = ["core_op"] + [f"core_{drive}{bits}" for bits in SINGLE_BITS for drive in ("gate", "source")]
    rig.simulate(work, deck, outputs)
    values = rig.read_values(work.folder / "core_op", 7)
    op = dict(zip(("inp", "srcp", "vcas", "dp", "vdd", "m1_current", "outp"), values))

    matrices = {}
    for bits in SINGLE_BITS:
        columns = []
        for drive in ("gate", "source"):
            row = rig.read_values(work.folder / f"core_{drive}{bits}", 16)
            v = row[0::2] + 1j * row[1::2]
            half = [(v[i] - v[i + 1]) / 2 for i in range(0, 8, 2)]  # gate, source, drain, output
            columns.append(half)
        z = np.array([[columns[0][0], columns[1][0]], [columns[0][1], columns[1][1]]])
        y = np.linalg.inv(z)
        drain = np.array([columns[0][2], columns[1][2]]) @ y  # drain voltage per gate and source voltage
        follower = np.array([columns[0][3] / columns[0][2], columns[1][3] / columns[1][2]])
        matrices[bits] = {"y": y, "drain": drain, "follower": follower}
    return op, matrices


def pair_block(work, op, m1, m2):
    lines = ["* M1 AND M2 OF THE P HALF, AS IN THE NETLIST"]
    for index, element in enumerate(m1):
        lines.append(element.line(f"xstack1_{index}", {element.nodes[1]: "gate", "srcp": "0",
                                                      _other(element, "srcp"): "middle"}))
        lines.append(element.line(f"xalone1_{index}", {element.nodes[1]: "gate1", "srcp": "0",
                                                      _other(element, "srcp"): "drain1"}))
    for index, element in enumerate(m2):
        middle = next(n for n in (element.nodes[0], element.nodes[2]) if n != "dp")
        lines.append(element.line(f"xstack2_{index}", {"vcas": "cascode", middle: "middle", "dp": "top"}))
    params = {"gate_v": f"{op['inp'] - op['srcp']:.6f}", "cascode_v": f"{op['vcas'] - op['srcp']:.6f}",
              "drain_v": f"{op['dp'] - op['srcp']:.6f}", "middle_v": 0.5, "drive_gate": 0, "drive_drain": 0}
    deck = rig.write_deck(work, "pair", f"model pair block at {work.corner}", ["model_pair.cir"], params,
                          texts=["\n".join(lines)])
    rig.simulate(work, deck, ["pair_stack", "pair_op", "pair_gate", "pair_drain", "pair_noise"])

    current = -rig.read_values(work.folder / "pair_op", 2)[0]
    gate_drive = rig.read_values(work.folder / "pair_gate", 4)
    drain_drive = rig.read_values(work.folder / "pair_drain", 4)
    y_gg, y_dg = -(gate_drive[0] + 1j * gate_drive[1]), -(gate_drive[2] + 1j * gate_drive[3])
    y_gd, y_dd = -(drain_drive[0] + 1j * drain_drive[1]), -(drain_drive[2] + 1j * drain_drive[3])
    c_gd = -y_gd.imag / OMEGA
    noise = rig.read_values(work.folder / "pair_noise", 1)[0]
    return model.Device(current=current, gm=y_dg.real, gds=y_dd.real, c_gs=y_gg.imag / OMEGA - c_gd,
                        c_gd=c_gd, drain_noise=noise, kelvin=work.temp_c + 273.15)


def _other(element, net):
    return element.nodes[2] if element.nodes[0] == net else element.nodes[0]


def bank_block(work, op, bits, cfix):
    lines = []
    for k, bit in enumerate(bits):
        mapping = {bit["gate"]: f"gate{k}", bit["source"]: f"source{k}", bit["floating"]: f"floating{k}",
                   bit["control"]: f"control{k}"}
        lines.append(f"* BIT {k}")
        lines.append(f"vgate{k} gate{k} 0 dc {{gate_v}} ac {{drive_gate}}")
        lines.append(f"vsource{k} source{k} 0 dc 0 ac {{drive_source}}")
        lines.append(f"vcontrol{k} drive{k} 0 {{state*vdd}}")
        lines.append(f"rcontrol{k} drive{k} control{k} 1k")
        for index, element in enumerate(bit["elements"]):
            lines.append(element.line(f"{element.name[0]}bit{k}_{index}", mapping))
    lines.append("* CFIX")
    lines.append("vgatefix gatefix 0 dc {gate_v} ac {drive_gate}")
    lines.append("vsourcefix sourcefix 0 dc 0 ac {drive_source}")
    for index, element in enumerate(cfix):
        lines.append(element.line(f"xfix_{index}", {"inp": "gatefix", "srcp": "sourcefix"}))
    params = {"gate_v": f"{op['inp'] - op['srcp']:.6f}", "state": 0, "drive_gate": 0, "drive_source": 0}
    deck = rig.write_deck(work, "bank", f"model bank block at {work.corner}", ["model_bank.cir"], params,
                          texts=["\n".join(lines)])
    outputs = [f"bank_{drive}{state}" for state in (0, 1) for drive in ("gate", "source")]
    rig.simulate(work, deck, outputs)

    def matrices(state):
        gate = rig.read_values(work.folder / f"bank_gate{state}", 24)
        source = rig.read_values(work.folder / f"bank_source{state}", 24)
        gate = -(gate[0::2] + 1j * gate[1::2])
        source = -(source[0::2] + 1j * source[1::2])
        return [np.array([[gate[2 * i], source[2 * i]], [gate[2 * i + 1], source[2 * i + 1]]])
                for i in range(model.BITS + 1)]

    off, on = matrices(0), matrices(1)
    c_fix = -off[model.BITS][0, 1].imag / OMEGA
    return off[:model.BITS], on[:model.BITS], c_fix


def pad_block(work, op):
    """Shunt capacitance of the pad on a gate pin and on a source pin."""
    params = {"gate_pin_v": f"{op['inp']:.6f}", "source_pin_v": f"{op['srcp']:.6f}"}
    deck = rig.write_deck(work, "pad", f"model pad block at {work.corner}", ["model_pad.cir"], params)
    rig.simulate(work, deck, ["pad_admittance"])
    values = rig.read_values(work.folder / "pad_admittance", 4)
    gate_y, source_y = -(values[0] + 1j * values[1]), -(values[2] + 1j * values[3])
    return gate_y.imag / OMEGA, source_y.imag / OMEGA


# PARAMETERS

def _branch(y, series=False):
    if series:
        z = 1 / y
        return model.Branch(c=-1 / (OMEGA * z.imag), r=z.real)
    return model.Branch(c=y.imag / OMEGA, g=y.real)


def _state(y, series):
    return model.BitState(gate_source=_branch(-y[0, 1], series), gate=_branch(y[0, 0] + y[0, 1]),
                          source=_branch(y[1, 1] + y[1, 0]))


def parameters(work):
    subckts = read_subckts(work.netlist)
    op, core = core_block(work)
    m1, m2, _ = find_pair(subckts)
    device = pair_block(work, op, m1, m2)
    off, on, c_fix = bank_block(work, op, find_bank(subckts), find_cfix(subckts))
    bits = tuple(model.Bit(on=_state(y_on, True), off=_state(y_off, False)) for y_on, y_off in zip(on, off))

    y = core[0]["y"]
    y_gate_source = -y[0, 1]
    gm = y[0, 1] - y[1, 0]
    y_off_total = sum(-y_off[0, 1] for y_off in off)
    # The drain follows gm vgs - gmb vs, and the body effect makes the source
    # drive stronger than the gate.
    z_load = -core[0]["drain"][0] / gm
    gmb = (core[0]["drain"][1] / z_load - gm).real
    follower = np.mean(core[0]["follower"])
    stage = model.Core(
        m1=device, c_fix=c_fix,
        c_wiring=(y_gate_source - y_off_total).imag / OMEGA - device.c_gs - c_fix,
        g_gate_source=(y_gate_source - y_off_total).real,
        gm=abs(gm), gm_delay=-np.angle(gm) / OMEGA, gmb=gmb,
        gate=_branch(y[0, 0] + y[0, 1]), source=_branch(y[1, 1] + y[1, 0]),
        r_load=1 / (1 / z_load).real, c_load=(1 / z_load).imag / OMEGA,
        follower_gain=abs(follower), follower_phase=float(np.angle(follower)),
        bits=bits)

    # The core's own response to each bit against the bank block's
    bank_error = 0.0
    for k in range(model.BITS):
        core_step = -(core[1 << k]["y"][0, 1] - y[0, 1])
        block_step = -(on[k][0, 1] - off[k][0, 1])
        bank_error = max(bank_error, abs(block_step - core_step) / abs(core_step))
    return op, stage, 100 * bank_error


# TRANSISTORS AT THE PICKED CODE

def transistor_rf(work, code):
    freq_hz, s4 = rig.band_sp(work, code)
    sdd, _ = measure.mixed_mode(s4)
    return measure.at_db(freq_hz, sdd[:, 1, 0], FREQ_HZ), rig.noise_figure_db(work, code)


# BENCH

def bench(work):
    board = model.Board.from_spice(rig.ROOT / "board/board.spice", os.environ.get("SIGNOFF_LG") or None)
    op, stage, bank_error_pct = parameters(work)
    gate_pad_c, source_pad_c = pad_block(work, op)
    board = replace(board, gate_pad_c=gate_pad_c, source_pad_c=source_pad_c)

    # Whole amplifier, every code
    pick = rig.sweep(work)
    freq_hz = rig.read_s4(work.folder / "sweep0")[0]
    transistor_hz = {}
    for code, minimum in pick.minima.items():
        if minimum.edge:
            raise BenchError(f"code {code}: transistor S11 minimum at the {minimum.edge} edge of the sweep")
        transistor_hz[code] = minimum.freq_hz
    model_hz = {code: model.s11_minimum_hz(stage, board, code, freq_hz) for code in range(trim.CODES)}
    errors = {code: 100 * (model_hz[code] - transistor_hz[code]) / transistor_hz[code] for code in model_hz}
    worst = max(errors, key=lambda code: abs(errors[code]))

    s21_db, nf_db = transistor_rf(work, pick.code)
    model_gain = float(model.gain_db(stage, board, pick.code, FREQ_HZ))

    # Noise against temperature. Each temperature has its own block
    # simulations; the model picks the code from its own S11 curves at the
    # test temperature, through the product's trim procedure.
    stages = {temp: stage if temp == work.temp_c else parameters(rig.at_temperature(work, temp))[1]
              for temp in TEMPS_C}
    test_stage = stages[TEST_TEMP_C]
    model_pick = trim.pick({code: (freq_hz, model.s11(test_stage, board, code, freq_hz))
                            for code in range(trim.CODES)})
    model_nf = {temp: float(model.noise_figure_db(stages[temp], board, model_pick.code, FREQ_HZ, temp))
                for temp in TEMPS_C}
    parts = {name: float(value) for name, value in
             model.noise_factor_parts(stage, board, pick.code, FREQ_HZ, work.temp_c).items()}

    figure("fmin_error_pct", abs(errors[worst]))
    figure("fmin_error_code", worst)
    figure("fmin_error_signed_pct", errors[worst])
    figure("fmin_code0_mhz", transistor_hz[0] / 1e6)
    figure("fmin_code31_mhz", transistor_hz[trim.CODES - 1] / 1e6)
    figure("model_fmin_code0_mhz", model_hz[0] / 1e6)
    figure("model_fmin_code31_mhz", model_hz[trim.CODES - 1] / 1e6)
    figure("code", pick.code)
    figure("nf_db", nf_db)
    figure("model_nf_db", model.noise_figure_db(stage, board, pick.code, FREQ_HZ, work.temp_c))
    figure("s21_db", s21_db)
    figure("model_gain_db", model_gain)
    figure("model_code_27c", model_pick.code)
    for temp in TEMPS_C:
        figure(f"model_nf_{'m' if temp < 0 else ''}{abs(temp):g}c_db", model_nf[temp])
    figure("m1_id_ma", 1e3 * stage.m1.current)
    figure("m1_gm_ms", 1e3 * stage.m1.gm)
    figure("m1_gds_ms", 1e3 * stage.m1.gds)
    figure("m1_cgs_ff", 1e15 * stage.m1.c_gs)
    figure("m1_cgd_ff", 1e15 * stage.m1.c_gd)
    figure("m1_gamma", stage.m1.drain_noise / (4 * model.BOLTZMANN * stage.m1.kelvin * stage.m1.gm))
    figure("stage_gm_ms", 1e3 * stage.gm)
    figure("stage_gmb_ms", 1e3 * stage.gmb)
    figure("cfix_ff", 1e15 * stage.c_fix)
    figure("wiring_ff", 1e15 * stage.c_wiring)
    for k, bit in enumerate(stage.bits):
        figure(f"bit{k}_on_ff", 1e15 * bit.on.gate_source.c)
        figure(f"bit{k}_off_ff", 1e15 * bit.off.gate_source.c)
        figure(f"bit{k}_r_ohm", bit.on.gate_source.r)
    figure("r_load_ohm", stage.r_load)
    figure("follower_gain_db", 20 * math.log10(stage.follower_gain))
    figure("bank_block_error_pct", bank_error_pct)
    figure("gate_pad_ff", 1e15 * gate_pad_c)
    figure("source_pad_ff", 1e15 * source_pad_c)

    curves = {"transistors": {}, "model": {}}
    for code in range(trim.CODES):
        _, s4 = rig.read_s4(work.folder / f"sweep{code}")
        sdd, _ = measure.mixed_mode(s4)
        curves["transistors"][code] = list(20 * np.log10(np.abs(sdd[:, 0, 0])))
        curves["model"][code] = list(20 * np.log10(np.abs(model.s11(stage, board, code, freq_hz))))

    report = {"corner": work.corner, "temp_c": work.temp_c, "board": model.asdict(board),
              "core": stage.to_dict(), "operating_point": op, "code": pick.code,
              "transistor_fmin_hz": transistor_hz, "model_fmin_hz": model_hz,
              "freq_hz": list(freq_hz), "nf_db": nf_db, "s21_db": s21_db, "model_gain_db": model_gain,
              "model_code_test": model_pick.code, "test_temp_c": TEST_TEMP_C,
              "model_nf_db": model_nf, "model_noise_parts": parts, "s11_db": curves}
    (work.folder / "model_report.json").write_text(json.dumps(report, indent=1, default=float))


if __name__ == "__main__":
    rig.run(bench)
