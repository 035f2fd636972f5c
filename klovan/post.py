# ----------------------------------------------------------------------------
# post.py: figures of the KLOVAN macro benches
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

from klovan import measure

PERIOD = 667e-9
LOGIC_HIGH = 0.6

# bench events, as in the decks
RELEASE = 1e-6
SWAP_AT = 60e-6
STEP_AT = 140e-6
POWERDOWN_AT = 20e-6


def table(name):
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    data = measure.read_wrdata(path)
    return data, data["time"], data["time"][-1]


def regulation(time, out, start, stop):
    """Settled output and settling time after start."""
    report("vout_mv", lambda: measure.settled_value(time, out, PERIOD, stop=stop), 1e3)
    report("t_settle_us", lambda: measure.settling_time(time, out, PERIOD, start, stop=stop), 1e6)


def bulk_current(data, time, stop):
    """Stage-1 junction current into the grounded n-well, last 20 us."""
    prefix = "@n.xdut.xcha.xcore"
    current = lambda: data[f"{prefix}.xd1.nsg13_hv_pmos[ijd]"] + data[f"{prefix}.xd2.nsg13_hv_pmos[ijs]"]
    inside = time >= stop - 20e-6
    report("ibulk1_na", lambda: measure.mean_over_periods(time, current(), PERIOD, stop - 20e-6, stop), 1e9)
    report("ibulk1_peak_na", lambda: float(np.max(current()[inside])), 1e9)


def report(name, compute, scale=1.0, digits=3):
    """Print one figure, or say on stderr why there is none."""
    try:
        value = compute()
    except (measure.MeasureError, KeyError) as error:
        print(f"post: {name}: no value ({error})", file=sys.stderr)
        report.missing.append(name)
        return None
    print(f"{name} = {scale * value:.{digits}f}")
    return value


report.missing = []


def supply_current(data):
    return -(data["i(vdd)"] + data["i(vdd12)"] + data["i(vref)"])


def stress(data, channel):
    """Largest voltage across a terminal pair of the pump and clamp."""
    prefix = f"xdut.xch{channel}"
    out, other = ("out_a", "out_b") if channel == "a" else ("out_b", "out_a")
    nodes = {name: data[f"v({prefix}.xcore.{name})"] for name in ("n1", "n2")}
    nodes.update({name: data[f"v({prefix}.{name})"] for name in ("c1", "c2")})
    nodes["out"] = data[f"v({out})"]
    nodes["other"] = data[f"v({other})"]
    nodes["vss"] = np.zeros_like(data["time"])
    pairs = [("n1", "vss"), ("n2", "n1"), ("out", "n2"), ("n2", "vss"), ("n1", "c1"),
             ("n2", "c2"), ("out", "other"), ("out", "vss"), ("other", "vss")]
    return measure.largest_pair(data["time"], nodes, pairs)[0]


def flags(data, at):
    names = ("win_a_hi", "win_a_lo", "win_b_hi", "win_b_lo")
    return [int(np.interp(at, data["time"], data[f"v({name})"]) > LOGIC_HIGH) for name in names]


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def steady():
    data, time, stop = table("steady.txt")
    out_a = data["v(out_a)"]
    report("vout_mv", lambda: measure.settled_value(time, out_a, PERIOD, stop=stop), 1e3)
    report("ripple_mv", lambda: measure.ripple_pp(time, out_a, PERIOD, cycles=4, stop=stop), 1e3)
    report("idle_mv", lambda: measure.farthest_from(time, data["v(out_b)"], 0.0, stop - 40e-6, stop), 1e3)
    report("idd_ua", lambda: measure.mean_over_periods(time, supply_current(data), PERIOD,
                                                         stop - 20e-6, stop), 1e6)
    report("vstress_v", lambda: stress(data, "a"))
    report("flags_ok", lambda: float(flags(data, stop) == [0, 0, 1, 0]), digits=0)
    bulk_current(data, time, stop)


def startup():
    data, time, stop = table("startup.txt")
    regulation(time, data["v(out_a)"], RELEASE, stop)
    report("vstress_v", lambda: stress(data, "a"))
    bulk_current(data, time, stop)


def swap():
    data, time, stop = table("swap.txt")
    regulation(time, data["v(out_b)"], SWAP_AT, stop)
    report("idle_mv", lambda: measure.farthest_from(time, data["v(out_a)"], 0.0, stop - 20e-6, stop), 1e3)
    report("flags_before_ok", lambda: float(flags(data, SWAP_AT) == [0, 0, 1, 0]), digits=0)
    report("flags_ok", lambda: float(flags(data, stop) == [1, 0, 0, 0]), digits=0)
    report("vstress_v", lambda: stress(data, "b"))


def loadstep():
    data, time, stop = table("loadstep.txt")
    out_a = data["v(out_a)"]
    before = lambda: measure.settled_value(time, out_a, PERIOD, stop=STEP_AT)
    ring = lambda: measure.ring_ratio(time, out_a, PERIOD, STEP_AT, stop=stop)
    report("vout_before_mv", before, 1e3)
    report("ring_ratio", lambda: (before(), ring()[0])[1])
    report("dip_mv", lambda: abs(ring()[1]), 1e3)


def powerdown():
    data, time, stop = table("powerdown.txt")
    report("ipd_ua", lambda: measure.mean_over_periods(time, supply_current(data), PERIOD,
                                                         stop - 20e-6, stop), 1e6)
    report("vout_before_mv", lambda: measure.mean_over_periods(time, data["v(out_a)"], PERIOD,
                                                                 POWERDOWN_AT - 5e-6, POWERDOWN_AT), 1e3)
    report("tap_min_mv", lambda: float(np.min(data["v(xdut.xcha.tap)"][time >= POWERDOWN_AT])), 1e3)
    report("vstress_v", lambda: stress(data, "a"))
    report("flags_ok", lambda: float(flags(data, stop) == [0, 0, 0, 0]), digits=0)


def drift():
    values = []
    for temp in ("cold", "room", "hot"):
        data, time, _ = table(f"drift_{temp}.txt")
        value = report(f"vout_{temp}_mv",
                       lambda: measure.settled_value(time, data["v(out_a)"], PERIOD, stop=time[-1]), 1e3)
        if value is not None:
            values.append(value)
    if len(values) == 3:
        print(f"drift_mv = {1e3 * (max(values) - min(values)):.3f}")
    else:
        print("post: drift_mv: no value (a temperature did not settle)", file=sys.stderr)


BENCHES = {"steady": steady, "startup": startup, "swap": swap, "loadstep": loadstep,
           "powerdown": powerdown, "drift": drift}

if __name__ == "__main__":
    try:
        BENCHES[sys.argv[1]]()
    except measure.MeasureError as error:
        print(f"post: {error}", file=sys.stderr)
        sys.exit(1)
