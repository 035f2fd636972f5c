# ----------------------------------------------------------------------------
# test_cost.py: time point counts of fake sign-off runs
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from klovan import bench, cost

ROOT = Path(__file__).resolve().parent.parent
RUSAGE = "rusage time tranpoints traniter rejected"

# Decks that CI runs, each with one transient or more
CI_DECKS = ["benches/core.sp", "benches/drift.sp", "benches/window.sp", "benches/blocks/bias.sp",
            "benches/blocks/lvlup.sp", "benches/model/amp.sp", "benches/model/pump.sp",
            "benches/model/window.sp"]
DC_DECKS = ["benches/blocks/ea_dc.sp", "benches/model/core.sp", "benches/model/drive.sp"]

TRAN_DECK = """* a transient deck
.control
tran 1n 10u 0 10n
{rusage}
.endc
.end
"""
DC_DECK = """* a dc deck
.control
* tran is only named in this comment
dc vdv -0.3 0.5 2m
.endc
.end
"""


def log_text(points, iterations, rejected):
    """The tail of an ngspice log after one rusage line."""
    return (f"No. of Data Rows : {points - 2}\n"
            "Total analysis time (seconds) = 12.5\n\n"
            f"Transient timepoints = {points}\n\n"
            f"Transient iterations = {iterations}\n\n"
            f"Rejected timepoints = {rejected}\n")


def run(folder, name, log, deck=TRAN_DECK.format(rusage=RUSAGE)):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    (folder / f"{name}.log").write_text(log)


@pytest.fixture
def runs(tmp_path):
    """Two configurations, a fault and the reference, with known counts."""
    core = tmp_path / "signoff" / "klovan_core"
    run(core / "spec" / "core" / "tt", "run", log_text(14149, 36071, 286))
    run(core / "spec" / "core" / "ss_cold", "run", log_text(14040, 31995, 171))
    (core / "spec" / "coupling" / "tt").mkdir(parents=True)
    (core / "spec" / "coupling" / "tt" / "command.log").write_text("tap_coupling_af = 12\n")

    macro = tmp_path / "signoff" / "klovan"
    run(macro / "spec" / "mc" / "tt", "mc0", log_text(30000, 90000, 500))
    run(macro / "spec" / "mc" / "ss_cold", "mc0", "timestep too small\n" + log_text(1000, 8000, 300))
    run(macro / "spec" / "mc" / "ss_cold", "mc1", log_text(31000, 95000, 600))
    (macro / "spec" / "mc" / "ss_cold" / "command.log").write_text("vout_mv = -1600\n")
    run(macro / "spec" / "blk_ea_dc" / "tt", "run", "gain_db = 68.9\n", DC_DECK)
    run(macro / "faults" / "window_port_order" / "run" / "spec" / "window" / "tt", "run",
        log_text(9000, 20000, 10))
    (macro / "faults" / "window_port_order" / "run.log").write_text("SIGNOFF FAIL\n")

    reference = tmp_path / "reference"
    run(reference / "spec" / "reference" / "tt", "reference", log_text(3233, 11917, 692))
    return tmp_path


def main(capsys, *argv):
    status = cost.main(["cost", *map(str, argv)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def printed(out, name):
    (value,) = re.findall(rf"^{name} = (\d+)$", out, re.M)
    return int(value)


# ----------------------------------------------------------------------------
# One log
# ----------------------------------------------------------------------------

def test_counts_of_a_log():
    assert cost.log_counts(log_text(14149, 36071, 286)) == {
        "tranpoints": 14149, "traniter": 36071, "rejected": 286}


def test_last_block_holds_the_process():
    text = log_text(2049, 4096, 3) + "Transient iterations for the last time point = 0\n" + log_text(4098, 8192, 5)
    assert cost.log_counts(text) == {"tranpoints": 4098, "traniter": 8192, "rejected": 5}


def test_falling_count_fails():
    with pytest.raises(cost.CostError, match="reset"):
        cost.log_counts(log_text(4098, 8192, 5) + log_text(2049, 4096, 3))


@pytest.mark.parametrize("label, value", [("Transient timepoints", "14x49"), ("Transient timepoints", ""),
                                          ("Transient iterations", "3.6e4"), ("Rejected timepoints", "-3")])
def test_garbled_count_fails(label, value):
    text = re.sub(rf"^{label} = \d+$", f"{label} = {value}", log_text(14149, 36071, 286), flags=re.M)
    with pytest.raises(cost.CostError, match="garbled"):
        cost.log_counts(text)


def test_block_without_rejected_points_fails():
    text = log_text(14149, 36071, 286).replace("Rejected timepoints = 286\n", "")
    with pytest.raises(cost.CostError, match="Rejected timepoints"):
        cost.log_counts(text)


def test_log_without_counts():
    assert cost.log_counts("gain_db = 68.9\n") is None


@pytest.mark.parametrize("line, transient", [
    (".tran 50n 405u", True), ("tran 1n 6u 0 10n", True), ("    tran 2n $&stop", True),
    ("TRAN 1n 12u", True), ("* tran 1n 12u", False), ("dc vout -1.95 -1.25 0.5m", False),
    ("transient = 1", False), ("ac dec 5 10 10meg", False)])
def test_transient_deck(line, transient):
    assert cost.has_transient(f"* title\n.control\n{line}\n.endc\n") is transient


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def test_rows_of_the_runs(runs):
    rows = cost.count(runs / "signoff", also=[runs / "reference"])
    assert rows["klovan_core", "", "core"] == {"runs": 2, "transients": 2, "tranpoints": 28189,
                                               "traniter": 68066, "rejected": 457}
    assert rows["klovan", "", "mc"] == {"runs": 3, "transients": 3, "tranpoints": 62000,
                                        "traniter": 193000, "rejected": 1400}
    assert rows["klovan", "window_port_order", "window"]["tranpoints"] == 9000
    assert rows["klovan", "", "blk_ea_dc"] == {"runs": 1, "transients": 0, "tranpoints": 0,
                                               "traniter": 0, "rejected": 0}
    assert rows["klovan_core", "", "coupling"]["runs"] == 0
    assert rows["reference", "", "reference"]["tranpoints"] == 3233
    assert cost.totals(rows) == {"tranpoints": 102422, "traniter": 292983, "rejected": 2559}


def test_summary_of_the_runs(runs, capsys):
    status, out, _ = main(capsys, runs / "signoff", "--also", runs / "reference")
    assert status == 0
    assert printed(out, "tranpoints_total") == 102422
    assert printed(out, "traniter_total") == 292983
    assert printed(out, "rejected_total") == 2559
    (line,) = [line for line in out.splitlines() if line.split()[:3] == ["klovan", "-", "blk_ea_dc"]]
    assert "none (no transient)" in line
    (line,) = [line for line in out.splitlines() if "window_port_order" in line]
    assert line.split()[-3:] == ["9000", "20000", "10"]


def test_missing_count_fails(runs, capsys):
    log = runs / "signoff" / "klovan" / "spec" / "mc" / "tt" / "mc0.log"
    log.write_text(log.read_text().split("Transient timepoints")[0])
    status, out, err = main(capsys, runs / "signoff")
    assert status == 1
    assert "mc0.log: a transient run without ngspice's counts" in err
    assert "tranpoints_total" not in out


def test_transient_log_of_a_deck_without_a_tran_line_needs_counts(runs, capsys):
    folder = runs / "signoff" / "klovan" / "spec" / "blk_ea_dc" / "tt"
    (folder / "run.log").write_text("Initial Transient Solution\ngain_db = 68.9\n")
    status, _, err = main(capsys, runs / "signoff")
    assert status == 1 and "without ngspice's counts" in err


def test_garbled_count_in_a_run_fails(runs, capsys):
    log = runs / "signoff" / "klovan_core" / "spec" / "core" / "tt" / "run.log"
    log.write_text(log.read_text().replace("= 36071", "= 36O71"))
    status, _, err = main(capsys, runs / "signoff")
    assert status == 1 and "garbled count" in err


def test_deck_without_its_log_fails(runs, capsys):
    (runs / "signoff" / "klovan" / "spec" / "mc" / "tt" / "mc0.log").unlink()
    status, _, err = main(capsys, runs / "signoff")
    assert status == 1 and "without its log" in err


@pytest.mark.parametrize("missing", ["klovan_core", "klovan/spec"])
def test_missing_run_fails(runs, capsys, missing):
    path = runs / "signoff" / missing
    for log in sorted(path.rglob("*"), reverse=True):
        log.rmdir() if log.is_dir() else log.unlink()
    path.rmdir()
    status, _, err = main(capsys, runs / "signoff")
    assert status == 1 and ("no run folder" in err or "no spec folder" in err)


def test_log_outside_a_bench_folder_fails(runs, capsys):
    run(runs / "signoff" / "klovan" / "spec", "stray", log_text(10, 20, 0))
    status, _, err = main(capsys, runs / "signoff")
    assert status == 1 and "not in a bench folder" in err


@pytest.mark.parametrize("points, status", [(2_200_000, 0), (2_200_001, 1)])
def test_budget(tmp_path, capsys, points, status):
    folder = tmp_path / "klovan" / "spec" / "mc" / "tt"
    run(folder, "mc0", log_text(points - 1_000_000, 1, 0))
    run(folder, "mc1", log_text(1_000_000, 1, 0))
    result, out, _ = main(capsys, tmp_path, "--runs", "klovan")
    assert result == status
    assert printed(out, "tranpoints_total") == points
    assert ("pass the budget of 2200000 by 1" in out) is (status == 1)


@pytest.mark.parametrize("points, pending, status", [
    (2_200_001, "ci_budget   over by the count\n", 0),
    (2_200_001, "convergence tool: other\n", 1),
    (2_200_000, "ci_budget   over by the count\n", 0),
    (2_200_000, "convergence tool: other\n", 0),
])
def test_budget_with_pending_list(tmp_path, capsys, points, pending, status):
    folder = tmp_path / "klovan" / "spec" / "mc" / "tt"
    run(folder, "mc0", log_text(points, 1, 0))
    listing = tmp_path / "pending"
    listing.write_text("# open rows\n" + pending)
    result, out, _ = main(capsys, tmp_path, "--runs", "klovan", "--pending", listing)
    assert result == status
    assert ("stands in" in out) is (points > 2_200_000 and status == 0)
    assert ("stale" in out) is (points <= 2_200_000 and "ci_budget" in pending)


def test_missing_pending_list_fails(tmp_path, capsys):
    folder = tmp_path / "klovan" / "spec" / "mc" / "tt"
    run(folder, "mc0", log_text(10, 1, 0))
    result, _, err = main(capsys, tmp_path, "--runs", "klovan", "--pending", tmp_path / "none")
    assert result == 1 and "cannot read" in err


# ----------------------------------------------------------------------------
# CPU ratio
# ----------------------------------------------------------------------------

def time_record(path, user, system):
    path.write_text('\tCommand being timed: "make deps pytest signoff"\n'
                    f"\tUser time (seconds): {user}\n\tSystem time (seconds): {system}\n"
                    "\tExit status: 0\n")
    return path


def test_cpu_ratio(tmp_path, capsys):
    whole = time_record(tmp_path / "test.time", "12000.50", "849.50")
    reference = time_record(tmp_path / "reference.time", "19.48", "0.52")
    status, out, _ = main(capsys, "ratio", whole, reference)
    assert status == 0
    assert float(re.search(r"^cpu_ratio = (\S+)$", out, re.M).group(1)) == pytest.approx(642.5, abs=0.1)
    assert "cpu_s = 12850.0" in out


@pytest.mark.parametrize("text", ["\tUser time (seconds): 19.48\n",
                                  "\tUser time (seconds): 19.4.8\n\tSystem time (seconds): 0.52\n",
                                  "\tUser time (seconds): 0\n\tSystem time (seconds): 0\n"])
def test_bad_reference_record_fails(tmp_path, capsys, text):
    whole = time_record(tmp_path / "test.time", "100", "1")
    (tmp_path / "reference.time").write_text(text)
    status, out, err = main(capsys, "ratio", whole, tmp_path / "reference.time")
    assert status == 1 and "cpu_ratio" not in out and err


def test_missing_reference_record_fails(tmp_path, capsys):
    whole = time_record(tmp_path / "test.time", "100", "1")
    status, _, err = main(capsys, "ratio", whole, tmp_path / "reference.time")
    assert status == 1 and "cannot read" in err


# ----------------------------------------------------------------------------
# Reference deck on a fake ngspice
# ----------------------------------------------------------------------------

@pytest.fixture
def reference_run(monkeypatch, tmp_path):
    """signoff's environment at tt, typed values of channel A and an ngspice that writes a table."""
    folder = tmp_path / "run"
    folder.mkdir()
    for name in ("HEADER", "NETLIST"):
        path = tmp_path / f"{name.lower()}.spice"
        path.write_text(f"* {name.lower()}\n")
        monkeypatch.setenv(f"SIGNOFF_{name}", str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    values = {name: -0.5 for name in bench.nodes("a")}
    monkeypatch.setattr(bench, "start_values", lambda corner, channels: dict(values))
    decks = []
    state = {"stopped": False, "stop": cost.REFERENCE_STOP}

    def ngspice(text, name, uic=False, solved=True):
        decks.append(text)
        rows = [f"{index * state['stop'] / 10:.9g} -1.6" for index in range(11)]
        (folder / "reference.txt").write_text("time v(out_a)\n" + "\n".join(rows) + "\n")
        return log_text(3233, 11917, 692), state["stopped"]
    monkeypatch.setattr(bench, "ngspice", ngspice)
    return decks, state


def test_reference_deck(reference_run, capsys):
    decks, _ = reference_run
    status, out, _ = main(capsys, "reference")
    assert status == 0
    assert [printed(out, name) for name in ("tranpoints", "traniter", "rejected")] == [3233, 11917, 692]
    (deck,) = decks
    assert 'benches/half.sp"' in deck
    assert "tran 1n 1e-05 0 10n\n" in deck
    assert "v(out_b)=0" in deck and " uic" not in deck


def test_reference_deck_stop_fails(reference_run, capsys):
    _, state = reference_run
    state["stopped"] = True
    status, out, err = main(capsys, "reference")
    assert status == 1 and "stopped" in err and "tranpoints" not in out


def test_reference_deck_short_table_fails(reference_run, capsys):
    _, state = reference_run
    state["stop"] = cost.REFERENCE_STOP / 2
    status, _, err = main(capsys, "reference")
    assert status == 1 and "ends at" in err


def test_reference_deck_at_another_corner_fails(reference_run, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    status, _, err = main(capsys, "reference")
    assert status == 1 and "tt alone" in err


# ----------------------------------------------------------------------------
# Decks print the counts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", CI_DECKS)
def test_ci_deck_prints_its_counts_last(name):
    lines = [line.strip() for line in (ROOT / name).read_text().splitlines()]
    assert cost.has_transient("\n".join(lines))
    assert lines.count(RUSAGE) == 1
    control = lines[lines.index(".control"):lines.index(".endc")]
    assert control[-1] == RUSAGE
    assert not any(re.match(r"(reset|remcirc|source)\b", line) for line in control)


@pytest.mark.parametrize("name", DC_DECKS)
def test_dc_deck_has_no_transient(name):
    assert not cost.has_transient((ROOT / name).read_text())


def test_command_deck_prints_its_counts_last(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.setenv(name, str(tmp_path))
    text = bench.deck("title", "fixture.sp", {}, {"out_a": -1.6}, ["v(out_a)"], 1e-6, "t.txt",
                      extra=["echo done"])
    control = text.splitlines()
    control = control[control.index(".control"):control.index(".endc")]
    assert control[-1] == RUSAGE
    assert control.index(RUSAGE) > control.index("tran 1n 1e-06 0 10n")
