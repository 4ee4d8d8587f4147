#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model_bench.py  block runs, fit and Icarus check of rostank_model
# ----------------------------------------------------------------------
"""usage: model_bench.py                 the model bench at one corner, under signoff
       model_bench.py install FOLDER  copy a three-corner run into the committed tables

The bench runs the tank in ngspice at the corner (fit and comparison
points with a supply step in one settled run, then one point at another
temperature), fits the coefficient table, and evaluates the model in
Icarus at the comparison points and over every code and tuning voltage.
"""

import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "rostank_model.sv")
TESTBENCH = os.path.join(ROOT, "benches", "model_tb.sv")
COIL = os.path.join(ROOT, "spice", "rostank_inductor.spice")
COMMITTED = os.path.join(ROOT, "model", "coefficients")
BAND_TABLE = os.path.join(ROOT, "rtl", "rostank_band_table.svh")

CORNERS = ("tt", "ss_cold", "ff_hot")
SUPPLY_RANGE = (1.71, 1.98)
TEMPERATURE_RANGE = (-40.0, 85.0)
MAIN_POINTS = 40
TEMPERATURE_POINTS = 2
CODES = 12
CURVE_POINTS = 21
CHANNELS = 27
VTUNE_LSB = 0.005
MODEL_AGREEMENT = 1e-7


class BenchError(Exception):
    pass


def far_end(value, span):
    """The end of the specification's range further from the corner."""
    low, high = span
    return high if abs(high - value) >= abs(value - low) else low


def commit():
    try:
        result = subprocess.run(["git", "-C", ROOT, "describe", "--always", "--dirty"],
                                capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    return result.stdout.strip() if result.returncode == 0 and result.stdout.strip() else "unknown"


# ----------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------

def write_deck(path, title, header, netlist, parameters, body):
    with open(path, "w") as handle:
        handle.write(f"* {title}\n")
        handle.write(f".include {header}\n")
        handle.write(f".include {netlist}\n")
        for name, value in parameters.items():
            handle.write(f".param {name} = {value}\n")
        handle.write(f".include {os.path.join(ROOT, 'benches', body)}\n")
        handle.write(".end\n")


def run_spice(folder, name, title, header, netlist, parameters, body, expected):
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    write_deck(deck, title, header, netlist, parameters, body)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=folder)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped with status {result.returncode} in {name}, see {log}")
    return read_log(log, expected)


def read_log(log, expected):
    """Points of one ngspice log; all of them must be there and count."""
    try:
        with open(log) as handle:
            text = handle.read()
    except OSError:
        raise BenchError(f"no ngspice log {log}")
    return read_points(text, log, expected)


def read_points(text, log, expected):
    try:
        points = model_fit.read_points(text)
    except FitError as error:
        raise BenchError(f"{log}: {error}")
    if len(points) != expected:
        raise BenchError(f"{log}: {len(points)} points where {expected} were run")
    missed = [str(index) for index, point in enumerate(points) if not point["counted"]]
    if missed:
        raise BenchError(f"{log}: point {', '.join(missed)} did not count")
    return points


def supply_shift(log):
    """Relative frequency shift across the supply step, from the main log."""
    with open(log) as handle:
        for line in handle:
            match = re.match(r"^supply shift (\S+) ppm against point \d+\s*$", line)
            if match:
                try:
                    return float(match.group(1))*1e-6
                except ValueError:
                    break
    raise BenchError(f"{log}: no readable supply shift")


# ----------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------

def compile_model(folder):
    binary = os.path.join(folder, "model_tb.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", binary, MODEL, TESTBENCH],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return binary


def run_model(binary, folder, name, table, vdd, temp, points_file):
    log = os.path.join(folder, f"{name}.log")
    command = ["vvp", "-n", binary, f"+coefficients={table}", f"+vdd={vdd}", f"+temp={temp}",
               f"+points={points_file}"]
    result = subprocess.run(command, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the model run failed, see {log}")
    return read_model_log(log)


def read_model_log(log):
    values, curves, channels = [], [], []
    with open(log) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0] not in ("model", "curve", "channel"):
                continue
            try:
                if words[0] == "model" and len(words) == 4:
                    values.append((int(words[1]), float(words[2]), float(words[3])))
                elif words[0] == "curve" and len(words) == 4:
                    curves.append((int(words[1]), float(words[2]), float(words[3])))
                elif words[0] == "channel" and len(words) == 4 and words[3] == "unreached":
                    channels.append((int(words[1]), float(words[2]), None, None))
                elif words[0] == "channel" and len(words) == 5:
                    channels.append((int(words[1]), float(words[2]), int(words[3]), float(words[4])))
                else:
                    raise ValueError
            except ValueError:
                raise BenchError(f"{log}: unreadable line {line.strip()!r}")
    if len(curves) != CODES*CURVE_POINTS or len(channels) != CHANNELS:
        raise BenchError(f"{log}: {len(curves)} curve points and {len(channels)} channels")
    return values, curves, channels


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def comparison_points(points):
    found = {}
    for point in points:
        key = (point["code"], round(point["vtune"], 3))
        if key[1] in model_fit.COMPARE_TUNES and key not in found:
            found[key] = point
    wanted = [(code, tune) for code in range(CODES) for tune in model_fit.COMPARE_TUNES]
    missing = [key for key in wanted if key not in found]
    if missing:
        raise BenchError(f"comparison points missing: {missing}")
    return [found[key] for key in wanted]


def worst_error(pairs):
    """Largest |model/spice - 1| in percent over (spice, model) pairs."""
    if not pairs:
        raise BenchError("no points to compare")
    return max(abs(model/spice - 1)*100 for spice, model in pairs)


def table_shift(fresh_curves, committed_curves):
    """Largest distance of the committed table's curves from the fresh ones, in percent."""
    committed = {(code, tune): f for code, tune, f in committed_curves}
    shift = 0.0
    for code, tune, f in fresh_curves:
        if (code, tune) not in committed:
            raise BenchError(f"the committed table has no curve point at code {code}, {tune} V")
        shift = max(shift, abs(committed[(code, tune)]/f - 1)*100)
    return shift


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def bench():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"the sign-off environment is incomplete: {error}")
    started = os.times()

    # block runs
    supply_step = round(far_end(vdd, SUPPLY_RANGE) - vdd, 4)
    other_temperature = far_end(temp, TEMPERATURE_RANGE)
    main = run_spice(folder, "model_main", f"rostank model bench, fit and comparison points at {corner}",
                     header, netlist, {"supply_step": supply_step}, "model.sp", MAIN_POINTS)
    cpu_main = resource.getrusage(resource.RUSAGE_CHILDREN)
    warm = run_spice(folder, "model_temperature", f"rostank model bench, {other_temperature:g} C at {corner}",
                     header, netlist, {"model_temperature": other_temperature}, "model_temperature.sp",
                     TEMPERATURE_POINTS)

    # fit
    nominal = main[:-1]
    shift = supply_shift(os.path.join(folder, "model_main.log"))
    stepped = main[-1]
    held = next((p for p in nominal if (p["code"], p["vtune"]) == (stepped["code"], stepped["vtune"])), None)
    if held is None or (held["code"], held["vtune"]) != (warm[-1]["code"], warm[-1]["vtune"]):
        raise BenchError("the supply and temperature points do not share a setting of the main run")
    try:
        table = model_fit.fit_model(nominal, model_fit.coil_inductance(COIL), vdd, supply_step, 1 + shift,
                                    temp, other_temperature, warm[-1]["f"]/held["f"])
    except FitError as error:
        raise BenchError(f"the fit failed: {error}")
    table_path = os.path.join(folder, f"rostank_{corner}.coef")
    model_fit.write_table(table_path, table, [
        f"rostank_{corner}.coef  coefficients of rostank_model at {corner}",
        "generated by scripts/model_bench.py, the model bench's generator, from its run",
        f"at {corner} (extracted core, ngspice at 10 ps steps, fit on codes 0, 1, 2, 4 and 8",
        f"at 0.2, 0.7 and 1.2 V) in {folder}, commit {commit()}",
    ])

    # Icarus
    fit_points = model_fit.fit_settings(nominal)
    compared = comparison_points(nominal)
    points_file = os.path.join(folder, "model_points.txt")
    with open(points_file, "w") as handle:
        for point in fit_points + compared:
            handle.write(f"{point['code']} {point['vtune']:.3f}\n")
    binary = compile_model(folder)
    values, curves, channels = run_model(binary, folder, "model_icarus", table_path, vdd, temp, points_file)
    if len(values) != len(fit_points) + len(compared):
        raise BenchError(f"the model gave {len(values)} points where {len(fit_points) + len(compared)} were asked")
    for (code, tune, mhz), point in zip(values, fit_points + compared):
        python_mhz = model_fit.frequency_of(table, point["code"], point["vtune"], vdd, temp)/1e6
        if code != point["code"] or abs(tune - point["vtune"]) > 1e-6 or abs(mhz/python_mhz - 1) > MODEL_AGREEMENT:
            raise BenchError(f"rostank_model.sv gives {mhz} MHz at code {code}, {tune} V where the fit's "
                             f"equations give {python_mhz:.4f} MHz")

    committed_path = os.path.join(COMMITTED, f"rostank_{corner}.coef")
    table_moved = None
    if os.path.exists(committed_path):
        _, committed_curves, _ = run_model(binary, folder, "model_committed", committed_path, vdd, temp,
                                           points_file)
        table_moved = table_shift(curves, committed_curves)

    # report
    for point, (_, _, mhz) in zip(fit_points, values):
        spice = point["f"]/1e6
        print(f"point fit {point['code']} {point['vtune']:.2f} {spice:.3f} {mhz:.3f} {(mhz/spice - 1)*100:.4f}")
    for point, (_, _, mhz) in zip(compared, values[len(fit_points):]):
        spice = point["f"]/1e6
        print(f"point {point['code']} {point['vtune']:.2f} {spice:.3f} {mhz:.3f} {(mhz/spice - 1)*100:.4f}")
    for code, tune, mhz in curves:
        print(f"curve {code} {tune:.2f} {mhz:.3f}")
    for channel, target, code, tune in channels:
        if code is None:
            print(f"channel {channel} {target:.1f} unreached")
        else:
            print(f"channel {channel} {target:.1f} {code} {tune:.4f}")
    print(f"supply {vdd:g} to {vdd + supply_step:g} V at code {held['code']}, {held['vtune']:g} V: "
          f"{shift*1e6:.2f} ppm, {shift*held['f']/1e6/supply_step:.3f} MHz/V")
    print(f"temperature {temp:g} to {other_temperature:g} C at code {held['code']}, {held['vtune']:g} V: "
          f"{held['f']/1e6:.3f} to {warm[-1]['f']/1e6:.3f} MHz")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    finished = os.times()
    own = finished.user + finished.system - started.user - started.system
    print(f"cpu {children.ru_utime + children.ru_stime + own:.1f} s: main run "
          f"{cpu_main.ru_utime + cpu_main.ru_stime:.1f} s, the rest "
          f"{children.ru_utime + children.ru_stime - cpu_main.ru_utime - cpu_main.ru_stime + own:.1f} s")

    error = worst_error([(p["f"], mhz*1e6) for p, (_, _, mhz) in zip(compared, values[len(fit_points):])])
    unreached = sum(1 for channel in channels if channel[2] is None)
    print(f"error_pct = {error:.4f}")
    print(f"unreached = {unreached}")
    if table_moved is None:
        print(f"no committed table {committed_path}, so no table shift is printed")
    else:
        print(f"table_shift_pct = {table_moved:.4f}")


# ----------------------------------------------------------------------
# Committed tables
# ----------------------------------------------------------------------

def install(out):
    """Copy the fresh tables of a three-corner run and write the band table."""
    folders = {corner: os.path.join(out, "spec", "model", corner) for corner in CORNERS}
    tables = {}
    for corner, folder in folders.items():
        path = os.path.join(folder, f"rostank_{corner}.coef")
        try:
            tables[corner] = model_fit.read_table(path)
        except (OSError, FitError) as error:
            raise BenchError(f"no fresh table for {corner}: {error}")
    _, _, channels = read_model_log(os.path.join(folders["tt"], "model_icarus.log"))
    unreached = [str(channel) for channel, _, code, _ in channels if code is None]
    if unreached:
        raise BenchError(f"channel {', '.join(unreached)} unreached at tt, so no band table is written")

    source = f"the model bench's runs in {out} (make model-tables), commit {commit()}"
    os.makedirs(COMMITTED, exist_ok=True)
    for corner, table in tables.items():
        model_fit.write_table(os.path.join(COMMITTED, f"rostank_{corner}.coef"), table, [
            f"rostank_{corner}.coef  coefficients of rostank_model at {corner}",
            "generated by scripts/model_bench.py, the model bench's generator, from",
            f"{source}, at {corner} on the extracted core",
        ])

    os.makedirs(os.path.dirname(BAND_TABLE), exist_ok=True)
    rule = "// " + "-"*70
    lines = [rule, "// rostank_band_table.svh  channel to code and tuning target, typical", rule,
             "// Generated by scripts/model_bench.py from the tt table of",
             f"// {source}.", "",
             "function automatic logic [11:0] band_entry(input logic [4:0] channel);",
             "    // {code[3:0], vtune_target[7:0]}, vtune_target LSB = 5 mV",
             "    case (channel)"]
    for channel, target, code, tune in channels:
        label = f"5'd{channel}:"
        entry = f"band_entry = {{4'd{code}, 8'd{int(round(tune/VTUNE_LSB))}}};"
        lines.append(f"        {label:<6} {entry:<34} // {target:.1f} MHz at {tune:.4f} V")
    lines += ["        default: band_entry = 12'd0;", "    endcase", "endfunction", ""]
    with open(BAND_TABLE, "w") as handle:
        handle.write("\n".join(lines))
    for corner in CORNERS:
        print(f"model/coefficients/rostank_{corner}.coef written")
    print("rtl/rostank_band_table.svh written")


def main(arguments):
    try:
        if arguments[:1] == ["install"] and len(arguments) == 2:
            install(arguments[1])
        elif not arguments:
            bench()
        else:
            print(__doc__)
            return 2
    except BenchError as error:
        print(f"model bench: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
