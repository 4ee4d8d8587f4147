#!/usr/bin/env python3
# ----------------------------------------------------------------------
# datasheet_plots.py  datasheet figures from a sign-off run's logs
# ----------------------------------------------------------------------

import argparse
import os
import sys

LOG_NAMES = ("run.log", "command.log", "post.log")
PLOTS = ("tuning", "startup")
LARGEST_PNG_BYTES = 60_000


class LogError(Exception):
    pass


# ----------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------

def bench_folder(run, bench, corner):
    """The folder of one bench run, under the run's spec/ or the run itself."""
    for candidate in (os.path.join(run, "spec", bench, corner), os.path.join(run, bench, corner)):
        if os.path.isdir(candidate):
            return candidate
    raise LogError(f"{run}: no run of the {bench} bench at {corner}")


def read_log_file(path):
    try:
        with open(path, errors="replace") as handle:
            return [(path, number, line.rstrip("\n")) for number, line in enumerate(handle, 1)]
    except OSError as error:
        raise LogError(f"{path}: {error.strerror}")


def read_log(folder):
    lines = []
    for name in LOG_NAMES:
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            lines.extend(read_log_file(path))
    if not lines:
        raise LogError(f"{folder}: no run log ({', '.join(LOG_NAMES)})")
    return lines


def netlist_kind(folder):
    """What the run simulated: every block extracted, the core alone, or schematics."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        return "schematic"
    defined, extracted = set(), set()
    with open(path, errors="replace") as handle:
        for line in handle:
            words = line.split()
            if line.startswith("*") and "extracted" in line and len(words) > 1:
                extracted.add(words[1].rstrip(","))
            elif len(words) > 1 and words[0].lower() == ".subckt":
                defined.add(words[1])
    if "rostank_vco" not in extracted:
        return "schematic"
    if len(defined) > 1 and defined <= extracted:
        return "extracted IP"
    return "extracted core"


def numbers(words, count, where):
    if len(words) != count:
        raise LogError(f"{where}: expected {count} values, found {len(words)}")
    try:
        return [float(word) for word in words]
    except ValueError:
        raise LogError(f"{where}: a value is not a number")


def code_of(value, where):
    if value != int(value) or not 0 <= value <= 15:
        raise LogError(f"{where}: {value:g} is not a bank code")
    return int(value)


# ----------------------------------------------------------------------
# Model bench: curves and points
# ----------------------------------------------------------------------

def parse_model(lines):
    """Model curves per code and the transistor points, from the model bench's lines."""
    curves = {}
    points = []
    for path, number, line in lines:
        words = line.split()
        if not words or words[0] not in ("curve", "point"):
            continue
        where = f"{path}:{number}"
        if words[0] == "curve":
            code, vtune, model_mhz = numbers(words[1:], 3, where)
            curves.setdefault(code_of(code, where), []).append((vtune, model_mhz))
            continue

        fit = len(words) > 1 and words[1] == "fit"
        code, vtune, spice_mhz, model_mhz, error_pct = numbers(words[2 if fit else 1:], 5, where)
        points.append({"code": code_of(code, where), "vtune": vtune, "spice_mhz": spice_mhz,
                       "model_mhz": model_mhz, "error_pct": error_pct, "fit": fit})

    if not curves:
        raise LogError("the model log holds no curve lines")
    for code, curve in curves.items():
        curve.sort()
        if len(curve) < 2:
            raise LogError(f"code {code} has a single curve point")
        if len({vtune for vtune, _ in curve}) != len(curve):
            raise LogError(f"code {code} gives one tuning voltage twice")
        if min(frequency for _, frequency in curve) <= 0:
            raise LogError(f"code {code} has a frequency at or below zero")
    if not any(not point["fit"] for point in points):
        raise LogError("the model log holds no comparison points")
    for point in points:
        if point["code"] not in curves:
            raise LogError(f"a point of code {point['code']} has no model curve")
        if point["spice_mhz"] <= 0:
            raise LogError(f"a point of code {point['code']} has a frequency at or below zero")
    return curves, points


def channel_plan():
    """VCO frequency of each channel in MHz: 868.3 and 906 + 2(k-1) at /4, 2405 + 5(k-11) at /2."""
    plan = {0: 4*868.3}
    plan.update({k: 4*(906 + 2*(k - 1)) for k in range(1, 11)})
    plan.update({k: 2*(2405 + 5*(k - 11)) for k in range(11, 27)})
    return plan


def parse_channels(lines):
    """Code and tuning voltage of every channel, None where it is unreached."""
    plan = channel_plan()
    channels = {}
    for path, number, line in lines:
        words = line.split()
        if not words or words[0] != "channel":
            continue
        where = f"{path}:{number}"
        if len(words) == 4 and words[3] == "unreached":
            k, target = numbers(words[1:3], 2, where)
            setting = None
        else:
            k, target, code, vtune = numbers(words[1:], 4, where)
            if not 0.2 <= vtune <= 1.2:
                raise LogError(f"{where}: vtune {vtune:g} V lies outside 0.2 to 1.2 V")
            setting = (code_of(code, where), vtune)
        if k not in plan or k != int(k):
            raise LogError(f"{where}: {k:g} is not a channel")
        if abs(target - plan[int(k)]) > 0.05:
            raise LogError(f"{where}: channel {k:g} is at {plan[int(k)]:g} MHz, not {target:g}")
        if int(k) in channels:
            raise LogError(f"{where}: channel {k:g} given twice")
        channels[int(k)] = setting

    missing = sorted(set(plan) - set(channels))
    if missing:
        raise LogError(f"the model log lacks channels {', '.join(map(str, missing))}")
    return channels


def channel_rows(channels):
    """Rows of the datasheet's channel table, as reStructuredText list-table items."""
    plan = channel_plan()
    rows = []
    for k in sorted(channels):
        divider = 4 if k <= 10 else 2
        setting = channels[k]
        code, vtune = ("unreached", "unreached") if setting is None else (str(setting[0]), f"{setting[1]:.3f}")
        cells = [str(k), f"{plan[k]/divider:g}", f"/{divider}", f"{plan[k]:g}", code, vtune]
        rows.append("   * - " + "\n     - ".join(cells))
    return "\n".join(rows)


# ----------------------------------------------------------------------
# Whole bench: start-up envelope
# ----------------------------------------------------------------------

def parse_envelope(lines):
    """Swing against time after power-down release, with the final swing and t80 if printed."""
    envelope = []
    figures = {}
    for path, number, line in lines:
        words = line.split()
        where = f"{path}:{number}"
        if words and words[0] == "envelope":
            envelope.append(tuple(numbers(words[1:], 2, where)))
        elif len(words) == 3 and words[0] in ("final_swing_v", "t80_ns") and words[1] == "=":
            figures[words[0]] = numbers(words[2:], 1, where)[0]

    if len(envelope) < 2:
        raise LogError("the whole bench's log holds fewer than two envelope lines")
    times = [time for time, _ in envelope]
    if min(times) < 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise LogError("envelope times must rise from zero or later")
    if min(swing for _, swing in envelope) < 0:
        raise LogError("an envelope swing is negative")
    return envelope, figures


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "lines.linewidth": 1.0})
    return plt


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    size = os.path.getsize(path)
    if size > LARGEST_PNG_BYTES:
        raise LogError(f"{path} is {size} bytes, over {LARGEST_PNG_BYTES}")


def draw_tuning(curves, points, kind, label, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.0, 4.2))
    colours = plt.get_cmap("tab20")
    for code in sorted(curves):
        colour = colours(code % 20)
        vtune, frequency = zip(*curves[code])
        axes.plot(vtune, [value/1000 for value in frequency], color=colour, label=f"code {code}")
        own = [point for point in points if point["code"] == code]
        compared = [point for point in own if not point["fit"]]
        fitted = [point for point in own if point["fit"]]
        if compared:
            axes.plot([point["vtune"] for point in compared],
                      [point["spice_mhz"]/1000 for point in compared],
                      "o", color=colour, markersize=4)
        if fitted:
            axes.plot([point["vtune"] for point in fitted],
                      [point["spice_mhz"]/1000 for point in fitted],
                      "s", color=colour, markersize=4, markerfacecolor="none")

    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("VCO frequency (GHz)")
    figure.suptitle(f"Frequency against vtune at tt\nmodel curves (lines), transistor points "
                    f"on the {kind} (dots compared, squares fitted)\n{label}", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(ncol=2, fontsize=6, loc="center left", bbox_to_anchor=(1.0, 0.5))
    save(plt, figure, path)


def draw_startup(envelope, figures, kind, label, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.0, 3.4))
    time, swing = zip(*envelope)
    axes.plot(time, swing, color="tab:blue", marker=".", markersize=3, label="tank swing")
    if "final_swing_v" in figures:
        level = 0.8*figures["final_swing_v"]
        axes.axhline(level, color="tab:gray", linestyle="--", label="80 % of the final swing")
    if "t80_ns" in figures:
        axes.axvline(figures["t80_ns"], color="tab:red", linestyle=":",
                     label=f"t80 = {figures['t80_ns']:g} ns")

    axes.set_xlabel("time after power-down release (ns)")
    axes.set_ylabel("tank swing, half peak-to-peak (V)")
    figure.suptitle(f"Start-up at tt, code 11 and vtune 0.2 V, transistors on the {kind}\n{label}",
                    fontsize=8)
    axes.set_xlim(0, max(time))
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    save(plt, figure, path)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run folder.")
    parser.add_argument("run", help="run folder, such as build/signoff/rostank")
    parser.add_argument("--label", help="the run's name in each title (default: the folder)")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    parser.add_argument("--only", choices=PLOTS, action="append", help="make this plot alone")
    parser.add_argument("--channels", action="store_true",
                        help="print the channel table's rows from the model bench at tt")
    options = parser.parse_args(arguments)

    label = options.label or f"run {options.run}"
    wanted = options.only or list(PLOTS)
    try:
        if "tuning" in wanted:
            folder = bench_folder(options.run, "model", "tt")
            curves, points = parse_model(read_log(folder))
            path = os.path.join(options.out, "rostank_tuning_curves.png")
            draw_tuning(curves, points, netlist_kind(folder), label, path)
            print(f"{path}: {len(curves)} codes, {len(points)} points")
        if "startup" in wanted:
            folder = bench_folder(options.run, "whole", "tt")
            envelope, figures = parse_envelope(read_log(folder))
            path = os.path.join(options.out, "rostank_startup.png")
            draw_startup(envelope, figures, netlist_kind(folder), label, path)
            print(f"{path}: {len(envelope)} envelope points")
        if options.channels:
            print(channel_rows(parse_channels(read_log(bench_folder(options.run, "model", "tt")))))
    except LogError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
