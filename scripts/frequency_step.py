#!/usr/bin/env python3
# ----------------------------------------------------------------------
# frequency_step.py  settled pushing from three tank windows
# ----------------------------------------------------------------------
"""Frequency of the tank in one window before a supply step and two after
it, the pushing that follows once the two after the step agree, and the
model's pushing at the same setting.

usage: frequency_step.py [FOLDER [TABLE TEMP]]

The push bench writes push_wave.txt (ngspice wrdata of the differential
tank voltage and the supply at the IP's pin) and push_windows.txt (the
window bounds, the cycle count, the agreement limit and the held code and
tuning voltage). Every window's frequency is taken from its first rising
zero crossing and the one a fixed number of cycles later, so all windows
span the same number of cycles. Under the sign-off the model's table is
the committed one of $SIGNOFF_CORNER at $SIGNOFF_TEMP.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench  # noqa: E402
from name_value import read_pairs  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COMMITTED = os.path.join(ROOT, "model", "coefficients")

WINDOWS = ("before", "early", "late")
WINDOW_KEYS = tuple(f"{window}_{edge}" for window in WINDOWS for edge in ("start", "end"))
KEYS = WINDOW_KEYS + ("cycles", "agreement_mhz_per_v", "code", "vtune")
SMALLEST_STEP_V = 0.01


class MeasurementError(Exception):
    pass


def read_windows(path):
    values = read_pairs(path, KEYS, MeasurementError)
    if values["cycles"] < 1 or values["cycles"] != int(values["cycles"]):
        raise MeasurementError(f"{path}: cycles must be a positive whole number")
    if not values["agreement_mhz_per_v"] > 0:
        raise MeasurementError(f"{path}: the agreement limit must be above zero")
    if values["code"] != int(values["code"]) or not 0 <= values["code"] <= 15:
        raise MeasurementError(f"{path}: the code must be a whole number from 0 to 15")

    lengths = [values[f"{window}_end"] - values[f"{window}_start"] for window in WINDOWS]
    if min(lengths) <= 0:
        raise MeasurementError(f"{path}: a window ends before it starts")
    if max(lengths) - min(lengths) > 1e-6*lengths[0]:
        raise MeasurementError(f"{path}: the windows differ in length")
    for earlier, later in zip(WINDOWS, WINDOWS[1:]):
        if values[f"{later}_start"] < values[f"{earlier}_end"]:
            raise MeasurementError(f"{path}: the {later} window starts before the {earlier} one ends")
    return values


def read_wave(path):
    """Time, tank voltage and supply from wrdata's 'time a time b' rows."""
    time, tank, supply = [], [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 4:
                raise MeasurementError(f"{path}:{number}: expected 4 columns, got {len(words)}")
            try:
                row = [float(word) for word in words]
            except ValueError:
                raise MeasurementError(f"{path}:{number}: unreadable number in {line.strip()!r}")
            if row[0] != row[2]:
                raise MeasurementError(f"{path}:{number}: the two time columns differ")
            if time and row[0] <= time[-1]:
                raise MeasurementError(f"{path}:{number}: time does not increase")
            time.append(row[0])
            tank.append(row[1])
            supply.append(row[3])
    if len(time) < 2:
        raise MeasurementError(f"{path}: no waveform")
    return time, tank, supply


def rising_crossings(time, value):
    crossings = []
    for index in range(1, len(time)):
        before, after = value[index - 1], value[index]
        if before < 0.0 <= after:
            share = -before/(after - before)
            crossings.append(time[index - 1] + share*(time[index] - time[index - 1]))
    return crossings


def window_frequency(crossings, start, end, cycles):
    inside = [moment for moment in crossings if moment >= start]
    if len(inside) < cycles + 1 or inside[cycles] > end:
        raise MeasurementError(
            f"fewer than {cycles} cycles between {start:.4g} s and {end:.4g} s")
    return cycles/(inside[cycles] - inside[0])


def window_average(time, value, start, end):
    if time[0] > start or time[-1] < end:
        raise MeasurementError(f"the waveform does not cover {start:.4g} s to {end:.4g} s")
    area = 0.0
    for index in range(1, len(time)):
        left = max(time[index - 1], start)
        right = min(time[index], end)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        at_left = value[index - 1] + (value[index] - value[index - 1])*(left - time[index - 1])/span
        at_right = value[index - 1] + (value[index] - value[index - 1])*(right - time[index - 1])/span
        area += 0.5*(at_left + at_right)*(right - left)
    return area/(end - start)


def measure(folder):
    """Figures of the three windows; settled is False where the two after
    the step disagree by more than the bench's limit."""
    windows = read_windows(os.path.join(folder, "push_windows.txt"))
    time, tank, supply = read_wave(os.path.join(folder, "push_wave.txt"))
    crossings = rising_crossings(time, tank)
    cycles = int(windows["cycles"])

    frequency, level = {}, {}
    for window in WINDOWS:
        start, end = windows[f"{window}_start"], windows[f"{window}_end"]
        frequency[window] = window_frequency(crossings, start, end, cycles)
        level[window] = window_average(time, supply, start, end)

    pushing = {}
    for window in ("early", "late"):
        step = level[window] - level["before"]
        if abs(step) < SMALLEST_STEP_V:
            raise MeasurementError(f"supply step of {step*1e3:.2f} mV is too small to judge")
        pushing[window] = (frequency[window] - frequency["before"])/step/1e6

    disagreement = abs(pushing["late"] - pushing["early"])
    return {
        "code": int(windows["code"]),
        "vtune": windows["vtune"],
        "vdd_before_v": level["before"],
        "vdd_late_v": level["late"],
        "f_mhz": frequency["before"]/1e6,
        "f_early_mhz": frequency["early"]/1e6,
        "f_late_mhz": frequency["late"]/1e6,
        "supply_step_mv": (level["late"] - level["before"])*1e3,
        "pushing_early_mhz_per_v": pushing["early"],
        "pushing_late_mhz_per_v": pushing["late"],
        "window_disagreement_mhz_per_v": disagreement,
        "agreement_mhz_per_v": windows["agreement_mhz_per_v"],
        "settled": disagreement <= windows["agreement_mhz_per_v"],
    }


def model_pushing(table, temp, code, vtune, vdd_before, vdd_after, folder):
    """Pushing of rostank_model in Icarus at the held setting, between the
    supply levels that the bench measured, in MHz/V."""
    points = os.path.join(folder, "push_model_points.txt")
    model_bench.write_points(points, [(code, vtune)])
    binary = model_bench.compile_model(folder)
    frequency = []
    for name, vdd in (("push_model_before", vdd_before), ("push_model_after", vdd_after)):
        values, _, _ = model_bench.run_model(binary, folder, name, table, vdd, temp, points, curves=False)
        if len(values) != 1 or values[0][0] != code:
            raise MeasurementError(f"the model gave {values} for code {code}")
        frequency.append(values[0][2])
    return (frequency[1] - frequency[0])/(vdd_after - vdd_before)


def model_setting(arguments):
    """Table and temperature of the model's comparison."""
    if len(arguments) == 4:
        try:
            return arguments[2], float(arguments[3])
        except ValueError:
            raise MeasurementError(f"{arguments[3]!r} is not a temperature")
    corner, temp = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_TEMP")
    if len(arguments) > 2 or not corner or temp is None:
        raise MeasurementError("give a table and a temperature, or run under the sign-off")
    try:
        return os.path.join(COMMITTED, f"rostank_{corner}.coef"), float(temp)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_TEMP {temp!r} is not a temperature")


def main(arguments):
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(folder)
    except (OSError, MeasurementError) as error:
        print(f"frequency_step: {error}", file=sys.stderr)
        return 1

    settled = figures.pop("settled")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not settled:
        print(f"frequency_step: the two windows after the step read "
              f"{figures['pushing_early_mhz_per_v']:.3f} and "
              f"{figures['pushing_late_mhz_per_v']:.3f} MHz/V, more than "
              f"{figures['agreement_mhz_per_v']:g} MHz/V apart, so the frequency has not "
              f"settled and no pushing is printed", file=sys.stderr)
        return 1

    # the figure comes from the later of the two windows
    measured = figures["pushing_late_mhz_per_v"]
    print(f"pushing_signed_mhz_per_v = {measured:.6g}")
    print(f"pushing_mhz_per_v = {abs(measured):.6g}")

    try:
        table, temp = model_setting(arguments)
        if not os.path.exists(table):
            raise MeasurementError(f"no coefficient table {table}")
        model = model_pushing(table, temp, figures["code"], figures["vtune"], figures["vdd_before_v"],
                              figures["vdd_late_v"], folder)
    # The exit stays 0 here, so that the transistors' pushing and current
    # still count, while the model's row fails for want of its figure.
    except (OSError, MeasurementError, model_bench.BenchError) as error:
        print(f"frequency_step: no model pushing: {error}", file=sys.stderr)
        return 0
    print(f"model_pushing_mhz_per_v = {model:.6g}")
    print(f"model_supply_error_mhz_per_v = {abs(model - measured):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
