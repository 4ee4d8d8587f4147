# ----------------------------------------------------------------------
# test_bench_measures.py  bench measurement includes on known signals
# ----------------------------------------------------------------------

import math
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_deck(folder, circuit, control, stop="30n", step="1p"):
    """Run a behavioural deck whose control block includes bench code."""
    deck = os.path.join(str(folder), "case.sp")
    with open(deck, "w") as handle:
        handle.write("* measurement case\n")
        handle.write(circuit + "\n")
        handle.write(".control\nset num_threads=1\n")
        if stop:
            handle.write(f"tran {step} {stop} 0 {step}\n")
        handle.write(control.replace("INCLUDE ", f".include {BENCHES}/") + "\n")
        handle.write(".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True,
                            cwd=str(folder), timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def echo(*names):
    return "\n".join(f'echo "{name} = $&{name}"' for name in names)


# ----------------------------------------------------------------------
# window.inc: one point's frequency, swing and drift
# ----------------------------------------------------------------------

WINDOW_SETUP = """
let vtank = v(tank)
let vregulated = v(reg)
let ts = 10n
let twindow = 10n
let ncycles = 24
let swing_settled = 0.8
let fdrift_limit_pct = 0.1
INCLUDE window.inc
""" + echo("fpoint", "swing", "counted", "fdrift_pct", "drift_mv")

STEADY_REG = "breg reg 0 v = 1.45"


def test_window_clean_sine(tmp_path):
    figures = run_deck(tmp_path, "btank tank 0 v = 0.8*sin(2*pi*4.321e9*time)\n" + STEADY_REG,
                       WINDOW_SETUP)
    assert figures["fpoint"] == pytest.approx(4.321e9, rel=1e-5)
    assert figures["swing"] == pytest.approx(0.8, rel=0.01)
    assert figures["counted"] == 1


def test_window_too_slow_for_its_count(tmp_path):
    figures = run_deck(tmp_path, "btank tank 0 v = 0.8*sin(2*pi*2.16e9*time)\n" + STEADY_REG,
                       WINDOW_SETUP)
    assert figures["counted"] == 0
    assert figures["fpoint"] == -1


def test_window_dying_tank(tmp_path):
    circuit = "btank tank 0 v = 0.8*exp(-time/2n)*sin(2*pi*4.321e9*time)\n" + STEADY_REG
    figures = run_deck(tmp_path, circuit, WINDOW_SETUP)
    assert figures["counted"] == 0


def test_window_drifting_frequency(tmp_path):
    # 0.4 % rise over the 10 ns window
    circuit = ("btank tank 0 v = 0.8*sin(2*pi*(4.321e9*time + 0.5*1.73e15*time*time))\n"
               + STEADY_REG)
    figures = run_deck(tmp_path, circuit, WINDOW_SETUP)
    assert figures["fdrift_pct"] > 0.1
    assert figures["counted"] == 0


def test_window_drifting_vreg(tmp_path):
    circuit = ("btank tank 0 v = 0.8*sin(2*pi*4.321e9*time)\n"
               "breg reg 0 v = 1.45 + 0.4e6*time")
    figures = run_deck(tmp_path, circuit, WINDOW_SETUP)
    assert figures["drift_mv"] == pytest.approx(2.0, rel=0.05)
    assert figures["counted"] == 0


def test_window_dead_tank(tmp_path):
    figures = run_deck(tmp_path, "btank tank 0 v = 0\n" + STEADY_REG, WINDOW_SETUP)
    assert figures["counted"] == 0
    assert figures["fpoint"] == -1


@pytest.mark.parametrize("f_true", [3.1e9, 5.5e9])
def test_window_trapezoid_correction(tmp_path, f_true):
    # a tank integrated at 8 ps runs at atan(pi f h)/(pi h); the window
    # takes it back to f
    step = 8e-12
    f_seen = math.atan(math.pi*f_true*step)/(math.pi*step)
    circuit = f"btank tank 0 v = 0.8*sin(2*pi*{f_seen!r}*time)\n" + STEADY_REG
    control = "set trapezoid_step = 8p\n" + WINDOW_SETUP
    figures = run_deck(tmp_path, circuit, control)
    assert f_seen < f_true*(1 - 0.002)
    assert figures["fpoint"] == pytest.approx(f_true, rel=2e-5)


# ----------------------------------------------------------------------
# points.inc: the reference swing and which points count
# ----------------------------------------------------------------------

# Three 20 ns points at 4.321, 4.5 and 4.8 GHz, each window the last 10 ns
# of its point. The tank's inner nodes stand in for xdut's.
def run_points(tmp_path, amplitudes, negative_node="tankn"):
    levels = " ".join(f"{a!r}" for a in amplitudes)
    amplitude = (f"(time < 20n ? {amplitudes[0]!r} : "
                 f"(time < 40n ? {amplitudes[1]!r} : {amplitudes[2]!r}))")
    frequency = "(time < 20n ? 4.321e9 : (time < 40n ? 4.5e9 : 4.8e9))"
    circuit = f"""
.subckt tank ground
bp tankp ground v = 0.75 + 0.5*{amplitude}*sin(2*pi*{frequency}*time)
bn {negative_node} ground v = 0.75 - 0.5*{amplitude}*sin(2*pi*{frequency}*time)
breg vreg ground v = 1.45
.ends tank
xdut 0 tank
* amplitudes {levels}
"""
    control = """
let npoints = 3
compose point_code values 11 4 0
compose point_vtune values 0.2 0.7 1.2
compose point_end values 20n 40n 60n
let twindow = 10n
let ncycles = 24
let fdrift_limit_pct = 0.1
INCLUDE points.inc
let f0 = f_mhz[0]
let f1 = f_mhz[1]
let f2 = f_mhz[2]
""" + echo("ncounted", "swing_settled", "f0", "f1", "f2")
    return run_deck(tmp_path, circuit, control, stop="60n")


def test_points_all_strong(tmp_path):
    figures = run_points(tmp_path, [0.8, 0.8, 0.8])
    assert figures["ncounted"] == 3
    assert figures["swing_settled"] == pytest.approx(0.8, rel=0.01)
    assert figures["f0"] == pytest.approx(4321, rel=1e-4)
    assert figures["f2"] == pytest.approx(4800, rel=1e-4)


@pytest.mark.parametrize("order", ["collapsed_first", "collapsed_last"])
def test_points_collapsed_swing_does_not_count(tmp_path, order):
    # a tank at 0.19 of the strong swing, as a barely started code 11
    amplitudes = [0.15, 0.8, 0.8] if order == "collapsed_first" else [0.8, 0.8, 0.15]
    collapsed = "f0" if order == "collapsed_first" else "f2"
    figures = run_points(tmp_path, amplitudes)
    assert figures["swing_settled"] == pytest.approx(0.8, rel=0.01)
    assert figures["ncounted"] == 2
    assert figures[collapsed] < 0
    assert figures["f1"] == pytest.approx(4500, rel=1e-4)


def test_points_reference_is_the_largest(tmp_path):
    # a quarter of 0.9 is 0.225: half of it would drop both weak points,
    # and the first point as reference would keep both
    figures = run_points(tmp_path, [0.21, 0.24, 0.9])
    assert figures["swing_settled"] == pytest.approx(0.9, rel=0.01)
    assert figures["ncounted"] == 2
    assert figures["f0"] < 0


def test_points_missing_tank_node(tmp_path):
    # v(xdut.tankn) does not exist
    figures = run_points(tmp_path, [0.8, 0.8, 0.8], negative_node="tankm")
    assert figures["ncounted"] == 0
    assert figures["f0"] < 0


def test_points_equal_small_swings_under_the_floor(tmp_path):
    # every point alike, so each meets half the reference, but none the floor
    figures = run_points(tmp_path, [0.05, 0.05, 0.05])
    assert figures["ncounted"] == 0
    assert figures["f1"] < 0


# ----------------------------------------------------------------------
# range.inc: per-code range, edges and overlap
# ----------------------------------------------------------------------

def range_case(tmp_path, codes, frequencies):
    control = (f"let npoints = {len(codes)}\n"
               f"compose point_code values {' '.join(map(str, codes))}\n"
               f"compose f_mhz values {' '.join(map(str, frequencies))}\n"
               "INCLUDE range.inc\n" + echo("f_low", "f_high", "overlap"))
    return run_deck(tmp_path, "r1 a 0 1k\nv1 a 0 1", control, stop=None)


@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_range_edges_and_overlap(tmp_path, order):
    pairs = {11: (3100, 3300), 10: (3250, 3420), 9: (3400, 3600), 0: (4900, 5500)}
    codes, frequencies = [], []
    for code, (low, high) in pairs.items():
        codes += [code, code]
        frequencies += [low, high] if order == "low_first" else [high, low]
    figures = range_case(tmp_path, codes, frequencies)
    assert figures["f_low"] == 3100
    assert figures["f_high"] == 5500
    # 11 over 10 overlaps by 50, 10 over 9 by 20: the smaller is taken
    assert figures["overlap"] == 20


@pytest.mark.parametrize("order", ["gap_first", "gap_last"])
def test_range_gap_is_negative(tmp_path, order):
    pairs = [(11, 3100, 3200), (10, 3250, 3420), (9, 3400, 3600)]
    if order == "gap_last":
        pairs = [(11, 3100, 3300), (10, 3250, 3380), (9, 3400, 3600)]
    codes, frequencies = [], []
    for code, low, high in pairs:
        codes += [code, code]
        frequencies += [low, high]
    figures = range_case(tmp_path, codes, frequencies)
    assert figures["overlap"] == -50 if order == "gap_first" else -20


# ----------------------------------------------------------------------
# reach.inc: channels no code reaches
# ----------------------------------------------------------------------

def reach_case(tmp_path, ranges):
    lows = " ".join(str(ranges.get(code, (1e12, 0))[0]) for code in range(12))
    highs = " ".join(str(ranges.get(code, (1e12, 0))[1]) for code in range(12))
    control = (f"compose code_min values {lows}\ncompose code_max values {highs}\n"
               "INCLUDE reach.inc\n"
               "let first = channel_mhz[0]\nlet second = channel_mhz[1]\n"
               "let tenth = channel_mhz[10]\nlet eleventh = channel_mhz[11]\n"
               "let last = channel_mhz[26]\nlet code_last = channel_code[26]\n"
               + echo("unreached", "first", "second", "tenth", "eleventh", "last", "code_last"))
    return run_deck(tmp_path, "r1 a 0 1k\nv1 a 0 1", control, stop=None)


def test_reach_channel_plan(tmp_path):
    figures = reach_case(tmp_path, {8: (3400, 3700), 1: (4800, 4960)})
    assert figures["first"] == pytest.approx(3473.2)
    assert figures["second"] == 3624
    assert figures["tenth"] == 3696
    assert figures["eleventh"] == 4810
    assert figures["last"] == 4960
    assert figures["unreached"] == 0
    assert figures["code_last"] == 1


def test_reach_counts_each_missing_channel(tmp_path):
    figures = reach_case(tmp_path, {8: (3500, 3700), 1: (4800, 4955)})
    # 3473.2 and 4960 are out of reach
    assert figures["unreached"] == 2
    assert figures["code_last"] == -1


# ----------------------------------------------------------------------
# startup.inc: final swing and time to 80 %
# ----------------------------------------------------------------------

STARTUP_SETUP = """
let vtank = v(tank)
let t_release = 2.1n
let tflat_start = 500n
let tflat_mid = 550n
let tflat_end = 600n
let tslice = 2n
INCLUDE startup.inc
""" + echo("final_swing", "flatness_pct", "t80")


@pytest.mark.parametrize("tau_ns", [30, 60])
def test_startup_time(tmp_path, tau_ns):
    circuit = (f"btank tank 0 v = (time > 20n ? 0.9*(1 - exp(-(time - 20n)/{tau_ns}n)) : 0)"
               "*sin(2*pi*4e9*time)")
    figures = run_deck(tmp_path, circuit, STARTUP_SETUP, stop="600n", step="10p")
    expected = 20e-9 + tau_ns*1e-9*1.6094 - 2.1e-9
    assert figures["final_swing"] == pytest.approx(0.9, rel=0.01)
    assert figures["flatness_pct"] < 1
    assert expected - 1e-9 <= figures["t80"] <= expected + 3e-9


def test_startup_never_reached(tmp_path):
    circuit = "btank tank 0 v = 0.9*(time > 520n ? 1 : 0.1)*sin(2*pi*4e9*time)"
    figures = run_deck(tmp_path, circuit, STARTUP_SETUP, stop="600n", step="10p")
    assert figures["t80"] == -1


# ----------------------------------------------------------------------
# ripple.inc: content of supply and vreg at one frequency
# ----------------------------------------------------------------------

def ripple_case(tmp_path, circuit, freq, cycles, stop, step):
    control = ("let vpin = v(pin)\nlet vregulated = v(reg)\n"
               f"let t_ripple = 100n\nlet ripple_freq = {freq}\n"
               f"let ripple_cycles = {cycles}\nINCLUDE ripple.inc\n"
               + echo("supply_ripple", "vreg_ripple"))
    return run_deck(tmp_path, circuit, control, stop=stop, step=step)


def test_ripple_amplitudes(tmp_path):
    circuit = ("bpin pin 0 v = 1.8 + 0.02*sin(2*pi*1e6*(time - 100n))\n"
               "breg reg 0 v = 1.45 + 0.002*sin(2*pi*1e6*(time - 100n) + 1)"
               " + 0.005*sin(2*pi*4e9*time)")
    figures = ripple_case(tmp_path, circuit, "1meg", 1, "1.1u", "20p")
    assert figures["supply_ripple"] == pytest.approx(0.02, rel=0.01)
    assert figures["vreg_ripple"] == pytest.approx(0.002, rel=0.02)


# two tones on both nodes, with the larger tone on vreg swapped between
# the cases, so that each frequency must pick its own amplitude
@pytest.mark.parametrize("reg_10,reg_30", [(0.004, 0.001), (0.001, 0.004)])
@pytest.mark.parametrize("freq,cycles", [("10meg", 2), ("30meg", 6)])
def test_ripple_two_tones(tmp_path, reg_10, reg_30, freq, cycles):
    circuit = ("bpin pin 0 v = 1.8 + 0.01*sin(2*pi*10e6*(time - 100n))"
               " + 0.01*sin(2*pi*30e6*(time - 100n) + 0.5)\n"
               f"breg reg 0 v = 1.45 + {reg_10}*sin(2*pi*10e6*(time - 100n) + 1)"
               f" + {reg_30}*cos(2*pi*30e6*(time - 100n))")
    figures = ripple_case(tmp_path, circuit, freq, cycles, "320n", "10p")
    expected = reg_10 if freq == "10meg" else reg_30
    assert figures["supply_ripple"] == pytest.approx(0.01, rel=0.01)
    assert figures["vreg_ripple"] == pytest.approx(expected, rel=0.02)


# ----------------------------------------------------------------------
# ratio.inc: divided output against the tank
# ----------------------------------------------------------------------

@pytest.mark.parametrize("ratio,divided_hz,expected_pct", [
    (4, 1e9, 0.0), (2, 2e9, 0.0), (4, 4e9/3, 33.33), (2, 1e9, 50.0)])
def test_ratio_error(tmp_path, ratio, divided_hz, expected_pct):
    circuit = ("btank tank 0 v = 0.8*sin(2*pi*4e9*time)\n"
               f"bdiv div 0 v = 0.9*tanh(20*sin(2*pi*{divided_hz}*time + 0.3))")
    control = (f"let vtank = v(tank)\nlet vdivided = v(div)\nlet ratio = {ratio}\n"
               "let ts = 5n\nlet te = 45n\nlet ncycles = 48\nINCLUDE ratio.inc\n"
               + echo("ratio_error_pct"))
    figures = run_deck(tmp_path, circuit, control, stop="50n", step="2p")
    assert figures["ratio_error_pct"] == pytest.approx(expected_pct, abs=0.01)


def test_ratio_missing_output(tmp_path):
    circuit = "btank tank 0 v = 0.8*sin(2*pi*4e9*time)\nbdiv div 0 v = -0.5"
    control = ("let vtank = v(tank)\nlet vdivided = v(div)\nlet ratio = 4\n"
               "let ts = 5n\nlet te = 45n\nlet ncycles = 48\nINCLUDE ratio.inc\n"
               + echo("ratio_error_pct"))
    figures = run_deck(tmp_path, circuit, control, stop="50n", step="2p")
    assert figures["ratio_error_pct"] == -1


# a divided output that stops within the span: its first rise is found and
# its last is not, which must not leave a figure
def test_ratio_output_that_stops(tmp_path):
    circuit = ("btank tank 0 v = 0.8*sin(2*pi*4e9*time)\n"
               "bdiv div 0 v = time < 15n ? 0.9*tanh(20*sin(2*pi*1e9*time + 0.3)) : -0.5")
    control = ("let vtank = v(tank)\nlet vdivided = v(div)\nlet ratio = 4\n"
               "let ts = 5n\nlet te = 45n\nlet ncycles = 48\nINCLUDE ratio.inc\n"
               + echo("ratio_error_pct"))
    figures = run_deck(tmp_path, circuit, control, stop="50n", step="2p")
    assert figures["ratio_error_pct"] == -1


# ----------------------------------------------------------------------
# dwell.inc: point lengths from the code and tuning steps
# ----------------------------------------------------------------------

def run_dwell(tmp_path, codes, vtunes):
    control = f"""
let npoints = {len(codes)}
compose point_code values {' '.join(str(code) for code in codes)}
compose point_vtune values {' '.join(str(level) for level in vtunes)}
let point_time = vector(npoints)
let point_time[0] = 200n
let dwell = 30n
let unit_dwell = 2n
let vtune_dwell = 60n
INCLUDE dwell.inc
let k = 0
while k < npoints
  let length_ns = point_time[k]*1e9
  echo "length$&k = $&length_ns"
  let k = k + 1
end
"""
    figures = run_deck(tmp_path, "r1 a 0 1k\nv1 a 0 1", control, stop=None)
    return [figures.get(f"length{k}") for k in range(len(codes))]


def test_dwell_units_turned_off(tmp_path):
    # 11 to 10 turns off one unit, 10 to 7 eight, 7 to 8 seven with a 1 V step
    lengths = run_dwell(tmp_path, [11, 10, 7, 8, 8], [0.2, 0.2, 0.2, 1.2, 0.2])
    assert lengths == pytest.approx([200, 32, 46, 104, 90], abs=1e-6)


def test_dwell_units_turned_on_cost_nothing(tmp_path):
    # the same codes upwards only turn units on
    lengths = run_dwell(tmp_path, [0, 1, 3, 7, 15], [0.7, 0.7, 0.7, 0.7, 0.7])
    assert lengths == pytest.approx([200, 30, 30, 30, 30], abs=1e-6)


def test_dwell_missing_setting_fails(tmp_path):
    control = """
let npoints = 2
compose point_code values 3 2
compose point_vtune values 0.2 0.2
let point_time = vector(npoints)
INCLUDE dwell.inc
echo "length1 = $&point_time[1]"
"""
    figures = run_deck(tmp_path, "r1 a 0 1k\nv1 a 0 1", control, stop=None)
    assert "length1" not in figures


# ----------------------------------------------------------------------
# switch.inc: bank switch voltages in settled windows
# ----------------------------------------------------------------------

# Three 20 ns points with 5 ns windows at their ends. Bit 0 is off at
# codes 2 and 8, bit 3 at code 2. Outside the windows the nodes dip to
# -0.6 V and peak at 1.9 V, as code steps make them.
SWITCH_POINTS = """
let npoints = 3
let point_end = vector(3)
let point_end[0] = 20n
let point_end[1] = 40n
let point_end[2] = 60n
let twindow = 5n
let tsettled = 15n
let tstop = 60n
let bias_settle = 0
let sp0 = v(sp0)
let sn0 = v(sn0)
let gate0 = v(gate0)
let sp3 = v(sp3)
let sn3 = v(sn3)
let gate3 = v(gate3)
"""
SWITCH_ECHO = echo("switch_valid", "off_trough", "off_peak", "junction_peak", "noff", "step_node_trough",
                   "step_node_peak", "step_junction_peak")


def in_window(expression, outside):
    windows = " || ".join(f"(time > {end - 6}n && time < {end + 1}n)" for end in (20, 40, 60))
    return f"(({windows}) ? ({expression}) : ({outside}))"


def switch_circuit(center0, amplitude0, center3, amplitude3):
    wave = "sin(2*pi*1e9*time)"
    return "\n".join([
        f"bsp0 sp0 0 v = {in_window(f'{center0} + {amplitude0}*{wave}', '-0.6')}",
        f"bsn0 sn0 0 v = {in_window(f'{center0} - {amplitude0}*{wave}', '1.9')}",
        "bgate0 gate0 0 v = 0",
        f"bsp3 sp3 0 v = {in_window(f'{center3} + {amplitude3}*{wave}', '0.7')}",
        f"bsn3 sn3 0 v = {in_window(f'{center3} - {amplitude3}*{wave}', '0.7')}",
        "bgate3 gate3 0 v = 0"])


def run_switch(tmp_path, circuit, codes, bias_settle="0"):
    control = (SWITCH_POINTS + f"let bias_settle = {bias_settle}\n"
               + f"compose point_code values {codes}\nINCLUDE switch.inc\n" + SWITCH_ECHO)
    return run_deck(tmp_path, circuit, control, stop="60n", step="10p")


# bit 0's unit swings 0.6 V in one window and 0.3 V in the others
@pytest.mark.parametrize("wide", ["(time < 30n ? 0.6 : 0.3)", "(time > 50n ? 0.6 : 0.3)"])
def test_switch_settled_windows(tmp_path, wide):
    figures = run_switch(tmp_path, switch_circuit(0.7, wide, 0.8, 0.2), "2 8 2")
    assert figures["switch_valid"] == 1
    assert figures["noff"] == 5
    assert figures["off_trough"] == pytest.approx(0.1, abs=0.01)
    assert figures["off_peak"] == pytest.approx(1.3, abs=0.01)
    assert figures["junction_peak"] == pytest.approx(1.3, abs=0.01)
    assert figures["step_node_trough"] == pytest.approx(-0.6, abs=0.01)
    assert figures["step_node_peak"] == pytest.approx(1.9, abs=0.01)
    assert figures["step_junction_peak"] == pytest.approx(2.5, abs=0.01)


# with 30 ns to settle, bit 0's first window (off from 0 ns) and bit 3's
# last (off again from 40 ns) are left out, whichever window swings widest
@pytest.mark.parametrize("wide, trough", [("(time < 30n ? 0.6 : 0.3)", 0.4), ("(time > 50n ? 0.6 : 0.3)", 0.1)])
def test_switch_unsettled_windows_left_out(tmp_path, wide, trough):
    figures = run_switch(tmp_path, switch_circuit(0.7, wide, 0.8, 0.2), "2 8 2", bias_settle="30n")
    assert figures["switch_valid"] == 1
    assert figures["noff"] == 2
    assert figures["off_trough"] == pytest.approx(trough, abs=0.01)
    assert figures["step_node_trough"] == pytest.approx(-0.6, abs=0.01)


def test_switch_only_off_bits_count(tmp_path):
    # bit 3's unit swings widest, but it is on at code 8
    figures = run_switch(tmp_path, switch_circuit(0.8, 0.2, 0.7, 0.6), "0 8 0")
    assert figures["noff"] == 5
    assert figures["off_trough"] == pytest.approx(0.1, abs=0.01)
    figures = run_switch(tmp_path, switch_circuit(0.8, 0.2, 0.7, 0.6), "8 8 8")
    assert figures["noff"] == 3
    assert figures["off_trough"] == pytest.approx(0.6, abs=0.01)
    assert figures["off_peak"] == pytest.approx(1.0, abs=0.01)


def test_switch_on_units_are_not_off_nodes(tmp_path):
    # bits 0 and 3 on at code 9: no window holds an off unit
    figures = run_switch(tmp_path, switch_circuit(0.0, 0.05, 0.0, 0.05), "9 9 9")
    assert figures["noff"] == 0
    assert figures["switch_valid"] == 0
    assert figures["junction_peak"] == pytest.approx(0.1, abs=0.01)


def test_switch_missing_node_is_not_valid(tmp_path):
    circuit = switch_circuit(0.7, 0.6, 0.8, 0.3).replace("bsn3 sn3", "bsn3 sx3")
    figures = run_switch(tmp_path, circuit, "2 8 2")
    assert figures.get("switch_valid", 0) == 0


# ----------------------------------------------------------------------
# rails.inc: how far a CMOS output stops short of its rails
# ----------------------------------------------------------------------

def run_rails(tmp_path, output, top="1.8", ncycles=8):
    circuit = (f"bout out 0 v = {output}\n"
               f"btop top 0 v = {top}\n"
               "bbottom bottom 0 v = 0")
    control = (f"let vlevel = v(out)\nlet vtop = v(top)\nlet vbottom = v(bottom)\n"
               f"let tstart = 2n\nlet period = 1n\nlet ncycles = {ncycles}\n"
               "INCLUDE rails.inc\n" + echo("rail_gap"))
    return run_deck(tmp_path, circuit, control, stop="12n", step="5p")


def test_rails_full_swing(tmp_path):
    # a clock from 0 to 1.8 V stops short of neither rail
    figures = run_rails(tmp_path, "0.9 + 0.9*sin(2*pi*1e9*time)")
    assert figures["rail_gap"] == pytest.approx(0.0, abs=2e-3)


@pytest.mark.parametrize("high,low,expected", [
    (1.6, 0.1, 0.2), (1.75, 0.3, 0.3)])
def test_rails_worst_side(tmp_path, high, low, expected):
    # the larger of the two gaps, whichever rail it is on
    middle = (high + low)/2
    amplitude = (high - low)/2
    figures = run_rails(tmp_path, f"{middle!r} + {amplitude!r}*sin(2*pi*1e9*time)")
    assert figures["rail_gap"] == pytest.approx(expected, abs=3e-3)


def test_rails_one_weak_cycle(tmp_path):
    # the fifth cycle from 2 ns only reaches 1.2 V
    output = "0.9 + ((time > 6e-9) && (time < 7e-9) ? 0.3 : 0.9)*sin(2*pi*1e9*time)"
    figures = run_rails(tmp_path, output)
    assert figures["rail_gap"] == pytest.approx(0.6, abs=3e-3)


def test_rails_beyond_a_rail_counts_as_none(tmp_path):
    # overshoot above the top rail and a 0.2 V low level
    figures = run_rails(tmp_path, "1.0 + 0.8*sin(2*pi*1e9*time)", top="1.7")
    assert figures["rail_gap"] == pytest.approx(0.2, abs=3e-3)


def test_rails_window_past_the_run(tmp_path):
    # 12 cycles from 2 ns do not fit in a 12 ns run
    figures = run_rails(tmp_path, "0.9 + 0.9*sin(2*pi*1e9*time)", ncycles=12)
    assert figures["rail_gap"] == -1


def test_rails_missing_output(tmp_path):
    circuit = "btop top 0 v = 1.8\nbbottom bottom 0 v = 0"
    control = ("let vlevel = v(out)\nlet vtop = v(top)\nlet vbottom = v(bottom)\n"
               "let tstart = 2n\nlet period = 1n\nlet ncycles = 8\n"
               "INCLUDE rails.inc\n" + echo("rail_gap"))
    figures = run_deck(tmp_path, circuit, control, stop="12n", step="5p")
    assert figures.get("rail_gap", -1) == -1
