# ----------------------------------------------------------------------------
# model_records.py: window and load-step records on the channel model
# ----------------------------------------------------------------------------

import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from klovan import PERIOD, fit, measure, model

ROOT = Path(__file__).resolve().parent.parent
SWEEP = ROOT / "model" / "klovan_sweep_tb.sv"
LOAD = ROOT / "model" / "klovan_load_tb.sv"

# Mismatch draws of the window record, fixed seed
DRAWS = 100
SEED = 20261224

# Window figures of a mismatch sample, printed by bench model_window:
# (figure, model parameter, scale to the model's unit)
DRAWS_OF = [("win_hi_os_mv", "WIN_HI_OS", 1e-3), ("win_lo_os_mv", "WIN_LO_OS", 1e-3),
            ("thr_hi_mv", "THR_HI_V", 1e-3), ("thr_lo_mv", "THR_LO_V", 1e-3),
            ("div_tap0_mv", "DIV_TAP0", 1e-3), ("div_k", "DIV_K", 1.0)]
DRAWN = [figure for figure, _, _ in DRAWS_OF]

# Rows whose bands the window record counts against
CONFIG = ROOT / "signoff" / "klovan.toml"
BAND_ROWS = {"hi": "window_trip_hi", "lo": "window_trip_lo"}

# Load steps: (base, step, R_LOAD), the rated one as the transistor loadstep bench
STEPS = [(1e-6, 1e-6, 1e12), (2e-6, 2e-6, 1e12), (0.0, 4e-6, 400e3), (8e-6, 8e-6, 1e12)]
STEP_AT = 400e-6
STOP = 520e-6

FLAG = re.compile(r"^flag (hi|lo) ([01]) (\S+) (\S+)$", re.M)


class RecordError(Exception):
    """A record that cannot give its figures."""


# ----------------------------------------------------------------------------
# Parameters and runs
# ----------------------------------------------------------------------------

def parameters(folder):
    """The KLOVAN_PARAMS overrides that a model_fit run wrote, by name."""
    path = Path(folder) / "klovan_params.svh"
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error})") from None
    found = dict(re.findall(r"\.(\w+)\(([^)]+)\)", text))
    if not found:
        raise RecordError(f"{path}: no parameter")
    return {name: float(value) for name, value in found.items()}


def simulate(folder, values, corner, bench, top, plusargs=(), defines=()):
    """One model testbench on the parameter values of a corner; returns its output."""
    output, _ = model.simulate(folder, model.parameter_file(values, corner), bench, top,
                               plusargs, defines)
    return output


# ----------------------------------------------------------------------------
# Window trip points across mismatch
# ----------------------------------------------------------------------------

def row_bands():
    """min and max of the window rows, as signoff/klovan.toml holds them."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text()).get("spec", [])}
        return {flag: (rows[name]["min"], rows[name]["max"]) for flag, name in BAND_ROWS.items()}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{CONFIG}: no band of the window rows ({error})") from None


def samples(folder):
    """Figures of every model_window sample run under folder."""
    logs = sorted(Path(folder).glob("*_sample_*/command.log"))
    if len(logs) < 2:
        raise RecordError(f"{folder}: {len(logs)} model_window samples, at least 2 needed")
    rows = {}
    for log in logs:
        found = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M))
        for name in [*DRAWN, "trip_hi_mv", "trip_lo_mv"]:
            if name not in found:
                raise RecordError(f"{log}: no {name}")
            rows.setdefault(name, []).append(float(found[name]))
    return {name: np.array(column) for name, column in rows.items()}


def trips(output):
    """Output levels at each flag change, mean of the down and up sweeps."""
    found = {}
    for flag, level, _, out in FLAG.findall(output):
        found.setdefault(flag, []).append(float(out))
    result = {}
    for flag in ("hi", "lo"):
        levels = found.get(flag, [])
        if len(levels) != 2:
            raise RecordError(f"model sweep: {flag} changed {len(levels)} times, twice expected")
        result[flag] = sum(levels) / 2
    return result


def window(sample_folder, fit_folder, out):
    """Trip points of DRAWS model channels with drawn window and divider values.

    Each value is drawn from the mean and sigma of the transistor samples,
    independently, with a fixed seed; the rest of the model is the nominal
    fit at the same corner.
    """
    measured = samples(sample_folder)
    nominal = parameters(fit_folder)
    bands = row_bands()
    mean = {name: float(np.mean(measured[name])) for name in DRAWN}
    sigma = {name: float(np.std(measured[name], ddof=1)) for name in DRAWN}
    generator = np.random.default_rng(SEED)
    results = []
    for draw in range(DRAWS):
        values = dict(nominal)
        for name, key, scale in DRAWS_OF:
            values[key] = (mean[name] + sigma[name] * generator.standard_normal()) * scale
        results.append(trips(simulate(Path(out) / "window", values, Path(fit_folder).name, SWEEP,
                                      "klovan_sweep_tb")))
    model = {flag: np.array([result[flag] for result in results]) * 1e3 for flag in ("hi", "lo")}

    lines = [f"transistor samples = {len(measured['trip_hi_mv'])}", f"model draws = {DRAWS}",
             f"seed = {SEED}"]
    for name in DRAWN:
        lines.append(f"{name}: mean {mean[name]:.5g} sigma {sigma[name]:.3g}")
    for flag in ("hi", "lo"):
        for source, values in (("transistors", measured[f"trip_{flag}_mv"]), ("model", model[flag])):
            lines.append(f"trip_{flag}_mv {source}: mean {np.mean(values):.2f} "
                         f"sigma {np.std(values, ddof=1):.2f} min {np.min(values):.2f} "
                         f"max {np.max(values):.2f} outside the row's band "
                         f"{np.count_nonzero((values < bands[flag][0]) | (values > bands[flag][1]))} "
                         f"of {values.size}")
    return lines


# ----------------------------------------------------------------------------
# Load steps over the load range
# ----------------------------------------------------------------------------

def loadstep(fit_folders, out):
    """Ring ratio and dip of each load step at each corner's fitted model."""
    lines = []
    for folder in fit_folders:
        corner = Path(folder).name
        nominal = parameters(folder)
        for base, step, load in STEPS:
            name = f"{corner}_{round(base * 1e6)}_{round(step * 1e6)}"
            run = (Path(out) / "load" / name).resolve()
            simulate(run, nominal, corner, LOAD, "klovan_load_tb",
                     plusargs=[f"+trace={run / 'load.txt'}", f"+base={base:.9g}", f"+step={step:.9g}"],
                     defines=[("R_LOAD", f"{load:.9g}"), ("STEP_NS", f"{STEP_AT * 1e9:.9g}"),
                              ("STOP_NS", f"{STOP * 1e9:.9g}")])
            data = fit.read_table(run / "load.txt", ["out", "i_load"])
            time, vout = data["scale"], data["out"]
            before_load = float(np.interp(STEP_AT - PERIOD, time, data["i_load"]))
            after_load = float(data["i_load"][-1])
            try:
                before = measure.settled_value(time, vout, PERIOD, stop=STEP_AT)
                ratio, dip, _ = measure.ring_ratio(time, vout, PERIOD, STEP_AT, stop=time[-1])
                lines.append(f"{corner} load {before_load * 1e6:.2f} to {after_load * 1e6:.2f} uA: "
                             f"vout_before_mv {before * 1e3:.2f} ring_ratio {ratio:.3f} "
                             f"dip_mv {abs(dip) * 1e3:.2f}")
            except measure.MeasureError as error:
                lines.append(f"{corner} load {before_load * 1e6:.2f} to {after_load * 1e6:.2f} uA: "
                             f"no figure ({error})")
    return lines


def main(argv):
    try:
        if len(argv) == 5 and argv[1] == "window":
            lines = window(argv[2], argv[3], argv[4])
        elif len(argv) >= 4 and argv[1] == "loadstep":
            lines = loadstep(argv[2:-1], argv[-1])
        else:
            print("usage: python3 -m klovan.model_records window SAMPLE_FOLDER FIT_FOLDER OUT\n"
                  "       python3 -m klovan.model_records loadstep FIT_FOLDER... OUT",
                  file=sys.stderr)
            return 2
    except (RecordError, model.ModelError, fit.FitError, OSError, ValueError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
