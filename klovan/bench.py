# ----------------------------------------------------------------------------
# bench.py: KLOVAN command benches started from typed values
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from klovan import PERIOD, measure, post
from klovan.reduce import subcircuit

ROOT = Path(__file__).resolve().parent.parent
START = ROOT / "benches" / "start.toml"

# Clock delay of both fixtures, and the later starts of a rerun
CLOCK_DELAY = 100e-9
RERUN_DELAY = 157e-9
RERUNS = 3

# Settling run that gives the typed values
SETTLE_PERIODS = 150
SAMPLE_LEAD = 10e-9

STOPPED = re.compile(r"timestep too small", re.I)
SOLVED = "Initial Transient Solution"
FALLBACK = re.compile(r"transient op|stepping failed|iteration limit reached", re.I)
FAILED = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|no such vector|"
                    r"unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)
DRAWN = re.compile(r"^drawn_delvto_uv = (\S+)\s*$", re.M)
SAMPLE = re.compile(r"^start_(\d+)\s*=\s*(\S+)", re.M)


class BenchError(Exception):
    """A command bench that cannot give its figures."""


# ----------------------------------------------------------------------------
# Typed nodes
# ----------------------------------------------------------------------------

# Held at their settled values while the operating point is solved: every
# node that is not near 0 V in regulation, and every node that sets an
# enable or a hold in the first nanoseconds.
SHARED = [
    "ph1", "ph2", "en_a", "en_b", "on",
    *(f"xclk.{name}" for name in ("clkb", "clkg", "clkn", "clkr", "clkd", "clkdg", "ph1i",
                                  "ph2i", "seln", "selr", "seld", "selb", "seldb", "enai", "enbi")),
    *(name for shifter, out in (("xlp1", "ph1"), ("xlp2", "ph2"), ("xlea", "en_a"),
                                ("xleb", "en_b"), ("xlon", "on"))
      for name in (f"{out}_h", f"{out}_hb", f"{shifter}.inb")),
    "ib_ea_a", "ib_ea_b", "ib_win_a", "ib_win_b",
    *(f"xbias.{name}" for name in ("onb", "nb", "pb", "ns", "x")),
]

CHANNEL = [
    "tap", "ref06", "thr_hi", "thr_lo", "ctrl", "start", "hold", "c1", "c2",
    *(f"xea.{name}" for name in ("tail", "ts", "d1", "m1", "m2", "rz", "cz", "vq", "enb",
                                 "ed", "pn", "preset")),
    *(f"xdrv.{name}" for name in ("gd", "gs", "gsw", "rfa", "rs", "ren", "enb", "rail",
                                  "cp1", "cp2")),
    *(f"xcore.{name}" for name in ("n1", "n2", "stop")),
    *(f"xwin.{name}" for name in ("onb", "hs", "hm", "ho1", "ho2", "ho3", "ls", "lm", "lo1",
                                  "lo2", "lo3")),
]


def nodes(channels):
    """Node names of the shared blocks and the given channels, as in the decks."""
    names = [f"xdut.{name}" for name in SHARED]
    names += [f"xdut.xch{channel}.{name}" for channel in channels for name in CHANNEL]
    names += ["out_a", "out_b"]
    return names + [f"win_{channel}_{flag}" for channel in channels for flag in ("hi", "lo")]


def start_values(corner, channels, path=START):
    """Typed start values of one corner, for the given channels."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: cannot read ({error})") from None
    if corner not in table:
        raise BenchError(f"{path}: no start values for corner {corner!r} "
                         f"(has {', '.join(table) or 'none'})")
    values = table[corner]
    missing = [name for name in nodes(channels) if name not in values]
    if missing:
        raise BenchError(f"{path}: corner {corner} has no value for {', '.join(missing[:5])}"
                         + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    for name in nodes(channels):
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{path}: {corner} {name} is {value!r}, not a finite number")
    return {name: float(values[name]) for name in nodes(channels)}


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def continued(keyword, items, width=8):
    lines = [" ".join(items[index:index + width]) for index in range(0, len(items), width)]
    return "\n".join([f"{keyword} {lines[0]}", *(f"+ {line}" for line in lines[1:])])


def deck(title, fixture, params, typed, saves, stop, table, extra=(), before=(), kept=(),
         uic=False, elements=()):
    """Text of one deck on the signoff header and netlist.

    saves are written to the table, kept only saved for the lines in extra.
    before holds control lines for the run (alter on a load, for example),
    elements more sources or loads beside the fixture's.
    Without uic the typed nodes are held while ngspice solves every other
    node, so the nodes inside the devices start consistent with them.
    """
    env = environment()
    parameters = " ".join(f"{name}={value}" for name, value in params.items())
    initial = [f"v({name})={value:.9g}" for name, value in typed.items()]
    return "\n".join([
        f"* {title}",
        f'.include "{env["SIGNOFF_HEADER"]}"',
        f'.include "{env["SIGNOFF_NETLIST"]}"',
        f".param {parameters}",
        f'.include "{ROOT / "benches" / fixture}"',
        *elements,
        continued(".ic", initial, width=4),
        "",
        ".control",
        continued("save", [*saves, *(f"v({name})" for name in kept)]),
        *before,
        f"tran 1n {stop:.9g} 0 10n" + " uic" * uic,
        "set wr_singlescale",
        "set numdgt=16",
        "set wr_vecnames",
        continued(f"wrdata {table}", saves),
        *extra,
        "rusage time tranpoints traniter rejected",
        ".endc",
        ".end",
        "",
    ])


def ngspice(text, name, uic=False, solved=True):
    """Run one deck in the bench folder. Returns its log and whether it stopped.

    solved: the deck's transient starts from an operating point (no uic),
    which must be a solved one. A deck of DC and ac analyses gives False.
    """
    folder = Path(environment()["SIGNOFF_DIR"])
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(text)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    result = log.read_text(errors="replace")

    stopped = STOPPED.search(result)
    failed = FAILED.search(result)
    if failed and not stopped:
        begin = result.rfind("\n", 0, failed.start()) + 1
        end = result.find("\n", failed.end())
        raise BenchError(f"{log}: ngspice failed ({result[begin:end if end >= 0 else None].strip()})")

    # A typed start must come from a solved operating point, never a fallback
    if solved and not uic and (SOLVED not in result or FALLBACK.search(result)):
        raise BenchError(f"{log}: no operating point with the typed nodes held")
    if stopped:
        return result, True
    if done.returncode:
        raise BenchError(f"{log}: ngspice failed (exit {done.returncode})")
    return result, False


def attempts(name, write, uic=False):
    """Run the deck that write(delay) gives, again with a later clock while ngspice stops it.

    A rerun starts a fresh ngspice process on the same header, hence the same
    mismatch draw, because ngspice 45 retries a diverged point from its
    non-finite iterate and cannot recover within the run. Returns the number
    of reruns and the log of each attempt.
    """
    logs = []
    for rerun in range(RERUNS + 1):
        delay = CLOCK_DELAY + rerun * RERUN_DELAY
        log, stopped = ngspice(write(delay), f"{name}{rerun}", uic)
        logs.append(log)
        if not stopped:
            return rerun, logs
        print(f"{name}: attempt {rerun + 1} stopped, clock at {delay:.9g} s", file=sys.stderr)
    raise BenchError(f"{name}: all {RERUNS + 1} attempts stopped")


def ended(table, stop):
    """The table of a finished run, which must reach the stop time."""
    data = post.table(table)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{data.path}: ends at {data['time'][-1]:.6g} s, not {stop:.6g} s")
    return data


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def settle():
    """A release from power-down at the corner, sampled before a clock edge."""
    env = environment()
    stop = CLOCK_DELAY + SETTLE_PERIODS * PERIOD - SAMPLE_LEAD
    names = nodes("ab")
    typed = {"out_a": -1.6, "out_b": 0.037, "xdut.xcha.xdrv.rail": 2.2, "xdut.xcha.xea.cz": 0.92}
    params = {"pd_start": "{vdd12}", "pd_edge1": "1u", "pd_edge2": "1", "sel_rise": "1",
              "clock_delay": f"{CLOCK_DELAY:.9g}"}
    measures = [f"meas tran start_{index} find v({name}) at={stop:.9g}"
                for index, name in enumerate(names)]
    text = deck("settle: start values of the command benches", "fixture.sp", params, typed,
                ["v(out_a)", "v(out_b)"], stop, "settle.txt", measures,
                kept=[name for name in names if name not in ("out_a", "out_b")], uic=True)
    log, stopped = ngspice(text, "settle", uic=True)
    if stopped:
        raise BenchError("settle: ngspice stopped the run; no start values")
    data = ended("settle.txt", stop)

    # Both outputs must have settled, or the values are not final
    for name in ("v(out_a)", "v(out_b)"):
        measure.settled_value(data["time"], data[name], PERIOD)
    found = {int(index): float(value) for index, value in SAMPLE.findall(log)}
    if sorted(found) != list(range(len(names))):
        raise BenchError(f"settle: {len(found)} of {len(names)} node values in the log")

    lines = [f"[{env['SIGNOFF_CORNER']}]"]
    lines += [f'"{name}" = {found[index]:.6g}' for index, name in enumerate(names)]
    (Path(env["SIGNOFF_DIR"]) / "start.toml").write_text("\n".join(lines) + "\n")
    post.report("vout_mv", lambda: measure.settled_value(data["time"], data["v(out_a)"], PERIOD), 1e3)
    print(f"nodes = {len(names)}")


def half_start(corner):
    """Typed start of the half fixture: channel A, and B's output as its load at 0 V."""
    typed = start_values(corner, "a")
    typed["out_b"] = 0.0
    return typed


def mc():
    """Channel A enabled at its typed state, over mismatch."""
    env = environment()
    stop = 60e-6
    typed = half_start(env["SIGNOFF_CORNER"])
    drawn_line = ["let drawn = @n.xdut.xcha.xea.xp1.nsg13_hv_pmos[delvto]*1e6",
                  'echo "drawn_delvto_uv = $&drawn"']

    def write(delay):
        return deck("mc: channel A over mismatch", "half.sp", {"clock_delay": f"{delay:.9g}"},
                    typed, ["v(out_a)"], stop, "mc.txt", before=drawn_line)

    rerun, logs = attempts("mc", write)
    drawn = [found for log in logs for found in DRAWN.findall(log)[:1]]
    if len(drawn) != len(logs) or len(set(drawn)) != 1:
        raise BenchError(f"mc: drawn delvto of xp1 {drawn} is not one value in every attempt")
    data = ended("mc.txt", stop)
    post.report("vout_mv", lambda: measure.settled_value(data["time"], data["v(out_a)"], PERIOD), 1e3)
    print(f"reruns = {rerun}")
    for value in drawn:
        print(f"drawn_delvto_uv = {float(value):.6g}")


def typed_run(title, name, params, saves, stop, before=(), elements=(), typed=None, uic=False):
    """The macro fixture from the corner's typed values, rerun while ngspice stops it."""
    if typed is None:
        typed = start_values(environment()["SIGNOFF_CORNER"], "ab")

    def write(delay):
        return deck(title, "fixture.sp", {**params, "clock_delay": f"{delay:.9g}"}, typed,
                    saves, stop, f"{name}.txt", before=before, elements=elements, uic=uic)

    rerun, _ = attempts(name, write, uic)
    ended(f"{name}.txt", stop)
    return rerun


def junctions(channel):
    """Junction current probes of stage 1: every hv PMOS terminal on n1 of the core.

    The names come from the netlist that is simulated, because an extracted
    core numbers its devices afresh and splits each finger into a device.
    """
    path = environment()["SIGNOFF_NETLIST"]
    try:
        netlist = Path(path).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error})") from None
    elements = subcircuit(netlist, "klovan_core")
    if elements is None:
        raise BenchError(f"{path}: no subcircuit klovan_core")
    probes = []
    for tokens in elements:
        if len(tokens) < 6 or not tokens[0].startswith("x") or tokens[5] != "sg13_hv_pmos":
            continue
        for node, junction in ((tokens[1], "ijd"), (tokens[3], "ijs")):
            if node == "n1":
                probes.append(f"@n.xdut.xch{channel}.xcore.{tokens[0]}.nsg13_hv_pmos[{junction}]")
    if not probes:
        raise BenchError(f"{path}: no hv PMOS of klovan_core on n1")
    return probes


PUMP = ["v(xdut.xcha.xcore.n1)", "v(xdut.xcha.xcore.n2)", "v(xdut.xcha.c1)", "v(xdut.xcha.c2)"]
FLAG_NODES = ["v(win_a_hi)", "v(win_a_lo)", "v(win_b_hi)", "v(win_b_lo)"]
SUPPLIES = ["i(vdd)", "i(vdd12)", "i(vref)"]

# pd released at 1 us, sel low
RELEASED = {"pd_start": "{vdd12}", "pd_edge1": "1u", "pd_edge2": "1", "sel_rise": "1"}


def steady(stop=80e-6):
    """A released from power-down with its output at -1.600 V, rated load."""
    typed = {"out_a": -1.6, "out_b": 0.037, "xdut.xcha.xdrv.rail": 2.2, "xdut.xcha.xea.cz": 0.92}
    saves = ["v(pd)", "v(out_a)", "v(out_b)", *SUPPLIES, *FLAG_NODES, *PUMP,
             "v(xdut.xcha.xdrv.rail)", *junctions("a")]
    rerun = typed_run("steady: channel A regulating from -1.600 V", "steady", RELEASED, saves, stop,
                      typed=typed, uic=True)
    post.steady()
    print(f"reruns = {rerun}")


def startup(stop=150e-6):
    """A released from power-down with both outputs at 0 V."""
    saves = ["v(pd)", "v(out_a)", "v(out_b)", *SUPPLIES, *FLAG_NODES, *PUMP, *junctions("a")]
    rerun = typed_run("startup: channel A start-up from power-down", "startup", RELEASED, saves,
                      stop, typed={"out_a": 0.0, "out_b": 0.0}, uic=True)
    post.startup()
    print(f"reruns = {rerun}")


def swap(stop=260e-6, before=()):
    """A regulating from its typed state, sel at 10 us, until the old output settles."""
    params = {"pd_start": "0", "pd_edge1": "1", "pd_edge2": "2", "sel_rise": "10u"}
    saves = ["v(sel)", "v(out_a)", "v(out_b)", "v(win_a_hi)", "v(win_a_lo)", "v(win_b_hi)",
             "v(win_b_lo)", "v(xdut.xchb.xcore.n1)", "v(xdut.xchb.xcore.n2)", "v(xdut.xchb.c1)",
             "v(xdut.xchb.c2)"]
    rerun = typed_run("swap: channel swap from A regulating to B", "swap", params, saves, stop,
                      before)
    post.swap()
    print(f"reruns = {rerun}")


def loadstep(step=30e-6, stop=90e-6):
    """A regulating from its typed state, a second 4 uA of load in one edge."""
    params = {"pd_start": "0", "pd_edge1": "1", "pd_edge2": "2", "sel_rise": "1"}
    source = [f"Istep 0 out_a pwl(0 0 {step:.9g} 0 {step + 5e-9:.9g} 4u)"]
    saves = ["v(out_a)", "v(out_b)", "@istep[current]"]
    rerun = typed_run("loadstep: load step from 4 to 8 uA", "loadstep", params, saves, stop,
                      elements=source)
    post.loadstep()
    print(f"reruns = {rerun}")


def powerdown(held=35e-6, stop=110e-6, before=()):
    """A regulating from its typed state, power-down for held, then a restart."""
    down = 5e-6
    params = {"pd_start": "0", "pd_edge1": f"{down:.9g}", "pd_edge2": f"{down + held:.9g}",
              "sel_rise": "1"}
    saves = ["v(pd)", "v(out_a)", "v(out_b)", "i(vdd)", "i(vdd12)", "i(vref)", "v(win_a_hi)",
             "v(win_a_lo)", "v(win_b_hi)", "v(win_b_lo)", "v(xdut.xcha.xcore.n1)",
             "v(xdut.xcha.xcore.n2)", "v(xdut.xcha.c1)", "v(xdut.xcha.c2)", "v(xdut.xcha.tap)"]
    rerun = typed_run("powerdown: power-down current and restart", "powerdown", params, saves,
                      stop, before)
    post.powerdown()
    print(f"reruns = {rerun}")


def table(paths):
    """The start-value file from the settle runs of each corner."""
    sections = []
    for path in paths:
        try:
            text = Path(path).read_text()
            tomllib.loads(text)
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise BenchError(f"{path}: cannot read ({error})") from None
        sections.append(text.rstrip("\n"))
    head = ["# " + "-" * 76,
            "# start.toml: typed start values of the command benches",
            "# " + "-" * 76,
            "",
            "# Generated by make start-values (bench settle at each corner, then",
            "# python3 -m klovan.bench table). Do not edit by hand.",
            ""]
    text = "\n".join(head) + "\n" + "\n\n".join(sections) + "\n"
    try:
        tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"the joined start values cannot be read ({error}), a corner twice?") from None
    return text


BENCHES = {"settle": settle, "mc": mc, "steady": steady, "startup": startup, "swap": swap,
           "loadstep": loadstep, "powerdown": powerdown}


def main(argv):
    if len(argv) >= 2 and argv[1] == "table":
        if len(argv) < 3:
            print("usage: python3 -m klovan.bench table START.toml ...", file=sys.stderr)
            return 2
        try:
            sys.stdout.write(table(argv[2:]))
        except BenchError as error:
            print(f"bench: table: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m klovan.bench {'|'.join(BENCHES)}|table", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except (BenchError, measure.MeasureError) as error:
        print(f"bench: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
