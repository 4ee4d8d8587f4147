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
SUPPLY_STEP = 0.18
TEMPERATURE_OTHER = -40.0


def synthetic_points(table, settings):
    points = []
    for code, vtune in settings:
        points.append({"code": code, "vtune": vtune, "counted": True,
                       "f": model_fit.frequency_of(table, code, vtune, 1.8, 27.0),
                       "swing": model_fit.swing_of(table, code, vtune)})
    return points


def fit_settings():
    return [(code, vtune) for code in model_fit.FIT_CODES for vtune in model_fit.FIT_TUNES]


def fit_known(table=KNOWN):
    points = synthetic_points(table, fit_settings())
    held = points[-1]
    supply = model_fit.frequency_of(table, held["code"], held["vtune"], 1.8 + SUPPLY_STEP, 27.0)/held["f"]
    warm = model_fit.frequency_of(table, held["code"], held["vtune"], 1.8, TEMPERATURE_OTHER)/held["f"]
    return model_fit.fit_model(points, table["tank_inductance"], 1.8, SUPPLY_STEP, supply,
                               27.0, TEMPERATURE_OTHER, warm)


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


def test_known_supply_and_temperature_terms_keep_their_signs():
    table = fit_known()
    assert table["supply_coefficient"] == pytest.approx(KNOWN["supply_coefficient"], rel=0.02)
    assert table["temperature_coefficient"] == pytest.approx(KNOWN["temperature_coefficient"], rel=0.02)
    assert table["supply_nominal"] == 1.8 and table["temperature_nominal"] == 27.0


def test_opposite_signs_recovered():
    flipped = dict(KNOWN, supply_coefficient=-KNOWN["supply_coefficient"],
                   temperature_coefficient=-KNOWN["temperature_coefficient"])
    table = fit_known(flipped)
    assert table["supply_coefficient"] == pytest.approx(flipped["supply_coefficient"], rel=0.02)
    assert table["temperature_coefficient"] == pytest.approx(flipped["temperature_coefficient"], rel=0.02)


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


def test_coil_inductance_read_from_its_subcircuit():
    assert model_fit.coil_inductance(os.path.join(ROOT, "spice", "rostank_inductor.spice")) == pytest.approx(1.66e-9)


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
