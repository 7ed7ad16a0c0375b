# ----------------------------------------------------------------------------
# halfcircuit_bench.py: half-circuit module against ngspice on CH2
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from aarhop.halfcircuit import (HALF_POWER, HalfCircuitError, Stage, crossing_frequency,
                                feedback_resistance, node_x_gain, predict, read_values, require)
from aarhop.netlist import joined_lines
from aarhop.ngspice import BenchError, run_deck
from aarhop.spice_number import SpiceNumberError, spice_number as parse_number

ROOT            = Path(__file__).resolve().parents[1]
LEVELS          = ("cells/aarhop_core.spice", "cells/aarhop.spice", "benches/fixture.spice")
TOP_LEVELS      = ("benches/fixture.spice",)
CHAIN_CELL      = "ch_chain"
CHAIN_PATH      = "xdut.xcore.xch"
CORE_PATH       = "xdut.xcore."

# With the whole top drawn the netlist is one flat aarhop, whose chain nets
# and devices carry their path (xcore_xch_xch2_xa, xcore_xch_xch2_xm1a).
TOP_CELL        = "aarhop"
TOP_CHAIN       = "xcore_xch_"
TOP_CORE        = "xcore_"
TOP_FINGER      = re.compile(r"^xcore_xch_(xch\d)_x(m1|m3|m5|sw)([ab])(?:_(\d+))?$")
STAGE           = "xch2"
NEXT_STAGE      = "xch3"
INPUT_NETS      = ("o1p", "o1n")
OUTPUT_NETS     = ("o2p", "o2n")

NODES           = ("x", "out", "t", "f", "m")
INTERNAL_ROLES  = ("t", "f", "m")
FINGER_ROLES    = ("m1", "m3", "m5", "sw")

AC_START_HZ     = 1e6
AC_STOP_HZ      = 1e11
AC_PER_DECADE   = 100

# BSIM4 operating-point values of every finger: the intrinsic charge
# derivatives (cij = dQi/dVj), the overlaps and the junctions.
TERMINALS       = "dgsb"
INTRINSIC       = tuple(f"c{row}{column}" for row in TERMINALS for column in TERMINALS)
OVERLAPS        = {"cgdo": "d", "cgso": "s", "cgbo": "b"}
JUNCTIONS       = {"capbd": "d", "capbs": "s"}
CONDUCTANCES    = ("gm", "gds", "gmbs")
DEVICE_PARAMS   = CONDUCTANCES + INTRINSIC + tuple(OVERLAPS) + tuple(JUNCTIONS)



# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Element:
    name:  str
    nets:  tuple
    model: str = ""
    value: object = None
    path:  str = ""


def spice_number(text):
    try:
        return parse_number(text)
    except SpiceNumberError as exc:
        raise BenchError(str(exc)) from None


def subckt_elements(text, cell):
    """X and C elements of one subcircuit, lower case, continuations joined."""
    elements, inside, closed = [], False, False
    for line in joined_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0] == ".ends":
            closed = closed or inside
            inside = False
            continue
        if not inside:
            continue
        if words[0].startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise BenchError(f"{cell}: cannot read '{line}'")
            elements.append(Element(words[0], tuple(positional[:-1]), model=positional[-1]))
        elif words[0].startswith("c"):
            if len(words) < 4:
                raise BenchError(f"{cell}: cannot read '{line}'")
            field = words[3]
            value = None if field.startswith("{") else spice_number(field)
            elements.append(Element(words[0], tuple(words[1:3]), value=value))
    if not closed:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    return elements


def chain_net(net):
    """A net of the flat top as the chain's own netlist names it."""
    for prefix in (TOP_CHAIN, TOP_CORE):
        if net.startswith(prefix):
            return net[len(prefix):]
    return net


def chain_elements(text):
    """Elements of the chain's netlist, or of the flat top seen as the chain
    sees it (fingers by role, nets without their path), and whether it is the top."""
    if re.search(rf"^\s*\.subckt\s+{CHAIN_CELL}\b", text, re.IGNORECASE | re.MULTILINE):
        return subckt_elements(text, CHAIN_CELL), False
    view = []
    for element in subckt_elements(text, TOP_CELL):
        match = TOP_FINGER.match(element.name)
        name = (f"x{match.group(1)}_{match.group(2)}{match.group(3)}_{match.group(4) or 1}"
                if match else element.name)
        view.append(Element(name, tuple(chain_net(net) for net in element.nets), element.model,
                            element.value, path=f"xdut.{element.name}"))
    return view, True


def is_mosfet(element):
    return element.model.startswith("sky130_fd_pr__") and "fet" in element.model and len(element.nets) == 4


def is_resistor(element):
    return element.model.startswith("sky130_fd_pr__res_high_po") and len(element.nets) == 3


def fingers(elements, stage):
    """Finger names of each role and half of a stage: {('m1', 'a'): [...]}."""
    pattern = re.compile(rf"^x{stage}_({'|'.join(FINGER_ROLES)})([ab])_\d+$")
    groups = defaultdict(list)
    for element in elements:
        match = pattern.match(element.name)
        if match and is_mosfet(element):
            groups[(match.group(1), match.group(2))].append(element.name)
    return dict(groups)


def sum_fingers(values, names, param):
    return sum(values[f"{name}.{param}"] for name in names)


# ----------------------------------------------------------------------------
# Half-circuit nets
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class NetRole:
    role:  str
    sign:  int
    gain:  float = 1.0


def stage_roles(stage, outputs, next_stage=None, next_x_gain=0.0):
    """Nets of a stage in half-circuit terms; a missing net is held at AC ground."""
    roles = {}
    for suffix, sign in (("a", 1), ("b", -1)):
        roles[f"{stage}_x{suffix}"] = NetRole("x", sign)
        for role in INTERNAL_ROLES:
            roles[f"{stage}_{role}{suffix}"] = NetRole(role, sign)
        if next_stage:
            roles[f"{next_stage}_x{suffix}"] = NetRole("out", sign, next_x_gain)
    roles[outputs[0]] = NetRole("out", 1)
    roles[outputs[1]] = NetRole("out", -1)
    return roles


class HalfCircuitCapacitance:
    """dQ/dV among X, OUT, T, F and M, both halves folded into one."""

    def __init__(self, roles):
        self.roles = roles
        self.matrix = np.zeros((len(NODES), len(NODES)))

    def add(self, nets, matrix):
        # A net of the other half enters with its sign, so a capacitor
        # between the halves counts twice to ground; a net of known gain
        # (the next stage's X) enters with that gain, which is its Miller share.
        for i, net_i in enumerate(nets):
            row = self.roles.get(net_i)
            if row is None or row.gain != 1:
                continue
            for j, net_j in enumerate(nets):
                column = self.roles.get(net_j)
                if column is None:
                    continue
                weight = row.sign * column.sign * column.gain / 2
                self.matrix[NODES.index(row.role), NODES.index(column.role)] += weight * matrix[i][j]

    def add_capacitor(self, net_p, net_q, capacitance):
        self.add((net_p, net_q), ((capacitance, -capacitance), (-capacitance, capacitance)))

    def entry(self, row, column):
        return self.matrix[NODES.index(row), NODES.index(column)]

    @property
    def cgd3(self):
        """Taken from X's row, which carries the Miller current into the gate."""
        return -self.entry("x", "out")

    @property
    def c1(self):
        return self.entry("x", "x") - self.cgd3

    @property
    def cl(self):
        return self.entry("out", "out") - self.cgd3

    def to_ground(self, role):
        return float(self.matrix[NODES.index(role)].sum())


def device_matrix(values, name):
    """4 x 4 dQi/dVj of one finger, terminals d g s b, with overlaps and junctions."""
    matrix = np.array([[values[f"{name}.c{row}{column}"] for column in TERMINALS] for row in TERMINALS])
    for param, other in list(OVERLAPS.items()) + list(JUNCTIONS.items()):
        first = "g" if param in OVERLAPS else "b"
        i, j = TERMINALS.index(first), TERMINALS.index(other)
        c = values[f"{name}.{param}"]
        matrix[i, i] += c
        matrix[j, j] += c
        matrix[i, j] -= c
        matrix[j, i] -= c
    return matrix


def capacitance_matrix(values, elements, roles):
    """Every capacitor, resistor end and finger on the stage's nets."""
    capacitance = HalfCircuitCapacitance(roles)
    for element in elements:
        if not touches(element, roles):
            continue
        if element.name.startswith("c"):
            value = element.value if element.value is not None else values[f"{element.name}.c"]
            capacitance.add_capacitor(*element.nets, value)
        elif is_resistor(element):
            capacitance.add_capacitor(element.nets[0], element.nets[2], values[f"{element.name}.c0"])
            capacitance.add_capacitor(element.nets[1], element.nets[2], values[f"{element.name}.c1"])
        elif is_mosfet(element):
            capacitance.add(element.nets, device_matrix(values, element.name))
    return capacitance


# ----------------------------------------------------------------------------
# Nodal check
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Conductances:
    gm1:       float
    gm3:       float
    gm5:       float
    gds1:      float
    gds3:      float
    gds5:      float
    r1:        float
    r2:        float
    rf0:       float
    rf1:       float
    g_switch:  float = 0.0
    gm_switch: float = 0.0


def nodal_response(conductances, capacitance, freq):
    """v(OUT) / v(IN) of the half-circuit with its output conductances and every node."""
    x, out, t, f, m = (NODES.index(node) for node in ("x", "out", "t", "f", "m"))
    c = conductances
    g = np.zeros((len(NODES), len(NODES)))

    def resistor(a, b, conductance):
        g[a, a] += conductance
        if b is not None:
            g[b, b] += conductance
            g[a, b] -= conductance
            g[b, a] -= conductance

    resistor(out, t, 1 / c.r2)
    resistor(t, None, 1 / c.r1)
    resistor(m, x, 1 / c.rf0)
    resistor(f, m, 1 / c.rf1)
    resistor(x, None, c.gds1)
    resistor(out, None, c.gds3)

    # M3 from X to OUT, M5 from T to F with its drain at VDD
    g[out, x] += c.gm3
    g[f, t] -= c.gm5
    g[f, f] += c.gm5 + c.gds5

    # Rf1 switch, drain and body on F, gate at AC ground
    resistor(f, m, c.g_switch)
    g[f, m] -= c.gm_switch
    g[m, m] += c.gm_switch

    current = np.zeros(len(NODES))
    current[x] = -c.gm1
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    return np.array([np.linalg.solve(g + 2j * np.pi * value * capacitance, current)[out] for value in freq])


def paper_capacitance(stage):
    """C1, CL and Cgd3 alone, the capacitances of equation (2)."""
    x, out = NODES.index("x"), NODES.index("out")
    matrix = np.zeros((len(NODES), len(NODES)))
    matrix[x, x] = stage.c1 + stage.cgd3
    matrix[out, out] = stage.cl + stage.cgd3
    matrix[x, out] = matrix[out, x] = -stage.cgd3
    return matrix


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def instance(element):
    return element.path or f"{CHAIN_PATH}.{element.name}"


def device_vector(element, param):
    return f"@m.{instance(element)}.m{element.model}[{param}]"


def resistor_vectors(element):
    base = f"{instance(element)}.x0"
    return {"rhead": f"@r.{base}.rhead[resistance]", "rbody": f"@r.{base}.rbody[resistance]",
            "c0": f"@c.{base}.xc0.c0[capacitance]", "c1": f"@c.{base}.xc1.c0[capacitance]"}


def capacitor_vector(element):
    return f"@c.{instance(element)}[capacitance]"


def deck_head(title, header, netlist, top=False):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / level}" for level in (TOP_LEVELS if top else LEVELS)]
    lines += ["", "XDUT inp inn outp outn doutp doutn rssi speed drven iref vdd 0 aarhop", ""]
    return lines


def op_deck(header, netlist, devices, resistors, capacitors, top=False):
    lines = deck_head("halfcircuit op: small-signal values of CH2", header, netlist, top)
    lines += ["VINP sp 0 0.9", "VINN sn 0 0.9", "", ".control", "set num_threads=1", "set width=4096", "op"]
    for element in devices:
        lines.append("print " + " ".join(device_vector(element, param) for param in DEVICE_PARAMS))
    for element in resistors:
        lines.append("print " + " ".join(resistor_vectors(element).values()))
    for element in capacitors:
        lines.append("print " + capacitor_vector(element))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ac_deck(header, netlist, result, top=False):
    core = f"xdut.{TOP_CORE}" if top else CORE_PATH
    probe = {net: f"{core}{net}" for net in INPUT_NETS + OUTPUT_NETS}
    lines = deck_head("halfcircuit ac: response of CH2 in the amplifier", header, netlist, top)
    lines += ["VINP sp 0 dc 0.9 ac 0.5", "VINN sn 0 dc 0.9 ac 0.5 180", "", ".control", "set num_threads=1",
              "save " + " ".join(probe.values()),
              f"ac dec {AC_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}",
              f"let stage = (v({probe['o2p']}) - v({probe['o2n']})) / (v({probe['o1p']}) - v({probe['o1n']}))",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {result} stage",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_ac(path):
    """Frequency and complex stage response from wrdata."""
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise BenchError(f"cannot read {path}: {exc.strerror or exc}")
    if len(lines) < 3 or lines[0].split() != ["frequency", "stage", "stage"]:
        raise BenchError(f"{path}: not the wrdata of the stage response")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: rows are not three finite numbers")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def simulated_response(freq, response):
    """Low-frequency gain and the last falling -3 dB crossing in Hz."""
    magnitude = np.abs(response)
    gain = float(magnitude[0])
    if gain <= 0:
        raise BenchError("the stage has no gain at the lowest frequency")
    return gain, crossing_frequency(freq, magnitude, HALF_POWER * gain)


def fit_second_order(freq, response, stop):
    """H0, w0 and Q of H0 / (1 + s / (w0 Q) + s^2 / w0^2) fitted up to stop Hz."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    band = freq <= stop
    if np.count_nonzero(band) < 3:
        raise BenchError(f"fewer than three points below {stop:g} Hz to fit")
    w = 2 * np.pi * freq[band]
    inverse = 1 / response[band]

    # 1/H = b0 + b1 s + b2 s^2 with real b, so Re = b0 - b2 w^2 and Im = b1 w
    rows = np.concatenate([np.column_stack([np.ones_like(w), np.zeros_like(w), -w ** 2]),
                           np.column_stack([np.zeros_like(w), w, np.zeros_like(w)])])
    target = np.concatenate([inverse.real, inverse.imag])
    scale = np.array([1.0, 1 / w.max(), 1 / w.max() ** 2])
    b0, b1, b2 = np.linalg.lstsq(rows * scale, target, rcond=None)[0] * scale
    if b0 <= 0 or b1 <= 0 or b2 <= 0:
        raise BenchError("the response is not a second-order low-pass below the -3 dB frequency")
    return 1 / b0, math.sqrt(b0 / b2), math.sqrt(b0 * b2) / b1


# ----------------------------------------------------------------------------
# Stage values from the operating point
# ----------------------------------------------------------------------------

def short_values(values, devices, resistors, expressions, source="op"):
    """Operating-point vectors renamed after their elements: xxch2_m1a_1.gm, x0.rhead, cw17.c."""
    vectors = {}
    for element in devices:
        vectors.update({f"{element.name}.{param}": device_vector(element, param) for param in DEVICE_PARAMS})
    for element in resistors:
        vectors.update({f"{element.name}.{key}": vector for key, vector in resistor_vectors(element).items()})
    for element in expressions:
        vectors[f"{element.name}.c"] = capacitor_vector(element)
    found = require(values, [vector.lower() for vector in vectors.values()], source, signed=True)
    return {name: found[vector.lower()] for name, vector in vectors.items()}


def resistance(values, element):
    return values[f"{element.name}.rhead"] + values[f"{element.name}.rbody"]


def parallel(resistances):
    if not resistances:
        raise BenchError("a resistor role has no pieces")
    return 1 / sum(1 / r for r in resistances)


def resistor_roles(resistors, stage, outputs):
    """Pieces of R1, R2, Rf0 and Rf1 of each half, found by their nets."""
    roles = {}
    for suffix, output in (("a", outputs[0]), ("b", outputs[1])):
        x, t, f, m = (f"{stage}_{node}{suffix}" for node in "xtfm")
        wanted = {"r1": {"vdd", t}, "r2": {t, output}, "rf0": {m, x}, "rf1": {f, m}}
        for role, nets in wanted.items():
            roles[(role, suffix)] = [element for element in resistors if set(element.nets[:2]) == nets]
    return roles


def stage_values(values, elements, speed):
    """Equation (2)'s stage, the conductances of the nodal check and the capacitance matrix."""
    groups = fingers(elements, STAGE)
    resistors = [element for element in elements if is_resistor(element)]
    pieces = resistor_roles(resistors, STAGE, OUTPUT_NETS)

    halves = []
    for suffix in "ab":
        half = {}
        for n in (1, 3, 5):
            half[f"gm{n}"] = sum_fingers(values, groups[(f"m{n}", suffix)], "gm")
            half[f"gds{n}"] = sum_fingers(values, groups[(f"m{n}", suffix)], "gds")
        for role in ("r1", "r2", "rf0", "rf1"):
            half[role] = parallel([resistance(values, element) for element in pieces[(role, suffix)]])

        # The switch's body sits on its drain (F), so gmbs adds to its channel conductance.
        switch = groups[("sw", suffix)]
        half["g_switch"] = sum_fingers(values, switch, "gds") + sum_fingers(values, switch, "gmbs")
        half["gm_switch"] = sum_fingers(values, switch, "gm")
        halves.append(half)
    averaged = {name: (halves[0][name] + halves[1][name]) / 2 for name in halves[0]}
    conductances = Conductances(**averaged)

    ron = 1 / conductances.g_switch if speed else None
    rf = feedback_resistance(conductances.rf0, conductances.rf1, ron)
    x_gain = node_x_gain(conductances.gm1, conductances.gm3, conductances.gm5, conductances.r1, rf)
    capacitance = capacitance_matrix(values, elements, stage_roles(STAGE, OUTPUT_NETS, NEXT_STAGE, x_gain))

    stage = Stage(gm1=conductances.gm1, gm3=conductances.gm3, gm5=conductances.gm5, r1=conductances.r1,
                  r2=conductances.r2, rf=rf, c1=capacitance.c1, cl=capacitance.cl, cgd3=capacitance.cgd3)
    return stage, conductances, capacitance


def touches(element, roles):
    return any(net in roles for net in element.nets)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SPEED")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    speed = os.environ["SIGNOFF_SPEED"]
    try:
        level = float(speed)
    except ValueError:
        raise BenchError(f"SIGNOFF_SPEED is '{speed}'") from None
    if level not in (0.0, 1.0):
        raise BenchError(f"SIGNOFF_SPEED is {speed}, not 0 or 1")
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]), int(level))


def run(folder, header, netlist, speed):
    try:
        text = netlist.read_text()
    except OSError as exc:
        raise BenchError(f"cannot read {netlist}: {exc.strerror or exc}")
    elements, top = chain_elements(text)
    groups = fingers(elements, STAGE)
    for role in FINGER_ROLES:
        for suffix in "ab":
            if not groups.get((role, suffix)):
                raise BenchError(f"no fingers of {STAGE} {role}{suffix} in {CHAIN_CELL}")

    # operating point
    roles = stage_roles(STAGE, OUTPUT_NETS, NEXT_STAGE)
    devices = [element for element in elements if is_mosfet(element) and touches(element, roles)]
    resistors = [element for element in elements if is_resistor(element) and touches(element, roles)]
    expressions = [element for element in elements
                   if element.name.startswith("c") and element.value is None and touches(element, roles)]
    op_path = folder / "halfcircuit_op.sp"
    op_path.write_text(op_deck(header, netlist, devices, resistors, expressions, top))
    op_text = run_deck(op_path, folder / "halfcircuit_op.log")
    values = short_values(read_values(op_text, "halfcircuit_op.log"), devices, resistors, expressions,
                          "halfcircuit_op.log")
    stage, conductances, capacitance = stage_values(values, elements, speed)

    names = ("gm1", "gm3", "gm5", "r1", "r2", "c1", "cl", "cgd3")
    lines = [f"{name} = {getattr(stage, name):.9g}" for name in names]
    lines += [f"rf0 = {conductances.rf0:.9g}", f"rf1 = {conductances.rf1:.9g}"]
    if speed:
        lines.append(f"ron = {1 / conductances.g_switch:.9g}")
    (folder / "stage.txt").write_text("\n".join(lines) + "\n")

    # stage response
    ac_path = folder / "halfcircuit_ac.sp"
    ac_path.write_text(ac_deck(header, netlist, "halfcircuit_ac.txt", top))
    run_deck(ac_path, folder / "halfcircuit_ac.log", ["halfcircuit_ac.txt"])
    freq, response = read_ac(folder / "halfcircuit_ac.txt")
    gain, bw_hz = simulated_response(freq, response)
    _, w0_fitted, q_fitted = fit_second_order(freq, response, bw_hz)

    prediction = predict(stage)
    error = abs(prediction.bw_mhz - bw_hz / 1e6) / (bw_hz / 1e6) * 100

    # nodal check: equation (2)'s capacitances with the output conductances, then every node
    with_gds = nodal_response(conductances, paper_capacitance(stage), freq)
    nodal = nodal_response(conductances, capacitance.matrix, freq)
    gain_nodal, bw_nodal_hz = simulated_response(freq, nodal)
    _, bw_with_gds_hz = simulated_response(freq, with_gds)

    figures = {
        "gm1_ms":              stage.gm1 * 1e3,
        "gm3_ms":              stage.gm3 * 1e3,
        "gm5_ms":              stage.gm5 * 1e3,
        "r1_ohm":              stage.r1,
        "r2_ohm":              stage.r2,
        "rf_ohm":              stage.rf,
    }
    if speed:
        figures["ron_ohm"] = 1 / conductances.g_switch
    figures.update({
        "c1_ff":               stage.c1 * 1e15,
        "cl_ff":               stage.cl * 1e15,
        "cgd3_ff":             stage.cgd3 * 1e15,
        "ct_ff":               capacitance.to_ground("t") * 1e15,
        "cf_ff":               capacitance.to_ground("f") * 1e15,
        "cm_ff":               capacitance.to_ground("m") * 1e15,
        "gain_halfcircuit_db": prediction.gain_db,
        "gain_nodal_db":       20 * math.log10(gain_nodal),
        "gain_ngspice_db":     20 * math.log10(gain),
        "f0_halfcircuit_mhz":  prediction.f0_mhz,
        "f0_ngspice_mhz":      w0_fitted / (2 * math.pi) / 1e6,
        "q_halfcircuit":       prediction.q,
        "q_ngspice":           q_fitted,
        "bw_halfcircuit_mhz":  prediction.bw_mhz,
        "bw_with_gds_mhz":     bw_with_gds_hz / 1e6,
        "bw_nodal_mhz":        bw_nodal_hz / 1e6,
        "bw_ngspice_mhz":      bw_hz / 1e6,
        "bw_error_pct":        error,
    })
    return figures


def main():
    try:
        figures = run(*environment())
    except (BenchError, HalfCircuitError) as exc:
        print(f"halfcircuit_bench: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
