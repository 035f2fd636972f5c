# ----------------------------------------------------------------------------
# model.py: block runs, fitted channel model and its start-up check
# ----------------------------------------------------------------------------

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from klovan import PERIOD, bench, fit, measure

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "model"
CHANNEL = ROOT / "model" / "klovan_channel.sv"
STARTUP = ROOT / "model" / "klovan_startup_tb.sv"

# Start-up of both the transistors and the model: release at 1 us, 150 us in all
RELEASE = 1e-6
STOP = 150e-6

# Pump deck: rail feed and held output of each cell, as in pump.sp
PUMP_CELLS = {"ac": (15e-6, -1.6), "ba": (50e-6, -0.4), "bb": (50e-6, -1.0), "bc": (50e-6, -1.6),
              "ca": (90e-6, -0.4), "cb": (90e-6, -1.0), "cc": (90e-6, -1.6)}
PUMP_STOP = 10.1e-6
PUMP_PERIODS = 4
RIPPLE_CELL = "ac"

# Amplifier deck: held ctrl levels of G1 to G3, fit span about the balance,
# dv range of the swing
AMP_CTRL = {"i1": 0.6, "i2": 0.9, "i3": 1.2}
AMP_SPAN = 0.1
SWING_FROM = 0.05
SWING_TO = 0.36
AW_FROM = 0.1
AW_TO = 0.2
INN = 0.6
AMP_RELEASE = 1e-6

# Output clamp sweep: points with current above this are fitted
CLAMP_FLOOR = 1e-7

# Model trace step
TRACE_SAMPLE_NS = 50.0


class ModelError(Exception):
    """A model bench that cannot give its figures."""


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def block_deck(name):
    """Text of a block deck on the signoff header and netlist."""
    env = bench.environment()
    path = BLOCKS / f"{name}.sp"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error})") from None
    return "\n".join([lines[0], f'.include "{env["SIGNOFF_HEADER"]}"',
                      f'.include "{env["SIGNOFF_NETLIST"]}"', *lines[1:], ""])


def run_block(name, transient):
    """Run one block deck; a stop or an error fails the bench."""
    log, stopped = bench.ngspice(block_deck(name), f"block_{name}", solved=transient)
    if stopped:
        raise ModelError(f"block {name}: ngspice stopped the run")
    return log


def table(name, names=None):
    return fit.read_table(Path(bench.environment()["SIGNOFF_DIR"]) / name, names)


def printed(log, name):
    """A figure that a block deck echoes as 'name = value'."""
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            try:
                return float(parts[1])
            except ValueError:
                break
    raise ModelError(f"block log: no number for {name}")


def pump_points():
    """Cycle averages over the last four periods of every pump cell."""
    data = table("pump.txt")
    time = data["scale"]
    stop = time[-1]
    if stop < PUMP_STOP * (1 - 1e-6):
        raise ModelError(f"pump.txt ends at {stop:.6g} s, not {PUMP_STOP:.6g} s")
    window = PUMP_PERIODS * PERIOD
    rows = []
    for cell, (feed, out) in PUMP_CELLS.items():
        average = {}
        for name in ("iout", "rail", "ish"):
            values = data.get(f"{name}_{cell}")
            if values is None:
                raise ModelError(f"pump.txt: no column {name}_{cell}")
            late = measure.mean_over_periods(time, values, PERIOD, stop - window, stop)
            early = measure.mean_over_periods(time, values, PERIOD, stop - 2 * window,
                                              stop - window)
            # settled: within 2 % or 0.1 uA for a current, 10 mV for the rail
            slack = 0.01 if name == "rail" else max(0.02 * abs(late), 0.1e-6)
            if abs(late - early) > slack:
                raise ModelError(f"pump cell {cell}: {name} moved from {early:.4g} to "
                                 f"{late:.4g} over the last eight periods")
            average[name] = late
        rows.append((feed, -out, average["iout"], average["rail"], average["ish"]))
    return np.array(rows)


def pump_block():
    run_block("pump", transient=True)
    feed, u, iout, rail, ish = pump_points().T
    draw = feed - ish
    params = fit.fit_pump(rail, u, iout)
    params.update(fit.fit_draw(rail, iout, draw))

    # ripple shape at the lowest current into -1.6 V, the nearest to regulation
    data = table("pump.txt")
    time = data["scale"]
    stop = time[-1]
    params["ripple_s"] = fit.ripple_shape(time, data[f"iout_{RIPPLE_CELL}"], PERIOD,
                                          stop - PUMP_PERIODS * PERIOD, stop)
    return params, (rail, draw, ish)


def drive_block(temp_c):
    log = run_block("drive", transient=False)
    params = {"rail_c": printed(log, "rail_c_pf") * 1e-12}
    series = table("drive_series.txt", ["ctrl", "is"])
    params.update(fit.fit_series(series["ctrl"], series["is"], temp_c))
    clamp = table("drive_clamp.txt", ["rail", "ish"])
    params.update(fit.fit_rail_clamp(clamp["rail"], clamp["ish"]))
    return params


def amp_block():
    run_block("amp", transient=True)
    params = {}
    sweep = table("amp_sweep.txt", ["i1", "i2", "i3", "ctrl_w", "cz_w", "start_w", "ctrl_t"])
    dv = sweep["scale"]

    # transconductance about the input where the middle level gives no current
    balance = fit.crossing(dv, sweep["i2"], 0.0, "amplifier balance")
    near = np.abs(dv - balance) <= AMP_SPAN
    columns = [(level, sweep[name][near]) for name, level in AMP_CTRL.items()]
    params.update(fit.fit_amp(np.concatenate([dv[near]] * 3),
                              np.concatenate([np.full(near.sum(), level) for level, _ in columns]),
                              np.concatenate([current for _, current in columns]),
                              AMP_CTRL["i2"]))

    # swing: ctrl held high against the tap, ctrl_t = tap + V_top, up to the
    # tap of a start from 0 V
    high = (dv >= balance + SWING_FROM) & (dv <= SWING_TO)
    if np.count_nonzero(high) < 2:
        raise ModelError(f"amp_sweep.txt: no dv from {balance + SWING_FROM:.3g} to {SWING_TO} V")
    params["ea_vtop"] = float(np.mean(sweep["ctrl_t"][high] - (INN + dv[high])))

    # anti-windup: cz above start while the amplifier, driven 0.1 to 0.2 V
    # past its balance, pushes most of its tail current into the clamp
    driven = (dv >= balance + AW_FROM) & (dv <= balance + AW_TO)
    if np.count_nonzero(driven) < 2:
        raise ModelError(f"amp_sweep.txt: no dv from {balance + AW_FROM:.3g} to "
                         f"{balance + AW_TO:.3g} V")
    params["aw_v"] = float(np.mean((sweep["cz_w"] - sweep["start_w"])[driven]))

    admittance = table("amp_admittance.txt")
    columns = [name for name in admittance if name not in ("scale", "frequency")]
    re = admittance.get("yre")
    im = admittance.get("yim")
    if re is None or im is None:
        raise ModelError(f"amp_admittance.txt: no yre and yim (has {', '.join(columns)})")
    params.update(fit.fit_admittance(admittance["scale"], re, im))

    start = table("amp_start.txt", ["ctrl_s", "start_s", "preset_s"])
    time = start["scale"]
    final = start["ctrl_s"][-1]
    params["ea_delay"] = fit.crossing(time, start["ctrl_s"], 0.9 * final, "amplifier delay") - AMP_RELEASE
    params["start_v"] = float(start["start_s"][-1])
    params["start_tau"] = fit.first_order(time, start["start_s"], AMP_RELEASE, "start value")
    preset = start["preset_s"]
    rises = fit.crossings(time, preset, np.max(preset) / 2)
    if len(rises) != 2:
        raise ModelError(f"amp_start.txt: preset crosses half its high level {len(rises)} times")
    params["preset_t"] = rises[1] - AMP_RELEASE
    return params


def core_block():
    log = run_block("core", transient=False)
    # flying capacitors that move with the output: n2 by du, n1 by du / 2
    params = {"c1": printed(log, "c1_pf") * 1e-12, "c2": printed(log, "c2_pf") * 1e-12}
    params["c_pump"] = params["c2"] + params["c1"] / 2
    divider = table("core_divider.txt", ["tap_v", "ref06_v", "thr_hi_v", "thr_lo_v", "iinj"])
    out = divider["scale"]
    params["div_k"], params["div_tap0"] = fit.fit_line(out, divider["tap_v"], "divider")
    # injection into out: (V_inj - out) / R_div
    slope, intercept = fit.fit_line(out, -divider["iinj"], "injection")
    if not slope < 0:
        raise ModelError(f"core: injection grows with the output ({slope:.4g} A/V)")
    params["div_r"] = -1 / slope
    params["div_vinj"] = intercept * params["div_r"]
    at = int(np.argmin(np.abs(out + 1.6)))
    for key, name in (("ref_v", "ref06_v"), ("thr_hi_v", "thr_hi_v"), ("thr_lo_v", "thr_lo_v")):
        params[key] = float(divider[name][at])

    clamp = table("core_clamp.txt", ["gate_v", "iclamp"])
    used = clamp["iclamp"] > CLAMP_FLOOR
    params.update(fit.fit_clamp(clamp["scale"][used], clamp["gate_v"][used],
                                clamp["iclamp"][used]))
    return params


def window_block(params, vdd12):
    run_block("window", transient=True)
    half = vdd12 / 2
    trips = {}
    for direction in ("up", "down"):
        data = table(f"window_{direction}.txt", [f"hi_{direction}", f"lo_{direction}"])
        for flag in ("hi", "lo"):
            trips[flag, direction] = fit.crossing(data["scale"], data[f"{flag}_{direction}"], half,
                                                  f"window {flag} sweeping {direction}")
    result = {}
    tap = lambda out: params["div_tap0"] + params["div_k"] * out
    for flag, threshold in (("hi", "thr_hi_v"), ("lo", "thr_lo_v")):
        middle = (trips[flag, "up"] + trips[flag, "down"]) / 2
        result[f"win_{flag}_trip"] = middle
        result[f"win_{flag}_os"] = tap(middle) - params[threshold]
    result["win_hyst"] = max(0.0, float(np.mean([
        abs(tap(trips[flag, "up"]) - tap(trips[flag, "down"])) for flag in ("hi", "lo")])))

    # delay after the output crosses its static trip point in a 20 mV/us ramp
    step = table("window_step.txt", ["out_h", "hi_d", "out_l", "lo_d"])
    time = step["scale"]
    for flag in ("hi", "lo"):
        crossed = fit.crossing(time, step[f"out_{flag[0]}"], result[f"win_{flag}_trip"],
                               f"output through the {flag} trip")
        flipped = fit.crossing(time, step[f"{flag}_d"], half, f"{flag} flag")
        result[f"win_{flag}_delay"] = flipped - crossed
    return result


# ----------------------------------------------------------------------------
# Transistor start-up of one channel
# ----------------------------------------------------------------------------

def spice_startup():
    """One channel and its bias released at 1 us, both outputs at 0 V."""
    saves = ["v(en)", "v(out)", "v(other)", "v(hi)", "v(lo)", "v(xch.xdrv.rail)", "v(xch.ctrl)",
             "v(xch.xea.cz)"]

    def write(delay):
        return bench.deck("model: transistor start-up of one channel", "channel.sp",
                          {"release": f"{RELEASE:.9g}", "clock_delay": f"{delay:.9g}"},
                          {"out": 0.0, "other": 0.0}, saves, STOP, "spice.txt", uic=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    rerun, _ = bench.attempts("spice", write, uic=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    data = bench.ended("spice.txt", STOP)
    return data, rerun, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

# Model parameter: (name in the model, fitted key)
PARAMETERS = [
    ("PUMP_A", "pump_a"), ("PUMP_B", "pump_b"), ("PUMP_R", "pump_r"), ("PUMP_VS", "pump_vs"),
    ("DRAW_K", "draw_k"), ("DRAW_G", "draw_g"), ("RAIL_C", "rail_c"),
    ("CLAMP_IS", "clamp_is"), ("CLAMP_VK", "clamp_vk"), ("CLAMP_VE", "clamp_ve"),
    ("CLAMP_RPK", "clamp_rpk"),
    ("GM_BETA", "gm_beta"), ("GM_VT", "gm_vt"), ("GM_RS", "gm_rs"), ("GM_N", "gm_n"),
    ("GM_UT", "gm_ut"),
    ("EA_GM", "ea_gm"), ("EA_IT", "ea_it"), ("EA_P", "ea_p"), ("EA_GO", "ea_go"),
    ("EA_VOS", "ea_vos"), ("EA_VQ", "ea_vq"), ("EA_VTOP", "ea_vtop"), ("EA_DELAY", "ea_delay"),
    ("RZ", "rz"), ("CC", "cc"), ("AW_V", "aw_v"),
    ("START_V", "start_v"), ("START_TAU", "start_tau"), ("PRESET_T", "preset_t"),
    ("DIV_K", "div_k"), ("DIV_TAP0", "div_tap0"), ("DIV_R", "div_r"), ("DIV_VINJ", "div_vinj"),
    ("REF_V", "ref_v"), ("THR_HI_V", "thr_hi_v"), ("THR_LO_V", "thr_lo_v"),
    ("WIN_HI_OS", "win_hi_os"), ("WIN_LO_OS", "win_lo_os"), ("WIN_HYST", "win_hyst"),
    ("WIN_HI_T", "win_hi_delay"), ("WIN_LO_T", "win_lo_delay"),
    ("CL_GON", "cl_gon"), ("CL_KSAT", "cl_ksat"), ("CL_VT", "cl_vt"),
    ("RIPPLE_S", "ripple_s"), ("C_PUMP", "c_pump"),
]


def model_values(params):
    """Model parameter values from the fitted ones. A flag cannot flip before
    its input crosses, so a measured lead gives a delay of 0."""
    values = {}
    for name, key in PARAMETERS:
        if key not in params:
            raise ModelError(f"no fitted value for {name} ({key})")
        value = float(params[key])
        if not math.isfinite(value):
            raise ModelError(f"{name} ({key}) is {value}")
        values[name] = value
    for name in ("WIN_HI_T", "WIN_LO_T"):
        values[name] = max(values[name], 0.0)
    return values


def parameter_file(values, corner):
    lines = ["// " + "-" * 76,
             "// klovan_params.svh: fitted channel model parameters",
             "// " + "-" * 76,
             "",
             f"// Generated by python3 -m klovan.model at corner {corner}; not committed.",
             "",
             "`define KLOVAN_PARAMS \\"]
    items = [f"  .{name}({value:.9g})" for name, value in values.items()]
    lines += [item + (", \\" if index < len(items) - 1 else "") for index, item in enumerate(items)]
    return "\n".join(lines) + "\n"


def simulate(folder, parameters, bench, top, plusargs=(), defines=(), sources=()):
    """Compile and run one model testbench in folder with the given parameter
    file text and any more sources; returns its output and the CPU seconds of
    the run alone."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "klovan_params.svh").write_text(parameters)
    compiled = folder / "tb.vvp"
    commands = [["iverilog", "-g2012", "-I", str(folder), "-o", str(compiled),
                 *(f"-P{top}.{name}={value}" for name, value in defines),
                 *(str(source) for source in sources), str(CHANNEL), str(bench)],
                ["vvp", "-n", str(compiled), *plusargs]]
    for command in commands:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        text = done.stdout + done.stderr
        if done.returncode or "error" in text.lower():
            raise ModelError(f"{command[0]} failed in {folder} (exit {done.returncode}): "
                             f"{text.strip()[-400:]}")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return done.stdout, cpu


def run_model(values, corner, trace="model.txt", stop=STOP):
    """Compile and run the model's start-up; returns its table, CPU seconds and ripple."""
    folder = Path(bench.environment()["SIGNOFF_DIR"])
    output, cpu = simulate(folder, parameter_file(values, corner), STARTUP, "klovan_startup_tb",
                           plusargs=[f"+trace={folder / trace}"],
                           defines=[("STOP_NS", f"{stop * 1e9:.6g}"),
                                    ("RELEASE_NS", f"{RELEASE * 1e9:.6g}"),
                                    ("SAMPLE_NS", f"{TRACE_SAMPLE_NS:.6g}")])
    (folder / "model.log").write_text(output)
    data = fit.read_table(folder / trace, ["out", "rail", "ctrl", "cz", "hi", "lo"])
    if data["scale"][-1] < stop * (1 - 1e-3):
        raise ModelError(f"{trace} ends at {data['scale'][-1]:.6g} s, not {stop:.6g} s")
    found = [line.split("=")[1] for line in output.splitlines()
             if line.startswith("ripple_est_mv =")]
    if len(found) != 1:
        raise ModelError("model: no ripple_est_mv in its output")
    return data, cpu, float(found[0])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def corner_value(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise ModelError(f"{name} is {os.environ.get(name)!r}, not a number from signoff") from None


def fitted():
    """Every block run and fit of one corner, in this run."""
    temp_c = corner_value("SIGNOFF_TEMP")
    vdd12 = corner_value("SIGNOFF_VDD12")
    params = {}
    pump, in_situ = pump_block()
    params.update(pump)
    params.update(drive_block(temp_c))
    rail, draw, ish = in_situ
    params.update(fit.fit_clamp_peak(rail, draw, ish, params))
    params.update(amp_block())
    params.update(core_block())
    params.update(window_block(params, vdd12))
    return params


def startup():
    env = bench.environment()
    corner = env["SIGNOFF_CORNER"]
    params = fitted()
    values = model_values(params)

    spice, reruns, spice_cpu = spice_startup()
    time, out = spice["time"], spice["v(out)"]
    released = measure.rising_edge(time, spice["v(en)"], 1.0)
    spice_vout = measure.settled_value(time, out, PERIOD)
    spice_settle = measure.settling_time(time, out, PERIOD, released)
    spice_ripple = measure.ripple_pp(time, out, PERIOD, cycles=4)

    model, model_cpu, ripple = run_model(values, corner)
    mtime, mout = model["scale"], model["out"]
    model_vout = measure.settled_value(mtime, mout, PERIOD)
    model_settle = measure.settling_time(mtime, mout, PERIOD, RELEASE)

    print(f"startup_err_pct = {100 * abs(model_settle - spice_settle) / spice_settle:.3f}")
    print(f"model_t_settle_us = {model_settle * 1e6:.3f}")
    print(f"spice_t_settle_us = {spice_settle * 1e6:.3f}")
    print(f"model_vout_mv = {model_vout * 1e3:.3f}")
    print(f"spice_vout_mv = {spice_vout * 1e3:.3f}")
    print(f"model_ripple_mv = {ripple:.3f}")
    print(f"spice_ripple_mv = {spice_ripple * 1e3:.3f}")
    print(f"model_us_per_cpu_s = {STOP * 1e6 / model_cpu:.1f}")
    print(f"spice_us_per_cpu_s = {STOP * 1e6 / spice_cpu:.4f}")
    print(f"series_full_ua = {fit.series_current(params['ea_vtop'] + params['div_tap0'], params['gm_beta'], params['gm_vt'], params['gm_rs'], params['gm_n'], params['gm_ut']) * 1e6:.2f}")
    for key in ("pump_err_pct", "draw_err_pct", "series_err_pct", "clamp_err_pct", "amp_err_pct",
                "admittance_err_pct", "clamp_out_err_pct"):
        print(f"fit_{key} = {params[key]:.3f}")
    print(f"reruns = {reruns}")
    write_parameters(params, values)


def write_parameters(params, values):
    env = bench.environment()
    folder = Path(env["SIGNOFF_DIR"])
    (folder / "parameters.txt").write_text(
        "".join(f"{key} = {value:.9g}\n" for key, value in sorted(params.items())))
    (folder / "klovan_params.svh").write_text(parameter_file(values, env["SIGNOFF_CORNER"]))


def fitted_only():
    """Block runs, fit and the model's start-up, without the transistors' start-up."""
    env = bench.environment()
    params = fitted()
    values = model_values(params)
    write_parameters(params, values)
    model, _, _ = run_model(values, env["SIGNOFF_CORNER"])
    print(f"model_vout_mv = {measure.settled_value(model['scale'], model['out'], PERIOD) * 1e3:.3f}")
    for key in ("pump_err_pct", "draw_err_pct", "series_err_pct", "clamp_err_pct", "amp_err_pct",
                "admittance_err_pct", "clamp_out_err_pct"):
        print(f"fit_{key} = {params[key]:.3f}")


def window_only():
    """Divider, string and window block runs of one sample, for the mismatch record."""
    vdd12 = corner_value("SIGNOFF_VDD12")
    params = core_block()
    params.update(window_block(params, vdd12))
    print(f"trip_hi_mv = {params['win_hi_trip'] * 1e3:.3f}")
    print(f"trip_lo_mv = {params['win_lo_trip'] * 1e3:.3f}")
    for key in ("win_hi_os", "win_lo_os", "thr_hi_v", "thr_lo_v", "div_tap0"):
        print(f"{key.replace('_v', '')}_mv = {params[key] * 1e3:.4f}")
    print(f"div_k = {params['div_k']:.6f}")


COMMANDS = {"startup": startup, "fit": fitted_only, "window": window_only}


def main(argv):
    name = argv[1] if len(argv) == 2 else "startup" if len(argv) == 1 else None
    if name not in COMMANDS:
        print(f"usage: python3 -m klovan.model [{'|'.join(COMMANDS)}]", file=sys.stderr)
        return 2
    try:
        COMMANDS[name]()
    except (ModelError, bench.BenchError, measure.MeasureError) as error:
        print(f"model: {name}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
