# ----------------------------------------------------------------------------
# cost.py: CI cost in ngspice transient time points
# ----------------------------------------------------------------------------

import argparse
import re
import resource
import sys
from pathlib import Path

from klovan import bench, measure

BUDGET         = 2_200_000
PENDING_KEY    = "ci_budget"
CONFIGURATIONS = ("klovan_core", "klovan")

# rusage lines of ngspice, in the order the decks ask for them
COUNTS = {
    "tranpoints": "Transient timepoints",
    "traniter":   "Transient iterations",
    "rejected":   "Rejected timepoints",
}
COUNT_LINE    = re.compile(rf"^({'|'.join(COUNTS.values())})(.*)$", re.M)
COUNT_VALUE   = re.compile(r"\s*=\s*(\d+)\s*$")
TRANSIENT_LOG = re.compile(r"Initial Transient Solution|Transient timepoints", re.I)

# Reference deck: channel A of the half fixture at tt, timed alone
REFERENCE_CORNER = "tt"
REFERENCE_STOP   = 10e-6


class CostError(Exception):
    """A run whose cost cannot be counted."""


# ----------------------------------------------------------------------------
# One log
# ----------------------------------------------------------------------------

def has_transient(deck):
    """Whether a deck's text holds a transient analysis (.tran or tran)."""
    for line in deck.splitlines():
        stripped = line.strip()
        if stripped.startswith("*"):
            continue
        if re.match(r"\.?tran\s", stripped, re.I):
            return True
    return False


def log_counts(text, name="log"):
    """Counts of one ngspice log, or None when it prints none.

    ngspice keeps adding to its counts over every analysis of a circuit until
    a reset, so the last rusage block holds the whole process. A count that
    falls from one block to the next means a reset, which the last block
    would hide, so it fails.
    """
    found = {key: [] for key in COUNTS}
    keys = {label: key for key, label in COUNTS.items()}
    for match in COUNT_LINE.finditer(text):
        label, rest = match.groups()
        if rest.startswith(" for "):
            continue
        value = COUNT_VALUE.match(rest)
        if not value:
            raise CostError(f"{name}: garbled count: {match.group(0).strip()!r}")
        found[keys[label]].append(int(value.group(1)))

    lengths = {len(values) for values in found.values()}
    if lengths == {0}:
        return None
    if len(lengths) != 1:
        missing = [COUNTS[key] for key, values in found.items() if len(values) < max(lengths)]
        raise CostError(f"{name}: a rusage block lacks {', '.join(missing)}")
    for key, values in found.items():
        if values != sorted(values):
            raise CostError(f"{name}: {COUNTS[key]} falls from {values} (a reset in the deck)")
    return {key: values[-1] for key, values in found.items()}


def run_counts(log):
    """Counts of the ngspice run whose log is given, beside its deck.

    Returns None for a deck without a transient that prints no count.
    """
    deck = log.with_suffix(".sp")
    try:
        text = log.read_text(errors="replace")
        transient = has_transient(deck.read_text(errors="replace"))
    except OSError as error:
        raise CostError(f"{log}: cannot read ({error})") from None
    counts = log_counts(text, str(log))
    transient = transient or bool(TRANSIENT_LOG.search(text))
    if transient and counts is None:
        raise CostError(f"{log}: a transient run without ngspice's counts "
                        f"(rusage time tranpoints traniter rejected)")
    return counts


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def ngspice_logs(folder):
    """Every ngspice log under a folder: a .log beside a deck of the same name."""
    folder = Path(folder)
    logs = []
    for deck in sorted(folder.rglob("*.sp")):
        log = deck.with_suffix(".log")
        if log.is_file():
            logs.append(log)
        elif has_transient(deck.read_text(errors="replace")):
            raise CostError(f"{deck}: a transient deck without its log")
    return logs


def bench_of(log, folder):
    """(fault, bench) of a log: spec/BENCH/... or faults/FAULT/run/spec/BENCH/..."""
    parts = log.relative_to(folder).parts
    if "spec" not in parts[:-2]:
        raise CostError(f"{log}: not in a bench folder under spec in {folder}")
    index = parts.index("spec")
    fault = parts[1] if parts[0] == "faults" and index >= 2 else ""
    return fault, parts[index + 1]


def count_folder(folder, label):
    """Rows of one run folder: (label, fault, bench) -> runs, transient runs and counts."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CostError(f"{folder}: no run folder")
    if not (folder / "spec").is_dir():
        raise CostError(f"{folder}: no spec folder, so no bench ran")
    empty = {"runs": 0, "transients": 0, **{key: 0 for key in COUNTS}}
    rows = {(label, "", path.name): dict(empty)
            for path in (folder / "spec").iterdir() if path.is_dir()}
    for path in folder.glob("faults/*/run/spec/*"):
        if path.is_dir():
            rows[label, path.parent.parent.parent.name, path.name] = dict(empty)
    for log in ngspice_logs(folder):
        row = rows.setdefault((label, *bench_of(log, folder)), dict(empty))
        row["runs"] += 1
        counts = run_counts(log)
        if counts is None:
            continue
        row["transients"] += 1
        for key in COUNTS:
            row[key] += counts[key]
    return dict(sorted(rows.items(), key=lambda item: (item[0][1] != "", item[0])))


def count(root, configurations=CONFIGURATIONS, also=()):
    rows = {}
    for name in configurations:
        rows.update(count_folder(Path(root) / name, name))
    for folder in also:
        rows.update(count_folder(folder, Path(folder).name))
    return rows


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def totals(rows):
    return {key: sum(row[key] for row in rows.values()) for key in COUNTS}


def summary(rows, budget=BUDGET):
    """Table of every bench, then the totals as name = value lines."""
    header = ["Run", "Fault", "Bench", "Runs", "Time points", "Newton iterations", "Rejected points"]
    lines = []
    for (label, fault, name), row in rows.items():
        if row["transients"]:
            counts = [str(row[key]) for key in COUNTS]
        elif row["runs"]:
            counts = ["none (no transient)", "", ""]
        else:
            counts = ["none (no ngspice run)", "", ""]
        lines.append([label, fault or "-", name, str(row["runs"]), *counts])
    total = totals(rows)
    lines.append(["total", "", "", str(sum(row["runs"] for row in rows.values())),
                  *(str(total[key]) for key in COUNTS)])
    widths = [max(len(line[column]) for line in [header, *lines]) for column in range(len(header))]

    def formatted(line):
        cells = [cell.ljust(width) if column < 3 else cell.rjust(width)
                 for column, (cell, width) in enumerate(zip(line, widths))]
        return "  ".join(cells).rstrip()

    text = [formatted(header), "  ".join("-" * width for width in widths)]
    text += [formatted(line) for line in lines[:-1]]
    text += ["  ".join("-" * width for width in widths), formatted(lines[-1]), ""]
    text += [f"{key}_total = {total[key]}" for key in COUNTS]
    text.append(f"tranpoints_budget = {budget}")
    return "\n".join(text)


# ----------------------------------------------------------------------------
# CPU ratio
# ----------------------------------------------------------------------------

def cpu_seconds(path):
    """User plus system seconds of a GNU time -v record."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise CostError(f"{path}: cannot read ({error})") from None
    seconds = 0.0
    for name in ("User time (seconds)", "System time (seconds)"):
        found = re.findall(rf"^\s*{re.escape(name)}:\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise CostError(f"{path}: {len(found)} lines of {name!r}, not one")
        try:
            seconds += float(found[0])
        except ValueError:
            raise CostError(f"{path}: {name} is {found[0]!r}, not a number") from None
    return seconds


def ratio(whole, reference):
    whole_s, reference_s = cpu_seconds(whole), cpu_seconds(reference)
    if reference_s <= 0:
        raise CostError(f"{reference}: the reference deck took {reference_s} CPU s")
    print(f"cpu_s = {whole_s:.1f}")
    print(f"reference_cpu_s = {reference_s:.2f}")
    print(f"cpu_ratio = {whole_s / reference_s:.1f}")


# ----------------------------------------------------------------------------
# Reference deck
# ----------------------------------------------------------------------------

def reference():
    """Channel A of the half fixture for 10 us at tt from the typed values, with no rerun."""
    env = bench.environment()
    if env["SIGNOFF_CORNER"] != REFERENCE_CORNER:
        raise CostError(f"the reference deck runs at {REFERENCE_CORNER} alone, "
                        f"not {env['SIGNOFF_CORNER']}")
    typed = bench.half_start(REFERENCE_CORNER)
    text = bench.deck("reference: channel A for 10 us, timed alone", "half.sp",
                      {"clock_delay": f"{bench.CLOCK_DELAY:.9g}"}, typed, ["v(out_a)"],
                      REFERENCE_STOP, "reference.txt")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log, stopped = bench.ngspice(text, "reference")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if stopped:
        raise CostError("reference: ngspice stopped the run, so its time means nothing")
    bench.ended("reference.txt", REFERENCE_STOP)
    counts = log_counts(log, "reference.log")
    if counts is None:
        raise CostError("reference.log: no counts")
    for key in COUNTS:
        print(f"{key} = {counts[key]}")
    print(f"ngspice_cpu_s = {(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.2f}")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parser():
    result = argparse.ArgumentParser(
        prog="python3 -m klovan.cost",
        description="Time points of a sign-off's runs; also 'ratio WHOLE.time REFERENCE.time' "
                    "and 'reference' (the reference deck, as a signoff command)")
    result.add_argument("root", help="folder of the run folders, build/signoff")
    result.add_argument("--runs", nargs="+", default=list(CONFIGURATIONS), metavar="NAME",
                        help="run folders under root (default: %(default)s)")
    result.add_argument("--also", nargs="+", default=[], metavar="FOLDER",
                        help="more run folders, counted whole")
    result.add_argument("--pending", metavar="FILE",
                        help="pending list, whose ci_budget row lets a missed budget stand")
    return result


def budget_pending(path):
    """Whether the pending list holds the budget as open."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CostError(f"{path}: cannot read ({error})") from None
    return any(line.split()[:1] == [PENDING_KEY] for line in text.splitlines())


def main(argv):
    given = argv[1:]
    try:
        if given[:1] == ["reference"]:
            if len(given) != 1:
                print("usage: python3 -m klovan.cost reference", file=sys.stderr)
                return 2
            reference()
            return 0
        if given[:1] == ["ratio"]:
            if len(given) != 3:
                print("usage: python3 -m klovan.cost ratio WHOLE.time REFERENCE.time", file=sys.stderr)
                return 2
            ratio(*given[1:])
            return 0
        options = parser().parse_args(given)
        rows = count(options.root, options.runs, options.also)
        print(summary(rows))
        total = totals(rows)["tranpoints"]
        pending = options.pending is not None and budget_pending(options.pending)
        if total > BUDGET:
            print(f"cost: {total} time points pass the budget of {BUDGET} by {total - BUDGET}")
            if pending:
                print(f"cost: the budget is missed and stands in {options.pending} as {PENDING_KEY}")
                return 0
            return 1
        print(f"cost: {total} time points, within the budget of {BUDGET}")
        if pending:
            print(f"cost: the budget is met, and {PENDING_KEY} in {options.pending} is stale "
                  f"and must be removed")
        return 0
    except (CostError, bench.BenchError, measure.MeasureError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
