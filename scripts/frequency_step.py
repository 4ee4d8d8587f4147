#!/usr/bin/env python3
# ----------------------------------------------------------------------
# frequency_step.py  settled pushing from three tank windows
# ----------------------------------------------------------------------
"""Frequency of the tank in one window before a supply step and two after
it, and the pushing that follows once the two after the step agree.

The push bench writes push_wave.txt (ngspice wrdata of the differential
tank voltage and the supply at the IP's pin) and push_windows.txt (the
window bounds, the cycle count and the agreement limit). Every window's
frequency is taken from its first rising zero crossing and the one a
fixed number of cycles later, so all windows span the same number of
cycles.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from name_value import read_pairs  # noqa: E402

WINDOWS = ("before", "early", "late")
WINDOW_KEYS = tuple(f"{window}_{edge}" for window in WINDOWS for edge in ("start", "end"))
KEYS = WINDOW_KEYS + ("cycles", "agreement_mhz_per_v")
SMALLEST_STEP_V = 0.01


class MeasurementError(Exception):
    pass


def read_windows(path):
    values = read_pairs(path, KEYS, MeasurementError)
    if values["cycles"] < 1 or values["cycles"] != int(values["cycles"]):
        raise MeasurementError(f"{path}: cycles must be a positive whole number")
    if not values["agreement_mhz_per_v"] > 0:
        raise MeasurementError(f"{path}: the agreement limit must be above zero")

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
    print(f"pushing_signed_mhz_per_v = {figures['pushing_late_mhz_per_v']:.6g}")
    print(f"pushing_mhz_per_v = {abs(figures['pushing_late_mhz_per_v']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
