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
from klovan import PERIOD, bench as command, measure, post

ROOT = Path(__file__).resolve().parent.parent
COUNT = math.floor(20e-6 / PERIOD + 1e-9)
TOLERANCE = 1e-3
TARGET = -1.6
IDLE_BAND = 20e-3

STRESS = {"vstress_v", "vstress_burst_v", "vstress_burst_us"}
FIGURES = {
    "steady":    {"vout_mv", "t_settled_us", "ripple_mv", "idle_mv", "idd_ua", "overshoot_mv",
                  "flags_ok", "ibulk1_na", "ibulk1_peak_na", *STRESS},
    "startup":   {"vout_mv", "t_settle_us", "overshoot_mv", "ibulk1_na", "ibulk1_peak_na",
                  *STRESS},
    "swap":      {"vout_mv", "t_settle_us", "overshoot_mv", "t_idle_us", "idle_mv",
                  "flags_before_ok", "flags_ok", *STRESS},
    "loadstep":  {"vout_before_mv", "ring_ratio", "dip_mv"},
    "powerdown": {"ipd_ua", "vout_before_mv", "tap_min_mv", "flags_ok", "overshoot_mv", "vout_mv",
                  *STRESS},
    "drift":     {"vout_cold_mv", "vout_room_mv", "vout_hot_mv", "drift_mv"},
}
SETS = ["nominal", "shifted"]

# Benches that klovan/bench.py writes, and the rest with a deck of their own
COMMAND_BENCHES = ("steady", "startup", "swap", "loadstep", "powerdown")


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

@pytest.mark.parametrize("name, larger, smaller", [
    ("pairs_n1_c1.txt", 2e-6, 6e-6),
    ("pairs_out_other.txt", 6e-6, 2e-6),
])
def test_envelope_of_either_pair(name, larger, smaller):
    data = post.Table(case.CASES / name)
    time, envelope = data["time"], post.stress_envelope(data, "a")
    assert envelope[np.argmin(np.abs(time - larger))] == pytest.approx(3.9, abs=1e-9)
    assert envelope[np.argmin(np.abs(time - smaller))] == pytest.approx(3.4, abs=1e-9)
    assert envelope.max() == pytest.approx(3.9, abs=1e-9)


# Largest pair at rest: c2 to n2 of the pump
REST = case.PUMP_NODES["c2"] - case.PUMP_NODES["n2"]


def burst_time(height, level):
    """Time that a triangle burst of the given height above 0 spends above level."""
    return 2 * case.STRESS_WIDTH * max(0.0, 1 - level / height)


def stress_answers(folder, bench):
    """vstress_v, vstress_burst_v and vstress_burst_us of each bench case."""
    if bench == "steady":
        # Bursts on c2, the last one inside the settled 20 us
        heights = [height for _, height in case.STEADY_STRESS]
        settled = REST + heights[-1]
        burst = sum(burst_time(height, heights[-1]) for height in heights)
        return settled, REST + max(heights), burst
    if bench == "startup":
        # A small burst on c2 at the end, a large one on c1 before
        settled = REST + case.LATE_STRESS
        lift = case.PUMP_NODES["c1"] - case.PUMP_NODES["n1"]
        return settled, lift + 2.7, burst_time(2.7, settled - lift)
    if bench == "swap":
        # Burst on n2 of channel B, across to out_b
        level = case.BENCH_SETS[folder]["swap"].get("level", case.SWAP_B_LEVEL)
        lift = case.PUMP_NODES["n2"] - swap_new_output(case.SWAP_STRESS, level)
        return REST, lift + 3.8, burst_time(3.8, REST - lift)
    if bench == "powerdown":
        # Burst on n1 while held, across to n2, and a small one on c2 at the end
        settled = REST + case.LATE_STRESS
        lift = case.PUMP_NODES["n1"] - case.PUMP_NODES["n2"]
        return settled, lift + 2.7, burst_time(2.7, settled - lift)
    raise KeyError(bench)


@pytest.mark.parametrize("folder", SETS)
@pytest.mark.parametrize("bench", ["steady", "startup", "swap", "powerdown"])
def test_stress_of_each_bench(folder, bench):
    figures = committed(folder, bench).figures
    settled, burst, width = stress_answers(folder, bench)
    assert figures["vstress_v"] == pytest.approx(settled, abs=1e-3)
    assert figures["vstress_burst_v"] == pytest.approx(burst, abs=1e-3)
    assert figures["vstress_burst_us"] == pytest.approx(1e6 * width, abs=1e-3)


def test_stress_answers_differ():
    # Every burst must stand clear of its settled value, or a window is not tested
    for bench in ("steady", "startup", "swap", "powerdown"):
        settled, burst, width = stress_answers("nominal", bench)
        assert burst > settled + 0.5 and width > 0.2e-6, bench


def test_stress_without_burst(tmp_path):
    def change(columns):
        columns["v(xdut.xcha.c2)"] = np.full_like(columns["time"], case.PUMP_NODES["c2"])
    figures = written(tmp_path, "steady", change=change).figures
    assert figures["vstress_v"] == pytest.approx(REST, abs=1e-3)
    assert figures["vstress_burst_v"] == pytest.approx(REST, abs=1e-3)
    assert figures["vstress_burst_us"] == 0


def test_stress_reads_its_own_channel(tmp_path):
    # Channel A's pump nodes at a higher stress must not reach the swap figures
    def change(columns):
        for name, values in case.pump_nodes(columns["time"], "a", c2=3.0).items():
            columns[name] = values
    result = written(tmp_path, "swap", change=change)
    assert result.status == 0, result.stderr
    assert result.figures == committed("nominal", "swap").figures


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


@pytest.mark.parametrize("folder", SETS)
def test_steady_release_overshoot(folder):
    # The flat dip after the release is deeper than the settled level
    figures = committed(folder, "steady").figures
    assert case.RELEASE_DIP < case.STEADY_LEVEL
    assert figures["overshoot_mv"] == pytest.approx(1e3 * (TARGET - case.RELEASE_DIP), abs=1e-3)


def test_steady_overshoot_counts_from_the_release(tmp_path):
    # A dip before the release is not an overshoot
    release = case.BENCH_SETS["shifted"]["steady"]["release"]

    def change(columns):
        before = columns["time"] < release - 5 * PERIOD
        columns["v(out_a)"] = np.where(before, -1.7, columns["v(out_a)"])
    result = written(tmp_path, "steady", folder="shifted", change=change)
    assert result.status == 0, result.stderr
    assert result.figures["overshoot_mv"] == committed("shifted", "steady").figures["overshoot_mv"]


def test_steady_no_overshoot(tmp_path):
    def change(columns):
        columns["v(out_a)"] = np.maximum(columns["v(out_a)"], TARGET + 1e-3)
    assert written(tmp_path, "steady", change=change).figures["overshoot_mv"] == 0


@pytest.mark.parametrize("folder", SETS)
def test_steady_bulk_current(folder):
    # A spike after the release counts in the peak, not in the settled mean
    figures = committed(folder, "steady").figures
    assert figures["ibulk1_na"] == pytest.approx(1e9 * (case.BULK_D1 + case.BULK_D2), abs=1e-3)
    assert figures["ibulk1_peak_na"] == pytest.approx(1e9 * (case.BULK_D1 + case.BULK_D2 + case.BULK_EARLY),
                                                      abs=1e-3)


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
    # The late spike counts in the mean of the last 20 us, the larger early one only in the peak
    figures = committed(folder, "startup").figures
    spike = case.BULK_SPIKE * case.STRESS_WIDTH / (COUNT * PERIOD)
    assert case.BULK_EARLY > case.BULK_SPIKE
    assert figures["ibulk1_na"] == pytest.approx(1e9 * (case.BULK_D1 + case.BULK_D2 + spike), abs=1e-3)
    assert figures["ibulk1_peak_na"] == pytest.approx(1e9 * (case.BULK_D1 + case.BULK_D2 + case.BULK_EARLY),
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
    sel = case.BENCH_SETS["nominal"]["swap"]["sel"]
    end = swap_old_output(case.SWAP_END - sel, a_end=25e-3)
    assert result.status == 0, result.stderr
    assert result.unsettled("t_idle_us")
    assert result.figures["idle_mv"] == pytest.approx(1e3 * end, abs=1e-3)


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
    timing = case.BENCH_SETS[folder]["powerdown"]
    figures = committed(folder, "powerdown").figures

    # Mean of the regulating ramp over 5 periods before the rise, taken halfway up its edge
    centre = timing["rise"] + case.EDGE / 2 - 2.5 * PERIOD
    before = case.PD_START + case.PD_SLOPE * centre
    assert figures["vout_before_mv"] == pytest.approx(1e3 * before, abs=1e-3)
    assert figures["tap_min_mv"] == pytest.approx(1e3 * case.TAP_LOW, abs=1e-3)
    assert figures["overshoot_mv"] == pytest.approx(1e3 * (TARGET - case.RESTART_PEAK), abs=1e-3)
    assert figures["vout_mv"] == pytest.approx(1e3 * case.RESTART_LEVEL, abs=1e-3)


def test_powerdown_windows_miss_the_decoys():
    # The tap dips below TAP_LOW before the rise and after the fall, and the
    # glitch before the rise is deeper than the restart peak
    assert case.TAP_EARLY < case.TAP_LOW and case.TAP_LATE < case.TAP_LOW
    assert case.PD_GLITCH < case.RESTART_PEAK
    for folder in SETS:
        timing = case.BENCH_SETS[folder]["powerdown"]
        assert case.PD_GLITCH_AT + case.STRESS_WIDTH < timing["rise"] - 5 * PERIOD
        assert timing["dip"] + case.TAP_DIP_WIDTH < timing["rise"]


@pytest.mark.parametrize("length, fails", [(15e-6, True), (19.9e-6, True), (21e-6, False)])
def test_powerdown_held_at_least_20_us(tmp_path, length, fails):
    rise = case.BENCH_SETS["nominal"]["powerdown"]["rise"]
    result = written(tmp_path, "powerdown", fall=rise + length)
    if fails:
        assert result.status != 0
        assert "shorter than the 20 us" in result.stderr
    else:
        assert result.status == 0, result.stderr
        assert result.figures["ipd_ua"] == pytest.approx(-1e6 * sum(case.OFF_CURRENT.values()), abs=1e-3)


def test_powerdown_point_on_the_falling_edge(tmp_path):
    # At vdd12 of 1.14 V a time point on pd's falling edge can lie above half
    # of the high level and below the 0.6 V logic threshold. The rise must
    # still be found, and the figures must not move.
    timing = case.BENCH_SETS["nominal"]["powerdown"]
    fall = timing["fall"]

    def low_supply(columns):
        time = columns["time"]
        edge_point = fall + case.EDGE * (1 - 0.59 / case.VDD12_LOW)
        index = int(np.searchsorted(time, edge_point))
        for name, values in list(columns.items()):
            inserted = edge_point if name == "time" else np.interp(edge_point, time, values)
            columns[name] = np.insert(values, index, inserted)
        columns["v(pd)"] = columns["v(pd)"] * (case.VDD12_LOW / case.VDD12)
        assert 0.57 < columns["v(pd)"][index] < post.LOGIC_HIGH

    result = written(tmp_path, "powerdown", change=low_supply)
    assert result.status == 0, result.stderr
    reference = committed("nominal", "powerdown").figures
    for name in ("ipd_ua", "vout_before_mv", "tap_min_mv", "overshoot_mv", "vout_mv"):
        assert result.figures[name] == pytest.approx(reference[name], abs=2e-3)


# ----------------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------------

def test_shifted_events_are_elsewhere():
    for bench, key in (("steady", "release"), ("startup", "release"), ("swap", "sel"),
                       ("loadstep", "step"), ("powerdown", "rise"), ("powerdown", "fall")):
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
    ("powerdown", held("v(pd)", np.zeros_like), "no fall"),
    ("powerdown", held("v(pd)", lambda t: case.step_input(t, 5e-6, case.VDD12)), "no fall"),
    ("powerdown", held("v(pd)", lambda t: case.pd_input(t, 30e-6)), "outside the data"),
])
def test_missing_event_fails(tmp_path, bench, change, message):
    result = written(tmp_path, bench, change=change)
    assert result.status != 0
    assert message in result.stderr


# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench, column", [
    ("steady", "v(out_b)"),
    ("steady", "v(pd)"),
    ("startup", "v(xdut.xcha.xcore.n1)"),
    ("swap", "v(xdut.xchb.c1)"),
    ("swap", "v(win_b_lo)"),
    ("swap", "v(out_a)"),
    ("loadstep", "@istep[current]"),
    ("powerdown", "v(xdut.xcha.tap)"),
    ("powerdown", "i(vref)"),
    ("powerdown", "v(xdut.xcha.c2)"),
    ("drift", "v(out_a)"),
])
def test_missing_column_fails(tmp_path, bench, column):
    result = written(tmp_path, bench, change=lambda columns: columns.pop(column))
    assert result.status != 0
    assert f"no column {column}" in result.stderr


def junction_columns(columns):
    return [name for name in columns if name.endswith(("[ijd]", "[ijs]"))]


@pytest.mark.parametrize("bench", ["steady", "startup"])
def test_missing_junction_columns_fail(tmp_path, bench):
    def change(columns):
        for name in junction_columns(columns):
            del columns[name]
    result = written(tmp_path, bench, change=change)
    assert result.status != 0
    assert "no column of a stage-1 junction current" in result.stderr
    assert "ibulk1_na" not in result.figures


@pytest.mark.parametrize("bench", ["steady", "startup"])
def test_junction_fingers_sum(tmp_path, bench):
    # Stage 1 split into fingers as extraction gives it, or joined into one
    # column, and a junction of channel B that must not count
    shares = {"x20.nsg13_hv_pmos[ijs]": 0.1, "x54.nsg13_hv_pmos[ijd]": 0.2,
              "x70.nsg13_hv_pmos[ijd]": 0.3, "x90.nsg13_hv_pmos[ijs]": 0.4}

    def split(parts):
        def change(columns):
            total = sum(columns.pop(name) for name in junction_columns(columns))
            for suffix, share in parts.items():
                columns[f"@n.xdut.xcha.xcore.{suffix}"] = share * total
            columns["@n.xdut.xchb.xcore.x20.nsg13_hv_pmos[ijs]"] = np.full_like(total, 1e-6)
        return change

    fingers = written(tmp_path / "fingers", bench, change=split(shares))
    whole = written(tmp_path / "whole", bench, change=split({"xd1.nsg13_hv_pmos[ijd]": 1.0}))
    assert fingers.status == whole.status == 0, fingers.stderr + whole.stderr
    reference = committed("nominal", bench).figures
    for name in ("ibulk1_na", "ibulk1_peak_na"):
        assert fingers.figures[name] == pytest.approx(whole.figures[name], abs=1e-3)
        assert fingers.figures[name] == pytest.approx(reference[name], abs=1e-3)


@pytest.mark.parametrize("bench, missing", [
    ("steady", "steady.txt"),
    ("swap", "swap.txt"),
    ("powerdown", "powerdown.txt"),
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


class Written(Exception):
    """The deck text of a command bench, caught before ngspice runs."""


@pytest.fixture
def deck(monkeypatch, tmp_path):
    """Lines of a bench's deck, continuations joined, in lower case.

    A command bench is asked for its deck with typed values of 0 V and an
    ngspice that raises with the text, so no simulation starts.
    """
    def lines(bench):
        if bench in COMMAND_BENCHES:
            # The schematic core names the stage-1 junctions of the cases
            for name in ("DIR", "HEADER"):
                monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / name.lower()))
            monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "design" / "klovan_core.sp"))
            monkeypatch.setenv("SIGNOFF_CORNER", "tt")
            monkeypatch.setattr(command, "start_values",
                                lambda corner, channels: dict.fromkeys(command.nodes(channels), 0.0))

            def ngspice(text, name, uic=False):
                raise Written(text)
            monkeypatch.setattr(command, "ngspice", ngspice)
            with pytest.raises(Written) as written_deck:
                getattr(command, bench)()
            text = written_deck.value.args[0]
        else:
            text = (ROOT / "benches" / f"{bench}.sp").read_text()
        return joined(text.lower())
    return lines


def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def deck_stop(lines):
    (stop,) = {spice_number(line.split()[2]) for line in lines if line.startswith("tran ")}
    return stop


def deck_params(lines):
    (line,) = [line for line in lines if line.startswith(".param ")]
    return dict(re.findall(r"(\w+)=(\S+)", line))


@pytest.mark.parametrize("bench", list(FIGURES))
def test_cases_hold_the_deck_columns(deck, bench):
    written_by_deck = {}
    for line in deck(bench):
        fields = line.split()
        if fields and fields[0] == "wrdata":
            written_by_deck[fields[1]] = ["time", *fields[2:]]
    tables = case.bench_tables(bench, **settings("nominal", bench))
    assert {name: list(columns) for name, columns in tables.items()} == written_by_deck


@pytest.mark.parametrize("bench", list(FIGURES))
def test_nominal_cases_follow_deck_timing(deck, bench):
    lines = deck(bench)
    stop = deck_stop(lines)
    params = deck_params(lines)
    tables = case.bench_tables(bench, **settings("nominal", bench))
    for columns in tables.values():
        assert columns["time"][-1] == pytest.approx(stop, rel=1e-9)

    # pd starts at pd_start and changes level at pd_edge1 and pd_edge2
    values = case.BENCH_SETS["nominal"][bench]
    same = functools.partial(pytest.approx, rel=1e-9)
    edges = [spice_number(params[name]) for name in ("pd_edge1", "pd_edge2")]
    if bench in ("steady", "startup", "drift"):
        assert params["pd_start"] == "{vdd12}"
        assert edges[1] > stop
        if bench in ("steady", "startup"):
            assert edges[0] == same(values["release"])
    if bench in ("swap", "loadstep"):
        assert params["pd_start"] == "0"
        assert min(edges) > stop
    if bench == "swap":
        assert spice_number(params["sel_rise"]) == same(values["sel"])
    else:
        assert spice_number(params["sel_rise"]) > stop
    if bench == "powerdown":
        assert params["pd_start"] == "0"
        assert edges == [same(values["rise"]), same(values["fall"])]
    if bench == "loadstep":
        (line,) = [line for line in lines if line.startswith("istep ")]
        corners = re.search(r"pwl\((.*)\)", line)[1].split()
        assert spice_number(corners[2]) == same(values["step"])
        assert spice_number(corners[-1]) == same(case.LOAD_STEP)


def fixture_source(name, params):
    """Corner times and levels of a pwl source of the fixture, at the case's vdd12."""
    (line,) = [line for line in joined(deck_text("fixture")) if line.split()[:1] == [name]]
    known = {"vdd12": case.VDD12}
    for key, value in params.items():
        known[key] = evaluate(value, known)
    corners = [evaluate(field, known) for field in re.search(r"pwl\((.*)\)", line)[1].split()]
    return corners[0::2], corners[1::2]


def evaluate(text, known):
    """Value of a number or a brace expression of the deck's parameters."""
    text = text.strip("{}")
    text = re.sub(r"\b(\d+(?:\.\d*)?(?:e[-+]?\d+)?)(meg|[fpnumk])\b",
                  lambda match: f"({match[1]}*{SCALE[match[2]]!r})", text)
    return float(eval(text, {"__builtins__": {}}, known))


@pytest.mark.parametrize("bench, name, column", [
    ("steady", "vpd", "v(pd)"),
    ("startup", "vpd", "v(pd)"),
    ("powerdown", "vpd", "v(pd)"),
    ("swap", "vsel", "v(sel)"),
])
def test_nominal_cases_follow_fixture_inputs(deck, bench, name, column):
    # The pin is behind 1 kOhm and starts at 0 V in a uic run, so the first rows are skipped
    times, levels = fixture_source(name, deck_params(deck(bench)))
    (columns,) = case.bench_tables(bench, **settings("nominal", bench)).values()
    time = columns["time"]
    late = time > 10 * case.PIN_CLIMB
    assert columns[column][late] == pytest.approx(np.interp(time[late], times, levels), abs=1e-9)


def deck_text(bench):
    return (ROOT / "benches" / f"{bench}.sp").read_text().lower()


def test_clock_period_matches_fixture():
    clock = re.search(r"^vclk\s.*pulse\((.*)\)", deck_text("fixture"), re.M)[1].split()
    assert spice_number(clock[-1]) == pytest.approx(PERIOD, rel=1e-9)


def test_clock_period_defined_once():
    sources = [*(ROOT / "klovan").glob("*.py"), *(ROOT / "tests").glob("*.py")]
    defining = [path.name for path in sources
                if re.search(r"\b667e-0?9\b|\b1\.5e6\b", path.read_text())]
    assert defining == ["__init__.py"]
