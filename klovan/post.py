# ----------------------------------------------------------------------------
# post.py: figures of the KLOVAN macro benches
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np

from klovan import PERIOD, measure

TARGET      = -1.6
LOGIC_HIGH  = 0.6
LOAD_STEP   = 4e-6
IDLE_BAND   = 20e-3
SETTLED     = 20e-6
EDGE_GUARD  = 1e-6

# Window flags (win_a_hi, win_a_lo, win_b_hi, win_b_lo) in each mode
FLAGS = {
    "a":   [0, 0, 1, 0],
    "b":   [1, 0, 0, 0],
    "off": [0, 0, 0, 0],
}


# ----------------------------------------------------------------------------
# Tables and events
# ----------------------------------------------------------------------------

class Table(dict):
    """Columns of one wrdata table, where a missing column is a MeasureError."""

    def __init__(self, path):
        super().__init__(measure.read_wrdata(path))
        self.path = path

    def __missing__(self, name):
        raise measure.MeasureError(f"{self.path}: no column {name} "
                                   f"(has {', '.join(self)})")


def table(name):
    return Table(os.path.join(os.environ.get("SIGNOFF_DIR", "."), name))


def edge(data, name, rising, floor=LOGIC_HIGH, start=None):
    """Time of the first edge of one saved input."""
    time, values = data["time"], data[name]
    try:
        if rising:
            return measure.rising_edge(time, values, floor, start)
        return measure.falling_edge(time, values, floor)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{data.path}: {name}: {error}") from None


def pd_pulse(data):
    """Rise and fall of a power-down pulse from regulation.

    The rise is searched up to 1 us before the fall, so that no point on the
    falling edge ends the search below the logic threshold.
    """
    time, pd = data["time"], data["v(pd)"]
    released = edge(data, "v(pd)", rising=False)
    held = time < released - EDGE_GUARD
    try:
        down = measure.rising_edge(time[held], pd[held], LOGIC_HIGH)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{data.path}: v(pd) before {released:.6g} s: {error}") from None
    return down, released


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def report(name, compute, scale=1.0, digits=3):
    """Print one figure, or say on stderr that the run has not settled.

    Only Unsettled leaves a figure out. Every other error passes on and
    ends the script with a non-zero exit, so a missing column or a broken
    table can never pass for a figure that has no value.
    """
    try:
        value = float(compute())
    except measure.Unsettled as error:
        print(f"post: {name}: no value ({error})", file=sys.stderr)
        return None
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is {value}")
    print(f"{name} = {scale * value:.{digits}f}")
    return value


def regulation(time, out, start, stop):
    """Settled output and settling time after start."""
    report("vout_mv", lambda: measure.settled_value(time, out, PERIOD, stop=stop), 1e3)
    report("t_settle_us", lambda: measure.settling_time(time, out, PERIOD, start, stop=stop), 1e6)


def idle(time, out, span):
    """Largest distance of a settled idle output from 0 V at the end."""
    measure.settled_value(time, out, PERIOD)
    return measure.farthest_from(time, out, 0.0, time[-1] - span, time[-1])


def idle_time(time, out, start):
    """Time after start until a settled idle output stays near 0 V."""
    measure.settled_value(time, out, PERIOD)
    return measure.entry_time(time, out, PERIOD, start, 0.0, IDLE_BAND)


def bulk_current(data, time, stop):
    """Stage-1 junction current into the grounded n-wells, mean settled, peak whole run.

    Every saved junction of the core counts: on the schematic D1's drain and
    D2's source, on the extracted core each of their fingers."""
    names = [name for name in data
             if name.startswith("@n.xdut.xcha.xcore.") and name.endswith(("[ijd]", "[ijs]"))]
    if not names:
        raise measure.MeasureError(f"{data.path}: no column of a stage-1 junction current")
    current = sum(data[name] for name in names)
    report("ibulk1_na", lambda: measure.mean_over_periods(time, current, PERIOD, stop - SETTLED, stop), 1e9)
    report("ibulk1_peak_na", lambda: np.max(current), 1e9)


def supply_current(data):
    return -(data["i(vdd)"] + data["i(vdd12)"] + data["i(vref)"])


def stress_envelope(data, channel):
    """Largest voltage across a terminal pair of the pump and clamp, at each point."""
    prefix = f"xdut.xch{channel}"
    out, other = ("out_a", "out_b") if channel == "a" else ("out_b", "out_a")
    nodes = {name: data[f"v({prefix}.xcore.{name})"] for name in ("n1", "n2")}
    nodes.update({name: data[f"v({prefix}.{name})"] for name in ("c1", "c2")})
    nodes["out"] = data[f"v({out})"]
    nodes["other"] = data[f"v({other})"]
    nodes["vss"] = np.zeros_like(data["time"])
    pairs = [("n1", "vss"), ("n2", "n1"), ("out", "n2"), ("n2", "vss"), ("n1", "c1"),
             ("n2", "c2"), ("out", "other"), ("out", "vss"), ("other", "vss")]
    return measure.pair_envelope(data["time"], nodes, pairs)


def stress(data, channel, stop):
    """Stress over the settled window, and the burst of the whole run above it."""
    time = data["time"]
    envelope = stress_envelope(data, channel)
    settled = report("vstress_v", lambda: measure.largest(time, envelope, stop - SETTLED, stop))
    report("vstress_burst_v", lambda: measure.largest(time, envelope))
    report("vstress_burst_us", lambda: measure.time_above(time, envelope, settled), 1e6)


def flags(data, at):
    names = ("win_a_hi", "win_a_lo", "win_b_hi", "win_b_lo")
    return [int(np.interp(at, data["time"], data[f"v({name})"]) > LOGIC_HIGH) for name in names]


def flags_ok(data, at, mode):
    return float(flags(data, at) == FLAGS[mode])


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def steady():
    data = table("steady.txt")
    time, stop = data["time"], data["time"][-1]
    out_a, out_b = data["v(out_a)"], data["v(out_b)"]
    released = edge(data, "v(pd)", rising=False)

    report("vout_mv", lambda: measure.settled_value(time, out_a, PERIOD, stop=stop), 1e3)
    report("t_settled_us", lambda: measure.settled_after(time, out_a, PERIOD, released, stop), 1e6)
    report("ripple_mv", lambda: measure.ripple_pp(time, out_a, PERIOD, cycles=4, stop=stop), 1e3)
    report("idle_mv", lambda: idle(time, out_b, 40e-6), 1e3)
    report("idd_ua", lambda: measure.mean_over_periods(time, supply_current(data), PERIOD,
                                                         stop - SETTLED, stop), 1e6)
    report("overshoot_mv", lambda: measure.overshoot(time, out_a, PERIOD, TARGET, released, stop), 1e3)
    stress(data, "a", stop)
    report("flags_ok", lambda: flags_ok(data, stop, "a"), digits=0)
    bulk_current(data, time, stop)


def startup():
    data = table("startup.txt")
    time, stop = data["time"], data["time"][-1]
    out_a = data["v(out_a)"]
    released = edge(data, "v(pd)", rising=False)

    regulation(time, out_a, released, stop)
    report("overshoot_mv", lambda: measure.overshoot(time, out_a, PERIOD, TARGET, released, stop), 1e3)
    stress(data, "a", stop)
    bulk_current(data, time, stop)


def swap():
    data = table("swap.txt")
    time, stop = data["time"], data["time"][-1]
    out_a, out_b = data["v(out_a)"], data["v(out_b)"]
    swapped = edge(data, "v(sel)", rising=True)

    regulation(time, out_b, swapped, stop)
    report("overshoot_mv", lambda: measure.overshoot(time, out_b, PERIOD, TARGET, swapped, stop), 1e3)
    report("t_idle_us", lambda: idle_time(time, out_a, swapped), 1e6)
    report("idle_mv", lambda: idle(time, out_a, 20e-6), 1e3)
    report("flags_before_ok", lambda: flags_ok(data, swapped, "a"), digits=0)
    report("flags_ok", lambda: flags_ok(data, stop, "b"), digits=0)
    stress(data, "b", stop)


def loadstep():
    data = table("loadstep.txt")
    time, stop = data["time"], data["time"][-1]
    out_a = data["v(out_a)"]
    step = edge(data, "@istep[current]", rising=True, floor=LOAD_STEP / 2)

    before = lambda: measure.settled_value(time, out_a, PERIOD, stop=step)
    ring = lambda: measure.ring_ratio(time, out_a, PERIOD, step, stop=stop)
    report("vout_before_mv", before, 1e3)
    report("ring_ratio", lambda: (before(), ring()[0])[1])
    report("dip_mv", lambda: abs(ring()[1]), 1e3)


def powerdown():
    data = table("powerdown.txt")
    time, stop = data["time"], data["time"][-1]
    out_a, tap = data["v(out_a)"], data["v(xdut.xcha.tap)"]

    down, released = pd_pulse(data)
    if released - SETTLED < down:
        raise measure.MeasureError(f"{data.path}: pd is high from {down:.6g} to {released:.6g} s, "
                                   "shorter than the 20 us that give ipd_ua")

    report("ipd_ua", lambda: measure.mean_over_periods(time, supply_current(data), PERIOD,
                                                         released - SETTLED, released), 1e6)
    report("vout_before_mv", lambda: measure.mean_over_periods(time, out_a, PERIOD,
                                                                 down - 5 * PERIOD, down), 1e3)
    report("tap_min_mv", lambda: np.min(tap[(time >= down) & (time < released)]), 1e3)
    report("flags_ok", lambda: flags_ok(data, released, "off"), digits=0)
    report("overshoot_mv", lambda: measure.overshoot(time, out_a, PERIOD, TARGET, released, stop), 1e3)
    report("vout_mv", lambda: measure.settled_value(time, out_a, PERIOD, stop=stop), 1e3)
    stress(data, "a", stop)


def drift():
    values = []
    for temp in ("cold", "room", "hot"):
        data = table(f"drift_{temp}.txt")
        time, out_a = data["time"], data["v(out_a)"]
        values.append(report(f"vout_{temp}_mv", lambda: measure.settled_value(time, out_a, PERIOD), 1e3))
    if None in values:
        print("post: drift_mv: no value (a temperature has not settled)", file=sys.stderr)
    else:
        report("drift_mv", lambda: max(values) - min(values), 1e3)


BENCHES = {"steady": steady, "startup": startup, "swap": swap, "loadstep": loadstep,
           "powerdown": powerdown, "drift": drift}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m klovan.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except measure.MeasureError as error:
        print(f"post: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
