#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model_bench.py  block runs, fit and Icarus check of rostank_model
# ----------------------------------------------------------------------
"""usage: model_bench.py                 the model bench at one corner, under signoff
       model_bench.py temperature     the committed table against the transistors
                                      at the far temperature, under signoff
       model_bench.py install FOLDER  copy a three-corner run of the model and push
                                      benches into the committed tables

The bench runs the tank in ngspice at the corner (fit and comparison
points in one settled run, then the temperature fit points at the far end
of the temperature range), fits the coefficient table with the committed
table's supply term, and evaluates the model in Icarus at the comparison
points and over every code and tuning voltage.
"""

import os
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
TEMPERATURE_RANGE = (-40.0, 85.0)
MAIN_POINTS = 40
FAR_FIT_POINTS = 6
FAR_CHECK_POINTS = 5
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


def write_points(path, settings):
    with open(path, "w") as handle:
        for code, vtune in settings:
            handle.write(f"{code} {vtune:.9g}\n")


def run_model(binary, folder, name, table, vdd, temp, points_file=None, curves=True, channels=True):
    """One Icarus run of model_tb; points, curves and channels as asked."""
    log = os.path.join(folder, f"{name}.log")
    command = ["vvp", "-n", binary, f"+coefficients={table}", f"+vdd={vdd:.9g}", f"+temp={temp:.9g}"]
    if points_file:
        command.append(f"+points={points_file}")
    if not curves:
        command.append("+points_only")
    elif not channels:
        command.append("+no_channels")
    result = subprocess.run(command, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the model run failed, see {log}")
    return read_model_log(log, CODES*CURVE_POINTS if curves else 0, CHANNELS if curves and channels else 0)


def read_model_log(log, curve_count=CODES*CURVE_POINTS, channel_count=CHANNELS):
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
    if len(curves) != curve_count or len(channels) != channel_count:
        raise BenchError(f"{log}: {len(curves)} curve points and {len(channels)} channels "
                         f"where {curve_count} and {channel_count} were asked")
    return values, curves, channels


def check_agreement(values, points, table, vdd, temp):
    """The model in Icarus against the fit's own equations, point by point."""
    if len(values) != len(points):
        raise BenchError(f"the model gave {len(values)} points where {len(points)} were asked")
    for (code, tune, mhz), point in zip(values, points):
        python_mhz = model_fit.frequency_of(table, point["code"], point["vtune"], vdd, temp)/1e6
        if code != point["code"] or abs(tune - point["vtune"]) > 1e-4 or abs(mhz/python_mhz - 1) > MODEL_AGREEMENT:
            raise BenchError(f"rostank_model.sv gives {mhz} MHz at code {code}, {tune} V and {temp:g} C "
                             f"where the fit's equations give {python_mhz:.6f} MHz")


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

def environment():
    try:
        return {"corner": os.environ["SIGNOFF_CORNER"], "folder": os.environ["SIGNOFF_DIR"],
                "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}
    except (KeyError, ValueError) as error:
        raise BenchError(f"the sign-off environment is incomplete: {error}")


def committed_table(corner):
    return os.path.join(COMMITTED, f"rostank_{corner}.coef")


def cpu_seconds(started):
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    finished = os.times()
    own = finished.user + finished.system - started.user - started.system
    return children.ru_utime + children.ru_stime + own


def print_points(label, points, values):
    for point, (_, _, mhz) in zip(points, values):
        spice = point["f"]/1e6
        print(f"{label}{point['code']} {point['vtune']:.2f} {spice:.3f} {mhz:.3f} "
              f"{(mhz/spice - 1)*100:.4f}")


def bench():
    run = environment()
    corner, folder, vdd, temp = run["corner"], run["folder"], run["vdd"], run["temp"]
    started = os.times()
    far_temperature = far_end(temp, TEMPERATURE_RANGE)
    committed_path = committed_table(corner)

    # The supply term is the committed table's, which make model-tables takes
    # from the push bench. Without it the fit still runs with none, so that
    # a first table can be made.
    try:
        supply = model_fit.read_terms(committed_path, model_fit.SUPPLY_NAMES)
        supply_problem = None
    except (OSError, FitError) as error:
        supply = {"supply_nominal": vdd, "supply_coefficient": 0.0}
        supply_problem = f"no supply term from the committed table: {error}"

    # block runs
    main = run_spice(folder, "model_main", f"rostank model bench, fit and comparison points at {corner}",
                     run["header"], run["netlist"], {}, "model.sp", MAIN_POINTS)
    cpu_main = cpu_seconds(started)
    far = run_spice(folder, "model_temperature",
                    f"rostank model bench, temperature fit points at {far_temperature:g} C at {corner}",
                    run["header"], run["netlist"], {"model_temperature": far_temperature, "point_set": 0},
                    "model_temperature.sp", FAR_FIT_POINTS)
    cpu_far = cpu_seconds(started) - cpu_main

    # fit
    try:
        table = model_fit.fit_model(main, model_fit.coil_inductance(COIL), supply, temp, far, far_temperature)
    except (OSError, FitError) as error:
        raise BenchError(f"the fit failed: {error}")
    table_path = os.path.join(folder, f"rostank_{corner}.coef")
    model_fit.write_table(table_path, table, [
        f"rostank_{corner}.coef  coefficients of rostank_model at {corner}",
        "generated by scripts/model_bench.py, the model bench's generator, from its run",
        f"at {corner} (extracted core, ngspice at 10 ps steps, fit on codes 0, 1, 2, 4 and 8",
        f"at 0.2, 0.7 and 1.2 V, temperature terms from codes 0 and 8 at {far_temperature:g} C,",
        f"supply term from the committed table) in {folder}, commit {commit()}",
    ])

    # Icarus: the fresh table at both temperatures
    fit_points = model_fit.fit_settings(main)
    compared = comparison_points(main)
    points_file = os.path.join(folder, "model_points.txt")
    write_points(points_file, [(p["code"], p["vtune"]) for p in fit_points + compared])
    far_file = os.path.join(folder, "model_far_points.txt")
    write_points(far_file, [(p["code"], p["vtune"]) for p in far])
    binary = compile_model(folder)
    values, curves, channels = run_model(binary, folder, "model_icarus", table_path, vdd, temp, points_file)
    check_agreement(values, fit_points + compared, table, vdd, temp)
    far_values, far_curves, _ = run_model(binary, folder, "model_icarus_far", table_path, vdd,
                                          far_temperature, far_file, channels=False)
    check_agreement(far_values, far, table, vdd, far_temperature)

    # report
    print_points("point fit ", fit_points, values)
    print_points("point ", compared, values[len(fit_points):])
    print(f"far temperature {far_temperature:g} C")
    print_points("far_point fit ", far, far_values)
    for code, tune, mhz in curves:
        print(f"curve {code} {tune:.2f} {mhz:.3f}")
    for channel, target, code, tune in channels:
        if code is None:
            print(f"channel {channel} {target:.1f} unreached")
        else:
            print(f"channel {channel} {target:.1f} {code} {tune:.4f}")
    for name in model_fit.SUPPLY_NAMES + model_fit.TEMPERATURE_NAMES:
        print(f"term {name} {table[name]:.6g}")

    error = worst_error([(p["f"], mhz*1e6) for p, (_, _, mhz) in zip(compared, values[len(fit_points):])])
    unreached = sum(1 for channel in channels if channel[2] is None)
    print(f"error_pct = {error:.4f}")
    print(f"unreached = {unreached}")

    # committed table against the fresh one, at both temperatures
    problems = [supply_problem] if supply_problem else []
    try:
        _, committed_curves, _ = run_model(binary, folder, "model_committed", committed_path, vdd, temp,
                                           channels=False)
        _, committed_far, _ = run_model(binary, folder, "model_committed_far", committed_path, vdd,
                                        far_temperature, channels=False)
        moved = max(table_shift(curves, committed_curves), table_shift(far_curves, committed_far))
        print(f"table_shift_pct = {moved:.4f}")
    except BenchError as error:
        problems.append(f"no table shift against {committed_path}: {error}")

    # A committed table that cannot be read leaves model_table without its
    # figure, so that row fails, while the transistor comparison still counts.
    print(f"cpu {cpu_seconds(started):.1f} s: main run {cpu_main:.1f} s, far-temperature run {cpu_far:.1f} s")
    for problem in problems:
        print(f"model bench: {problem}")


def temperature_bench():
    """The committed table at the far temperature against points that no
    fit uses."""
    run = environment()
    corner, folder, vdd, temp = run["corner"], run["folder"], run["vdd"], run["temp"]
    started = os.times()
    far_temperature = far_end(temp, TEMPERATURE_RANGE)
    committed_path = committed_table(corner)
    if not os.path.exists(committed_path):
        raise BenchError(f"no committed table {committed_path}")

    points = run_spice(folder, "model_check",
                       f"rostank model check points at {far_temperature:g} C at {corner}",
                       run["header"], run["netlist"], {"model_temperature": far_temperature, "point_set": 1},
                       "model_temperature.sp", FAR_CHECK_POINTS)
    points_file = os.path.join(folder, "model_check_points.txt")
    write_points(points_file, [(p["code"], p["vtune"]) for p in points])
    binary = compile_model(folder)
    values, _, _ = run_model(binary, folder, "model_check_icarus", committed_path, vdd, far_temperature,
                             points_file, curves=False)
    if len(values) != len(points):
        raise BenchError(f"the model gave {len(values)} points where {len(points)} were asked")

    print(f"far temperature {far_temperature:g} C")
    print_points("far_point ", points, values)
    print(f"cpu {cpu_seconds(started):.1f} s")
    print(f"error_pct = {worst_error([(p['f'], v[2]*1e6) for p, v in zip(points, values)]):.4f}")


# ----------------------------------------------------------------------
# Committed tables
# ----------------------------------------------------------------------

def supply_coefficient(table, push_folder):
    """The supply term that gives the push bench's settled pushing at its own
    code and tuning voltage."""
    import frequency_step
    try:
        figures = frequency_step.measure(push_folder)
        windows = frequency_step.read_windows(os.path.join(push_folder, "push_windows.txt"))
    except (OSError, frequency_step.MeasurementError) as error:
        raise BenchError(f"no pushing in {push_folder}: {error}")
    if not figures["settled"]:
        raise BenchError(f"{push_folder}: the pushing had not settled")
    plain = dict(table, supply_coefficient=0.0)
    tank = model_fit.frequency_of(plain, int(windows["code"]), windows["vtune"], table["supply_nominal"],
                                  table["temperature_nominal"])
    pushing = figures["pushing_late_mhz_per_v"]
    return pushing*1e6/tank, pushing, int(windows["code"]), windows["vtune"]


def install(out):
    """Copy the fresh tables of a three-corner run with the push bench's
    supply terms, and write the band table."""
    tables = {}
    notes = {}
    for corner in CORNERS:
        path = os.path.join(out, "spec", "model", corner, f"rostank_{corner}.coef")
        try:
            tables[corner] = model_fit.read_table(path)
        except (OSError, FitError) as error:
            raise BenchError(f"no fresh table for {corner}: {error}")
        coefficient, pushing, code, vtune = supply_coefficient(tables[corner],
                                                               os.path.join(out, "spec", "push", corner))
        tables[corner]["supply_coefficient"] = coefficient
        notes[corner] = f"{pushing:+.4f} MHz/V at code {code}, {vtune:.4f} V"
    _, _, channels = read_model_log(os.path.join(out, "spec", "model", "tt", "model_icarus.log"))
    unreached = [str(channel) for channel, _, code, _ in channels if code is None]
    if unreached:
        raise BenchError(f"channel {', '.join(unreached)} unreached at tt, so no band table is written")

    source = f"the model and push benches' runs in {out} (make model-tables), commit {commit()}"
    os.makedirs(COMMITTED, exist_ok=True)
    for corner, table in tables.items():
        model_fit.write_table(committed_table(corner), table, [
            f"rostank_{corner}.coef  coefficients of rostank_model at {corner}",
            "generated by scripts/model_bench.py, the model bench's generator, from",
            f"{source}, at {corner} on the extracted core,",
            f"supply term from the push bench's settled pushing of {notes[corner]}",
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
        print(f"model/coefficients/rostank_{corner}.coef written, supply term from {notes[corner]}")
    print("rtl/rostank_band_table.svh written")


def main(arguments):
    try:
        if arguments[:1] == ["install"] and len(arguments) == 2:
            install(arguments[1])
        elif arguments == ["temperature"]:
            temperature_bench()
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
