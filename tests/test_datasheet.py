# ----------------------------------------------------------------------------
# test_datasheet.py: characteristics table and plots of a sign-off run
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import make_cases as case
from klovan import PERIOD, datasheet

ROOT = Path(__file__).resolve().parent.parent
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
PLOTS = ("startup", "swap", "loadstep", "window")
HEADER = "row,where,value,unit,netlist"

# Window sweep of benches/window.sp, with the flags' hysteresis
SWEEP = [(0.0, -1.2), (5e-6, -1.2), (205e-6, -2.0), (405e-6, -1.2)]
TRIP_HI = {"down": -1.455, "up": -1.445}
TRIP_LO = {"down": -1.755, "up": -1.745}
FLAG_HIGH = 1.2

CORNERS = """\
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.135
temp = -40
"""

LIMITS = """\
include = "signoff/corners.toml"

[[spec]]
name = "vout_active"
figure = "steady.vout_mv"
min = -1640
max = -1560
unit = "mV"

[[spec]]
name = "vout_mc_sigma"
figure = "mc.vout_mv"
max = 10
statistic = "sigma"
unit = "mV"
samples = 20
corners = ["ss_cold"]

[[spec]]
name = "ripple_low"
figure = "steady.ripple_mv"
max = 5
unit = "mV"
stretch = true

[[spec]]
name = "bist_bench"
figure = "bist.failures"
max = 0
corners = ["tt"]
"""

OWN = """\
include = "signoff/klovan.limits.toml"

[[spec]]
name = "window_trip_hi"
figure = "window.trip_hi_mv"
min = -1475
max = -1425
unit = "mV"

[[spec]]
name = "window_trip_lo"
figure = "window.trip_lo_mv"
min = -1775
max = -1725
unit = "mV"

[[spec]]
name = "ea_gain"
figure = "blk_ea_dc.gain_db"
min = 60
unit = "dB"
"""

CORE = """\
include = "signoff/corners.toml"

[[spec]]
name = "core_error"
figure = "core.err_mv"
min = -3
max = 3
unit = "mV"
"""

VALUES = """\
vout_active,tt,-1600.9,mV,schematic
vout_active,ss_cold,-1590.5,mV,schematic
vout_mc_sigma,"ss_cold, sigma of 20 samples",7.3,mV,schematic
ripple_low,tt,1.48,mV,schematic
ripple_low,ss_cold,6.2,mV,schematic
window_trip_hi,tt,-1456.5,mV,schematic
window_trip_hi,ss_cold,-1456.6,mV,schematic
window_trip_lo,tt,-1745.5,mV,schematic
window_trip_lo,ss_cold,-1746.3,mV,schematic
ea_gain,tt,68.9,dB,schematic
ea_gain,ss_cold,66.6,dB,schematic
"""

CORE_VALUES = """\
core_error,tt,-1.055,mV,layout
core_error,ss_cold,-1.439,mV,layout
"""


# ----------------------------------------------------------------------------
# A run on disk
# ----------------------------------------------------------------------------

def window_table(path):
    time = np.arange(0.0, 405e-6 + 1e-12, 0.5e-6)
    out = np.interp(time, *zip(*SWEEP))
    falling = np.concatenate(([True], np.diff(out) < 0))
    trip_hi = np.where(falling, TRIP_HI["down"], TRIP_HI["up"])
    trip_lo = np.where(falling, TRIP_LO["down"], TRIP_LO["up"])
    hi = np.where((out > trip_hi) & (time > 1e-6), FLAG_HIGH, 0.0)
    lo = np.where(out < trip_lo, FLAG_HIGH, 0.0)
    lines = [" time v(out) v(hi) v(lo)"]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(time, out, hi, lo)]
    path.write_text("\n".join(lines) + "\n")


def make_run(root, values=VALUES, core_values=CORE_VALUES):
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "corners.toml").write_text(CORNERS)
    (root / "signoff" / "klovan.limits.toml").write_text(LIMITS)
    (root / "signoff" / "klovan.toml").write_text(OWN)
    (root / "signoff" / "klovan_core.toml").write_text(CORE)

    spec = root / "build" / "signoff" / "klovan" / "spec"
    core = root / "build" / "signoff" / "klovan_core" / "spec"
    core.mkdir(parents=True)
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(f"{HEADER}\n{values}")
    (core / "values.csv").write_text(f"{HEADER}\n{core_values}")

    # startup at tt from the nominal set, at ss_cold from the shifted one
    for bench, corner, source in (("startup", "tt", "nominal"), ("startup", "ss_cold", "shifted"),
                                  ("swap", "tt", "nominal"), ("loadstep", "tt", "nominal")):
        folder = spec / bench / corner
        folder.mkdir(parents=True)
        shutil.copy(case.CASES / source / f"{bench}.txt", folder / f"{bench}.txt")
    (spec / "window" / "tt").mkdir(parents=True)
    window_table(spec / "window" / "tt" / "window.txt")
    return root


def sheet(run, doc, commit="4fbc642"):
    return subprocess.run([sys.executable, "-m", "klovan.datasheet", str(run), commit, str(doc)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


@pytest.fixture
def run(tmp_path):
    return make_run(tmp_path / "run")


@pytest.fixture
def doc(tmp_path):
    folder = tmp_path / "doc"
    folder.mkdir()
    return folder


def table_rows(doc):
    """Cells of each body line of the generated grid table, by row name."""
    rows = {}
    for line in (doc / datasheet.TABLE).read_text().splitlines():
        if line.startswith("| ``"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0].strip("`")] = cells
    return rows


def values(row, *pairs):
    return [datasheet.Value(row.name, where, datasheet.corner_of(where, ["tt", "ss_cold"]), value,
                            row.unit, "schematic") for where, value in pairs]


def row(minimum=None, maximum=None, corners=("tt", "ss_cold")):
    return datasheet.Row("klovan", "test", "steady.vout_mv", minimum, maximum, "mV", list(corners))


# ----------------------------------------------------------------------------
# Worst figure and judgement
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pairs", [(("tt", 3.0), ("ss_cold", 7.0)), (("ss_cold", 7.0), ("tt", 3.0))])
def test_max_row_takes_the_largest(pairs):
    limited = row(maximum=10)
    chosen, met = datasheet.judge(limited, values(limited, *pairs))
    assert (chosen.value, chosen.where, met) == (7.0, "ss_cold", "yes")


@pytest.mark.parametrize("pairs", [(("tt", 62.0), ("ss_cold", 68.0)), (("ss_cold", 68.0), ("tt", 62.0))])
def test_min_row_takes_the_smallest(pairs):
    limited = row(minimum=60)
    chosen, met = datasheet.judge(limited, values(limited, *pairs))
    assert (chosen.value, chosen.where, met) == (62.0, "tt", "yes")


@pytest.mark.parametrize("pairs", [(("tt", -1570.0), ("ss_cold", -1620.0)),
                                   (("ss_cold", -1620.0), ("tt", -1570.0))])
def test_two_sided_row_takes_the_nearest_limit(pairs):
    limited = row(minimum=-1640, maximum=-1560)
    chosen, met = datasheet.judge(limited, values(limited, *pairs))
    assert (chosen.value, chosen.where, met) == (-1570.0, "tt", "yes")


@pytest.mark.parametrize("pairs", [(("tt", 12.0), ("ss_cold", 15.0)), (("ss_cold", 15.0), ("tt", 12.0))])
def test_furthest_past_the_limit_is_worst(pairs):
    limited = row(maximum=10)
    chosen, met = datasheet.judge(limited, values(limited, *pairs))
    assert (chosen.value, met) == (15.0, "no")


def test_worst_over_every_sample():
    limited = datasheet.Row("klovan", "vout_mc", "mc.vout_mv", -1640, -1560, "mV", ["ss_cold"],
                            samples=3)
    samples = values(limited, ("ss_cold sample 1", -1600.0), ("ss_cold sample 2", -1635.0),
                     ("ss_cold sample 3", -1590.0))
    chosen, met = datasheet.judge(limited, samples)
    assert (chosen.value, chosen.where, met) == (-1635.0, "ss_cold sample 2", "yes")


def test_missing_samples_are_counted():
    limited = datasheet.Row("klovan", "vout_mc", "mc.vout_mv", -1640, -1560, "mV",
                            ["tt", "ss_cold"], samples=3)
    samples = values(limited, ("ss_cold sample 1", -1600.0), ("ss_cold sample 2", -1601.0),
                     ("tt sample 1", -1600.0), ("tt sample 2", -1600.0), ("tt sample 3", -1600.0))
    assert datasheet.judge(limited, samples)[1] == "2 of 3 samples at ss_cold"
    assert datasheet.judge(limited, samples[2:])[1] == "not run at ss_cold"


def test_missing_corner_is_not_run_there():
    limited = row(maximum=10)
    chosen, met = datasheet.judge(limited, values(limited, ("tt", 3.0)))
    assert chosen.value == 3.0
    assert met == "not run at ss_cold"


def test_no_value_is_not_run():
    assert datasheet.judge(row(maximum=10), []) == (None, "not run")


@pytest.mark.parametrize("where, corner", [("tt", "tt"), ("ss_cold sample 3", "ss_cold"),
                                           ("ss_cold, sigma of 20 samples", "ss_cold"),
                                           ("ss_hot", None), ("ttx", None)])
def test_corner_of_where(where, corner):
    assert datasheet.corner_of(where, ["tt", "ss_cold"]) == corner


def test_limit_text():
    sigma = datasheet.Row("klovan", "vout_mc_sigma", "mc.vout_mv", None, 10, "mV", ["ss_cold"],
                          samples=20, statistic="sigma")
    stretch = datasheet.Row("klovan", "ripple_low", "steady.ripple_mv", None, 5, "mV", ["tt"],
                            stretch=True)
    assert datasheet.limit_text(sigma) == "at most 10 (sigma, 20 samples)"
    assert datasheet.limit_text(stretch) == "at most 5 (stretch)"
    assert datasheet.limit_text(row(minimum=-1640, maximum=-1560)) == "-1640 to -1560"
    assert datasheet.limit_text(row(minimum=-0.1)) == "at least -0.1"


@pytest.mark.parametrize("config, bench, netlist, expected", [
    ("klovan", "steady", "schematic", "extracted core"),
    ("klovan", "model", "schematic", "model"),
    ("klovan", "bist", "", "model"),
    ("klovan", "model_fit", "schematic", "model"),
    ("klovan", "flow", "configured", "routed layout"),
    ("klovan", "blk_bias", "schematic", "schematic"),
    ("klovan_core", "core", "layout", "extracted"),
    ("klovan", "steady", "nokit", "extracted core (nokit)"),
])
def test_view(tmp_path, config, bench, netlist, expected):
    limited = datasheet.Row(config, "test", f"{bench}.figure", None, 1, "", ["tt"])
    value = datasheet.Value("test", "tt", "tt", 0.5, "", netlist)
    assert datasheet.view(tmp_path, limited, value) == expected


def test_view_of_the_reset_test(tmp_path):
    limited = datasheet.Row("klovan", "bist_reset", "bist.reset_failures", None, 0, "", ["tt"])
    value = datasheet.Value("bist_reset", "tt", "tt", 0, "", "schematic")
    assert datasheet.view(tmp_path, limited, value) == "RTL and gate netlist"


def test_view_names_extracted_cells_of_a_block_bench(tmp_path):
    folder = tmp_path / "build" / "signoff" / "klovan" / "spec" / "blk_ea_dc" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench blk_ea_dc\n"
                                        "* klovan_core, extracted by the project\n* klovan_core\n")
    limited = datasheet.Row("klovan", "ea_gain", "blk_ea_dc.gain_db", 60, None, "dB", ["tt"])
    value = datasheet.Value("ea_gain", "tt", "tt", 68.9, "dB", "schematic")
    assert datasheet.view(tmp_path, limited, value) == "schematic, extracted klovan_core"


# ----------------------------------------------------------------------------
# Plot data
# ----------------------------------------------------------------------------

def test_startup_curves_start_at_each_release(run):
    curves = datasheet.startup_curves(run, ["tt", "ss_cold", "ss_hot"])
    assert list(curves) == ["tt", "ss_cold"]
    for time, averages in curves.values():
        assert time[0] == pytest.approx(PERIOD / 2 * 1e6, abs=1e-6)

        # Halfway up the ramp to START_PEAK, whatever the release
        halfway = np.interp(case.START_RAMP / 2 * 1e6, time, averages)
        assert halfway == pytest.approx(case.START_PEAK / 2, abs=0.03)
        assert averages[-1] == pytest.approx(case.START_LEVEL, abs=2e-3)


def test_swap_and_loadstep_events(run):
    curves, swapped = datasheet.swap_curves(run)
    assert swapped == pytest.approx(10.0, abs=0.05)
    assert curves["out_a"][1][0] == pytest.approx(case.SWAP_A_LEVEL, abs=2e-3)
    assert curves["out_b"][1][-1] == pytest.approx(case.SWAP_B_LEVEL, abs=2e-3)

    output, step, stepped = datasheet.loadstep_curves(run)
    assert stepped == pytest.approx(30.0, abs=0.05)
    assert step[1].max() == pytest.approx(case.LOAD_STEP * 1e6, rel=0.02)
    assert output[1][0] == pytest.approx(case.LOAD_LEVEL * 1e3, abs=2.0)


def test_window_sweeps_and_trips(run):
    sweeps = datasheet.window_sweeps(run)
    down_out, down_hi, down_lo = sweeps["down"]
    up_out, up_hi, up_lo = sweeps["up"]
    assert down_out[0] < -1208.0 and down_out[-1] == pytest.approx(-2000.0)
    assert up_out[0] == pytest.approx(-2000.0) and up_out[-1] == pytest.approx(-1200.0)

    # hi is high above its trip going down, lo below its own
    assert np.all(down_hi[down_out > -1450.0] == FLAG_HIGH)
    assert np.all(down_lo[down_out < -1760.0] == FLAG_HIGH)
    assert np.all(up_lo[up_out > -1740.0] == 0.0)

    trips = datasheet.trip_points(datasheet.read_values(
        run / "build" / "signoff" / "klovan" / "spec" / "values.csv", ["tt", "ss_cold"]))
    assert trips == {"hi": -1456.5, "lo": -1745.5}


# ----------------------------------------------------------------------------
# Whole script
# ----------------------------------------------------------------------------

def test_sheet_is_written(run, doc):
    result = sheet(run, doc)
    assert result.returncode == 0, result.stderr

    text = (doc / datasheet.TABLE).read_text()
    assert text.startswith(".. Generated by python3 -m klovan.datasheet from the sign-off run "
                           "of commit 4fbc642")
    rows = table_rows(doc)
    assert list(rows) == ["vout_active", "vout_mc_sigma", "ripple_low", "bist_bench",
                          "window_trip_hi", "window_trip_lo", "ea_gain", "core_error"]

    # Row, Limit, Worst, Unit, Corner, Met, View, Run
    assert rows["vout_active"] == ["``vout_active``", "-1640 to -1560", "-1590.5", "mV", "ss_cold",
                                   "yes", "extracted core", "4fbc642"]
    assert rows["vout_mc_sigma"][1:6] == ["at most 10 (sigma, 20 samples)", "7.3", "mV",
                                          "ss_cold, sigma of 20 samples", "yes"]
    assert rows["ripple_low"][1:6] == ["at most 5 (stretch)", "6.2", "mV", "ss_cold", "no"]
    assert rows["bist_bench"][2:7] == ["", "", "", "not run", "model"]
    assert rows["ea_gain"][2:6] == ["66.6", "dB", "ss_cold", "yes"]
    assert rows["core_error"][2:7] == ["-1.439", "mV", "ss_cold", "yes", "extracted"]

    for name in PLOTS:
        data = (doc / datasheet.PLOT.format(name=name)).read_bytes()
        assert data.startswith(PNG_SIGNATURE)
        assert b"klovan.datasheet" in data
        assert len(data) < 150_000


def test_missing_values_file_fails(run, doc):
    path = run / "build" / "signoff" / "klovan_core" / "spec" / "values.csv"
    path.unlink()
    result = sheet(run, doc)
    assert result.returncode == 1
    assert str(path) in result.stderr
    assert list(doc.iterdir()) == []


def test_missing_configuration_fails(run, doc):
    (run / "signoff" / "klovan.limits.toml").unlink()
    result = sheet(run, doc)
    assert result.returncode == 1
    assert "klovan.limits.toml" in result.stderr
    assert list(doc.iterdir()) == []


@pytest.mark.parametrize("line, message", [
    ("ea_gain,tt,6.8.9,dB,schematic", "is not a number"),
    ("ea_gain,tt,68.9,dB", "4 fields"),
    ("ea_gain,tt,nan,dB,schematic", "value is nan"),
    ("ea_gain,ss_hot,68.9,dB,schematic", "names no corner"),
    ("ea_gain,tt,68.9,mV,schematic", "in mV"),
    ("ea_gains,tt,68.9,dB,schematic", "no row of"),
])
def test_garbled_line_fails(tmp_path, doc, line, message):
    run = make_run(tmp_path / "run", values=VALUES + line + "\n")
    result = sheet(run, doc)
    assert result.returncode == 1
    assert message in result.stderr
    assert list(doc.iterdir()) == []


def test_garbled_line_gives_its_number(tmp_path, doc):
    run = make_run(tmp_path / "run", values="vout_active,tt,-1600.9x,mV,schematic\n" + VALUES)
    result = sheet(run, doc)
    assert result.returncode == 1
    assert "values.csv:2:" in result.stderr


def test_missing_column_fails(run, doc):
    path = run / "build" / "signoff" / "klovan" / "spec" / "values.csv"
    lines = [line.rsplit(",", 1)[0] for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    result = sheet(run, doc)
    assert result.returncode == 1
    assert "no column netlist" in result.stderr


def test_missing_table_fails(run, doc):
    path = run / "build" / "signoff" / "klovan" / "spec" / "window" / "tt" / "window.txt"
    path.unlink()
    result = sheet(run, doc)
    assert result.returncode == 1
    assert str(path) in result.stderr
    assert list(doc.iterdir()) == []


def test_missing_trip_point_fails(tmp_path, doc):
    kept = "".join(line + "\n" for line in VALUES.splitlines() if "window_trip_lo,tt," not in line)
    run = make_run(tmp_path / "run", values=kept)
    result = sheet(run, doc)
    assert result.returncode == 1
    assert "0 values of window_trip_lo at tt" in result.stderr


def test_missing_column_in_table_fails(run, doc):
    path = run / "build" / "signoff" / "klovan" / "spec" / "swap" / "tt" / "swap.txt"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    keep = [index for index, name in enumerate(header) if name != "v(sel)"]
    path.write_text("".join(" ".join(line.split()[index] for index in keep) + "\n"
                            for line in lines if line.strip()))
    result = sheet(run, doc)
    assert result.returncode == 1
    assert "v(sel)" in result.stderr


def test_bad_commit_is_refused(run, doc):
    result = sheet(run, doc, commit="4fbc642 | x")
    assert result.returncode == 2
    assert list(doc.iterdir()) == []
