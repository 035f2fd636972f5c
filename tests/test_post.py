# ----------------------------------------------------------------------------
# test_post.py: known-answer tests of the bench figures
# ----------------------------------------------------------------------------

import functools
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import make_cases as case
from klovan import PERIOD, measure, post

ROOT = Path(__file__).resolve().parent.parent
COUNT = math.floor(20e-6 / PERIOD + 1e-9)
TOLERANCE = 1e-3
TARGET = -1.6
IDLE_BAND = 20e-3

FIGURES = {
    "steady":    {"vout_mv", "t_settled_us", "ripple_mv", "idle_mv", "idd_ua", "vstress_v",
                  "flags_ok", "ibulk1_na", "ibulk1_peak_na"},
    "startup":   {"vout_mv", "t_settle_us", "overshoot_mv", "vstress_v", "ibulk1_na",
                  "ibulk1_peak_na"},
    "swap":      {"vout_mv", "t_settle_us", "overshoot_mv", "t_idle_us", "idle_mv",
                  "flags_before_ok", "flags_ok", "vstress_v"},
    "loadstep":  {"vout_before_mv", "ring_ratio", "dip_mv"},
    "powerdown": {"ipd_ua", "vout_before_mv", "tap_min_mv", "vstress_v", "flags_ok"},
    "drift":     {"vout_cold_mv", "vout_room_mv", "vout_hot_mv", "drift_mv"},
}
SETS = ["nominal", "shifted"]


# ----------------------------------------------------------------------------
# Running the post script
# ----------------------------------------------------------------------------

class Run:
    """Exit status, figures and messages of one post run."""

    def __init__(self, result):
        self.status = result.returncode
        self.stdout = result.stdout
        self.stderr = result.stderr
        self.figures = {}
        for line in result.stdout.splitlines():
            match = re.fullmatch(r"(\w+) = (-?\d+(?:\.\d+)?)", line)
            assert match, f"unparsed stdout line {line!r}"
            self.figures[match[1]] = float(match[2])

    def unsettled(self, name):
        return name not in self.figures and f"post: {name}: no value" in self.stderr


def run(bench, folder):
    result = subprocess.run([sys.executable, "-m", "klovan.post", bench], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)},
                            capture_output=True, text=True, timeout=120)
    return Run(result)


@functools.lru_cache(maxsize=None)
def committed(folder, bench):
    return run(bench, case.CASES / folder)


def settings(folder, bench, **changes):
    return {**case.BENCH_SETS[folder][bench], **changes}


def written(tmp_path, bench, folder="nominal", change=None, **changes):
    """Run one bench on a table from the generator, changed as given."""
    tables = case.bench_tables(bench, **settings(folder, bench, **changes))
    if change:
        for columns in tables.values():
            change(columns)
    case.write_tables(tmp_path, tables)
    return run(bench, tmp_path)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def first_settled(excess, tau):
    """End of the first 20 us window in which an exponential moves 1 mV."""
    average = excess * tau / PERIOD * (1 - math.exp(-PERIOD / tau))
    spread = average * (1 - math.exp(-(COUNT - 1) * PERIOD / tau))
    return COUNT * PERIOD + tau * math.log(spread / TOLERANCE)


def swap_old_output(x, a_end=case.SWAP_A_END, a_tau=case.SWAP_A_TAU):
    return a_end + (case.SWAP_A_LEVEL - a_end) * math.exp(-x / a_tau)


def swap_new_output(x, level):
    return level * (1 - math.exp(-x / case.SWAP_B_TAU))


# ----------------------------------------------------------------------------
# Clean runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("folder", SETS)
@pytest.mark.parametrize("bench", list(FIGURES))
def test_every_figure_is_printed(folder, bench):
    result = committed(folder, bench)
    assert result.status == 0, result.stderr
    expected = FIGURES[bench] - ({"idle_mv"} if (folder, bench) == ("shifted", "steady") else set())
    assert set(result.figures) == expected, result.stderr


def test_unknown_bench_fails():
    assert run("window", case.CASES / "nominal").status != 0


# ----------------------------------------------------------------------------
# Supply current
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("folder", SETS)
def test_supply_current_is_negated_sum(folder):
    active = -sum(case.ACTIVE_CURRENT.values())
    off = -sum(case.OFF_CURRENT.values())
    assert committed(folder, "steady").figures["idd_ua"] == pytest.approx(1e6 * active, abs=1e-3)
    assert committed(folder, "powerdown").figures["ipd_ua"] == pytest.approx(1e6 * off, abs=1e-3)


# ----------------------------------------------------------------------------
# Window flags
# ----------------------------------------------------------------------------

MODES = {"a": (0, 0, 1, 0), "b": (1, 0, 0, 0), "off": (0, 0, 0, 0)}


@pytest.mark.parametrize("mode", list(MODES))
def test_flag_patterns(mode):
    data = post.Table(case.CASES / "flags.txt")
    for pattern in range(16):
        bits = tuple((pattern >> (3 - bit)) & 1 for bit in range(4))
        at = (pattern + 0.5) * 1e-6
        assert post.flags_ok(data, at, mode) == float(bits == MODES[mode]), bits


@pytest.mark.parametrize("folder", SETS)
def test_flags_of_each_bench(folder):
    assert committed(folder, "steady").figures["flags_ok"] == 1
    assert committed(folder, "swap").figures["flags_before_ok"] == 1
    assert committed(folder, "swap").figures["flags_ok"] == 1
    assert committed(folder, "powerdown").figures["flags_ok"] == 1


def stuck(name, level):
    def change(columns):
        columns[f"v({name})"] = np.full_like(columns["time"], level)
    return change


@pytest.mark.parametrize("bench, name, level, figure", [
    ("steady", "win_a_lo", case.VDD12, "flags_ok"),
    ("steady", "win_b_hi", 0.0, "flags_ok"),
    ("swap", "win_b_hi", case.VDD12, "flags_ok"),
    ("swap", "win_a_hi", case.VDD12, "flags_before_ok"),
    ("powerdown", "win_b_lo", case.VDD12, "flags_ok"),
])
def test_wrong_flags_give_zero(tmp_path, bench, name, level, figure):
    result = written(tmp_path, bench, change=stuck(name, level))
    assert result.status == 0, result.stderr
    assert result.figures[figure] == 0


# ----------------------------------------------------------------------------
# Stress pairs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["pairs_n1_c1.txt", "pairs_out_other.txt"])
def test_largest_pair_of_either(name):
    assert post.stress(post.Table(case.CASES / name), "a") == pytest.approx(3.9, abs=1e-9)


@pytest.mark.parametrize("folder", SETS)
def test_stress_of_each_bench(folder):
    # Largest pairs: n2 to c2, n1 to c1, out_b to n2 of channel B, n2 to n1
    level = case.BENCH_SETS[folder]["swap"].get("level", case.SWAP_B_LEVEL)
    out_b = swap_new_output(case.SWAP_STRESS, level)
    assert committed(folder, "steady").figures["vstress_v"] == pytest.approx(3.6, abs=1e-3)
    assert committed(folder, "startup").figures["vstress_v"] == pytest.approx(3.9, abs=1e-3)
    assert committed(folder, "swap").figures["vstress_v"] == pytest.approx(2.2 - out_b, abs=1e-3)
    assert committed(folder, "powerdown").figures["vstress_v"] == pytest.approx(3.5, abs=1e-3)


# ----------------------------------------------------------------------------
# Drift
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("folder", SETS)
def test_drift(folder):
    levels = case.BENCH_SETS[folder]["drift"]["levels"]
    figures = committed(folder, "drift").figures
    for temp, level in zip(("cold", "room", "hot"), levels):
        assert figures[f"vout_{temp}_mv"] == pytest.approx(1e3 * level, abs=1e-3)
    assert figures["drift_mv"] == pytest.approx(1e3 * (max(levels) - min(levels)), abs=1e-3)


def test_drift_sets_differ_in_order():
    # Rising with temperature in one set, room the extreme in the other
    nominal = case.BENCH_SETS["nominal"]["drift"]["levels"]
    shifted = case.BENCH_SETS["shifted"]["drift"]["levels"]
    assert list(nominal) == sorted(nominal)
    assert min(shifted) == shifted[1] and shifted[0] > shifted[2]


def test_drift_unsettled(tmp_path):
    def change(columns):
        columns["v(out_a)"] = columns["v(out_a)"] + 100.0 * columns["time"]
    tables = case.bench_tables("drift", **settings("nominal", "drift"))
    change(tables["drift_room.txt"])
    case.write_tables(tmp_path, tables)
    result = run("drift", tmp_path)
    assert result.status == 0, result.stderr
    assert result.unsettled("vout_room_mv")
    assert "drift_mv" not in result.figures
    assert {"vout_cold_mv", "vout_hot_mv"} <= set(result.figures)


# ----------------------------------------------------------------------------
# Settling and regulation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("folder", SETS)
def test_steady_settled_time(folder):
    figures = committed(folder, "steady").figures
    expected = first_settled(case.STEADY_EXCESS, case.STEADY_TAU)
    assert figures["t_settled_us"] == pytest.approx(1e6 * expected, abs=0.05)
    assert figures["vout_mv"] == pytest.approx(1e3 * case.STEADY_LEVEL, abs=5e-3)


def test_steady_idle():
    # The first row at or after 40 us before the end
    t = case.bench_tables("steady", **settings("nominal", "steady"))["steady.txt"]["time"]
    first = t[t >= case.STEADY_END - 40e-6][0]
    expected = case.IDLE_LEVEL + case.IDLE_EXCESS * math.exp(-first / case.IDLE_TAU)
    assert committed("nominal", "steady").figures["idle_mv"] == pytest.approx(1e3 * expected, abs=1e-3)


def test_steady_idle_still_moving():
    result = committed("shifted", "steady")
    assert result.status == 0
    assert result.unsettled("idle_mv")


def test_steady_never_settles(tmp_path):
    def change(columns):
        columns["v(out_a)"] = case.STEADY_LEVEL + 100.0 * (columns["time"] - case.STEADY_END)
    result = written(tmp_path, "steady", change=change)
    assert result.status == 0, result.stderr
    assert result.unsettled("t_settled_us")
    assert result.unsettled("vout_mv")
    assert "idd_ua" in result.figures


@pytest.mark.parametrize("folder", SETS)
def test_startup(folder):
    figures = committed(folder, "startup").figures
    band = 0.02 * abs(case.START_LEVEL)
    returned = 1 - band / abs(case.START_PEAK - case.START_LEVEL)
    expected = case.START_RAMP + case.START_HOLD + case.START_RETURN * returned
    assert figures["vout_mv"] == pytest.approx(1e3 * case.START_LEVEL, abs=1e-3)
    assert figures["t_settle_us"] == pytest.approx(1e6 * expected, abs=0.05)
    assert figures["overshoot_mv"] == pytest.approx(1e3 * (TARGET - case.START_PEAK), abs=1e-3)


@pytest.mark.parametrize("folder", SETS)
def test_startup_bulk_current(folder):
    figures = committed(folder, "startup").figures
    spike = case.BULK_SPIKE * case.STRESS_WIDTH / (COUNT * PERIOD)
    assert figures["ibulk1_na"] == pytest.approx(1e9 * (case.BULK_D1 + case.BULK_D2 + spike), abs=1e-3)
    assert figures["ibulk1_peak_na"] == pytest.approx(1e9 * (case.BULK_D1 + case.BULK_D2 + case.BULK_SPIKE),
                                                      abs=1e-3)


@pytest.mark.parametrize("folder", SETS)
def test_swap(folder):
    figures = committed(folder, "swap").figures
    level = case.BENCH_SETS[folder]["swap"].get("level", case.SWAP_B_LEVEL)
    assert figures["vout_mv"] == pytest.approx(1e3 * level, abs=5e-3)
    assert figures["t_settle_us"] == pytest.approx(1e6 * case.SWAP_B_TAU * math.log(50), abs=0.1)
    assert figures["overshoot_mv"] == pytest.approx(max(0.0, 1e3 * (TARGET - level)), abs=5e-3)


def test_overshoot_none_prints_zero():
    assert "overshoot_mv = 0.000\n" in committed("nominal", "swap").stdout


@pytest.mark.parametrize("folder", SETS)
def test_swap_idle_time(folder):
    sel = case.BENCH_SETS[folder]["swap"]["sel"]
    figures = committed(folder, "swap").figures
    a_end, level = case.SWAP_A_END, case.SWAP_A_LEVEL
    expected = case.SWAP_A_TAU * math.log((a_end - level) / (a_end + IDLE_BAND))
    assert figures["t_idle_us"] == pytest.approx(1e6 * expected, abs=0.05)
    end = abs(swap_old_output(case.SWAP_END - sel))
    assert figures["idle_mv"] == pytest.approx(1e3 * end, abs=1e-3)


def test_swap_idle_outside_band(tmp_path):
    result = written(tmp_path, "swap", a_end=25e-3)
    assert result.status == 0, result.stderr
    assert result.unsettled("t_idle_us")
    assert result.figures["idle_mv"] == pytest.approx(25.0, abs=5e-3)


def test_swap_idle_still_moving(tmp_path):
    # Within 20 mV at the end, but 1.7 mV of movement in the last 20 us
    result = written(tmp_path, "swap", a_tau=45e-6)
    sel = case.BENCH_SETS["nominal"]["swap"]["sel"]
    assert abs(swap_old_output(case.SWAP_END - sel, a_tau=45e-6)) < IDLE_BAND
    assert result.status == 0, result.stderr
    assert result.unsettled("t_idle_us")
    assert result.unsettled("idle_mv")


@pytest.mark.parametrize("folder", SETS)
def test_loadstep(folder):
    figures = committed(folder, "loadstep").figures
    zeta = case.RING_ZETA
    sigma, omega = case.ring_decay(zeta, case.LOAD_FREQ)
    peak = math.atan2(omega, sigma) / omega
    dip = case.RING_AMPLITUDE * math.exp(-sigma * peak) * math.sin(omega * peak)
    assert figures["vout_before_mv"] == pytest.approx(1e3 * case.LOAD_LEVEL, abs=5e-3)
    assert figures["ring_ratio"] == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)),
                                                  rel=3e-2)
    assert figures["dip_mv"] == pytest.approx(1e3 * dip, rel=3e-2)


@pytest.mark.parametrize("folder", SETS)
def test_powerdown(folder):
    rise = case.BENCH_SETS[folder]["powerdown"]["rise"]
    figures = committed(folder, "powerdown").figures
    # The rise is taken halfway up its edge
    centre = rise + case.EDGE / 2 - 5e-6 + math.floor(5e-6 / PERIOD) * PERIOD / 2
    assert figures["vout_before_mv"] == pytest.approx(1e3 * (case.PD_START + case.PD_SLOPE * centre), abs=1e-3)
    assert figures["tap_min_mv"] == pytest.approx(1e3 * case.TAP_LOW, abs=1e-3)


# ----------------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------------

def test_shifted_events_are_elsewhere():
    for bench, key in (("steady", "release"), ("startup", "release"), ("swap", "sel"),
                       ("loadstep", "step"), ("powerdown", "rise")):
        assert case.BENCH_SETS["shifted"][bench][key] != case.BENCH_SETS["nominal"][bench][key]

    # The early tap dip must fall between the nominal and the shifted rise
    nominal, shifted = (case.BENCH_SETS[folder]["powerdown"] for folder in SETS)
    assert nominal["rise"] < shifted["dip"] < shifted["rise"]


def held(name, values):
    def change(columns):
        columns[name] = values(columns["time"])
    return change


@pytest.mark.parametrize("bench, change, message", [
    ("steady", held("v(pd)", lambda t: np.full_like(t, case.VDD12)), "no fall"),
    ("startup", held("v(pd)", np.zeros_like), "no fall"),
    ("swap", held("v(sel)", np.zeros_like), "below"),
    ("swap", held("v(sel)", lambda t: np.full_like(t, case.VDD12)), "no rise"),
    ("loadstep", held("@istep[current]", np.zeros_like), "below"),
    ("loadstep", held("@istep[current]", lambda t: -case.step_input(t, 50e-6, case.LOAD_STEP)), "below"),
    ("powerdown", held("v(pd)", lambda t: case.pd_input(t, case.PD_FALL)), "below"),
])
def test_missing_event_fails(tmp_path, bench, change, message):
    result = written(tmp_path, bench, change=change)
    assert result.status != 0
    assert message in result.stderr


def test_powerdown_too_late_fails(tmp_path):
    assert written(tmp_path, "powerdown", rise=45e-6, dip=30e-6).status != 0


# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench, column", [
    ("steady", "v(out_b)"),
    ("steady", "v(pd)"),
    ("startup", "@n.xdut.xcha.xcore.xd2.nsg13_hv_pmos[ijs]"),
    ("swap", "v(xdut.xchb.c1)"),
    ("swap", "v(win_b_lo)"),
    ("loadstep", "@istep[current]"),
    ("powerdown", "v(xdut.xcha.tap)"),
    ("drift", "v(out_a)"),
])
def test_missing_column_fails(tmp_path, bench, column):
    result = written(tmp_path, bench, change=lambda columns: columns.pop(column))
    assert result.status != 0
    assert f"no column {column}" in result.stderr


@pytest.mark.parametrize("bench, missing", [
    ("steady", "steady.txt"),
    ("swap", "swap.txt"),
    ("drift", "drift_hot.txt"),
])
def test_missing_file_fails(tmp_path, bench, missing):
    case.write_tables(tmp_path, case.bench_tables(bench, **settings("nominal", bench)))
    (tmp_path / missing).unlink()
    result = run(bench, tmp_path)
    assert result.status != 0
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("bench", list(FIGURES))
def test_garbled_line_fails(tmp_path, bench):
    case.write_tables(tmp_path, case.bench_tables(bench, **settings("nominal", bench)))
    path = sorted(tmp_path.glob("*.txt"))[-1]
    lines = path.read_text().splitlines(keepends=True)
    lines[40] = lines[40].replace("e-0", "O-0", 1)
    path.write_text("".join(lines))
    result = run(bench, tmp_path)
    assert result.status != 0
    assert "not a number" in result.stderr


# ----------------------------------------------------------------------------
# Figures with no value
# ----------------------------------------------------------------------------

def test_report_leaves_out_unsettled(capsys):
    def moving():
        raise measure.Unsettled("not settled: cycle average moved 2 mV")
    assert post.report("vout_mv", moving) is None
    out, err = capsys.readouterr()
    assert out == ""
    assert "vout_mv: no value" in err


@pytest.mark.parametrize("error", [
    measure.MeasureError("steady.txt: no column v(out_b)"),
    KeyError("v(out_b)"),
    ZeroDivisionError("division by zero"),
])
def test_report_passes_other_errors_on(capsys, error):
    def broken():
        raise error
    with pytest.raises(type(error)):
        post.report("vout_mv", broken)
    assert capsys.readouterr().out == ""


def test_report_rejects_nan():
    with pytest.raises(measure.MeasureError):
        post.report("vout_mv", lambda: math.nan)


def test_unsettled_is_a_measure_error():
    assert issubclass(measure.Unsettled, measure.MeasureError)


# ----------------------------------------------------------------------------
# Decks and package
# ----------------------------------------------------------------------------

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumk])?", text.lower())
    assert match, text
    return float(match[1]) * SCALE.get(match[2], 1.0)


def deck(bench):
    return (ROOT / "benches" / f"{bench}.sp").read_text().lower()


@pytest.mark.parametrize("bench", list(FIGURES))
def test_cases_hold_the_deck_columns(bench):
    written_by_deck = {}
    for line in deck(bench).splitlines():
        fields = line.split()
        if fields and fields[0] == "wrdata":
            written_by_deck[fields[1]] = ["time", *fields[2:]]
    tables = case.bench_tables(bench, **settings("nominal", bench))
    assert {name: list(columns) for name, columns in tables.items()} == written_by_deck


@pytest.mark.parametrize("bench", list(FIGURES))
def test_nominal_cases_follow_deck_timing(bench):
    text = deck(bench)
    stops = {spice_number(match) for match in re.findall(r"^tran\s+\S+\s+(\S+)", text, re.M)}
    params = dict(re.findall(r"(\w+)=(\S+)", re.search(r"^\.param(.*)$", text, re.M)[1]))
    tables = case.bench_tables(bench, **settings("nominal", bench))
    (stop,) = stops
    for columns in tables.values():
        assert columns["time"][-1] == pytest.approx(stop, rel=1e-9)

    values = case.BENCH_SETS["nominal"][bench]
    same = functools.partial(pytest.approx, rel=1e-9)
    if bench in ("steady", "startup"):
        assert spice_number(params["pd_fall"]) == same(values["release"])
    if bench == "swap":
        assert spice_number(params["sel_rise"]) == same(values["sel"])
    if bench == "powerdown":
        assert spice_number(params["pd_fall"]) == same(case.PD_FALL)
        assert spice_number(params["pd_rise"]) == same(values["rise"])
    if bench == "loadstep":
        corners = re.search(r"^istep\s.*pwl\((.*)\)", text, re.M)[1].split()
        assert spice_number(corners[2]) == same(values["step"])
        assert spice_number(corners[-1]) == same(case.LOAD_STEP)


def test_clock_period_matches_fixture():
    clock = re.search(r"^vclk\s.*pulse\((.*)\)", deck("fixture"), re.M)[1].split()
    assert spice_number(clock[-1]) == pytest.approx(PERIOD, rel=1e-9)


def test_clock_period_defined_once():
    sources = [*(ROOT / "klovan").glob("*.py"), *(ROOT / "tests").glob("*.py")]
    defining = [path.name for path in sources
                if re.search(r"\b667e-0?9\b|\b1\.5e6\b", path.read_text())]
    assert defining == ["__init__.py"]
