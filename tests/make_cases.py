#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_cases.py: known-answer waveforms for the measurement tests
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent / "cases"

# Pump clock and output ripple
PERIOD        = 1 / 1.5e6
RIPPLE        = 4e-3
RISE          = 0.80
FALL          = 0.05
LEVEL         = -1.6
STEPS         = 12

# First-order settling
SETTLE_START  = 10e-6
SETTLE_TAU    = 5e-6
SETTLE_END    = 110e-6

# Load step
STEP          = 20e-6
STEP_END      = 170e-6
STEP_SHIFT    = 2e-3
RING_ZETA     = 0.3
DAMPED_ZETA   = 0.8
RING_FREQ     = 47e3
RING_AMPLITUDE = 0.06
MONO_DIP      = -0.04
MONO_TAU      = 3e-6

# Unsettled ramps
RAMP_END      = 60e-6
RAMP_MOVING   = 100.0
RAMP_SLOW     = 30.0

# Ripple with drift
RIPPLE_END    = 30.1e-6
DRIFT         = 500.0

# Supply current pulses
SUPPLY_END    = 20e-6
SUPPLY_DC     = 150e-6
SUPPLY_PEAK   = 2e-3
SUPPLY_DUTY   = 0.3
SUPPLY_EDGE   = 10e-9

# Stress events (time, value)
STRESS_END    = 10e-6
STRESS_NODES = {
    "v(a)":     [(0, -1.6), (1.8e-6, -1.6), (2e-6, -1.7), (2.2e-6, -1.6)],
    "v(b)":     [(0, 1.2), (1.8e-6, 1.2), (2e-6, 1.7), (2.2e-6, 1.2)],
    "v(c)":     [(0, 0.5), (5.7e-6, 0.5), (6e-6, 1.6), (6.4e-6, 0.5)],
    "v(d)":     [(0, -0.5), (5.7e-6, -0.5), (6e-6, -1.5), (6.4e-6, -0.5)],
    "v(idle)":  [(0, 0.002), (2.5e-6, 0.002), (3e-6, 0.03), (3.5e-6, 0.002),
                 (6.5e-6, 0.002), (7e-6, -0.05), (7.5e-6, 0.002)],
    "v(idle2)": [(0, -0.001), (2.5e-6, -0.001), (3e-6, 0.05), (3.5e-6, -0.001),
                 (6.5e-6, -0.001), (7e-6, -0.02), (7.5e-6, -0.001)],
}


# ----------------------------------------------------------------------------
# Time grid and waveforms
# ----------------------------------------------------------------------------

def rounded(values):
    """Values as wrdata prints them, so the cases hold what the tests read."""
    return np.array([float(f"{value:.8e}") for value in values])


def time_grid(stop, step, breakpoints=(), phases=(0.0, RISE, RISE + FALL)):
    """Time points crowded after each breakpoint, as ngspice places them.

    Every corner of the periodic waveforms and every given breakpoint is a
    time point, so the piecewise-linear table holds the waveform exactly.
    """
    corners = [period * PERIOD + phase * PERIOD
               for period in range(int(stop / PERIOD) + 1) for phase in phases]
    edges = np.unique(np.concatenate(([0.0, stop], corners, breakpoints)))
    edges = edges[(edges >= 0.0) & (edges <= stop)]
    points = []
    for begin, end in zip(edges[:-1], edges[1:]):
        count = max(2, math.ceil((end - begin) / step))
        points.append(begin + (end - begin) * (np.arange(count) / count) ** 1.5)
    points.append([stop])
    return rounded(np.concatenate(points))


def ripple(t):
    """Zero-mean pump ripple: slow rise, fast fall, then flat."""
    phase = np.mod(t / PERIOD, 1.0)
    shape = np.where(phase < RISE, phase / RISE,
                     np.where(phase < RISE + FALL,
                              1.0 - (phase - RISE) / FALL, 0.0))
    return RIPPLE * (shape - (RISE + FALL) / 2)


def supply_pulse(t):
    """Unit pulse at the start of each period with equal edges."""
    time = np.mod(t, PERIOD)
    high = SUPPLY_DUTY * PERIOD
    return np.interp(time, [0.0, SUPPLY_EDGE, high, high + SUPPLY_EDGE, PERIOD],
                     [0.0, 1.0, 1.0, 0.0, 0.0])


def ring_decay(zeta=RING_ZETA):
    """Decay rate and ring frequency of the under-damped load step."""
    omega = 2 * math.pi * RING_FREQ
    return omega * zeta / math.sqrt(1 - zeta ** 2), omega


def ring(t, zeta=RING_ZETA):
    sigma, omega = ring_decay(zeta)
    after = np.maximum(t - STEP, 0.0)
    swing = RING_AMPLITUDE * np.exp(-sigma * after) * np.sin(omega * after)
    return LEVEL + np.where(t > STEP, STEP_SHIFT + swing, 0.0) + ripple(t)


def monotonic(t):
    after = np.maximum(t - STEP, 0.0) / MONO_TAU
    return LEVEL + MONO_DIP * after * np.exp(1 - after) + ripple(t)


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def table(names, columns):
    """The text of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    header = (" " + "".join(f"{name:<16}" for name in names))[:-1]
    rows = ["".join(f"{value: .8e} " for value in row)
            for row in np.column_stack(columns)]
    return "\n".join([header] + rows) + "\n"


def cases():
    """File name and text of every case."""
    files = {}

    t = time_grid(RIPPLE_END, PERIOD / STEPS)
    files["ripple.txt"] = table(
        ["time", "v(out)", "v(drift)"],
        [t, LEVEL + ripple(t), LEVEL + ripple(t) + DRIFT * t])

    t = time_grid(SETTLE_END, PERIOD / STEPS, [SETTLE_START])
    response = np.where(t > SETTLE_START,
                        1 - np.exp(-(t - SETTLE_START) / SETTLE_TAU), 0.0)
    files["settling.txt"] = table(["time", "v(out)"],
                                  [t, LEVEL * response + ripple(t)])

    t = time_grid(STEP_END, PERIOD / STEPS, [STEP])
    files["loadstep.txt"] = table(["time", "v(ring)", "v(damped)", "v(mono)"],
                                  [t, ring(t), ring(t, DAMPED_ZETA),
                                   monotonic(t)])

    t = time_grid(RAMP_END, PERIOD / STEPS)
    files["ramp.txt"] = table(
        ["time", "v(moving)", "v(slow)"],
        [t, LEVEL + RAMP_MOVING * (t - RAMP_END) + ripple(t),
         LEVEL + RAMP_SLOW * (t - RAMP_END) + ripple(t)])

    t = time_grid(SUPPLY_END, PERIOD / STEPS, phases=(
        0.0, SUPPLY_EDGE / PERIOD, SUPPLY_DUTY,
        SUPPLY_DUTY + SUPPLY_EDGE / PERIOD))
    files["supply.txt"] = table(
        ["time", "i(vdd)"],
        [t, -(SUPPLY_DC + SUPPLY_PEAK * supply_pulse(t))])

    events = sorted({time for points in STRESS_NODES.values()
                     for time, _ in points})
    t = time_grid(STRESS_END, 0.1e-6, events, phases=())
    stress = [np.interp(t, *zip(*points + [(STRESS_END, points[-1][1])]))
              for points in STRESS_NODES.values()]
    files["stress.txt"] = table(["time", *STRESS_NODES], [t, *stress])

    # Broken tables
    t = np.array([0.0, 1e-9, 3e-9, 7e-9, 15e-9, 31e-9])
    v = np.array([0.0, -0.1, -0.3, -0.6, -0.9, -1.2])
    good = table(["time", "v(out)"], [t, v]).splitlines(keepends=True)
    files["garbled.txt"] = "".join(
        good[:3] + [good[3].replace(f"{v[2]: .8e}", "-3.0000O000e-01")]
        + good[4:])
    files["ragged.txt"] = "".join(good[:4] + [f"{t[3]: .8e} \n"] + good[5:])
    files["nan.txt"] = table(["time", "v(out)"], [t, np.where(t == t[4], math.nan, v)])
    files["inf.txt"] = table(["time", "v(out)"], [t, np.where(t == t[2], -math.inf, v)])
    files["backward.txt"] = table(["time", "v(out)"],
                                  [t[[0, 1, 2, 4, 3, 5]], v])
    files["repeated.txt"] = table(["time", "v(out)", "time", "v(in)"],
                                  [t, v, t, -v])
    files["short.txt"] = "".join(good[:2])
    files["noheader.txt"] = "".join(good[1:])

    files["README"] = ("These waveform tables are generated by "
                       "tests/make_cases.py and must not be edited by hand.\n"
                       "Run `python3 tests/make_cases.py` to write them again.\n")
    return files


def write_cases(folder=CASES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in cases().items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    write_cases(Path(sys.argv[1]) if len(sys.argv) > 1 else CASES)
