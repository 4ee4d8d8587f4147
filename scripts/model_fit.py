#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model_fit.py  coefficients of rostank_model from block runs
# ----------------------------------------------------------------------
"""The fit, the coefficient table and a copy of the model's equations.

The tank capacitance is the fixed capacitance, one capacitance per bank
bit that is on, and the varactor's tanh step against vtune. The step's
width follows the tank swing, which falls by a ratio for each bit that is
on and rises exponentially with the tuning voltage. frequency_of() must stay equal to
model/rostank_model.sv, which the bench checks on every run.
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
    "supply_nominal", "supply_coefficient", "temperature_nominal", "temperature_coefficient",
)

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}


class FitError(Exception):
    pass


# ----------------------------------------------------------------------
# Model equations, as in rostank_model.sv
# ----------------------------------------------------------------------

def bits_of(code):
    return [(int(code) >> bit) & 1 for bit in range(4)]


def swing_of(table, code, vtune):
    swing = table["tank_swing"]*math.exp(table["tune_swing_slope"]*(vtune - TUNE_MIDDLE))
    for bit, on in enumerate(bits_of(code)):
        if on:
            swing *= table[f"bit{bit}_swing_ratio"]
    return swing


def varactor_of(table, vtune, swing):
    width = table["varactor_width_per_swing"]*swing
    span = table["varactor_span"]*(1 + table["varactor_span_per_swing"]*(swing - table["tank_swing"]))
    center = table["varactor_center"] + table["varactor_center_per_swing"]*(swing - table["tank_swing"])
    return 0.5*span*(1 - math.tanh((vtune - center)/width))


def capacitance_of(table, code, vtune):
    capacitance = table["fixed_capacitance"] + varactor_of(table, vtune, swing_of(table, code, vtune))
    for bit, on in enumerate(bits_of(code)):
        if on:
            capacitance += table[f"bit{bit}_capacitance"]
    return capacitance


def frequency_of(table, code, vtune, vdd, temp):
    tank = 1/(2*math.pi*math.sqrt(table["tank_inductance"]*capacitance_of(table, code, vtune)))
    return (tank*(1 + table["supply_coefficient"]*(vdd - table["supply_nominal"]))
            * (1 + table["temperature_coefficient"]*(temp - table["temperature_nominal"])))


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
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not match:
        raise FitError(f"{text!r} is not a SPICE number")
    return float(match.group(1))*SUFFIXES.get(match.group(2), 1.0)


def coil_inductance(path):
    """Series inductance of rostank_inductor, from its subcircuit."""
    total = 0.0
    inside = False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = len(words) > 1 and words[1] == "rostank_inductor"
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0][0].lower() == "l":
                total += spice_value(words[3])
    if total <= 0:
        raise FitError(f"{path}: no inductor in rostank_inductor")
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


# ----------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------

def fit_settings(points):
    """The fit points by (code, vtune); each must be there exactly once."""
    found = {}
    for point in points:
        key = (point["code"], round(point["vtune"], 3))
        if key[0] in FIT_CODES and key[1] in FIT_TUNES and key not in found:
            found[key] = point
    missing = [(code, tune) for code in FIT_CODES for tune in FIT_TUNES if (code, tune) not in found]
    if missing:
        raise FitError(f"fit points missing: {missing}")
    return [found[(code, tune)] for code in FIT_CODES for tune in FIT_TUNES]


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
                  "supply_nominal": 0.0, "supply_coefficient": 0.0,
                  "temperature_nominal": 0.0, "temperature_coefficient": 0.0})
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


def fit_model(points, inductance, supply_nominal, supply_step, supply_ratio,
              temperature_nominal, temperature_other, temperature_ratio):
    """The whole table: swing, tank, then the supply and temperature terms.

    supply_ratio and temperature_ratio are the frequency of one fit setting
    at the stepped supply and at the other temperature over its nominal
    frequency."""
    if abs(supply_step) < 1e-3 or abs(temperature_other - temperature_nominal) < 1.0:
        raise FitError("the supply step or the temperature step is too small to read")
    fit_points = fit_settings(points)
    table = fit_tank(fit_points, inductance, fit_swing(fit_points))
    table["supply_nominal"] = supply_nominal
    table["supply_coefficient"] = (supply_ratio - 1)/supply_step
    table["temperature_nominal"] = temperature_nominal
    table["temperature_coefficient"] = (temperature_ratio - 1)/(temperature_other - temperature_nominal)
    for name in NAMES:
        if not math.isfinite(table[name]):
            raise FitError(f"{name} is not finite")
    return table
