# ----------------------------------------------------------------------------
# datasheet.py: characteristics table and plots of a sign-off run
# ----------------------------------------------------------------------------

import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from klovan import PERIOD, measure, post

ROOT    = Path(__file__).resolve().parent.parent
COMMAND = "python3 -m klovan.datasheet"

# Configurations in table order, as named under build/signoff/
CONFIGS = ("klovan", "klovan_core")
COLUMNS = ("row", "where", "value", "unit", "netlist")
COMMIT  = re.compile(r"[0-9A-Za-z][0-9A-Za-z._-]*")

TABLE        = "datasheet_table.rst"
PLOT         = "datasheet_{name}.png"
PLOT_CORNER  = "tt"
PLOT_SIZE    = (6.4, 3.2)
PLOT_DPI     = 100
BAND         = 40e-3

# The down sweep of the window bench starts below this share of its span,
# so the hold at the top, where the flags start up, is left out
SWEEP_START  = 0.01

# Views by bench
MODEL_BENCHES  = {"model", "model_fit", "bist"}
LAYOUT_BENCHES = {"flow"}

# Figures of a bench whose view is not the bench's own
FIGURE_VIEWS   = {"bist.reset_failures": "RTL and gate netlist"}

# Words of the netlist column that say no more than the bench's own view
PLAIN_NETLISTS = {"", "schematic", "layout", "extracted", "configured"}

EXTRACTED = re.compile(r"^\* (\w+), extracted\b", re.M)


class SheetError(Exception):
    """A run whose outputs cannot give the datasheet."""


@dataclass
class Row:
    config: str
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    corners: list
    stretch: bool = False
    samples: int = 0
    statistic: str = ""
    goal: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0] if "." in self.figure else ""


@dataclass
class Value:
    row: str
    where: str
    corner: str
    value: float
    unit: str
    netlist: str


@dataclass
class Line:
    row: Row
    worst: Value | None
    met: str
    view: str


# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------

def load_config(run, path, seen=()):
    """Corners, rows and goals of one configuration, its includes first."""
    source = Path(run) / path
    if source in seen:
        raise SheetError(f"{source}: included twice")
    try:
        data = tomllib.loads(source.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SheetError(f"{source}: cannot read ({error})") from None

    tables = {"corner": [], "spec": [], "goal": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, items in load_config(run, include, (*seen, source)).items():
            tables[key] += items
    for key in tables:
        tables[key] += data.get(key, [])
    return tables


def rows_of(config, tables, source):
    corners = [corner["name"] for corner in tables["corner"]]
    rows = []
    try:
        for spec in tables["spec"]:
            rows.append(Row(config, spec["name"], spec["figure"], spec.get("min"), spec.get("max"),
                            spec.get("unit", ""), spec.get("corners", corners),
                            spec.get("stretch", False), spec.get("samples", 0),
                            spec.get("statistic", "")))
        for goal in tables["goal"]:
            rows.append(Row(config, goal["figure"], goal["figure"], goal.get("min"),
                            goal.get("max"), "", [], goal=True))
    except KeyError as error:
        raise SheetError(f"{source}: a row or goal without {error}") from None
    return rows, corners


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

def corner_of(where, corners):
    """The corner that a where entry (tt, tt sample 3, tt, sigma of 20 samples) starts with."""
    for corner in sorted(corners, key=len, reverse=True):
        if where == corner or (where.startswith(corner) and not where[len(corner)].isalnum()):
            return corner
    return None


def read_values(path, corners):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SheetError(f"{path}: cannot read ({error})") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or not lines[0]:
        raise SheetError(f"{path}: empty file")

    header = [name.strip() for name in lines[0]]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise SheetError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    index = {name: header.index(name) for name in COLUMNS}

    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise SheetError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        entry = {name: fields[index[name]].strip() for name in COLUMNS}
        try:
            value = float(entry["value"])
        except ValueError:
            raise SheetError(f"{path}:{number}: value {entry['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise SheetError(f"{path}:{number}: value is {entry['value']}")
        if not entry["row"]:
            raise SheetError(f"{path}:{number}: no row name")
        corner = corner_of(entry["where"], corners)
        if corner is None:
            raise SheetError(f"{path}:{number}: where {entry['where']!r} names no corner of "
                             f"{', '.join(corners)}")
        values.append(Value(entry["row"], entry["where"], corner, value, entry["unit"],
                            entry["netlist"]))
    return values


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def margin(row, value):
    """Distance inside the nearest limit, negative past it."""
    margins = []
    if row.minimum is not None:
        margins.append(value - row.minimum)
    if row.maximum is not None:
        margins.append(row.maximum - value)
    return min(margins)


def worst(row, values):
    """The value nearest to or furthest past the row's limit, the first of equals."""
    return min(values, key=lambda value: margin(row, value.value))


def judge(row, values):
    """Worst value and whether the row is met, or which corners and samples it lacks."""
    if not values:
        return None, "not run"
    if row.minimum is None and row.maximum is None:
        return values[0], "recorded"
    chosen = worst(row, values)
    counts = {corner: sum(value.corner == corner for value in values) for corner in row.corners}
    gaps = []
    missing = [corner for corner, count in counts.items() if not count]
    if missing:
        gaps.append(f"not run at {', '.join(missing)}")
    if row.samples and not row.statistic:
        gaps += [f"{count} of {row.samples} samples at {corner}"
                 for corner, count in counts.items() if 0 < count < row.samples]
    if gaps:
        return chosen, ", ".join(gaps)
    return chosen, "yes" if margin(row, chosen.value) >= 0 else "no"


def base_view(config, bench):
    if config == "klovan_core":
        return "extracted"
    if bench in MODEL_BENCHES:
        return "model"
    if bench in LAYOUT_BENCHES:
        return "routed layout"
    if bench.startswith("blk_"):
        return "schematic"
    return "extracted core"


def view(run, row, value):
    """The view of a row's worst figure, with the cells that its bench took extracted."""
    base = FIGURE_VIEWS.get(row.figure) or base_view(row.config, row.bench)
    if value is None:
        return base
    if base == "schematic":
        folder = Path(run) / "build" / "signoff" / row.config / "spec" / row.bench
        for name in (value.where.replace(" ", "_"), value.corner):
            cells = folder / name / "cells.spice"
            if cells.is_file():
                found = EXTRACTED.findall(cells.read_text(errors="replace"))
                base = ", ".join([base, *(f"extracted {cell}" for cell in found)])
                break
    if value.netlist in PLAIN_NETLISTS:
        return base
    return f"{base} ({value.netlist})"


def characterise(run):
    """Every row of both configurations with its worst value, in table order."""
    run = Path(run)
    lines, tables = [], {}
    for config in CONFIGS:
        source = Path("signoff") / f"{config}.toml"
        rows, corners = rows_of(config, load_config(run, source), run / source)
        path = run / "build" / "signoff" / config / "spec" / "values.csv"
        values = read_values(path, corners)

        names = {row.name for row in rows}
        for value in values:
            if value.row not in names:
                raise SheetError(f"{path}: row {value.row} is no row of {source}")
        for row in rows:
            own = [value for value in values if value.row == row.name]
            for value in own:
                if row.unit and value.unit and value.unit != row.unit:
                    raise SheetError(f"{path}: row {row.name} in {value.unit}, "
                                     f"{source} gives {row.unit}")
            chosen, met = judge(row, own)
            lines.append(Line(row, chosen, met, view(run, row, chosen)))
        tables[config] = (corners, values)
    return lines, tables


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def number(value):
    return str(value) if isinstance(value, int) else f"{value:g}"


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        bound = f"{number(row.minimum)} to {number(row.maximum)}"
    elif row.maximum is not None:
        bound = f"at most {number(row.maximum)}"
    elif row.minimum is not None:
        bound = f"at least {number(row.minimum)}"
    else:
        bound = "none"
    notes = [row.statistic] if row.statistic else []
    if row.samples:
        notes.append(f"{row.samples} samples")
    if row.stretch:
        notes.append("stretch")
    if row.goal:
        notes.append("goal")
    return bound + (f" ({', '.join(notes)})" if notes else "")


def grid(header, body):
    widths = [max(len(cell) for cell in column) for column in zip(header, *body)]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"

    def cells(entries):
        return "| " + " | ".join(entry.ljust(width) for entry, width in zip(entries, widths)) + " |"

    text = [rule, cells(header), rule.replace("-", "=")]
    for entries in body:
        text += [cells(entries), rule]
    return text


def table_text(lines, commit):
    header = ["Row", "Limit", "Worst", "Unit", "Corner", "Met", "View", "Run"]
    body = []
    for line in lines:
        row, chosen = line.row, line.worst
        unit = row.unit or (chosen.unit if chosen else "")
        body.append([f"``{row.name}``", limit_text(row),
                     f"{chosen.value:.6g}" if chosen else "",
                     unit, chosen.where if chosen else "", line.met, line.view, commit])
    sources = ", ".join(f"build/signoff/{config}/spec/values.csv" for config in CONFIGS)
    text = [f".. Generated by {COMMAND} from the sign-off run of commit {commit}",
            f"   ({sources}). Do not edit by hand.",
            "",
            f"The following table gives every row of the sign-off run of commit {commit}, with "
            "its worst figure over the corners and mismatch samples.",
            "",
            *grid(header, body),
            ""]
    return "\n".join(text)


# ----------------------------------------------------------------------------
# Plot data
# ----------------------------------------------------------------------------

def bench_table(run, bench, corner):
    path = Path(run) / "build" / "signoff" / "klovan" / "spec" / bench / corner / f"{bench}.txt"
    if not path.is_file():
        raise SheetError(f"{path}: no table of bench {bench} at {corner}")
    return post.Table(path)


def startup_curves(run, corners):
    """Cycle-averaged out_a from the pd release, every corner that ran."""
    folder = Path(run) / "build" / "signoff" / "klovan" / "spec" / "startup"
    curves = {}
    for corner in corners:
        if not (folder / corner).is_dir():
            continue
        data = bench_table(run, "startup", corner)
        released = post.edge(data, "v(pd)", rising=False)
        centres, averages = measure.cycle_average(data["time"], data["v(out_a)"], PERIOD,
                                                  start=released)
        curves[corner] = ((centres - released) * 1e6, averages)
    if not curves:
        raise SheetError(f"{folder}: no corner of bench startup ({', '.join(corners)})")
    return curves


def swap_curves(run):
    data = bench_table(run, "swap", PLOT_CORNER)
    curves = {}
    for name in ("out_a", "out_b"):
        centres, averages = measure.cycle_average(data["time"], data[f"v({name})"], PERIOD)
        curves[name] = (centres * 1e6, averages)
    return curves, post.edge(data, "v(sel)", rising=True) * 1e6


def loadstep_curves(run):
    data = bench_table(run, "loadstep", PLOT_CORNER)
    time, step = data["time"], data["@istep[current]"]
    stepped = post.edge(data, "@istep[current]", rising=True, floor=post.LOAD_STEP / 2)
    centres, averages = measure.cycle_average(time, data["v(out_a)"], PERIOD)
    return (centres * 1e6, averages * 1e3), (time * 1e6, step * 1e6), stepped * 1e6


def window_sweeps(run):
    """hi and lo against the output, down and up, from the window table."""
    data = bench_table(run, "window", PLOT_CORNER)
    out, hi, lo = data["v(out)"], data["v(hi)"], data["v(lo)"]
    lowest = int(np.argmin(out))
    top = out[-1]
    span = top - out[lowest]
    if lowest == 0 or lowest == out.size - 1 or span <= 0:
        raise SheetError(f"{data.path}: v(out) does not sweep down and back up")
    started = np.flatnonzero(out[:lowest] < top - SWEEP_START * span)
    if not started.size:
        raise SheetError(f"{data.path}: v(out) never leaves the top of its sweep")
    sweeps = {"down": slice(started[0], lowest + 1), "up": slice(lowest, None)}
    return {direction: (out[part] * 1e3, hi[part], lo[part]) for direction, part in sweeps.items()}


def trip_points(values):
    """Trip levels at the plot's corner from values.csv, by flag."""
    trips = {}
    for flag in ("hi", "lo"):
        found = [value.value for value in values
                 if value.row == f"window_trip_{flag}" and value.where == PLOT_CORNER]
        if len(found) != 1:
            raise SheetError(f"build/signoff/klovan/spec/values.csv: {len(found)} values of "
                             f"window_trip_{flag} at {PLOT_CORNER}, one needed")
        trips[flag] = found[0]
    return trips


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def new_plot():
    figure, axes = plt.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    axes.grid(True, alpha=0.4)
    return figure, axes


def band(axes):
    axes.axhspan(post.TARGET - BAND, post.TARGET + BAND, color="tab:green", alpha=0.2,
                 linewidth=0, label=f"{post.TARGET:.3f} V within {BAND * 1e3:.0f} mV")


def save(figure, path, title, bench, corners, commit):
    figure.suptitle(title, fontsize="medium")
    figure.text(0.01, 0.01, f"bench {bench} at {corners}, {base_view('klovan', bench)}, "
                f"run {commit}", fontsize="x-small", color="dimgray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, metadata={"Software": COMMAND,
                                   "Comment": f"Generated by {COMMAND} from the sign-off run "
                                              f"of commit {commit}"})
    plt.close(figure)


def startup_plot(path, curves, commit):
    figure, axes = new_plot()
    band(axes)
    for corner, (time, averages) in curves.items():
        axes.plot(time, averages, label=corner, linewidth=1)
    axes.set_xlabel("time from pd release (us)")
    axes.set_ylabel("cycle-averaged out_a (V)")
    axes.legend(loc="upper right", fontsize="small")
    save(figure, path, "Start-up of channel A from power-down", "startup",
         ", ".join(curves), commit)


def swap_plot(path, curves, swapped, commit):
    figure, axes = new_plot()
    band(axes)
    for name, (time, averages) in curves.items():
        axes.plot(time, averages, label=name, linewidth=1)
    axes.axvline(swapped, color="black", linestyle="--", linewidth=1, label="sel rises")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("cycle-averaged output (V)")
    axes.legend(loc="center right", fontsize="small")
    save(figure, path, "Channel swap from A to B", "swap", PLOT_CORNER, commit)


def loadstep_plot(path, output, step, stepped, commit):
    figure, axes = new_plot()
    axes.plot(*output, color="tab:blue", linewidth=1, label="out_a")
    axes.axvline(stepped, color="black", linestyle="--", linewidth=1, label="load step")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("cycle-averaged out_a (mV)")
    current = axes.twinx()
    current.plot(*step, color="tab:orange", linewidth=1, label="step current")
    current.set_ylabel("step current (uA)")
    handles = axes.get_legend_handles_labels()
    extra = current.get_legend_handles_labels()
    axes.legend(handles[0] + extra[0], handles[1] + extra[1], loc="lower right", fontsize="small")
    save(figure, path, "Load step of 4 uA on out_a, rated load", "loadstep", PLOT_CORNER, commit)


def window_plot(path, sweeps, trips, commit):
    figure, axes = new_plot()
    styles = {"down": {"linestyle": "-", "linewidth": 2.5, "alpha": 0.5},
              "up":   {"linestyle": "--", "linewidth": 1}}
    for direction, (out, hi, lo) in sweeps.items():
        axes.plot(out, hi, color="tab:blue", label=f"hi, sweep {direction}", **styles[direction])
        axes.plot(out, lo, color="tab:red", label=f"lo, sweep {direction}", **styles[direction])
    for flag, level in trips.items():
        axes.axvline(level, color="black", linestyle=":", linewidth=1)
        axes.annotate(f"trip {flag} {level:.1f} mV", (level, 0.5), xycoords=("data", "axes fraction"),
                      rotation=90, va="center", ha="right", fontsize="x-small")
    axes.set_xlabel("output level (mV)")
    axes.set_ylabel("flag (V)")
    axes.legend(loc="center", fontsize="x-small")
    save(figure, path, "Window flags against the output level", "window", PLOT_CORNER, commit)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) not in (3, 4):
        print(f"usage: {COMMAND} RUNDIR COMMIT [DOCDIR]", file=sys.stderr)
        return 2
    run, commit = Path(argv[1]), argv[2]
    doc = Path(argv[3]) if len(argv) == 4 else ROOT / "doc"
    if not COMMIT.fullmatch(commit):
        print(f"datasheet: {commit!r} is no commit name", file=sys.stderr)
        return 2

    # Everything is read before anything is written
    try:
        if not doc.is_dir():
            raise SheetError(f"{doc}: no such folder")
        lines, tables = characterise(run)
        corners, values = tables["klovan"]
        startup = startup_curves(run, corners)
        swap = swap_curves(run)
        loadstep = loadstep_curves(run)
        window = window_sweeps(run)
        trips = trip_points(values)
    except (SheetError, measure.MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    path = doc / TABLE
    path.write_text(table_text(lines, commit))
    print(f"wrote {path}")
    plots = {
        "startup":  lambda path: startup_plot(path, startup, commit),
        "swap":     lambda path: swap_plot(path, *swap, commit),
        "loadstep": lambda path: loadstep_plot(path, *loadstep, commit),
        "window":   lambda path: window_plot(path, window, trips, commit),
    }
    for name, draw in plots.items():
        path = doc / PLOT.format(name=name)
        draw(path)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
