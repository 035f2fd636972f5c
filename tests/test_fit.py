# ----------------------------------------------------------------------------
# test_fit.py: known-answer tests of the channel model fits
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from klovan import PERIOD
from klovan.fit import (UT_PER_K, FitError, admittance, amp_current,
                        clamp_current, crossing, crossings, ekv, first_order,
                        fit_admittance, fit_amp, fit_clamp, fit_clamp_peak,
                        fit_draw, fit_ekv, fit_line, fit_pump, fit_rail_clamp,
                        fit_series, pump_current, read_table, ripple_shape,
                        rms_pct, series_current, softplus)
from klovan.measure import MeasureError

# Noise-free data from the model itself: the solvers land within about 1e-8 of
# the answer, so 1e-6 leaves room for a different BLAS without hiding a miss
FIT_REL = 1e-6

# Pump: A, B, R_o, V_s
PUMP = (1.8, 1.2, 30e3, 0.15)

# Rail clamp: I_S, V_k, V_e, and the peak resistance R_pk
CLAMP = (1e-4, 1.5, 0.04)
RPK   = 1500.0

# Transconductor: beta, V_t, R_s, n at 27 C
SERIES = (60e-6, 0.65, 30e3, 1.3)
TEMP_C = 27.0

# Amplifier: gm, I_t, p, g_o, V_os, and V_q
AMP   = (30e-6, 2e-6, 2.5, 5e-9, 3e-3)
AMP_Q = 0.9

# ctrl admittance: R_z, C_c, g_o, C_x
CTRL = (200e3, 10e-12, 1e-9, 0.5e-12)

# Output clamp: G_on, K_sat, V_t
OUT_CLAMP = (80e-6, 40e-6, 0.55)


def grid(first, second):
    """Every pair of the two sweeps, flattened."""
    a, b = np.meshgrid(first, second)
    return a.ravel(), b.ravel()


def write(folder, text, name="table.txt"):
    path = folder / name
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_read_columns_and_scale(tmp_path):
    path = write(tmp_path, " frequency  vr(ctrl)  vi(ctrl)\n"
                           " 1.0e1      2.0e-9    6.3e-10\n"
                           " 1.0e2      2.5e-9   -6.3e-9\n"
                           " 1.0e3      3.0e-9    6.3e-8\n")
    table = read_table(path, ["vr(ctrl)", "vi(ctrl)"])
    assert list(table) == ["frequency", "vr(ctrl)", "vi(ctrl)", "scale"]
    assert table["scale"] == pytest.approx([10.0, 100.0, 1000.0])
    assert table["frequency"] == pytest.approx(table["scale"])
    assert table["vi(ctrl)"] == pytest.approx([6.3e-10, -6.3e-9, 6.3e-8])


def test_read_any_scale(tmp_path):
    path = write(tmp_path, "v-sweep i(vsh)\n1.2 1e-9\n1.5 2e-6\n")
    table = read_table(path)
    assert table["scale"] == pytest.approx([1.2, 1.5])
    assert table["i(vsh)"] == pytest.approx([1e-9, 2e-6])


@pytest.mark.parametrize("text, message", [
    ("time v(out) v(out)\n0 1 2\n1 1 2\n", "wr_singlescale"),
    ("time v(out)\n0 1\n1 one\n",          "not numbers"),
    ("time v(out)\n0 1\n1 nan\n",          "NaN or inf"),
    ("time v(out)\n0 1\n",                 "at least 2"),
])
def test_read_rejects_bad_table(tmp_path, text, message):
    with pytest.raises(FitError, match=message):
        read_table(write(tmp_path, text))


def test_read_names_ragged_row(tmp_path):
    with pytest.raises(FitError, match="unequal length"):
        read_table(write(tmp_path, "time v(out)\n0 1\n1\n2 3\n"))


def test_read_rejects_missing_column(tmp_path):
    path = write(tmp_path, "time v(out)\n0 1\n1 2\n")
    with pytest.raises(FitError, match="v\\(rail\\)"):
        read_table(path, ["v(out)", "v(rail)"])


def test_read_rejects_absent_file(tmp_path):
    with pytest.raises(FitError, match="cannot read"):
        read_table(tmp_path / "absent.txt")


def test_fit_error_is_measure_error():
    assert issubclass(FitError, MeasureError)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def test_rms_pct():
    assert rms_pct([1.1, 0.9], [1.0, 1.0], 0.0) == pytest.approx(10.0)

    # 10 mA off a 1 mA point counts against the 0.1 A floor
    assert rms_pct([0.011], [0.001], 0.1) == pytest.approx(10.0)

    with pytest.raises(FitError, match="NaN or inf"):
        rms_pct([1.0, np.nan], [1.0, 1.0], 0.0)


def test_softplus():
    assert softplus(0.0) == pytest.approx(math.log(2))
    assert softplus(1.0) == pytest.approx(math.log(1 + math.e))
    assert softplus([1000.0, -1000.0]) == pytest.approx([1000.0, 0.0])


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_crossings_both_ways():
    x = [0.0, 1.0, 2.0, 3.0]
    y = [0.0, 2.0, 0.0, 4.0]
    assert crossings(x, y, 1.0) == pytest.approx([0.5, 1.5, 2.25])
    assert crossings(x, y, 5.0) == []


def test_crossing_one():
    assert crossing([0.0, 1.0, 2.0], [3.0, 1.0, 0.0], 2.0, "fall") == pytest.approx(0.5)
    with pytest.raises(FitError, match="3 crossings"):
        crossing([0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 0.0, 4.0], 1.0, "ring")


def test_crossings_reject_short_data():
    with pytest.raises(FitError, match="at least 2"):
        crossings([0.0], [1.0], 0.5)


# ----------------------------------------------------------------------------
# Ripple shape
# ----------------------------------------------------------------------------

def tile(corners, count, period=PERIOD):
    """A piecewise-linear current from (fraction of period, value) corners."""
    t = np.concatenate([(k + np.array([c[0] for c in corners])) * period
                        for k in range(count)] + [[count * period]])
    i = np.concatenate([[c[1] for c in corners]] * count + [[corners[0][1]]])
    return t, i


def test_ripple_of_narrow_pulse():
    # Triangle a thousandth of the period wide, so all but 1e-3 of the charge
    # lands at once
    t, i = tile([(0.0, 0.0), (0.4995, 0.0), (0.5, 2e-3), (0.5005, 0.0)], 4)
    assert ripple_shape(t, i, PERIOD, 0.0, 4 * PERIOD) == pytest.approx(1.0, abs=1e-3)


def test_ripple_of_square_wave():
    # 2I for half a period then 0: q rises by (2I - I) T/2 and falls back, so
    # Q = I T/2 against mean(i) T = I T
    edge = 1e-6
    t, i = tile([(0.0, 2e-6), (0.5 - edge, 2e-6), (0.5, 0.0), (1 - edge, 0.0)], 3)
    assert ripple_shape(t, i, PERIOD, 0.0, 3 * PERIOD) == pytest.approx(0.5, abs=1e-5)


def test_ripple_of_sine():
    # I (1 + sin wt) gives q = I (1 - cos wt) / w, so Q = 2 I / w = I T / pi
    t = np.linspace(0.0, 3 * PERIOD, 6001)
    i = 1e-6 * (1 + np.sin(2 * np.pi * t / PERIOD))
    assert ripple_shape(t, i, PERIOD, 0.5 * PERIOD, 2.5 * PERIOD) == pytest.approx(
        1 / math.pi, rel=1e-5)


def test_ripple_of_flat_current():
    t = np.linspace(0.0, 2 * PERIOD, 101)
    assert ripple_shape(t, np.full(t.size, 1e-6), PERIOD, 0.0, 2 * PERIOD) == pytest.approx(
        0.0, abs=1e-12)


@pytest.mark.parametrize("level, start, stop, message", [
    (0.0,   0.0,          2 * PERIOD,   "not positive"),
    (-1e-6, 0.0,          2 * PERIOD,   "not positive"),
    (1e-6,  0.5 * PERIOD, 1.2 * PERIOD, "no whole period"),
    (1e-6,  -PERIOD,      PERIOD,       "no whole period"),
    (1e-6,  0.0,          3 * PERIOD,   "no whole period"),
])
def test_ripple_rejects(level, start, stop, message):
    t = np.linspace(0.0, 2 * PERIOD, 101)
    with pytest.raises(FitError, match=message):
        ripple_shape(t, np.full(t.size, level), PERIOD, start, stop)


# ----------------------------------------------------------------------------
# Pump and rail
# ----------------------------------------------------------------------------

def pump_sweep():
    rail, u = grid([1.3, 1.5, 1.7], np.linspace(0.0, 2.0, 21))
    return rail, u, pump_current(rail, u, *PUMP)


def test_pump_current():
    a, b, r, vs = PUMP
    rail = 1.5
    level = a * rail - b

    # At the level the knee gives V_s ln 2 / R_o, far below it (level - u) / R_o
    assert pump_current(rail, level, *PUMP) == pytest.approx(vs * math.log(2) / r)
    assert pump_current(rail, level - 3.0, *PUMP) == pytest.approx(3.0 / r, rel=1e-9)


def test_fit_pump():
    params = fit_pump(*pump_sweep())
    assert [params[key] for key in ("pump_a", "pump_b", "pump_r", "pump_vs")] == pytest.approx(
        PUMP, rel=FIT_REL)
    assert params["pump_err_pct"] < 1e-6


def test_fit_draw():
    # Linear least squares on exact data: rounding only
    k, g = 1.9, 2e-6
    rail, iout, _ = pump_sweep()
    params = fit_draw(rail, iout, k * iout + g * rail)
    assert params["draw_k"] == pytest.approx(k, rel=1e-9)
    assert params["draw_g"] == pytest.approx(g, rel=1e-9)
    assert params["draw_err_pct"] < 1e-9


def test_ekv():
    i_s, vk, ve = CLAMP

    # ln^2(2) at the knee, I_S e^((V - V_k) / V_e) well below it
    assert ekv(vk, *CLAMP) == pytest.approx(i_s * math.log(2) ** 2)
    assert ekv(vk - 1.0, *CLAMP) == pytest.approx(i_s * math.exp(-1.0 / ve), rel=1e-9)


def test_fit_ekv_drops_points_under_floor():
    v = np.linspace(1.2, 1.9, 36)
    i = ekv(v, *CLAMP)
    i[:3] = -1.0
    i_s, vk, ve, error = fit_ekv(v, i, 1e-6, "clamp")
    assert (i_s, vk, ve) == pytest.approx(CLAMP, rel=FIT_REL)
    assert error < 1e-6


def test_fit_rail_clamp():
    v = np.linspace(1.2, 1.9, 36)
    params = fit_rail_clamp(v, ekv(v, *CLAMP))
    assert [params[key] for key in ("clamp_is", "clamp_vk", "clamp_ve")] == pytest.approx(
        CLAMP, rel=FIT_REL)
    assert params["clamp_err_pct"] < 1e-6


def clamp_params():
    return dict(zip(("clamp_is", "clamp_vk", "clamp_ve"), CLAMP))


def test_fit_clamp_peak():
    rail = np.linspace(1.2, 1.9, 36)
    draw = np.linspace(0.0, 50e-6, 36)
    ish = ekv(rail + RPK * draw, *CLAMP)
    params = fit_clamp_peak(rail, draw, ish, clamp_params())
    assert params["clamp_rpk"] == pytest.approx(RPK, rel=FIT_REL)
    assert params["clamp_points"] == np.count_nonzero(ish > 1e-6)


def test_clamp_peak_without_clamp_current():
    rail = np.linspace(1.0, 1.2, 5)
    params = fit_clamp_peak(rail, np.full(5, 1e-5), np.full(5, 1e-9), clamp_params())
    assert params == {"clamp_rpk": 0.0, "clamp_points": 0}


# ----------------------------------------------------------------------------
# Transconductor
# ----------------------------------------------------------------------------

def test_series_current():
    # beta R_s = 1 and V_ov = 4 V: I R_s = 2 V leaves 2 V of overdrive, and
    # beta/2 (2 V)^2 = 200 uA through each of the six mirror units
    ut = UT_PER_K * 300.15
    assert series_current(4.5, 1e-4, 0.5, 1e4, 1.0, ut) == pytest.approx(1.2e-3, rel=1e-12)
    assert series_current(-2.0, *SERIES, ut) == pytest.approx(0.0, abs=1e-20)


def test_fit_series():
    ctrl = np.linspace(0.0, 1.8, 37)
    ut = UT_PER_K * (TEMP_C + 273.15)
    params = fit_series(ctrl, series_current(ctrl, *SERIES, ut), TEMP_C)
    assert [params[key] for key in ("gm_beta", "gm_vt", "gm_rs", "gm_n")] == pytest.approx(
        SERIES, rel=FIT_REL)
    assert params["gm_ut"] == pytest.approx(0.025865, rel=1e-4)
    assert params["series_err_pct"] < 1e-6


# ----------------------------------------------------------------------------
# Amplifier
# ----------------------------------------------------------------------------

def amp_sweep():
    dv, ctrl = grid(np.linspace(-0.5, 0.5, 41), [0.5, AMP_Q, 1.3])
    return dv, ctrl, amp_current(dv, ctrl, *AMP, AMP_Q)


def test_amp_current():
    gm, it, p, go, vos = AMP

    # x = 1 gives I_t / 2^(1/p); x = 0 leaves the output conductance only
    assert amp_current(vos + it / gm, AMP_Q, *AMP, AMP_Q) == pytest.approx(it / 2 ** (1 / p))
    assert amp_current(vos, AMP_Q + 0.4, *AMP, AMP_Q) == pytest.approx(-0.4 * go)
    assert amp_current(vos - 100.0, AMP_Q, *AMP, AMP_Q) == pytest.approx(-it, rel=1e-6)


def test_fit_amp():
    params = fit_amp(*amp_sweep(), AMP_Q)
    keys = ("ea_gm", "ea_it", "ea_p", "ea_go", "ea_vos")
    assert [params[key] for key in keys] == pytest.approx(AMP, rel=FIT_REL)
    assert params["ea_vq"] == AMP_Q
    assert params["amp_err_pct"] < 1e-6


def test_admittance():
    rz, cc, go, cx = CTRL

    # At w R_z C_c = 1 the branch is 1 / (R_z (1 - j)) = (1 + j) / (2 R_z)
    f = 1 / (2 * np.pi * rz * cc)
    expected = go + (1 + 1j) / (2 * rz) + 1j * 2 * np.pi * f * cx
    assert admittance(f, *CTRL) == pytest.approx(expected, rel=1e-12)


def test_fit_admittance():
    freq = np.logspace(1, 6, 51)
    y = admittance(freq, *CTRL)
    params = fit_admittance(freq, y.real, y.imag)
    assert [params[key] for key in ("rz", "cc", "ctrl_go", "ctrl_cx")] == pytest.approx(
        CTRL, rel=FIT_REL)
    assert params["admittance_err_pct"] < 1e-6


def test_fit_line():
    x = np.array([0.0, 1.0, 2.0, 5.0])
    assert fit_line(x, 2.0 * x - 1.0, "line") == pytest.approx((2.0, -1.0), rel=1e-12)


def test_first_order():
    # 30 time constants: the final value is 1 within e^-30, and a step of
    # tau/1000 bends the linear crossing by about 1e-7
    tau, start = 2e-6, 1e-6
    t = np.linspace(0.0, start + 30 * tau, 30001)
    v = np.where(t > start, 1 - np.exp(-(t - start) / tau), 0.0)
    assert first_order(t, v, start, "ctrl") == pytest.approx(tau, rel=1e-5)


# ----------------------------------------------------------------------------
# Output clamp
# ----------------------------------------------------------------------------

def test_clamp_current():
    gon, ksat, vt = OUT_CLAMP
    vov = 0.5
    gate = -(vt + vov)

    # G_on V_ov near 0 V, K_sat V_ov^2 far out, nothing with the gate off
    assert clamp_current(-1e-6, gate, *OUT_CLAMP) == pytest.approx(1e-6 * gon * vov, rel=1e-6)
    assert clamp_current(-50.0, gate, *OUT_CLAMP) == pytest.approx(ksat * vov ** 2)
    assert clamp_current(50.0, gate, *OUT_CLAMP) == pytest.approx(-ksat * vov ** 2)
    assert clamp_current(-1.0, -vt + 0.1, *OUT_CLAMP) == 0.0


def test_fit_clamp():
    out, gate = grid(np.linspace(-1.0, 1.0, 41), [-1.0, -1.3, -1.6])
    params = fit_clamp(out, gate, clamp_current(out, gate, *OUT_CLAMP))
    assert [params[key] for key in ("cl_gon", "cl_ksat", "cl_vt")] == pytest.approx(
        OUT_CLAMP, rel=FIT_REL)
    assert params["clamp_out_err_pct"] < 1e-6


# ----------------------------------------------------------------------------
# Data the fits refuse
# ----------------------------------------------------------------------------

def with_nan(array, index=0):
    array = np.array(array, dtype=float)
    array[index] = np.nan
    return array


def pump_negative():
    rail, u, iout = pump_sweep()
    return fit_pump(rail, u, iout - 2 * iout[0])


def pump_short():
    rail, u, iout = pump_sweep()
    return fit_pump(rail[:4], u[:4], iout[:4])


def draw_nan():
    rail, iout, _ = pump_sweep()
    return fit_draw(rail, iout, with_nan(iout))


def rail_clamp_low():
    v = np.linspace(0.5, 1.0, 20)
    return fit_rail_clamp(v, ekv(v, *CLAMP))


def clamp_peak_nan():
    rail = np.linspace(1.2, 1.9, 10)
    return fit_clamp_peak(rail, with_nan(np.zeros(10), 3), ekv(rail, *CLAMP), clamp_params())


def series_short():
    ctrl = np.linspace(0.0, 0.75, 16)
    return fit_series(ctrl, series_current(ctrl, *SERIES, UT_PER_K * 300.15), TEMP_C)


def amp_short():
    dv, ctrl, current = amp_sweep()
    return fit_amp(dv[:9], ctrl[:9], current[:9], AMP_Q)


def admittance_negative():
    freq = np.logspace(1, 6, 51)
    y = admittance(freq, *CTRL)
    return fit_admittance(freq, y.real - 2e-9, y.imag)


def admittance_above_top():
    freq = np.logspace(5, 7, 11)
    y = admittance(freq, *CTRL)
    return fit_admittance(freq, y.real, y.imag)


def first_order_falling():
    t = np.linspace(0.0, 1e-5, 101)
    return first_order(t, -(1 - np.exp(-t / 1e-6)), 0.0, "ctrl")


def clamp_inf():
    out, gate = grid(np.linspace(-1.0, 1.0, 5), [-1.0, -1.3])
    current = clamp_current(out, gate, *OUT_CLAMP)
    current[2] = np.inf
    return fit_clamp(out, gate, current)


@pytest.mark.parametrize("call, message", [
    (pump_negative,         "not positive"),
    (pump_short,            "at least 5"),
    (draw_nan,              "NaN or inf"),
    (rail_clamp_low,        "0 points above"),
    (clamp_peak_nan,        "NaN or inf"),
    (series_short,          "points above"),
    (amp_short,             "at least 10"),
    (admittance_negative,   "not a capacitor"),
    (admittance_above_top,  "points up to"),
    (first_order_falling,   "not positive"),
    (clamp_inf,             "NaN or inf"),
], ids=lambda value: value.__name__ if callable(value) else None)
def test_fit_rejects(call, message):
    with pytest.raises(FitError, match=message):
        call()


def test_fit_line_rejects_flat_x():
    with pytest.raises(FitError, match="does not vary"):
        fit_line([1.0, 1.0, 1.0], [0.0, 1.0, 2.0], "line")
