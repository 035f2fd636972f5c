# ----------------------------------------------------------------------------
# fit.py: model parameters of a channel from block runs
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from klovan.measure import MeasureError

# Thermal voltage per kelvin
UT_PER_K = 8.617333e-5

# Mirror ratio of the series PMOS to its input (six units to one)
MIRROR = 6

# Sweep points that the admittance fit uses, up to this frequency
ADMITTANCE_TOP = 3e5


class FitError(MeasureError):
    """Block data that cannot give a model parameter."""


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def read_table(path, names=None):
    """Columns of a wrdata table with any scale (time, sweep or frequency).

    The scale is the first column and is returned under 'scale'. A table
    from an ac analysis writes each complex vector as two columns, which
    are kept as they come.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"{path}: cannot read ({error})") from error
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise FitError(f"{path}: {max(len(rows) - 1, 0)} data rows, at least 2 needed")
    header = rows[0]
    if len(set(header)) != len(header):
        raise FitError(f"{path}: repeated columns (wr_singlescale not set?)")
    short = [number for number, row in enumerate(rows[1:], start=2) if len(row) != len(header)]
    if short:
        raise FitError(f"{path}: rows of unequal length against {len(header)} columns "
                       f"(line {short[0]})")
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise FitError(f"{path}: a row that is not numbers") from None
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: NaN or inf in the data")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    columns["scale"] = data[:, 0]
    missing = [name for name in (names or ()) if name not in columns]
    if missing:
        raise FitError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    return columns


def _finite(*arrays, need=2):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    shape = arrays[0].shape
    if any(array.shape != shape for array in arrays):
        raise FitError(f"arrays of shapes {[array.shape for array in arrays]}")
    if arrays[0].size < need:
        raise FitError(f"{arrays[0].size} points, at least {need} needed")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise FitError("NaN or inf in the data")
    return arrays


def _solve(residual, start, lower, upper, what):
    try:
        result = least_squares(residual, start, bounds=(lower, upper), x_scale="jac",
                               max_nfev=2000)
    except ValueError as error:
        raise FitError(f"{what}: {error}") from None
    if result.status <= 0 or not np.all(np.isfinite(result.x)):
        raise FitError(f"{what}: no fit ({result.message})")
    return result.x


def rms_pct(model, data, floor):
    """Root-mean-square error in percent of the data, each point at least floor."""
    model, data = _finite(model, data, need=1)
    scale = np.maximum(np.abs(data), floor)
    return float(100 * np.sqrt(np.mean(((model - data) / scale) ** 2)))


def softplus(x):
    """ln(1 + e^x), without overflow."""
    x = np.asarray(x, dtype=float)
    return np.logaddexp(0.0, x)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def crossings(x, y, level):
    """Every x where y passes level, by linear interpolation."""
    x, y = _finite(x, y)
    above = y > level
    index = np.flatnonzero(above[1:] != above[:-1])
    return [float(np.interp(level, sorted((y[i], y[i + 1])),
                            (x[i], x[i + 1]) if y[i] < y[i + 1] else (x[i + 1], x[i])))
            for i in index]


def crossing(x, y, level, what):
    """The one x where y passes level."""
    found = crossings(x, y, level)
    if len(found) != 1:
        raise FitError(f"{what}: {len(found)} crossings of {level:.4g}, one expected")
    return found[0]


# ----------------------------------------------------------------------------
# Pump and rail
# ----------------------------------------------------------------------------

def pump_current(rail, u, a, b, r, vs):
    """I_o = (V_s / R_o) ln(1 + exp((A V_rail - B - u) / V_s))."""
    return vs / r * softplus((a * np.asarray(rail) - b - np.asarray(u)) / vs)


def fit_pump(rail, u, iout):
    """Unloaded level A V_rail - B, output resistance R_o and knee V_s.

    rail is the rail's cycle average, u = -out the held output's depth and
    iout the current that the pump pulls out of the output.
    """
    rail, u, iout = _finite(rail, u, iout, need=5)
    if np.any(iout <= 0):
        raise FitError("pump: an output current is not positive")

    def residual(p):
        return (pump_current(rail, u, *p) - iout) / np.max(iout)

    a, b, r, vs = _solve(residual, [1.5, 1.5, 25e3, 0.2], [0.5, 0.0, 1e3, 0.01],
                         [3.0, 5.0, 1e6, 2.0], "pump")
    error = rms_pct(pump_current(rail, u, a, b, r, vs), iout, 0.05 * np.max(iout))
    return {"pump_a": a, "pump_b": b, "pump_r": r, "pump_vs": vs, "pump_err_pct": error}


def fit_draw(rail, iout, draw):
    """Rail current drawn by the pump: I_draw = K I_o + G_bp V_rail."""
    rail, iout, draw = _finite(rail, iout, draw, need=3)
    matrix = np.column_stack([iout, rail])
    (k, g), *_ = np.linalg.lstsq(matrix, draw, rcond=None)
    error = rms_pct(matrix @ [k, g], draw, 0.05 * np.max(np.abs(draw)))
    return {"draw_k": float(k), "draw_g": float(g), "draw_err_pct": error}


def ripple_shape(t, i, period, start, stop):
    """Ripple of a capacitor fed by the pump's current i against a steady load.

    Within each whole period the charge that i brings beyond its mean,
    q(t) = integral of (i - mean), spans a peak-to-peak Q; a load capacitor
    C then ripples by Q / C. Returns the mean Q over the periods divided by
    mean(i) T, which is 1 when all the charge comes in one instant.
    """
    t, i = _finite(t, i, need=4)
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1 or start < t[0] or stop > t[-1] + 1e-15:
        raise FitError(f"ripple shape: no whole period from {start:.6g} to {stop:.6g} s")
    spans, means = [], []
    for k in range(count):
        a, b = start + k * period, start + (k + 1) * period
        inside = (t > a) & (t < b)
        times = np.concatenate(([a], t[inside], [b]))
        values = np.interp(times, t, i)
        charge = np.concatenate(([0.0], np.cumsum(np.diff(times) * (values[1:] + values[:-1]) / 2)))
        mean = charge[-1] / period
        spans.append(np.ptp(charge - mean * (times - a)))
        means.append(mean)
    mean = float(np.mean(means))
    if not mean > 0:
        raise FitError(f"ripple shape: mean current {mean:.4g} A is not positive")
    return float(np.mean(spans)) / (mean * period)


def ekv(v, i_s, vk, ve):
    """I = I_S ln^2(1 + exp((V - V_k) / (2 V_e))): exponential below V_k, square law above."""
    return i_s * softplus((np.asarray(v) - vk) / (2 * ve)) ** 2


def fit_ekv(v, i, floor, what):
    """I_S, V_k and V_e of ekv() on the points with current above floor."""
    v, i = _finite(v, i)
    used = i > floor
    if np.count_nonzero(used) < 4:
        raise FitError(f"{what}: {np.count_nonzero(used)} points above {floor:.3g} A, 4 needed")
    v, i = v[used], i[used]

    def residual(p):
        return np.log(ekv(v, *p)) - np.log(i)

    start = [float(np.max(i)), float(np.median(v)), 0.05]
    lower = [1e-12, float(np.min(v)) - 2.0, 1e-3]
    upper = [1.0, float(np.max(v)) + 2.0, 1.0]
    i_s, vk, ve = _solve(residual, start, lower, upper, what)
    return i_s, vk, ve, rms_pct(ekv(v, i_s, vk, ve), i, 0.0)


def fit_rail_clamp(rail, ish, floor=1e-6):
    """The rail clamp's static current against the rail, from a DC sweep,
    from floor up (below 1 uA the 2 MOhm stack, not the shunt, sets it)."""
    i_s, vk, ve, error = fit_ekv(rail, ish, floor, "rail clamp")
    return {"clamp_is": i_s, "clamp_vk": vk, "clamp_ve": ve, "clamp_err_pct": error}


def fit_clamp_peak(rail, draw, ish, clamp, floor=1e-6):
    """Rail clamp in a running pump: it answers the rail's peak, which lies
    R_pk I_draw above the cycle average, so I_sh = ekv(V_rail + R_pk I_draw)."""
    rail, draw, ish = _finite(rail, draw, ish, need=1)
    used = ish > floor
    if not np.any(used):
        return {"clamp_rpk": 0.0, "clamp_points": 0}
    rail, draw, ish = rail[used], draw[used], ish[used]
    args = (clamp["clamp_is"], clamp["clamp_vk"], clamp["clamp_ve"])

    def residual(p):
        return np.log(ekv(rail + p[0] * draw, *args)) - np.log(ish)

    (rpk,) = _solve(residual, [2e3], [0.0], [1e6], "rail clamp peak")
    return {"clamp_rpk": float(rpk), "clamp_points": int(rail.size)}


# ----------------------------------------------------------------------------
# Transconductor
# ----------------------------------------------------------------------------

def series_current(ctrl, beta, vt, rs, n, ut):
    """Series current of the degenerated transconductor and its 1:6 mirror.

    Overdrive V_ov = 2 n U_T ln(1 + exp((ctrl - V_t) / (2 n U_T))), then the
    square law with R_s in the source, I (1 + ...) solved for I:
    I_gm = ((1 + b V_ov) - sqrt(1 + 2 b V_ov)) / (beta R_s^2) with b = beta R_s,
    and I_s = 6 I_gm.
    """
    vov = 2 * n * ut * softplus((np.asarray(ctrl) - vt) / (2 * n * ut))
    b = beta * rs
    gm_current = ((1 + b * vov) - np.sqrt(1 + 2 * b * vov)) / (beta * rs * rs)
    return MIRROR * gm_current


def fit_series(ctrl, iseries, temp_c, floor=1e-6):
    """beta, V_t, R_s and n of series_current() on the points above floor."""
    ctrl, iseries = _finite(ctrl, iseries)
    ut = UT_PER_K * (temp_c + 273.15)
    used = iseries > floor
    if np.count_nonzero(used) < 5:
        raise FitError(f"series current: {np.count_nonzero(used)} points above {floor:.3g} A")
    c, i = ctrl[used], iseries[used]

    def residual(p):
        return (series_current(c, *p, ut) - i) / np.maximum(i, 0.1 * np.max(i))

    beta, vt, rs, n = _solve(residual, [50e-6, 0.7, 40e3, 1.4], [1e-7, 0.0, 1e3, 1.0],
                             [1e-2, 2.0, 1e6, 3.0], "series current")
    error = rms_pct(series_current(c, beta, vt, rs, n, ut), i, 0.1 * np.max(i))
    return {"gm_beta": beta, "gm_vt": vt, "gm_rs": rs, "gm_n": n, "gm_ut": ut,
            "series_err_pct": error}


# ----------------------------------------------------------------------------
# Amplifier
# ----------------------------------------------------------------------------

def amp_current(dv, ctrl, gm, it, p, go, vos, vq):
    """Output current of the amplifier into ctrl.

    x = gm (dv - V_os) / I_t, i = I_t x / (1 + |x|^p)^(1/p) - g_o (ctrl - V_q):
    a transconductance that limits at the tail current, with its input
    offset V_os at ctrl = V_q, less the output conductance about V_q.
    """
    x = gm * (np.asarray(dv) - vos) / it
    return it * x / (1 + np.abs(x) ** p) ** (1 / p) - go * (np.asarray(ctrl) - vq)


def fit_amp(dv, ctrl, current, vq):
    """gm, I_t, p, g_o and V_os of amp_current() on a sweep of dv at held
    ctrl levels; V_q is the level at which the offset is stated."""
    dv, ctrl, current = _finite(dv, ctrl, current, need=10)
    top = np.max(np.abs(current))

    def residual(q):
        return (amp_current(dv, ctrl, *q, vq) - current) / top

    gm, it, p, go, vos = _solve(residual, [20e-6, top, 2.0, 1e-8, 0.0],
                                [1e-7, 1e-8, 0.5, 0.0, -0.5], [1e-3, 1e-4, 10.0, 1e-5, 0.5],
                                "amplifier")
    error = rms_pct(amp_current(dv, ctrl, gm, it, p, go, vos, vq), current, 0.05 * top)
    return {"ea_gm": gm, "ea_it": it, "ea_p": p, "ea_go": go, "ea_vos": vos, "ea_vq": vq,
            "amp_err_pct": error}


def admittance(freq, rz, cc, go, cx):
    """Y = g_o + j w C_x + 1 / (R_z + 1 / (j w C_c)) of ctrl with the amplifier at rest."""
    w = 2 * np.pi * np.asarray(freq)
    return go + 1j * w * cx + 1 / (rz + 1 / (1j * w * cc))


def fit_admittance(freq, real, imag, top=ADMITTANCE_TOP):
    """R_z, C_c, g_o and C_x from the admittance of ctrl, up to top.

    The fit runs on the logarithms of the four values, which span twenty
    decades, from starts read off the ends of the sweep: C_c from the
    susceptance at the lowest frequency, g_o from its conductance, and R_z
    from the conductance at the highest.
    """
    freq, real, imag = _finite(freq, real, imag, need=4)
    used = freq <= top
    if np.count_nonzero(used) < 4:
        raise FitError(f"admittance: {np.count_nonzero(used)} points up to {top:.3g} Hz")
    f, y = freq[used], real[used] + 1j * imag[used]
    low, high = np.argmin(f), np.argmax(f)
    cc0 = y[low].imag / (2 * np.pi * f[low])
    go0 = y[low].real
    rz0 = 1 / (y[high].real - go0) if y[high].real > go0 else 1e6
    if not (cc0 > 0 and go0 > 0):
        raise FitError(f"admittance: {y[low]:.4g} S at {f[low]:.4g} Hz is not a capacitor "
                       "with a loss")

    def residual(q):
        miss = (admittance(f, *np.exp(q)) - y) / np.abs(y)
        return np.concatenate([miss.real, miss.imag])

    start = np.log([rz0, cc0, go0, max(cc0 * 1e-2, 1e-15)])
    rz, cc, go, cx = np.exp(_solve(residual, start, start - 5, start + 5, "admittance"))
    model = admittance(f, rz, cc, go, cx)
    error = float(100 * np.sqrt(np.mean(np.abs(model - y) ** 2 / np.abs(y) ** 2)))
    return {"rz": rz, "cc": cc, "ctrl_go": go, "ctrl_cx": cx, "admittance_err_pct": error}


def fit_line(x, y, what):
    """Slope and intercept of a straight line through the points."""
    x, y = _finite(x, y)
    if np.ptp(x) <= 0:
        raise FitError(f"{what}: x does not vary")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def first_order(t, v, start, what):
    """Time constant of a rise from 0 after start, to 1 - 1/e of its final value."""
    t, v = _finite(t, v)
    final = v[-1]
    if not final > 0:
        raise FitError(f"{what}: final value {final:.4g} is not positive")
    after = t >= start
    return crossing(t[after], v[after], final * (1 - math.exp(-1)), what) - start


# ----------------------------------------------------------------------------
# Output clamp
# ----------------------------------------------------------------------------

def clamp_current(out, gate, gon, ksat, vt):
    """Current of the output clamp into out (positive pulls out up to 0 V).

    V_ov = max(0, -gate - V_t); the on-conductance near 0 V is G_on V_ov and
    the saturation current K_sat V_ov^2, joined by tanh:
    I = -sign(out) I_sat tanh(|out| G_on V_ov / I_sat).
    """
    vov = np.maximum(0.0, -np.asarray(gate) - vt)
    isat = ksat * vov ** 2
    g = gon * vov
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(isat > 0, np.abs(out) * g / np.where(isat > 0, isat, 1), 0.0)
    return -np.sign(out) * isat * np.tanh(ratio)


def fit_clamp(out, gate, current):
    """G_on, K_sat and V_t of clamp_current() on a sweep of out at gate levels."""
    out, gate, current = _finite(out, gate, current, need=10)
    top = np.max(np.abs(current))

    def residual(p):
        return (clamp_current(out, gate, *p) - current) / top

    gon, ksat, vt = _solve(residual, [50e-6, 30e-6, 0.6], [1e-8, 1e-8, 0.0],
                           [1e-2, 1e-2, 1.5], "output clamp")
    error = rms_pct(clamp_current(out, gate, gon, ksat, vt), current, 0.05 * top)
    return {"cl_gon": gon, "cl_ksat": ksat, "cl_vt": vt, "clamp_out_err_pct": error}
