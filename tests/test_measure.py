# ----------------------------------------------------------------------------
# test_measure.py: known-answer tests of the waveform measurements
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

import make_cases as case
from klovan.measure import (MeasureError, cycle_average, farthest_from,
                            largest_pair, mean_over_periods, read_wrdata,
                            ring_ratio, ripple_pp, settled_value,
                            settling_time)

PERIOD = case.PERIOD


def load(name, *names):
    table = read_wrdata(case.CASES / name, names)
    return [table["time"]] + [table[column] for column in names]


# ----------------------------------------------------------------------------
# Generated cases
# ----------------------------------------------------------------------------

def test_cases_match_generator(tmp_path):
    case.write_cases(tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in case.CASES.iterdir())
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_bytes() == (case.CASES / name).read_bytes(), name


def test_time_steps_are_not_uniform():
    t, _ = load("ripple.txt", "v(out)")
    steps = np.diff(t)
    assert steps.max() > 3 * steps.min()


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_read_columns():
    table = read_wrdata(case.CASES / "ripple.txt", ["v(out)", "v(drift)"])
    assert list(table) == ["time", "v(out)", "v(drift)"]
    assert table["time"][0] == 0.0
    assert table["time"][-1] == pytest.approx(case.RIPPLE_END, rel=1e-9)
    assert table["v(out)"][0] == pytest.approx(-1.6017, abs=1e-9)


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "cannot read"),
    ("garbled.txt", "not a number"),
    ("ragged.txt", "fields"),
    ("nan.txt", "NaN or inf"),
    ("inf.txt", "NaN or inf"),
    ("backward.txt", "does not increase"),
    ("repeated.txt", "wr_singlescale"),
    ("short.txt", "at least 2"),
    ("noheader.txt", "wr_vecnames"),
])
def test_read_rejects_bad_table(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(case.CASES / name)


def test_read_rejects_missing_column():
    with pytest.raises(MeasureError, match="v\\(absent\\)"):
        read_wrdata(case.CASES / "ripple.txt", ["v(out)", "v(absent)"])


def test_measure_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


# ----------------------------------------------------------------------------
# Cycle averages and ripple
# ----------------------------------------------------------------------------

def test_cycle_average_of_ripple():
    t, v = load("ripple.txt", "v(out)")
    start = 1.234e-6
    centres, averages = cycle_average(t, v, PERIOD, start, 20e-6)
    assert len(centres) == math.floor((20e-6 - start) / PERIOD)
    assert centres[0] == pytest.approx(start + PERIOD / 2, rel=1e-12)
    assert np.diff(centres) == pytest.approx(np.full(len(centres) - 1, PERIOD))
    assert averages == pytest.approx(np.full(len(averages), case.LEVEL), abs=1e-8)


def test_plain_sample_mean_is_biased():
    # The crowded time points weight the corners, which the integral must undo
    t, v = load("ripple.txt", "v(out)")
    assert abs(np.mean(v) - case.LEVEL) > 1e-4


def test_settled_value_of_ripple():
    t, v = load("ripple.txt", "v(out)")
    assert settled_value(t, v, PERIOD) == pytest.approx(case.LEVEL, abs=1e-8)


def test_ripple_pp():
    t, v = load("ripple.txt", "v(out)")
    assert ripple_pp(t, v, PERIOD) == pytest.approx(case.RIPPLE, abs=1e-7)
    assert ripple_pp(t, v, PERIOD, cycles=1, stop=25.5e-6) == pytest.approx(case.RIPPLE, abs=1e-7)


def test_ripple_pp_removes_drift():
    t, v = load("ripple.txt", "v(drift)")
    assert ripple_pp(t, v, PERIOD) == pytest.approx(case.RIPPLE, abs=1e-7)
    assert np.ptp(v[t > t[-1] - 4 * PERIOD]) > case.RIPPLE + 0.5e-3


def test_no_whole_period_raises():
    t, v = load("ripple.txt", "v(out)")
    with pytest.raises(MeasureError, match="no whole period"):
        cycle_average(t, v, PERIOD, 10e-6, 10e-6 + 0.9 * PERIOD)
    with pytest.raises(MeasureError, match="outside"):
        cycle_average(t, v, PERIOD, 10e-6, 40e-6)


def test_nan_and_inf_arrays_raise():
    t, v = load("ripple.txt", "v(out)")
    for bad in (math.nan, math.inf):
        broken = v.copy()
        broken[100] = bad
        with pytest.raises(MeasureError, match="NaN or inf"):
            cycle_average(t, broken, PERIOD)


def test_non_increasing_time_array_raises():
    t, v = load("ripple.txt", "v(out)")
    repeated = t.copy()
    repeated[50] = repeated[49]
    with pytest.raises(MeasureError, match="does not increase"):
        settled_value(repeated, v, PERIOD)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_settling_time_first_order():
    t, v = load("settling.txt", "v(out)")
    expected = case.SETTLE_TAU * math.log(50)
    assert settling_time(t, v, PERIOD, case.SETTLE_START) == pytest.approx(expected, rel=5e-3)


def test_settling_time_wider_band():
    t, v = load("settling.txt", "v(out)")
    expected = case.SETTLE_TAU * math.log(10)
    measured = settling_time(t, v, PERIOD, case.SETTLE_START, fraction=0.1)
    assert measured == pytest.approx(expected, rel=1e-2)


def test_settling_time_counts_from_start():
    t, v = load("settling.txt", "v(out)")
    early = case.SETTLE_START - 5 * PERIOD
    expected = case.SETTLE_TAU * math.log(50) + 5 * PERIOD
    assert settling_time(t, v, PERIOD, early) == pytest.approx(expected, rel=5e-3)


def test_settling_raises_before_the_end():
    t, v = load("settling.txt", "v(out)")
    with pytest.raises(MeasureError, match="not settled"):
        settling_time(t, v, PERIOD, case.SETTLE_START, stop=30e-6)


def test_moving_ramp_raises():
    t, v = load("ramp.txt", "v(moving)")
    with pytest.raises(MeasureError, match="not settled"):
        settled_value(t, v, PERIOD)
    with pytest.raises(MeasureError, match="not settled"):
        settling_time(t, v, PERIOD, 0.0)


def test_slow_ramp_passes():
    t, v = load("ramp.txt", "v(slow)")
    expected = case.LEVEL - case.RAMP_SLOW * PERIOD / 2
    assert settled_value(t, v, PERIOD) == pytest.approx(expected, abs=1e-8)


def test_tolerance_and_window_are_used():
    t, v = load("ramp.txt", "v(slow)")
    with pytest.raises(MeasureError, match="not settled"):
        settled_value(t, v, PERIOD, tolerance=0.5e-3)
    with pytest.raises(MeasureError, match="not settled"):
        settled_value(t, v, PERIOD, window=40e-6)


# ----------------------------------------------------------------------------
# Load step
# ----------------------------------------------------------------------------

def test_ring_ratio_under_damped():
    t, v = load("loadstep.txt", "v(ring)")
    zeta = case.RING_ZETA
    expected = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    sigma, omega = case.ring_decay()
    peak = math.atan2(omega, sigma) / omega
    dip = case.RING_AMPLITUDE * math.exp(-sigma * peak) * math.sin(omega * peak)

    ratio, first, second = ring_ratio(t, v, PERIOD, case.STEP)
    assert ratio == pytest.approx(expected, rel=2e-2)
    assert first == pytest.approx(dip, rel=2e-2)
    assert second == pytest.approx(-dip * expected, rel=3e-2)


def test_ring_ratio_monotonic():
    t, v = load("loadstep.txt", "v(mono)")
    ratio, first, second = ring_ratio(t, v, PERIOD, case.STEP)
    assert ratio == 0.0
    assert second == 0.0
    assert first == pytest.approx(case.MONO_DIP, rel=2e-2)


def test_ring_ratio_below_floor():
    # Overshoot of 1.5 % of the dip, under the 2 % floor
    t, v = load("loadstep.txt", "v(damped)")
    ratio, first, second = ring_ratio(t, v, PERIOD, case.STEP)
    assert ratio == 0.0
    assert second == 0.0
    assert first > 0


def test_ring_ratio_without_deviation_raises():
    t, v = load("ripple.txt", "v(out)")
    with pytest.raises(MeasureError, match="no deviation"):
        ring_ratio(t, v, PERIOD, 5e-6)


def test_ring_ratio_unsettled_raises():
    t, v = load("loadstep.txt", "v(ring)")
    with pytest.raises(MeasureError, match="not settled"):
        ring_ratio(t, v, PERIOD, case.STEP, stop=60e-6)


# ----------------------------------------------------------------------------
# Supply current
# ----------------------------------------------------------------------------

def test_mean_over_whole_periods():
    t, i = load("supply.txt", "i(vdd)")
    expected = -(case.SUPPLY_DC + case.SUPPLY_DUTY * case.SUPPLY_PEAK)
    start = 5e-6
    for stop in (start + 10 * PERIOD, start + 10.5 * PERIOD, start + 10.99 * PERIOD):
        assert mean_over_periods(t, i, PERIOD, start, stop) == pytest.approx(expected, rel=1e-6)


def test_mean_over_periods_needs_a_period():
    t, i = load("supply.txt", "i(vdd)")
    with pytest.raises(MeasureError, match="no whole period"):
        mean_over_periods(t, i, PERIOD, 5e-6, 5e-6 + 0.5 * PERIOD)


# ----------------------------------------------------------------------------
# Stress and idle output
# ----------------------------------------------------------------------------

STRESS = ["v(a)", "v(b)", "v(c)", "v(d)"]


def stress_nodes():
    t, *columns = load("stress.txt", *STRESS)
    return t, dict(zip(STRESS, columns))


@pytest.mark.parametrize("pairs", [
    [("v(a)", "v(b)"), ("v(c)", "v(d)")],
    [("v(c)", "v(d)"), ("v(a)", "v(b)")],
])
def test_largest_pair_negative_worst(pairs):
    t, nodes = stress_nodes()
    value, pair, time = largest_pair(t, nodes, pairs)
    assert value == pytest.approx(3.4, abs=1e-9)
    assert pair == ("v(a)", "v(b)")
    assert time == pytest.approx(2e-6, rel=1e-9)


@pytest.mark.parametrize("pairs", [
    [("v(c)", "v(d)"), ("v(a)", "v(b)")],
    [("v(a)", "v(b)"), ("v(c)", "v(d)")],
])
def test_largest_pair_positive_worst(pairs):
    t, nodes = stress_nodes()
    value, pair, time = largest_pair(t, nodes, pairs, start=4e-6)
    assert value == pytest.approx(3.1, abs=1e-9)
    assert pair == ("v(c)", "v(d)")
    assert time == pytest.approx(6e-6, rel=1e-9)


def test_largest_pair_missing_node_raises():
    t, nodes = stress_nodes()
    with pytest.raises(MeasureError, match="v\\(e\\)"):
        largest_pair(t, nodes, [("v(a)", "v(b)"), ("v(c)", "v(e)")])
    with pytest.raises(MeasureError, match="no terminal pairs"):
        largest_pair(t, nodes, [])


@pytest.mark.parametrize("name, target, stop, expected", [
    ("v(idle)", 0.0, None, 0.05),
    ("v(idle2)", 0.0, None, 0.05),
    ("v(idle)", 0.0, 5e-6, 0.03),
    ("v(idle2)", 0.0, 5e-6, 0.05),
    ("v(idle)", 0.01, None, 0.06),
    ("v(idle2)", 0.01, None, 0.04),
])
def test_farthest_from(name, target, stop, expected):
    t, v = load("stress.txt", name)
    assert farthest_from(t, v, target, stop=stop) == pytest.approx(expected, abs=1e-9)
