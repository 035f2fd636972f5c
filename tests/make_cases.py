#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_cases.py: known-answer waveforms for the measurement and bench tests
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

# Run as a script from the project root, the package is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from klovan import PERIOD  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# Output ripple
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

# Bench inputs, as the decks drive them
VDD12         = 1.2
VDD12_LOW     = 1.14
EDGE          = 5e-9
PIN_CLIMB     = 0.2e-9
FIRST_ROW     = 10e-12
FLAG_DELAY    = 30e-6

# Currents out of vdd, vdd12 and vref, regulating and in power-down
ACTIVE_CURRENT = {"i(vdd)": -25.0e-6, "i(vdd12)": -4.5e-6, "i(vref)": -1.2e-6}
OFF_CURRENT    = {"i(vdd)": -0.21e-6, "i(vdd12)": -0.06e-6, "i(vref)": -0.02e-6}

# Pump nodes at rest (n1, n2, c1, c2), and the half width of a stress burst
PUMP_NODES    = {"n1": -0.8, "n2": -1.6, "c1": 0.4, "c2": 0.5}
STRESS_WIDTH  = 0.5e-6

# Stage-1 junction currents
BULK_D1       = 0.4e-9
BULK_D2       = 0.3e-9
BULK_SPIKE    = 4.3e-9
BULK_EARLY    = 9.0e-9
BULK_EARLY_AT = 100e-6

# steady
STEADY_END    = 80e-6
STEADY_LEVEL  = -1.6042
STEADY_EXCESS = 25e-3
STEADY_TAU    = 8e-6
RELEASE_DIP   = -1.6275
DIP_DELAY     = 2e-6
DIP_LENGTH    = 8e-6
IDLE_LEVEL    = 3e-3
IDLE_EXCESS   = 34e-3
IDLE_TAU      = 10e-6
IDLE_SLOW_TAU = 30e-6
STEADY_SPIKE  = 20e-6

# Bursts on c2 (time, height), the last one inside the settled 20 us
STEADY_STRESS = ((30e-6, 1.5), (55e-6, 1.0), (70e-6, 0.5))

# startup
STARTUP_END   = 150e-6
START_PEAK    = -1.65
START_LEVEL   = -1.602
START_RAMP    = 40e-6
START_HOLD    = 40e-6
START_RETURN  = 20e-6
START_STRESS  = 105e-6
LATE_STRESS   = 0.3

# swap
SWAP_END      = 260e-6
SWAP_A_LEVEL  = -1.6021
SWAP_A_END    = 2e-3
SWAP_A_TAU    = 20e-6
SWAP_B_LEVEL  = -1.595
SWAP_B_TAU    = 15e-6
SWAP_STRESS   = 180e-6

# loadstep
LOAD_END      = 90e-6
LOAD_LEVEL    = -1.6031
LOAD_STEP     = 4e-6
LOAD_FREQ     = 80e3

# powerdown
POWERDOWN_END = 110e-6
PD_START      = -1.592
PD_SLOPE      = -400.0
PD_TAU        = 400e-6
PD_GLITCH     = -1.75
PD_GLITCH_AT  = 1e-6
RESTART_PEAK  = -1.631
RESTART_RAMP  = 4e-6
RESTART_HOLD  = 8e-6
RESTART_BACK  = 8e-6
RESTART_LEVEL = -1.6015
FLAG_RETURN   = 10e-6
TAP_LEVEL     = 0.6
TAP_EARLY     = 0.35
TAP_LOW       = 0.463
TAP_HELD      = 0.5
TAP_FALL      = 10e-6
TAP_RETURN    = 5e-6
TAP_LATE      = 0.3
TAP_LATE_AT   = 10e-6
TAP_DIP_WIDTH = 1e-6
PD_STRESS     = 5e-6

# drift
DRIFT_END     = 80e-6
DRIFT_EXCESS  = 10e-3
DRIFT_TAU     = 5e-6

# Bench timing as in the decks, and a set with every event moved
BENCH_SETS = {
    "nominal": {
        "steady":    {"release": 1e-6},
        "startup":   {"release": 1e-6},
        "swap":      {"sel": 10e-6},
        "loadstep":  {"step": 30e-6},
        "powerdown": {"rise": 5e-6, "fall": 40e-6, "dip": 2.5e-6},
        "drift":     {"levels": (-1.6050, -1.6010, -1.5975)},
    },
    "shifted": {
        "steady":    {"release": 7e-6, "idle_tau": IDLE_SLOW_TAU},
        "startup":   {"release": 4e-6},
        "swap":      {"sel": 45e-6, "level": -1.612},
        "loadstep":  {"step": 22e-6},
        "powerdown": {"rise": 12e-6, "fall": 52e-6, "dip": 8e-6},
        "drift":     {"levels": (-1.5990, -1.6085, -1.6020)},
    },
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


def ring_decay(zeta=RING_ZETA, frequency=RING_FREQ):
    """Decay rate and ring frequency of the under-damped load step."""
    omega = 2 * math.pi * frequency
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
# Bench tables
# ----------------------------------------------------------------------------

def bench_grid(stop, corners, step=PERIOD):
    """Rows a step apart plus every corner, from the first step of a uic run.

    A uic run writes no row at 0 s, so the tables begin at FIRST_ROW.
    """
    steps = np.arange(1, math.floor(stop / step) + 1) * step
    points = np.concatenate(([FIRST_ROW, stop], steps, corners))
    return np.unique(rounded(points[(points >= FIRST_ROW) & (points <= stop)]))


def pwl(t, points):
    times, values = zip(*points)
    return np.interp(t, times, values)


def bump(t, at, height, width=STRESS_WIDTH):
    """Triangle of width either side of at."""
    return height * np.maximum(0.0, 1.0 - np.abs(t - at) / width)


def bump_corners(at, width=STRESS_WIDTH, steps=50):
    """Rows across a bump, dense as ngspice places them around an event.

    The envelope of several pairs bends where one pair overtakes another,
    so the rows must be dense for its table to hold the true crossings.
    """
    return list(at + width * np.linspace(-1.0, 1.0, 2 * steps + 1))


def pd_input(t, fall):
    """v(pd) climbing from 0 V as a uic run starts, then released."""
    return pwl(t, [(0.0, 0.0), (PIN_CLIMB, VDD12), (fall, VDD12), (fall + EDGE, 0.0)])


def pd_pulse(t, rise, fall):
    """v(pd) low from the typed start, high from rise until fall."""
    return pwl(t, [(0.0, 0.0), (rise, 0.0), (rise + EDGE, VDD12), (fall, VDD12), (fall + EDGE, 0.0)])


def step_input(t, at, high):
    return pwl(t, [(0.0, 0.0), (at, 0.0), (at + EDGE, high)])


def supplies(t, down=None, up=None):
    """Supply currents, in power-down from down and regulating again from up."""
    columns = {}
    for name, active in ACTIVE_CURRENT.items():
        points = [(0.0, active)]
        if down is not None:
            points += [(down, active), (down + EDGE, OFF_CURRENT[name])]
        if up is not None:
            points += [(up, OFF_CURRENT[name]), (up + EDGE, active)]
        columns[name] = pwl(t, points)
    return columns


WINDOW_FLAGS = ("win_a_hi", "win_a_lo", "win_b_hi", "win_b_lo")
FLAG_MODES = {"a": (0, 0, 1, 0), "b": (1, 0, 0, 0), "off": (0, 0, 0, 0)}


def window_flags(t, first, *changes):
    """Window flags of one mode, then of each (time, mode) in turn."""
    columns = {}
    for index, name in enumerate(WINDOW_FLAGS):
        level = VDD12 * FLAG_MODES[first][index]
        points = [(0.0, level)]
        for time, mode in changes:
            points += [(time, level), (time + EDGE, VDD12 * FLAG_MODES[mode][index])]
            level = points[-1][1]
        columns[f"v({name})"] = pwl(t, points)
    return columns


def pump_nodes(t, channel, **bumps):
    """Pump and clock nodes of one channel at rest, plus any bumps."""
    prefix = f"xdut.xch{channel}"
    names = {"n1": f"v({prefix}.xcore.n1)", "n2": f"v({prefix}.xcore.n2)",
             "c1": f"v({prefix}.c1)", "c2": f"v({prefix}.c2)"}
    return {names[node]: np.full_like(t, level) + bumps.get(node, 0.0)
            for node, level in PUMP_NODES.items()}


def bulk(t, spikes=()):
    prefix = "@n.xdut.xcha.xcore"
    second = np.full_like(t, BULK_D2) + sum(bump(t, at, height) for at, height in spikes)
    return {f"{prefix}.xd1.nsg13_hv_pmos[ijd]": np.full_like(t, BULK_D1),
            f"{prefix}.xd2.nsg13_hv_pmos[ijs]": second}


def steady_case(release, idle_tau=IDLE_TAU, stop=STEADY_END):
    dip = release + DIP_DELAY
    bursts = [corner for at, _ in STEADY_STRESS for corner in bump_corners(at)]
    t = bench_grid(stop, [PIN_CLIMB, release, release + EDGE, dip, dip + EDGE, dip + DIP_LENGTH,
                          dip + DIP_LENGTH + EDGE, *bursts, *bump_corners(STEADY_SPIKE)])
    after = np.maximum(t - release, 0.0)

    # Flat dip after the release, so its cycle average is exactly RELEASE_DIP
    inside = (t >= dip + EDGE) & (t <= dip + DIP_LENGTH)
    out_a = np.where(inside, RELEASE_DIP, STEADY_LEVEL + STEADY_EXCESS * np.exp(-after / STEADY_TAU))
    return {"steady.txt": {
        "time": t,
        "v(pd)": pd_input(t, release),
        "v(out_a)": out_a,
        "v(out_b)": IDLE_LEVEL + IDLE_EXCESS * np.exp(-t / idle_tau),
        **supplies(t),
        **window_flags(t, "a"),
        **pump_nodes(t, "a", c2=sum(bump(t, at, height) for at, height in STEADY_STRESS)),
        "v(xdut.xcha.xdrv.rail)": np.full_like(t, 2.4),
        **bulk(t, [(STEADY_SPIKE, BULK_EARLY)]),
    }}


def startup_case(release, stop=STARTUP_END):
    hold = release + START_RAMP
    back = hold + START_HOLD
    level = back + START_RETURN
    late = stop - 10e-6
    t = bench_grid(stop, [PIN_CLIMB, release, release + EDGE, hold, back, level,
                          *bump_corners(START_STRESS), *bump_corners(BULK_EARLY_AT),
                          *bump_corners(late)], 2 * PERIOD)
    return {"startup.txt": {
        "time": t,
        "v(pd)": pd_input(t, release),
        "v(out_a)": pwl(t, [(0.0, 0.0), (release, 0.0), (hold, START_PEAK), (back, START_PEAK),
                            (level, START_LEVEL), (stop, START_LEVEL)]),
        "v(out_b)": np.zeros_like(t),
        **supplies(t),
        **window_flags(t, "a"),
        **pump_nodes(t, "a", c1=bump(t, START_STRESS, 2.7), c2=bump(t, late, LATE_STRESS)),
        **bulk(t, [(BULK_EARLY_AT, BULK_EARLY), (late, BULK_SPIKE)]),
    }}


def swap_case(sel, level=SWAP_B_LEVEL, a_end=SWAP_A_END, a_tau=SWAP_A_TAU, stop=SWAP_END):
    change = sel + FLAG_DELAY
    stress = sel + SWAP_STRESS
    t = bench_grid(stop, [sel, sel + EDGE, change, change + EDGE, *bump_corners(stress)], 2 * PERIOD)
    after = np.maximum(t - sel, 0.0)
    return {"swap.txt": {
        "time": t,
        "v(sel)": step_input(t, sel, VDD12),
        "v(out_a)": a_end + (SWAP_A_LEVEL - a_end) * np.exp(-after / a_tau),
        "v(out_b)": level * (1 - np.exp(-after / SWAP_B_TAU)),
        **window_flags(t, "a", (change, "b")),
        **pump_nodes(t, "b", n2=bump(t, stress, 3.8)),
    }}


def loadstep_case(step, stop=LOAD_END):
    t = bench_grid(stop, [step, step + EDGE], PERIOD / 4)
    sigma, omega = ring_decay(RING_ZETA, LOAD_FREQ)
    after = np.maximum(t - step, 0.0)
    swing = RING_AMPLITUDE * np.exp(-sigma * after) * np.sin(omega * after)
    return {"loadstep.txt": {
        "time": t,
        "v(out_a)": LOAD_LEVEL + np.where(t > step, STEP_SHIFT + swing, 0.0),
        "v(out_b)": np.full_like(t, IDLE_LEVEL),
        "@istep[current]": step_input(t, step, LOAD_STEP),
    }}


def powerdown_case(rise, fall, dip, stop=POWERDOWN_END):
    low = rise + TAP_FALL
    late = fall + TAP_LATE_AT
    stress = rise + PD_STRESS
    settled = stop - 10e-6
    peak = fall + RESTART_RAMP
    back = peak + RESTART_HOLD
    level = back + RESTART_BACK
    t = bench_grid(stop, [rise, rise + EDGE, low, fall, fall + EDGE, fall + 2 * EDGE,
                          fall + TAP_RETURN, peak, back, level, rise + 1e-6, fall + FLAG_RETURN,
                          *bump_corners(PD_GLITCH_AT), *bump_corners(dip, TAP_DIP_WIDTH),
                          *bump_corners(late, TAP_DIP_WIDTH), *bump_corners(stress),
                          *bump_corners(settled)])

    # Regulating ramp with a glitch before the rise, decay while held, then a restart
    held = PD_START + PD_SLOPE * rise
    decay = held * np.exp(-np.maximum(t - rise, 0.0) / PD_TAU)
    restart = pwl(t, [(fall, held * math.exp(-(fall - rise) / PD_TAU)), (peak, RESTART_PEAK),
                      (back, RESTART_PEAK), (level, RESTART_LEVEL)])
    glitch = bump(t, PD_GLITCH_AT, PD_GLITCH - PD_START)
    out_a = np.select([t < rise, t < fall], [PD_START + PD_SLOPE * t + glitch, decay], restart)

    tap = pwl(t, [(0.0, TAP_LEVEL), (rise, TAP_LEVEL), (low, TAP_LOW), (fall, TAP_HELD),
                  (fall + TAP_RETURN, TAP_LEVEL)])
    tap = (tap - bump(t, dip, TAP_LEVEL - TAP_EARLY, TAP_DIP_WIDTH)
           - bump(t, late, TAP_LEVEL - TAP_LATE, TAP_DIP_WIDTH))
    return {"powerdown.txt": {
        "time": t,
        "v(pd)": pd_pulse(t, rise, fall),
        "v(out_a)": out_a,
        "v(out_b)": np.zeros_like(t),
        **supplies(t, rise, fall + EDGE),
        **window_flags(t, "a", (rise + 1e-6, "off"), (fall + FLAG_RETURN, "a")),
        **pump_nodes(t, "a", n1=bump(t, stress, 2.7), c2=bump(t, settled, LATE_STRESS)),
        "v(xdut.xcha.tap)": tap,
    }}


def drift_case(levels, stop=DRIFT_END):
    t = bench_grid(stop, [])
    return {f"drift_{temp}.txt": {"time": t, "v(out_a)": level + DRIFT_EXCESS * np.exp(-t / DRIFT_TAU)}
            for temp, level in zip(("cold", "room", "hot"), levels)}


BENCH_CASES = {"steady": steady_case, "startup": startup_case, "swap": swap_case,
               "loadstep": loadstep_case, "powerdown": powerdown_case, "drift": drift_case}


def bench_tables(bench, **settings):
    """File name and columns of each table that one bench writes."""
    return BENCH_CASES[bench](**settings)


def flag_table():
    """Every pattern of the four window flags at the low vdd12, 1 us each."""
    corners = [time for index in range(1, 16) for time in (index * 1e-6, index * 1e-6 + EDGE)]
    t = np.unique(rounded(np.concatenate(([0.0, 16e-6], corners, np.arange(16) * 1e-6 + 0.5e-6))))
    columns = {"time": t}
    for bit, name in enumerate(WINDOW_FLAGS):
        levels = [VDD12_LOW * ((pattern >> (3 - bit)) & 1) for pattern in range(16)]
        points = [(0.0, levels[0])]
        for index in range(1, 16):
            points += [(index * 1e-6, levels[index - 1]), (index * 1e-6 + EDGE, levels[index])]
        columns[f"v({name})"] = pwl(t, points + [(16e-6, levels[-1])])
    return columns


def pair_table(larger):
    """Channel A nodes with n1 to c1 peaking at 2 us and out_a to out_b at 6 us.

    The larger pair reaches 3.9 V and the other 3.4 V. The first is raised
    through c1, the second through out_b.
    """
    t = np.unique(rounded(np.concatenate((np.arange(21) * 0.5e-6, bump_corners(2e-6),
                                          bump_corners(6e-6)))))
    height = {"n1_c1": 3.4, "out_other": 3.4}
    height[larger] = 3.9
    c1 = bump(t, 2e-6, height["n1_c1"] - (PUMP_NODES["c1"] - PUMP_NODES["n1"]))
    return {
        "time": t,
        **pump_nodes(t, "a", c1=c1),
        "v(out_a)": np.full_like(t, -1.6),
        "v(out_b)": bump(t, 6e-6, height["out_other"] - 1.6),
    }


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def table(names, columns):
    """The text of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    header = (" " + "".join(f"{name:<15} " for name in names))[:-1]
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

    # Post-processing inputs
    files["flags.txt"] = columns_text(flag_table())
    files["pairs_n1_c1.txt"] = columns_text(pair_table("n1_c1"))
    files["pairs_out_other.txt"] = columns_text(pair_table("out_other"))

    # Bench tables, one folder a set
    for folder, benches in BENCH_SETS.items():
        for bench, settings in benches.items():
            for name, columns in bench_tables(bench, **settings).items():
                files[f"{folder}/{name}"] = columns_text(columns)
        files[f"{folder}/README"] = (
            f"These bench tables ({folder} set) are generated by "
            "tests/make_cases.py and must not be edited by hand.\n")

    files["README"] = ("These waveform tables are generated by "
                       "tests/make_cases.py and must not be edited by hand.\n"
                       "Run `python3 tests/make_cases.py` to write them again.\n")
    return files


def columns_text(columns):
    return table(list(columns), list(columns.values()))


def write_tables(folder, tables):
    """Write bench tables, as bench_tables gives them, into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, columns in tables.items():
        (folder / name).write_text(columns_text(columns))


def write_cases(folder=CASES):
    folder = Path(folder)
    for name, text in cases().items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


if __name__ == "__main__":
    write_cases(Path(sys.argv[1]) if len(sys.argv) > 1 else CASES)
