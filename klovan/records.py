# ----------------------------------------------------------------------------
# records.py: KLOVAN light-load and restart records outside CI
# ----------------------------------------------------------------------------

import functools
import math
import sys

import numpy as np

from klovan import PERIOD, bench, measure, post

# Channel A loads, changed before tran
LOADS = {
    "open": ["alter rla r=1e15"],
    "half": ["alter cla c=0.5n"],
}

# Events, as klovan.bench.startup and klovan.bench.powerdown
RELEASE = 1e-6
DOWN    = 5e-6
HELD    = 35e-6

# Run length after the start or release. With no resistive load only the
# divider's 0.23 uA discharges an overshoot, so the light loads run 400 us.
LIGHT_AFTER = 400e-6
RATED_AFTER = 110e-6

# Figure windows
BAND     = 0.02
MOVEMENT = 20e-6
SPAN     = 50e-6

SAVES = ["v(pd)", "v(out_a)", "v(out_b)"]



# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(name, title, params, typed, stop, before):
    """One record, rerun with a later clock while ngspice stops it."""

    def write(delay):
        return bench.deck(f"{name}: {title}", "fixture.sp",
                          {**params, "clock_delay": f"{delay:.9g}"}, typed, SAVES, stop,
                          f"{name}.txt", before=before)

    rerun, _ = bench.attempts(name, write)
    data = bench.ended(f"{name}.txt", stop)
    print(f"reruns = {rerun}")
    return data


def start(name, load):
    """Channel A from power-down with both outputs at 0 V, light load."""
    params = {"pd_start": "{vdd12}", "pd_edge1": f"{RELEASE:.9g}", "pd_edge2": "1",
              "sel_rise": "1"}
    typed = {"out_a": 0.0, "out_b": 0.0}
    data = run(name, f"start from 0 V, load {load}", params, typed, RELEASE + LIGHT_AFTER,
               LOADS[load])
    figures(name, data)


def restart(name, held, after, load=None):
    """Channel A regulating from its typed state, power-down for held, release."""
    env = bench.environment()
    params = {"pd_start": "0", "pd_edge1": f"{DOWN:.9g}", "pd_edge2": f"{DOWN + held:.9g}",
              "sel_rise": "1"}
    typed = bench.start_values(env["SIGNOFF_CORNER"], "ab")
    title = f"restart after {held * 1e6:.0f} us of power-down, load {load or 'rated'}"
    data = run(name, title, params, typed, DOWN + held + after, LOADS[load] if load else [])
    figures(name, data, restart=True)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def last_averages(time, out, window):
    """Cycle averages over the whole periods of window before the end."""
    stop = time[-1]
    count = math.floor(window / PERIOD)
    return measure.cycle_average(time, out, PERIOD, stop - count * PERIOD, stop)[1]


def figures(name, data, restart=False):
    time, out = data["time"], data["v(out_a)"]
    released = post.edge(data, "v(pd)", rising=False)
    if restart:
        down, released = post.pd_pulse(data)
        post.report("held_us", lambda: released - down, 1e6)
    post.report("release_us", lambda: released, 1e6)

    # End of the run
    recent = last_averages(time, out, MOVEMENT)
    try:
        measure.settled_value(time, out, PERIOD)
        settled = True
    except measure.Unsettled as error:
        print(f"records: {name}: {error}", file=sys.stderr)
        settled = False
    post.report("settled", lambda: settled, digits=0)
    post.report("vout_mv", lambda: recent[-1], 1e3)
    post.report("movement_mv", lambda: np.ptp(recent), 1e3)
    post.report("span_mv", lambda: np.ptp(last_averages(time, out, SPAN)), 1e3)
    post.report("overshoot_mv", lambda: measure.overshoot(time, out, PERIOD, post.TARGET,
                                                          released), 1e3)

    # 2 % of the final value, or of -1.600 V while the output still moves
    if settled:
        post.report("t_settle_us", lambda: measure.settling_time(time, out, PERIOD, released,
                                                                 BAND), 1e6)
        post.report("t_settled_us", lambda: measure.settled_after(time, out, PERIOD,
                                                                  released), 1e6)
    else:
        post.report("t_entry_us", lambda: measure.entry_time(time, out, PERIOD, released,
                                                             post.TARGET,
                                                             BAND * abs(post.TARGET)), 1e6)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

RECORDS = {
    "open_start":   functools.partial(start, "open_start", "open"),
    "half_start":   functools.partial(start, "half_start", "half"),
    "open_restart": functools.partial(restart, "open_restart", HELD, LIGHT_AFTER, "open"),
    "half_restart": functools.partial(restart, "half_restart", HELD, LIGHT_AFTER, "half"),
    "restart_20":   functools.partial(restart, "restart_20", 20e-6, RATED_AFTER),
    "restart_60":   functools.partial(restart, "restart_60", 60e-6, RATED_AFTER),
}


def main(argv):
    if len(argv) != 2 or argv[1] not in RECORDS:
        print(f"usage: python3 -m klovan.records {'|'.join(RECORDS)}", file=sys.stderr)
        return 2
    try:
        RECORDS[argv[1]]()
    except (bench.BenchError, measure.MeasureError) as error:
        print(f"records: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
