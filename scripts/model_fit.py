#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model_fit.py  coefficients of rostank_model from block runs
# ----------------------------------------------------------------------
"""The fit, the coefficient table and a copy of the model's equations.

The tank capacitance is the fixed capacitance, one capacitance per bank
bit that is on, and the varactor's tanh step against vtune. The step's
width follows the tank swing, which falls by a ratio for each bit that is
on and rises exponentially with the tuning voltage. Temperature moves the
fixed and bank capacitance, the step's span and centre and the swing,
each linearly. The supply term scales the frequency. frequency_of() must
stay equal to model/rostank_model.sv, which the bench checks on every run.
"""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from name_value import read_pairs  # noqa: E402

FIT_CODES = (0, 1, 2, 4, 8)
FIT_TUNES = (0.2, 0.7, 1.2)
# the heaviest bank at the low tuning end, where the varactor's tail meets
# the smallest swing, which the single bits alone left 0.65 % high at ss_cold
FIT_EXTRA = ((11, 0.2),)
COMPARE_TUNES = (0.45, 0.95)
TUNE_MIDDLE = 0.7

# A sharp C-V step averaged over a sine of amplitude a has the centre slope
# of a tanh of width pi*a/4. The varactor's gate follows its tank node
# through the 2.1 pF coupling capacitor against about 0.32 pF at the gate,
# 0.87 of the node's amplitude, and each node swings by half the
# differential swing, so the width is pi/4 * 0.87 * swing/2.
VARACTOR_WIDTH_PER_SWING = 0.34

NAMES = (
    "tank_inductance", "fixed_capacitance",
    "bit0_capacitance", "bit1_capacitance", "bit2_capacitance", "bit3_capacitance",
    "varactor_span", "varactor_center", "varactor_width_per_swing",
    "varactor_span_per_swing", "varactor_center_per_swing",
    "tank_swing", "bit0_swing_ratio", "bit1_swing_ratio", "bit2_swing_ratio", "bit3_swing_ratio",
    "tune_swing_slope",
    "supply_nominal", "supply_coefficient",
    "temperature_nominal", "fixed_capacitance_per_kelvin", "bank_capacitance_per_kelvin",
    "varactor_span_per_kelvin", "varactor_center_per_kelvin", "swing_per_kelvin",
)
SUPPLY_NAMES = ("supply_nominal", "supply_coefficient")
TEMPERATURE_NAMES = ("fixed_capacitance_per_kelvin", "bank_capacitance_per_kelvin",
                     "varactor_span_per_kelvin", "varactor_center_per_kelvin", "swing_per_kelvin")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}


class FitError(Exception):
    pass


# ----------------------------------------------------------------------
# Model equations, as in rostank_model.sv
# ----------------------------------------------------------------------

def bits_of(code):
    return [(int(code) >> bit) & 1 for bit in range(4)]


def swing_of(table, code, vtune, warming=0.0):
    swing = table["tank_swing"]*math.exp(table["tune_swing_slope"]*(vtune - TUNE_MIDDLE)
                                         + table["swing_per_kelvin"]*warming)
    for bit, on in enumerate(bits_of(code)):
        if on:
            swing *= table[f"bit{bit}_swing_ratio"]
    return swing


def varactor_of(table, vtune, swing, warming=0.0):
    width = table["varactor_width_per_swing"]*swing
    span = (table["varactor_span"]*(1 + table["varactor_span_per_swing"]*(swing - table["tank_swing"]))
            * (1 + table["varactor_span_per_kelvin"]*warming))
    center = (table["varactor_center"] + table["varactor_center_per_swing"]*(swing - table["tank_swing"])
              + table["varactor_center_per_kelvin"]*warming)
    return 0.5*span*(1 - math.tanh((vtune - center)/width))


def capacitance_of(table, code, vtune, warming=0.0):
    bank = sum(table[f"bit{bit}_capacitance"] for bit, on in enumerate(bits_of(code)) if on)
    return (table["fixed_capacitance"] + table["fixed_capacitance_per_kelvin"]*warming
            + bank*(1 + table["bank_capacitance_per_kelvin"]*warming)
            + varactor_of(table, vtune, swing_of(table, code, vtune, warming), warming))


def frequency_of(table, code, vtune, vdd, temp):
    warming = temp - table["temperature_nominal"]
    tank = 1/(2*math.pi*math.sqrt(table["tank_inductance"]*capacitance_of(table, code, vtune, warming)))
    return tank*(1 + table["supply_coefficient"]*(vdd - table["supply_nominal"]))


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

POINT = re.compile(
    r"^point (\d+): code (\d+), vtune (\S+) V, (\S+) MHz, swing (\S+) V, "
    r"vreg drift (\S+) mV, frequency drift (\S+) %, counted (\d)\s*$")


def read_points(text):
    """Points that window.inc printed, in order; a garbled point line fails."""
    points = []
    for line in text.splitlines():
        if not line.startswith("point "):
            continue
        match = POINT.match(line)
        if not match:
            raise FitError(f"unreadable point line {line.strip()!r}")
        index, code, vtune, mhz, swing, _, _, counted = match.groups()
        try:
            point = {"code": int(code), "vtune": float(vtune), "f": float(mhz)*1e6,
                     "swing": float(swing), "counted": counted == "1"}
        except ValueError:
            raise FitError(f"unreadable point line {line.strip()!r}")
        if int(index) != len(points):
            raise FitError(f"point {index} out of order")
        points.append(point)
    return points


def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise FitError(f"{text!r} is not a SPICE number")
    return float(match.group(1))*SUFFIXES.get(match.group(2), 1.0)


# ----------------------------------------------------------------------
# Coil
# ----------------------------------------------------------------------

COIL = "rostank_inductor"
LEADS = "rostank_coil_leads"


def spice_lines(path):
    """Lines of a SPICE file with comments dropped and continuations joined."""
    lines = []
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            line = re.split(r"\s[;$]|^[;$]", raw.rstrip("\n"), maxsplit=1)[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise FitError(f"{path}:{number}: continuation with no line before it")
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            else:
                lines.append((number, line))
    return lines


def subcircuits(path):
    """Ports and element lines of every subcircuit in a SPICE file."""
    found, name = {}, None
    for number, line in spice_lines(path):
        words = line.lower().split()
        if words[0] == ".subckt":
            if name is not None or len(words) < 3:
                raise FitError(f"{path}:{number}: unreadable .subckt line")
            name = words[1]
            if name in found:
                raise FitError(f"{path}:{number}: {name} defined twice")
            found[name] = {"ports": [word for word in words[2:] if "=" not in word], "elements": []}
        elif words[0] == ".ends":
            if name is None:
                raise FitError(f"{path}:{number}: .ends outside a subcircuit")
            name = None
        elif name is not None:
            found[name]["elements"].append((number, words))
    if name is not None:
        raise FitError(f"{path}: {name} has no .ends")
    return found


def inductor_network(path, name, elements):
    """Inductor branches with series resistors merged into their nodes."""
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    branches = []
    for number, words in elements:
        kind = words[0][0]
        where = f"{path}:{number}"
        if kind in "ck":
            if kind == "k":
                raise FitError(f"{where}: mutual inductance in {name} cannot be read")
            continue
        if kind == "r":
            if len(words) < 4:
                raise FitError(f"{where}: unreadable resistor")
            parent[root(words[1])] = root(words[2])
        elif kind == "l":
            values = [word[2:] for word in words[3:] if word.startswith("l=")]
            text = values[0] if values else (words[3] if len(words) > 3 else "")
            if "{" in text or "'" in text:
                raise FitError(f"{where}: inductance {text} is an expression")
            value = spice_value(text)
            if value <= 0:
                raise FitError(f"{where}: inductance {text} is not positive")
            branches.append((words[1], words[2], value))
        else:
            raise FitError(f"{where}: element {words[0]} in {name} cannot be read")
    return [(root(first), root(second), value) for first, second, value in branches], root


def inductance_between(branches, first, second):
    """Inductance between two nodes, solved like a resistor network."""
    nodes = sorted({node for branch in branches for node in branch[:2]} | {first, second})
    index = {node: number for number, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for one, other, value in branches:
        if one == other:
            continue
        for a, b in ((one, other), (other, one)):
            matrix[index[a], index[a]] += 1/value
            matrix[index[a], index[b]] -= 1/value
    keep = [index[node] for node in nodes if node != second]
    injected = np.zeros(len(nodes))
    injected[index[first]] = 1.0
    try:
        voltage = np.linalg.solve(matrix[np.ix_(keep, keep)], injected[keep])
    except np.linalg.LinAlgError:
        raise FitError(f"no inductive path between {first} and {second}")
    return float(voltage[keep.index(index[first])])


def components(branches):
    groups = []
    for one, other, _ in branches:
        joined = [group for group in groups if one in group or other in group]
        merged = {one, other}.union(*joined)
        groups = [group for group in groups if group not in joined] + [merged]
    return groups


def coil_inductance(path):
    """Series inductance of the tank loop: the coil between its two ports,
    plus every lead inductance that joins two ports of the leads' subcircuit."""
    circuits = subcircuits(path)
    if COIL not in circuits:
        raise FitError(f"{path}: no subcircuit {COIL}")
    coil = circuits[COIL]
    if len(coil["ports"]) != 2:
        raise FitError(f"{path}: {COIL} must have two ports, not {len(coil['ports'])}")
    branches, root = inductor_network(path, COIL, coil["elements"])
    first, second = (root(port) for port in coil["ports"])
    if not any({first, second} <= group for group in components(branches)):
        raise FitError(f"{path}: no inductor path between the ports of {COIL}")
    total = inductance_between(branches, first, second)

    if LEADS in circuits:
        leads = circuits[LEADS]
        branches, root = inductor_network(path, LEADS, leads["elements"])
        ports = {root(port) for port in leads["ports"]}
        for group in components(branches):
            ends = sorted(group & ports)
            if len(ends) == 2:
                total += inductance_between([b for b in branches if b[0] in group], *ends)
            elif len(ends) > 2:
                raise FitError(f"{path}: an inductor path of {LEADS} joins {len(ends)} ports, "
                               "so its series inductance is not defined")
    return total


# ----------------------------------------------------------------------
# Coefficient table
# ----------------------------------------------------------------------

def write_table(path, table, header):
    with open(path, "w") as handle:
        for line in header:
            handle.write(f"# {line}\n" if line else "#\n")
        width = max(len(name) for name in NAMES)
        for name in NAMES:
            handle.write(f"{name:<{width}} {table[name]:.10g}\n")


def read_table(path):
    return read_pairs(path, NAMES, FitError)


def read_terms(path, names):
    """Some names of a table whose other names may be of another format;
    every line must still be a name and a number."""
    return read_pairs(path, names, FitError, others=True)


# ----------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------

def fit_settings(points):
    """The fit points by (code, vtune); each must be there exactly once."""
    wanted = [(code, tune) for code in FIT_CODES for tune in FIT_TUNES] + list(FIT_EXTRA)
    found = {}
    for point in points:
        key = (point["code"], round(point["vtune"], 3))
        if key in wanted and key not in found:
            found[key] = point
    missing = [key for key in wanted if key not in found]
    if missing:
        raise FitError(f"fit points missing: {missing}")
    return [found[key] for key in wanted]


def fit_swing(fit_points):
    """Tank swing at code 0 and mid tuning, its ratio per bit and its slope
    per volt of tuning, from the logarithm of the fit points' swings."""
    if min(p["swing"] for p in fit_points) <= 0:
        raise FitError("a fit point has no swing")
    rows = [[1.0] + bits_of(p["code"]) + [p["vtune"] - TUNE_MIDDLE] for p in fit_points]
    values = [math.log(p["swing"]) for p in fit_points]
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    if not np.all(np.isfinite(solution)):
        raise FitError("the swing fit did not converge")
    table = {"tank_swing": math.exp(solution[0]), "tune_swing_slope": float(solution[5])}
    for bit in range(4):
        table[f"bit{bit}_swing_ratio"] = math.exp(solution[1 + bit])
    return table


CAPACITANCE_NAMES = ("fixed_capacitance", "bit0_capacitance", "bit1_capacitance",
                     "bit2_capacitance", "bit3_capacitance", "varactor_span", "varactor_center",
                     "varactor_span_per_swing", "varactor_center_per_swing")
# capacitances are fitted in fF, so that every unknown is of order one
SCALES = (1e-15,)*6 + (1.0, 1.0, 1.0)


def levenberg_marquardt(residual, start, iterations=300):
    parameters = np.array(start, dtype=float)
    errors = residual(parameters)
    cost = float(errors @ errors)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(errors), len(parameters)))
        for column in range(len(parameters)):
            step = 1e-6*max(abs(parameters[column]), 1e-2)
            moved = parameters.copy()
            moved[column] += step
            jacobian[:, column] = (residual(moved) - errors)/step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ errors
        # a floor on the damping keeps columns that the data cannot see,
        # such as the varactor's shape on a flat tank, from going singular
        floor = 1e-9*max(float(np.max(np.diag(normal))), 1e-30)
        improved = False
        while damping < 1e12:
            change = np.linalg.solve(normal + damping*(np.diag(np.diag(normal)) + floor*np.eye(len(parameters))),
                                     -gradient)
            trial = parameters + change
            trial_errors = residual(trial)
            trial_cost = float(trial_errors @ trial_errors)
            if np.isfinite(trial_cost) and trial_cost < cost:
                improved = cost - trial_cost > 1e-16*cost
                parameters, errors, cost = trial, trial_errors, trial_cost
                damping = max(damping/3, 1e-9)
                break
            damping *= 4
        if not improved:
            break
    return parameters, cost


def fit_tank(fit_points, inductance, swing_table):
    """Capacitances and varactor terms against the fit points' frequencies."""
    table = dict(swing_table)
    table.update({"tank_inductance": inductance,
                  "varactor_width_per_swing": VARACTOR_WIDTH_PER_SWING,
                  "supply_nominal": 0.0, "supply_coefficient": 0.0, "temperature_nominal": 0.0})
    table.update({name: 0.0 for name in TEMPERATURE_NAMES})
    measured = np.array([p["f"] for p in fit_points])

    def unpack(parameters):
        trial = dict(table)
        for name, value, scale in zip(CAPACITANCE_NAMES, parameters, SCALES):
            trial[name] = value*scale
        return trial

    def residual(parameters):
        trial = unpack(parameters)
        try:
            model = np.array([frequency_of(trial, p["code"], p["vtune"], 0.0, 0.0) for p in fit_points])
        except (ValueError, ZeroDivisionError, OverflowError):
            return np.full(len(fit_points), np.inf)
        return model/measured - 1

    # starting values from the tank capacitance of each point
    capacitance = {(p["code"], round(p["vtune"], 3)): 1e15/(inductance*(2*math.pi*p["f"])**2)
                   for p in fit_points}
    span = max(1.3*(capacitance[(0, 0.2)] - capacitance[(0, 1.2)]), 1.0)
    start = [capacitance[(0, 1.2)] - 0.1*span]
    start += [capacitance[(code, 0.7)] - capacitance[(0, 0.7)] for code in (1, 2, 4, 8)]
    start += [span, TUNE_MIDDLE, 0.0, 0.0]

    best = None
    for center in (0.55, 0.7, 0.85):
        start[6] = center
        parameters, cost = levenberg_marquardt(residual, start)
        if np.isfinite(cost) and (best is None or cost < best[1]):
            best = (parameters, cost)
    if best is None or not np.all(np.isfinite(best[0])):
        raise FitError("the tank fit did not converge")
    return unpack(best[0])


# shifts at the far temperature, each of order one in these units: fF,
# relative bank change in percent, relative span change in percent, volts
TEMPERATURE_SCALES = (1e-15, 1e-2, 1e-2, 1.0)


def fit_temperature(table, far_points, far_temperature):
    """Temperature terms of a nominal table from points at the far end of the
    temperature range; they are linear in the temperature."""
    warming = far_temperature - table["temperature_nominal"]
    if abs(warming) < 1.0:
        raise FitError("the far temperature is too close to the nominal one")
    if len(far_points) < len(TEMPERATURE_SCALES) + 1:
        raise FitError(f"{len(far_points)} far-temperature points are too few to fit")
    if min(p["swing"] for p in far_points) <= 0:
        raise FitError("a far-temperature point has no swing")
    fitted = dict(table)
    for name in TEMPERATURE_NAMES:
        fitted[name] = 0.0

    # swing ratio against the nominal model at the same settings
    logs = [math.log(p["swing"]/swing_of(table, p["code"], p["vtune"])) for p in far_points]
    fitted["swing_per_kelvin"] = sum(logs)/len(logs)/warming

    measured = np.array([p["f"] for p in far_points])
    vdd = table["supply_nominal"]

    def unpack(parameters):
        trial = dict(fitted)
        for name, value, scale in zip(TEMPERATURE_NAMES, parameters, TEMPERATURE_SCALES):
            trial[name] = value*scale/warming
        return trial

    def residual(parameters):
        trial = unpack(parameters)
        try:
            model = np.array([frequency_of(trial, p["code"], p["vtune"], vdd, far_temperature)
                              for p in far_points])
        except (ValueError, ZeroDivisionError, OverflowError):
            return np.full(len(far_points), np.inf)
        return model/measured - 1

    parameters, cost = levenberg_marquardt(residual, [0.0]*len(TEMPERATURE_SCALES))
    if not np.isfinite(cost) or not np.all(np.isfinite(parameters)):
        raise FitError("the temperature fit did not converge")
    return unpack(parameters)


def fit_model(points, inductance, supply, temperature_nominal, far_points, far_temperature):
    """The whole table: swing and tank at the nominal temperature, the given
    supply term, then the temperature terms from the far points."""
    fit_points = fit_settings(points)
    table = fit_tank(fit_points, inductance, fit_swing(fit_points))
    table.update({name: supply[name] for name in SUPPLY_NAMES})
    table["temperature_nominal"] = temperature_nominal
    table = fit_temperature(table, far_points, far_temperature)
    for name in NAMES:
        if not math.isfinite(table[name]):
            raise FitError(f"{name} is not finite")
    return table
