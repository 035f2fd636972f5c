# ----------------------------------------------------------------------------
# flow.py: KLOVAN sequencer layout and slack bench
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
STAGE = Path("ihp-sg13g2") / "klovan_bist" / "base"

# The slacks come from flow/timing.tcl, one OpenROAD session on the final
# odb with each corner's Liberty and the final SPEF. The router's count comes
# from the metrics of the flow's detailed routing step.
TIMING = Path("reports") / STAGE / "7_timing.rpt"
ROUTE = Path("logs") / STAGE / "5_2_route.json"
LAYOUT = Path("results") / STAGE / "6_final.gds"
LOG = "flow.log"

TIMING_NAMES = ("setup_slow", "hold_slow", "setup_fast", "hold_fast", "cells", "area")
ROUTE_METRIC = "detailedroute__route__drc_errors"
LINE = re.compile(r"^([a-z_]+) = (\S+)$")

# OpenSTA gives 1e30 as the slack of a check that no path reaches
UNCONSTRAINED = 1e20

TAIL = 20


class FlowError(Exception):
    """A flow run that cannot give its figures."""


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def timing(text, source="timing report"):
    """Slacks at each corner, cell count and area from the timing report."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise FlowError(f"{source}:{number}: cannot read {line.strip()!r}")
        name, field = match.groups()
        if name not in TIMING_NAMES:
            raise FlowError(f"{source}:{number}: unknown figure {name!r}")
        if name in values:
            raise FlowError(f"{source}:{number}: {name} given twice")
        try:
            value = float(field)
        except ValueError:
            raise FlowError(f"{source}:{number}: {name} is {field!r}, not a number") from None
        if not math.isfinite(value):
            raise FlowError(f"{source}:{number}: {name} is {field}")
        if abs(value) >= UNCONSTRAINED:
            raise FlowError(f"{source}:{number}: {name} is {field}, so no path is constrained")
        values[name] = value

    missing = [name for name in TIMING_NAMES if name not in values]
    if missing:
        raise FlowError(f"{source}: no {', '.join(missing)}")
    if values["cells"] <= 0 or values["cells"] != int(values["cells"]) or values["area"] <= 0:
        raise FlowError(f"{source}: {values['cells']:g} cells of {values['area']:g} um2")
    return values


def route_violations(text, source="route metrics"):
    """Violations that the detailed router left, from its metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source}: cannot read ({error})") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowError(f"{source}: no {ROUTE_METRIC}")
    value = metrics[ROUTE_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{source}: {ROUTE_METRIC} is {value!r}, not a count")
    return value


def figures(values, violations):
    """The bench's figures: setup at slow, hold at fast, and the others."""
    return {
        "setup_slack_ns":      values["setup_slow"],
        "hold_slack_ns":       values["hold_fast"],
        "route_violations":    violations,
        "setup_slack_fast_ns": values["setup_fast"],
        "hold_slack_slow_ns":  values["hold_slow"],
        "cells":               int(values["cells"]),
        "area_um2":            values["area"],
    }


def collect(work):
    """Figures of a finished flow run in its work folder."""
    texts = {}
    for path in (TIMING, ROUTE):
        try:
            texts[path] = (work / path).read_text()
        except OSError as error:
            raise FlowError(f"{work / path}: cannot read ({error.strerror})") from None
    if not (work / LAYOUT).is_file():
        raise FlowError(f"{work / LAYOUT}: no final layout")
    return figures(timing(texts[TIMING], work / TIMING),
                   route_violations(texts[ROUTE], work / ROUTE))


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(work):
    """The stock flow and the timing script, logged into the work folder."""
    work.mkdir(parents=True, exist_ok=True)
    log = work / LOG
    with log.open("w") as output:
        done = subprocess.run(["sh", str(SCRIPT), str(work)], cwd=ROOT, stdout=output,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        lines = log.read_text(errors="replace").splitlines()[-TAIL:]
        raise FlowError(f"the flow failed (exit {done.returncode}), see {log}; it ended with:\n"
                        + "\n".join(lines))


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m klovan.flow", file=sys.stderr)
        return 2
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir).resolve() if signoff_dir else ROOT / "build" / "flow"
    try:
        run(work)
        values = collect(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
