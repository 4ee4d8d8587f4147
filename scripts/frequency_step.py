#!/usr/bin/env python3
# ----------------------------------------------------------------------
# frequency_step.py  pushing from two equal tank windows
# ----------------------------------------------------------------------
"""Frequency of the tank in two equal windows, one on each side of a
supply step, and the pushing that follows from them.

The push bench writes push_wave.txt (ngspice wrdata of the differential
tank voltage and the supply at the IP's pin) and push_windows.txt (the
window bounds and the cycle count). Each window's frequency is taken
from its first rising zero crossing and the one a fixed number of
cycles later, so both windows span exactly the same number of cycles.
"""

import os
import sys

WINDOW_KEYS = ("first_start", "first_end", "second_start", "second_end", "cycles")
SMALLEST_STEP_V = 0.01


class MeasurementError(Exception):
    pass


def read_windows(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 or words[0] not in WINDOW_KEYS:
                raise MeasurementError(f"{path}:{number}: unreadable line {line.strip()!r}")
            try:
                values[words[0]] = float(words[1])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: {words[1]!r} is not a number")
    missing = [key for key in WINDOW_KEYS if key not in values]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    if values["cycles"] < 1 or values["cycles"] != int(values["cycles"]):
        raise MeasurementError(f"{path}: cycles must be a positive whole number")
    length_first = values["first_end"] - values["first_start"]
    length_second = values["second_end"] - values["second_start"]
    if length_first <= 0 or length_second <= 0:
        raise MeasurementError(f"{path}: a window ends before it starts")
    if abs(length_first - length_second) > 1e-6*length_first:
        raise MeasurementError(f"{path}: the two windows differ in length")
    if values["second_start"] < values["first_end"]:
        raise MeasurementError(f"{path}: the windows overlap")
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
    windows = read_windows(os.path.join(folder, "push_windows.txt"))
    time, tank, supply = read_wave(os.path.join(folder, "push_wave.txt"))
    crossings = rising_crossings(time, tank)
    cycles = int(windows["cycles"])

    first = window_frequency(crossings, windows["first_start"], windows["first_end"], cycles)
    second = window_frequency(crossings, windows["second_start"], windows["second_end"], cycles)
    supply_first = window_average(time, supply, windows["first_start"], windows["first_end"])
    supply_second = window_average(time, supply, windows["second_start"], windows["second_end"])

    step = supply_second - supply_first
    if abs(step) < SMALLEST_STEP_V:
        raise MeasurementError(f"supply step of {step*1e3:.2f} mV is too small to judge")
    pushing = (second - first)/step/1e6
    return {
        "f_mhz": first/1e6,
        "f_after_mhz": second/1e6,
        "supply_step_mv": step*1e3,
        "pushing_signed_mhz_per_v": pushing,
        "pushing_mhz_per_v": abs(pushing),
    }


def main(arguments):
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(folder)
    except (OSError, MeasurementError) as error:
        print(f"frequency_step: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
