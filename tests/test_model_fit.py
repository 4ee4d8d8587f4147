# ----------------------------------------------------------------------
# test_model_fit.py  model fit on a synthetic tank of known values
# ----------------------------------------------------------------------

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402

KNOWN = model_fit.read_table(os.path.join(CASES, "known.coef"))
SUPPLY = {"supply_nominal": 1.8, "supply_coefficient": -3.1e-05}
FAR_TEMPERATURE = -40.0
FAR_SETTINGS = [(0, 1.2), (0, 0.7), (0, 0.2), (8, 0.2), (8, 0.7)]


def synthetic_points(table, settings, temp=27.0):
    points = []
    for code, vtune in settings:
        points.append({"code": code, "vtune": vtune, "counted": True,
                       "f": model_fit.frequency_of(table, code, vtune, 1.8, temp),
                       "swing": model_fit.swing_of(table, code, vtune, temp - table["temperature_nominal"])})
    return points


def fit_settings():
    return [(code, vtune) for code in model_fit.FIT_CODES for vtune in model_fit.FIT_TUNES] + list(model_fit.FIT_EXTRA)


def fit_known(table=KNOWN, far_temperature=FAR_TEMPERATURE):
    points = synthetic_points(table, fit_settings())
    far = synthetic_points(table, FAR_SETTINGS, far_temperature)
    return model_fit.fit_model(points, table["tank_inductance"], SUPPLY, 27.0, far, far_temperature)


# ----------------------------------------------------------------------
# coefficients recovered
# ----------------------------------------------------------------------

def test_known_tank_recovered():
    table = fit_known()
    for name in ("fixed_capacitance", "bit0_capacitance", "bit1_capacitance", "bit2_capacitance",
                 "bit3_capacitance", "varactor_span", "varactor_center", "tank_swing",
                 "bit0_swing_ratio", "bit3_swing_ratio", "tune_swing_slope"):
        assert table[name] == pytest.approx(KNOWN[name], rel=0.01), name
    assert table["varactor_span_per_swing"] == pytest.approx(KNOWN["varactor_span_per_swing"], rel=0.1)
    assert table["varactor_center_per_swing"] == pytest.approx(KNOWN["varactor_center_per_swing"], rel=0.1)
    assert table["tank_inductance"] == KNOWN["tank_inductance"]


def test_supply_term_is_the_one_given():
    table = fit_known()
    assert table["supply_coefficient"] == SUPPLY["supply_coefficient"]
    assert table["supply_nominal"] == 1.8 and table["temperature_nominal"] == 27.0


@pytest.mark.parametrize("far_temperature", [-40.0, 85.0])
def test_known_temperature_terms_recovered(far_temperature):
    table = fit_known(far_temperature=far_temperature)
    for name in model_fit.TEMPERATURE_NAMES:
        assert table[name] == pytest.approx(KNOWN[name], rel=0.05), name


@pytest.mark.parametrize("name", model_fit.TEMPERATURE_NAMES)
def test_opposite_temperature_signs_recovered(name):
    flipped = dict(KNOWN)
    flipped[name] = -KNOWN[name]
    table = fit_known(flipped)
    assert table[name] == pytest.approx(flipped[name], rel=0.05)


def test_temperature_moves_the_edges_apart():
    # the centre moving up with temperature lowers the top of the range
    # more than the bottom, as the transistors do at 85 C
    warm = dict(KNOWN, fixed_capacitance_per_kelvin=0.0, bank_capacitance_per_kelvin=0.0,
                varactor_span_per_kelvin=0.0, swing_per_kelvin=0.0)
    high = model_fit.frequency_of(warm, 0, 1.2, 1.8, 85.0)/model_fit.frequency_of(warm, 0, 1.2, 1.8, 27.0)
    low = model_fit.frequency_of(warm, 11, 0.2, 1.8, 85.0)/model_fit.frequency_of(warm, 11, 0.2, 1.8, 27.0)
    assert high < 1 - 1e-3
    assert abs(low - 1) < 0.2*abs(high - 1)


def test_temperature_fit_needs_enough_points():
    far = synthetic_points(KNOWN, FAR_SETTINGS[:4], FAR_TEMPERATURE)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_temperature(KNOWN, far, FAR_TEMPERATURE)


def test_temperature_fit_needs_another_temperature():
    far = synthetic_points(KNOWN, FAR_SETTINGS, 27.0)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_temperature(KNOWN, far, 27.0)


def test_temperature_fit_needs_a_swing():
    far = synthetic_points(KNOWN, FAR_SETTINGS, FAR_TEMPERATURE)
    far[2]["swing"] = 0.0
    with pytest.raises(model_fit.FitError):
        model_fit.fit_temperature(KNOWN, far, FAR_TEMPERATURE)


def test_known_tank_interpolates_between_fit_points():
    table = fit_known()
    for code in range(12):
        for vtune in model_fit.COMPARE_TUNES:
            expected = model_fit.frequency_of(KNOWN, code, vtune, 1.8, 27.0)
            assert model_fit.frequency_of(table, code, vtune, 1.8, 27.0) == pytest.approx(expected, rel=1e-4)


def test_bit_doubled_is_seen():
    doubled = dict(KNOWN, bit2_capacitance=2*KNOWN["bit2_capacitance"])
    table = fit_known(doubled)
    assert table["bit2_capacitance"] == pytest.approx(doubled["bit2_capacitance"], rel=0.01)


def test_flat_tank_fits_without_failing():
    flat = dict(KNOWN, varactor_span=1e-18)
    table = fit_known(flat)
    for code in range(12):
        low = model_fit.frequency_of(table, code, 0.2, 1.8, 27.0)
        high = model_fit.frequency_of(table, code, 1.2, 1.8, 27.0)
        assert abs(high/low - 1) < 1e-3


# the coil with both leads in series
def test_coil_inductance_read_from_its_subcircuit():
    assert model_fit.coil_inductance(os.path.join(ROOT, "spice", "rostank_inductor.spice")) == pytest.approx(1.66e-9 + 2*16.89e-12)


@pytest.mark.parametrize("case,inductance", [("coil_leads_series.spice", 1.87e-9),
                                             ("coil_parallel.spice", 1.78e-9)])
def test_coil_and_leads_in_series(case, inductance):
    assert model_fit.coil_inductance(os.path.join(CASES, case)) == pytest.approx(inductance, rel=1e-9)


@pytest.mark.parametrize("case,message", [
    ("coil_expression.spice", "expression"),
    ("coil_mutual.spice", "mutual inductance"),
    ("coil_missing.spice", "no subcircuit rostank_inductor"),
    ("coil_no_ends.spice", "no .ends"),
    ("coil_three_ports.spice", "joins 4 ports"),
    ("coil_garbled.spice", "not a SPICE number"),
    ("coil_instance.spice", "cannot be read"),
    ("coil_open.spice", "no inductor path"),
])
def test_unreadable_coil_fails(case, message):
    with pytest.raises(model_fit.FitError, match=message):
        model_fit.coil_inductance(os.path.join(CASES, case))


def test_missing_coil_file_fails():
    with pytest.raises(OSError):
        model_fit.coil_inductance(os.path.join(CASES, "absent.spice"))


@pytest.mark.parametrize("text,value", [("0.89n", 0.89e-9), ("890p", 0.89e-9), ("0.89nH", 0.89e-9),
                                        ("8.9e-10", 0.89e-9), ("1.2meg", 1.2e6), ("5.033", 5.033)])
def test_spice_values(text, value):
    assert model_fit.spice_value(text) == pytest.approx(value)


# ----------------------------------------------------------------------
# supply term of a committed table
# ----------------------------------------------------------------------

def test_supply_term_read_from_a_table_of_the_old_format():
    terms = model_fit.read_terms(os.path.join(CASES, "old_format.coef"), model_fit.SUPPLY_NAMES)
    assert terms == {"supply_nominal": 1.8, "supply_coefficient": -3.1e-05}


@pytest.mark.parametrize("case", ["garbled.coef", "extra_word.coef", "missing_name.coef"])
def test_supply_term_of_a_bad_table_fails(case):
    with pytest.raises(model_fit.FitError):
        model_fit.read_terms(os.path.join(CASES, case), model_fit.SUPPLY_NAMES)


def test_supply_term_given_twice_fails(tmp_path):
    path = tmp_path/"twice.coef"
    path.write_text("supply_nominal 1.8\nsupply_coefficient 1e-5\nsupply_coefficient 2e-5\n")
    with pytest.raises(model_fit.FitError, match="given twice"):
        model_fit.read_terms(str(path), model_fit.SUPPLY_NAMES)


# ----------------------------------------------------------------------
# worst error and table shift, both orders
# ----------------------------------------------------------------------

def test_worst_error_both_orders():
    pairs = [(4000e6, 4004e6), (3500e6, 3489.5e6), (5000e6, 5000.5e6)]
    assert model_bench.worst_error(pairs) == pytest.approx(0.3)
    assert model_bench.worst_error(list(reversed(pairs))) == pytest.approx(0.3)


def test_worst_error_of_nothing_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.worst_error([])


def test_table_shift_both_orders():
    fresh = [(0, 0.2, 4000.0), (0, 0.25, 4100.0), (1, 0.2, 3900.0)]
    committed = [(0, 0.2, 4002.0), (0, 0.25, 4100.0), (1, 0.2, 3898.05)]
    assert model_bench.table_shift(fresh, committed) == pytest.approx(0.05)
    assert model_bench.table_shift(list(reversed(fresh)), list(reversed(committed))) == pytest.approx(0.05)


def test_table_shift_needs_every_point():
    with pytest.raises(model_bench.BenchError):
        model_bench.table_shift([(0, 0.2, 4000.0), (0, 0.25, 4100.0)], [(0, 0.2, 4000.0)])


# ----------------------------------------------------------------------
# tables and points that must fail
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case", ["garbled.coef", "extra_word.coef", "unknown_name.coef", "missing_name.coef", "twice.coef"])
def test_bad_table_fails(case):
    with pytest.raises(model_fit.FitError):
        model_fit.read_table(os.path.join(CASES, case))


def test_missing_table_fails():
    with pytest.raises(OSError):
        model_fit.read_table(os.path.join(CASES, "absent.coef"))


def test_fit_needs_every_fit_point():
    points = synthetic_points(KNOWN, fit_settings()[:-1])
    with pytest.raises(model_fit.FitError):
        model_fit.fit_settings(points)


def test_garbled_point_line_fails():
    with open(os.path.join(CASES, "garbled_main.log")) as handle:
        text = handle.read()
    with pytest.raises(model_fit.FitError):
        model_fit.read_points(text)
