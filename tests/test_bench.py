# ----------------------------------------------------------------------------
# test_bench.py: command benches on a fake ngspice
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

import make_cases as case
from test_post import joined
from klovan import PERIOD, bench, measure, post

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")

# A figure line, and any line that signoff could take for an ngspice error
FIGURE = re.compile(r"([a-z_]\w*) = (-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)")
ERROR_LIKE = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|aborted|"
                        r"interrupted|no such|unable to open|undefined parameter", re.I | re.M)


def typed(channels, scale=1.0):
    """Distinct start values for every node, so a swapped one shows."""
    return {name: scale * round(-1.5 + index * 0.01234567, 6)
            for index, name in enumerate(bench.nodes(channels))}


def start_file(path, tables):
    """A start-value file with one table for each corner."""
    lines = []
    for corner, values in tables.items():
        lines.append(f"[{corner}]")
        lines += [f'"{name}" = {value}' for name, value in values.items()]
        lines.append("")
    path.write_text("\n".join(lines))
    return path


@pytest.fixture
def signoff(monkeypatch, tmp_path):
    """The environment that signoff gives a command, in a fresh folder."""
    folder = tmp_path / "run"
    folder.mkdir()
    for name, path in (("HEADER", tmp_path / "header.spice"), ("NETLIST", tmp_path / "cells.spice")):
        path.write_text(f"* {name.lower()}\n")
        monkeypatch.setenv(f"SIGNOFF_{name}", str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return folder


# ----------------------------------------------------------------------------
# Typed nodes
# ----------------------------------------------------------------------------

def test_nodes_of_channel_a():
    names = bench.nodes("a")
    assert len(names) == len(set(names))
    assert len(names) == len(bench.SHARED) + len(bench.CHANNEL) + 4
    for name in ("xdut.ph1", "xdut.xclk.clkb", "xdut.ph1_hb", "xdut.xlp1.inb", "xdut.xlon.inb",
                 "xdut.ib_win_b", "xdut.xbias.x", "xdut.xcha.tap", "xdut.xcha.xea.cz",
                 "xdut.xcha.xdrv.rail", "xdut.xcha.xcore.f13", "xdut.xcha.xcore.s37",
                 "xdut.xcha.xwin.lo3", "out_a", "out_b", "win_a_hi", "win_a_lo"):
        assert name in names, name
    assert not [name for name in names if name.startswith(("xdut.xchb.", "win_b_"))]
    assert "xdut.xcha.xcore.s18" not in names


def test_nodes_of_both_channels():
    one, both = bench.nodes("a"), bench.nodes("ab")
    assert len(both) == len(set(both))
    assert set(one) < set(both)
    extra = set(both) - set(one)
    assert extra == {f"xdut.xchb.{name}" for name in bench.CHANNEL} | {"win_b_hi", "win_b_lo"}


def subcircuits(*paths):
    """Nodes and instances of each subcircuit, and of the top level, in lower case."""
    cells = {}
    top = cells.setdefault("", {"nodes": set(), "instances": {}})
    for path in paths:
        current = top
        for line in joined(path.read_text().lower()):
            fields = line.split("$")[0].split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0] == ".subckt":
                current = cells.setdefault(fields[1], {"nodes": set(fields[2:]), "instances": {}})
            elif fields[0] == ".ends":
                current = top
            elif not fields[0].startswith("."):
                nodes = [field for field in fields[1:] if "=" not in field]
                if fields[0].startswith("x"):
                    current["instances"][fields[0]] = nodes.pop()
                current["nodes"].update(nodes)
    return cells


def unknown_nodes(names, fixture):
    cells = subcircuits(*sorted((ROOT / "design").glob("*.sp")), ROOT / "benches" / fixture)
    unknown = []
    for name in names:
        *path, node = name.split(".")
        cell = cells[""]
        for instance in path:
            cell = cells.get(cell["instances"].get(instance), {"nodes": set(), "instances": {}})
        if node not in cell["nodes"]:
            unknown.append(name)
    return unknown


@pytest.mark.parametrize("fixture, channels", [("fixture.sp", "ab"), ("half.sp", "a")])
def test_nodes_are_in_the_netlist(fixture, channels):
    assert unknown_nodes(bench.nodes(channels), fixture) == []


def test_netlist_check_finds_a_wrong_node():
    assert unknown_nodes(["xdut.xcha.xcore.s18", "xdut.xclk.ph3", "out_c", "xdut.xcha.tap"],
                         "fixture.sp") == ["xdut.xcha.xcore.s18", "xdut.xclk.ph3", "out_c"]


# ----------------------------------------------------------------------------
# Start values
# ----------------------------------------------------------------------------

def test_start_values_read(tmp_path):
    values = typed("ab")
    path = start_file(tmp_path / "start.toml", {"tt": values, "ss_cold": typed("ab", 0.5)})
    read = bench.start_values("tt", "ab", path)
    assert list(read) == bench.nodes("ab")
    assert read == values
    one = bench.start_values("ss_cold", "a", path)
    assert list(one) == bench.nodes("a")
    assert one == {name: value for name, value in typed("ab", 0.5).items() if name in one}


def test_start_values_of_one_channel(tmp_path):
    path = start_file(tmp_path / "start.toml", {"tt": typed("a")})
    assert bench.start_values("tt", "a", path) == typed("a")
    with pytest.raises(bench.BenchError, match="xdut.xchb"):
        bench.start_values("tt", "ab", path)


def test_unknown_corner_fails(tmp_path):
    path = start_file(tmp_path / "start.toml", {"tt": typed("ab")})
    with pytest.raises(bench.BenchError, match="no start values for corner 'ss_hot'"):
        bench.start_values("ss_hot", "ab", path)


def test_missing_node_fails(tmp_path):
    values = typed("ab")
    del values["xdut.xcha.xcore.s37"]
    path = start_file(tmp_path / "start.toml", {"tt": values})
    with pytest.raises(bench.BenchError, match="xdut.xcha.xcore.s37"):
        bench.start_values("tt", "ab", path)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_non_finite_value_fails(tmp_path, value):
    values = typed("ab")
    values["xdut.xchb.ctrl"] = value
    path = start_file(tmp_path / "start.toml", {"tt": values})
    with pytest.raises(bench.BenchError, match="xdut.xchb.ctrl"):
        bench.start_values("tt", "ab", path)


@pytest.mark.parametrize("value", ['"abc"', "true"])
def test_value_not_a_number_fails(tmp_path, value):
    values = typed("ab")
    values["xdut.xchb.ctrl"] = value
    path = start_file(tmp_path / "start.toml", {"tt": values})
    with pytest.raises(bench.BenchError, match="xdut.xchb.ctrl"):
        bench.start_values("tt", "ab", path)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("= ", "= =", 1),
    lambda text: text.replace('"xdut.ph2"', '"xdut.ph2', 1),
    lambda text: text.replace("[tt]", "[tt", 1),
    lambda text: text[:len(text) // 2] + "\x00" + text[len(text) // 2:],
])
def test_garbled_start_file_fails(tmp_path, garble):
    path = start_file(tmp_path / "start.toml", {"tt": typed("ab")})
    path.write_text(garble(path.read_text()))
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.start_values("tt", "ab", path)


def test_missing_start_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.start_values("tt", "ab", tmp_path / "absent.toml")


# ----------------------------------------------------------------------------
# Start-value table
# ----------------------------------------------------------------------------

def corner_files(tmp_path, corners):
    return [start_file(tmp_path / f"{corner}.toml", {corner: typed("ab", 1 + index)})
            for index, corner in enumerate(corners)]


def test_table_joins_corners(tmp_path):
    text = bench.table(corner_files(tmp_path, CORNERS))
    lines = text.splitlines()
    assert lines[0] == lines[2] == "# " + "-" * 76
    assert lines[1] == "# start.toml: typed start values of the command benches"
    assert "Do not edit by hand" in text
    assert [line for line in lines if line.startswith("[")] == [f"[{corner}]" for corner in CORNERS]
    assert list(tomllib.loads(text)) == list(CORNERS)

    path = tmp_path / "start.toml"
    path.write_text(text)
    for index, corner in enumerate(CORNERS):
        assert bench.start_values(corner, "ab", path) == typed("ab", 1 + index)


def test_table_of_a_garbled_file_fails(tmp_path):
    paths = corner_files(tmp_path, ("tt", "ss_cold"))
    paths[1].write_text(paths[1].read_text().replace("]", "", 1))
    with pytest.raises((bench.BenchError, tomllib.TOMLDecodeError)):
        bench.table(paths)


def test_table_of_a_repeated_corner_fails(tmp_path):
    # Two files of one corner join into a file that no bench can read
    first, second = corner_files(tmp_path, ("tt", "ss_cold"))
    second.write_text(first.read_text())
    with pytest.raises((bench.BenchError, tomllib.TOMLDecodeError)):
        bench.table([first, second])


def table_command(*paths):
    return subprocess.run([sys.executable, "-m", "klovan.bench", "table", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_table_command(tmp_path):
    paths = corner_files(tmp_path, ("tt", "ff_cold"))
    result = table_command(*paths)
    assert result.returncode == 0, result.stderr
    assert result.stdout == bench.table(paths)

    paths[0].write_text("[tt\n")
    result = table_command(*paths)
    assert result.returncode != 0
    assert result.stdout == ""
    assert table_command().returncode == 2
    assert table_command(tmp_path / "absent.toml").returncode != 0


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ENVIRONMENT)
def test_environment_needs_signoff(signoff, monkeypatch, name):
    assert bench.environment()["SIGNOFF_DIR"] == str(signoff)
    monkeypatch.delenv(name)
    with pytest.raises(bench.BenchError, match=name):
        bench.environment()
    monkeypatch.setenv(name, "")
    with pytest.raises(bench.BenchError, match=name):
        bench.environment()


def test_deck_without_signoff_fails(monkeypatch):
    for name in ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError, match="not run by signoff"):
        bench.deck("title", "fixture.sp", {}, {}, ["v(out_a)"], 1e-6, "t.txt")


def test_deck_text(signoff):
    values = {"out_a": -1.6, "out_b": 0.037, "xdut.xcha.tap": 0.6123456789, "xdut.ph1": 1.2,
              "xdut.xcha.xcore.n1": -0.8}
    saves = [f"v(node{index})" for index in range(11)]
    text = bench.deck("swap: a test deck", "fixture.sp", {"pd_start": "0", "sel_rise": "10u"},
                      values, saves, 260e-6, "swap.txt", extra=["echo done"],
                      before=["alter @rla[resistance]=200k"], kept=["xdut.xcha.ctrl"])
    raw = text.splitlines()
    lines = joined(text)
    assert raw[0] == "* swap: a test deck"
    order = [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             ".param pd_start=0 sel_rise=10u", f'.include "{ROOT / "benches" / "fixture.sp"}"']
    positions = [lines.index(line) for line in order]
    assert positions == sorted(positions)

    # Initial conditions, four to a line
    (initial,) = [line for line in lines if line.startswith(".ic ")]
    read = {name: float(value) for name, value in re.findall(r"v\((\S+?)\)=(\S+)", initial)}
    assert read == pytest.approx(values, rel=1e-9)
    first = next(index for index, line in enumerate(raw) if line.startswith(".ic "))
    assert raw[first].count("v(") == 4
    assert raw[first + 1].startswith("+ ") and raw[first + 1].count("v(") == 1

    # Control block
    control = lines[lines.index(".control"):lines.index(".endc")]
    (save,) = [line for line in control if line.startswith("save ")]
    assert save.split()[1:] == [*saves, "v(xdut.xcha.ctrl)"]
    (tran,) = [line for line in control if line.startswith("tran ")]
    assert tran.split() == ["tran", "1n", "0.00026", "0", "10n"]
    (wrdata,) = [line for line in control if line.startswith("wrdata ")]
    assert wrdata.split()[1:] == ["swap.txt", *saves]
    assert control.index("alter @rla[resistance]=200k") < control.index(tran)
    assert control.index(wrdata) < control.index("echo done")
    for setting in ("set wr_singlescale", "set wr_vecnames"):
        assert control.index(setting) < control.index(wrdata)
    assert lines[-1] == ".end"

    text = bench.deck("uic", "fixture.sp", {}, values, saves, 260e-6, "swap.txt", uic=True)
    (tran,) = [line for line in joined(text) if line.startswith("tran ")]
    assert tran.split() == ["tran", "1n", "0.00026", "0", "10n", "uic"]


# ----------------------------------------------------------------------------
# Mismatch bench on a fake ngspice
# ----------------------------------------------------------------------------

FAKE = '''#!{python}
import json
import re
import sys
from pathlib import Path

import numpy as np

deck = Path(sys.argv[-1])
text = deck.read_text()
attempt = int(re.fullmatch(r"mc(\\d+)", deck.stem)[1])
plan = json.loads(Path({plan!r}).read_text())
action = plan["actions"][attempt]
drawn = plan["drawn"][attempt]
print("Circuit: " + text.splitlines()[0])
print("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000")
if action == "unsolved":
    sys.exit(0)
if action == "fallback":
    print("Warning: gmin stepping failed")
print("Initial Transient Solution")
print("out_a                              -1.6")

stop = float(re.search(r"^tran \\S+ (\\S+)", text, re.M)[1])
if action == "stop":
    print("doAnalyses: TRAN:  Timestep too small; time = 2.3e-05, timestep = 1.25e-17: "
          'trouble with node "xdut.xcha.xcore.n1"')
    print("tran simulation(s) aborted")
elif action == "error":
    print("Error: no such vector v(out_c)")
elif action == "crash":
    sys.exit(1)
else:
    name, *vectors = re.search(r"^wrdata (.*)$", text, re.M)[1].split()
    end = stop / 2 if action == "short" else stop
    period = {period!r}
    time = np.concatenate(([1e-11], np.arange(1, int(end / period * 16) + 1) * period / 16, [end]))
    out = -1.6 + 2e-3 * np.sin(2 * np.pi * time / period)
    rows = ["time " + " ".join(vectors)]
    rows += [f"{{t:.12e}} {{v:.12e}}" for t, v in zip(time, out)]
    (deck.parent / name).write_text("\\n".join(rows) + "\\n")
if drawn is not None:
    print(f"drawn_delvto_uv = {{drawn}}")
'''


class Project:
    """A copy of the package with its own start values, and a fake ngspice first on the path."""

    def __init__(self, root):
        self.root = root / "project"
        shutil.copytree(ROOT / "klovan", self.root / "klovan",
                        ignore=shutil.ignore_patterns("__pycache__"))
        (self.root / "benches").mkdir()
        start_file(self.root / "benches" / "start.toml",
                   {corner: typed("ab", 1 + index) for index, corner in enumerate(CORNERS)})

        self.bin = root / "bin"
        self.bin.mkdir()
        self.plan = root / "plan.json"
        fake = self.bin / "ngspice"
        fake.write_text(FAKE.format(python=sys.executable, plan=str(self.plan), period=PERIOD))
        fake.chmod(0o755)

        self.folder = root / "run"
        self.folder.mkdir()
        self.environment = {**os.environ, "PATH": f"{self.bin}{os.pathsep}{os.environ['PATH']}",
                            "SIGNOFF_DIR": str(self.folder), "SIGNOFF_CORNER": "ss_hot",
                            "SIGNOFF_HEADER": str(root / "header.spice"),
                            "SIGNOFF_NETLIST": str(root / "cells.spice")}
        self.environment.pop("PYTHONPATH", None)

    def mc(self, actions, drawn=None):
        drawn = [12.5] * len(actions) if drawn is None else drawn
        self.plan.write_text(json.dumps({"actions": actions, "drawn": drawn}))
        return subprocess.run([sys.executable, "-m", "klovan.bench", "mc"], cwd=self.root,
                              env=self.environment, capture_output=True, text=True, timeout=120)

    def decks(self):
        return sorted(path.name for path in self.folder.glob("mc*.sp"))


@pytest.fixture
def project(tmp_path):
    return Project(tmp_path)


def figures(result):
    """Figures of a finished command, which must print nothing else on stdout."""
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"stdout line {line!r} is not a figure"
        found.setdefault(match[1], []).append(float(match[2]))
    assert not ERROR_LIKE.search(result.stdout + result.stderr)
    return found


def clock_delays(project):
    delays = []
    for name in project.decks():
        text = (project.folder / name).read_text()
        delays.append(float(re.search(r"^\.param clock_delay=(\S+)$", text, re.M)[1]))
    return delays


def fixture_clock_delay():
    """The clock delay of the plain macro decks, which must all agree."""
    fixture = (ROOT / "benches" / "fixture.sp").read_text().lower()
    assert re.search(r"^vclk\s.*pulse\((.*)\)", fixture, re.M)[1].split()[2] == "{clock_delay}"
    delays = set()
    for name in ("steady", "startup", "drift"):
        text = (ROOT / "benches" / f"{name}.sp").read_text().lower()
        delays.add(re.search(r"^\.param .*\bclock_delay=(\S+)", text, re.M)[1])
    (delay,) = delays
    assert delay.endswith("n")
    return float(delay[:-1]) * 1e-9


def test_mc_first_attempt(project):
    result = project.mc(["finish"])
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"vout_mv": [pytest.approx(-1600.0, abs=1e-3)], "reruns": [0],
                               "drawn_delvto_uv": [12.5]}
    assert project.decks() == ["mc0.sp"]
    assert "Circuit: * mc: channel A over mismatch" in (project.folder / "mc0.log").read_text()
    assert clock_delays(project) == [pytest.approx(fixture_clock_delay(), rel=1e-9)]


def test_mc_deck_starts_from_the_corner_values(project):
    assert project.mc(["finish"]).returncode == 0
    lines = joined((project.folder / "mc0.sp").read_text())
    (initial,) = [line for line in lines if line.startswith(".ic ")]
    read = {name: float(value) for name, value in re.findall(r"v\((\S+?)\)=(\S+)", initial)}
    corner = typed("ab", 1 + CORNERS.index("ss_hot"))
    expected = {name: value for name, value in corner.items() if name in bench.nodes("a")}
    assert read == pytest.approx({**expected, "out_b": 0.0}, rel=1e-9)
    assert f'.include "{project.root / "benches" / "half.sp"}"' in lines


def test_mc_two_stops(project):
    result = project.mc(["stop", "stop", "finish"])
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"vout_mv": [pytest.approx(-1600.0, abs=1e-3)], "reruns": [2],
                               "drawn_delvto_uv": [12.5, 12.5, 12.5]}
    assert project.decks() == ["mc0.sp", "mc1.sp", "mc2.sp"]
    delays = clock_delays(project)
    assert delays[0] == pytest.approx(fixture_clock_delay(), rel=1e-9)
    assert np.diff(delays) == pytest.approx([157e-9, 157e-9], rel=1e-9)
    assert "stopped" in result.stderr


def test_mc_four_stops(project):
    result = project.mc(["stop"] * 4)
    assert result.returncode == 1
    assert "all 4 attempts stopped" in result.stderr
    assert project.decks() == ["mc0.sp", "mc1.sp", "mc2.sp", "mc3.sp"]
    assert "reruns" not in result.stdout


@pytest.mark.parametrize("drawn", [[12.5, 13.0], [12.5, None], [None, 12.5]])
def test_mc_drawn_value_must_repeat(project, drawn):
    result = project.mc(["stop", "finish"], drawn)
    assert result.returncode == 1
    assert "is not one value in every attempt" in result.stderr
    assert "reruns" not in result.stdout


@pytest.mark.parametrize("action, message", [
    ("error", "ngspice failed (Error"),
    ("crash", "ngspice failed (exit 1)"),
    ("unsolved", "no operating point"),
    ("fallback", "no operating point"),
])
def test_mc_error_is_not_rerun(project, action, message):
    result = project.mc([action, "finish"])
    assert result.returncode == 1
    assert message in result.stderr
    assert project.decks() == ["mc0.sp"]


def test_mc_holds_the_typed_nodes(project):
    # No uic, so the operating point is solved around the .ic values
    assert project.mc(["finish"]).returncode == 0
    (tran,) = [line for line in joined((project.folder / "mc0.sp").read_text()) if line.startswith("tran ")]
    assert tran.split() == ["tran", "1n", "6e-05", "0", "10n"]


def test_mc_short_table_fails(project):
    result = project.mc(["stop", "short"])
    assert result.returncode == 1
    assert "ends at" in result.stderr
    assert "reruns" not in result.stdout


# ----------------------------------------------------------------------------
# Swap and power-down on the generated tables
# ----------------------------------------------------------------------------

def fake_ngspice(monkeypatch, tables=None, log="", stopped=False):
    """An ngspice that writes the given tables and log, and keeps the decks it was given."""
    decks = {}

    def ngspice(text, name, uic=False):
        decks[name] = text
        decks[f"{name} uic"] = uic
        if tables:
            case.write_tables(os.environ["SIGNOFF_DIR"], tables)
        return log, stopped
    monkeypatch.setattr(bench, "ngspice", ngspice)
    return decks


@pytest.fixture
def typed_start(monkeypatch, tmp_path):
    """Start values from a file of the test, read by the bench's own reader."""
    path = start_file(tmp_path / "start.toml", {"tt": typed("ab")})
    read = bench.start_values
    monkeypatch.setattr(bench, "start_values", lambda corner, channels: read(corner, channels, path))


def post_figures(capsys, name):
    getattr(post, name)()
    return capsys.readouterr().out


@pytest.mark.parametrize("name", ["swap", "loadstep", "powerdown"])
def test_command_bench_figures(signoff, monkeypatch, capsys, typed_start, name):
    monkeypatch.setenv("SIGNOFF_DIR", str(case.CASES / "nominal"))
    expected = post_figures(capsys, name)
    monkeypatch.setenv("SIGNOFF_DIR", str(signoff))

    decks = fake_ngspice(monkeypatch, case.bench_tables(name, **case.BENCH_SETS["nominal"][name]))
    getattr(bench, name)()
    assert capsys.readouterr().out == expected + "reruns = 0\n"
    attempt = f"{name}0"
    assert list(decks) == [attempt, f"{attempt} uic"]
    assert decks[f"{attempt} uic"] is False
    (tran,) = [line for line in joined(decks[attempt]) if line.startswith("tran ")]
    assert "uic" not in tran.split()

    (initial,) = [line for line in joined(decks[attempt]) if line.startswith(".ic ")]
    read = {node: float(value) for node, value in re.findall(r"v\((\S+?)\)=(\S+)", initial)}
    assert read == pytest.approx(typed("ab"), rel=1e-9)


@pytest.mark.parametrize("name", ["swap", "loadstep", "powerdown"])
def test_command_bench_rerun_after_a_stop(signoff, monkeypatch, capsys, typed_start, name):
    tables = case.bench_tables(name, **case.BENCH_SETS["nominal"][name])
    decks = []

    def ngspice(text, attempt, uic=False):
        decks.append((attempt, text))
        if len(decks) == 1:
            return "doAnalyses: TRAN:  Timestep too small; time = 2e-05", True
        case.write_tables(os.environ["SIGNOFF_DIR"], tables)
        return "", False
    monkeypatch.setattr(bench, "ngspice", ngspice)

    getattr(bench, name)()
    output = capsys.readouterr()
    assert output.out.endswith("reruns = 1\n")
    assert "attempt 1 stopped" in output.err
    assert [attempt for attempt, _ in decks] == [f"{name}0", f"{name}1"]
    delays = [float(re.search(r"\bclock_delay=(\S+)", text)[1]) for _, text in decks]
    assert delays == pytest.approx([bench.CLOCK_DELAY, bench.CLOCK_DELAY + 157e-9], rel=1e-9)


@pytest.mark.parametrize("name", ["swap", "loadstep", "powerdown"])
def test_command_bench_stopped(signoff, monkeypatch, typed_start, name):
    fake_ngspice(monkeypatch, stopped=True)
    with pytest.raises(bench.BenchError, match="stopped"):
        getattr(bench, name)()


@pytest.mark.parametrize("name", ["swap", "loadstep", "powerdown"])
def test_command_bench_short_table(signoff, monkeypatch, typed_start, name):
    stop = {"swap": case.SWAP_END, "loadstep": case.LOAD_END, "powerdown": case.POWERDOWN_END}[name] - 10e-6
    fake_ngspice(monkeypatch, case.bench_tables(name, **case.BENCH_SETS["nominal"][name], stop=stop))
    with pytest.raises(bench.BenchError, match="ends at"):
        getattr(bench, name)()


@pytest.mark.parametrize("name", ["swap", "loadstep", "powerdown"])
def test_command_bench_without_table(signoff, monkeypatch, typed_start, name):
    fake_ngspice(monkeypatch)
    with pytest.raises(measure.MeasureError, match="cannot read"):
        getattr(bench, name)()


# ----------------------------------------------------------------------------
# Settling run that writes the start values
# ----------------------------------------------------------------------------

def settle_log(values, skip=None):
    return "\n".join(f"start_{index} = {value:.6e}" for index, value in enumerate(values)
                     if index != skip) + "\n"


def settle_table(stop, out_b=lambda time: np.full_like(time, 0.037)):
    time = np.concatenate(([1e-11], np.arange(1, int(stop / PERIOD * 16) + 1) * PERIOD / 16, [stop]))
    ripple = 2e-3 * np.sin(2 * np.pi * time / PERIOD)
    return {"settle.txt": {"time": time, "v(out_a)": -1.6 + ripple, "v(out_b)": out_b(time)}}


def settle_stop():
    return bench.CLOCK_DELAY + bench.SETTLE_PERIODS * PERIOD - bench.SAMPLE_LEAD


def test_settle_writes_start_values(signoff, monkeypatch, capsys):
    values = list(typed("ab").values())
    decks = fake_ngspice(monkeypatch, settle_table(settle_stop()), settle_log(values))
    bench.settle()
    out = capsys.readouterr().out
    assert out == f"vout_mv = -1600.000\nnodes = {len(values)}\n"

    # Six significant digits in the file
    read = bench.start_values("tt", "ab", signoff / "start.toml")
    assert read == pytest.approx(typed("ab"), rel=5e-6)

    # A uic start from power-down, with one sample for each node at the stop time
    lines = joined(decks["settle"])
    assert decks["settle uic"] is True
    (tran,) = [line for line in lines if line.startswith("tran ")]
    assert tran.split()[-1] == "uic"
    measures = [line for line in lines if line.startswith("meas tran start_")]
    assert len(measures) == len(values)
    assert measures[3] == f"meas tran start_3 find v({bench.nodes('ab')[3]}) at={settle_stop():.9g}"


def test_settle_missing_sample_fails(signoff, monkeypatch):
    values = list(typed("ab").values())
    fake_ngspice(monkeypatch, settle_table(settle_stop()), settle_log(values, skip=17))
    with pytest.raises(bench.BenchError, match=f"{len(values) - 1} of {len(values)}"):
        bench.settle()
    assert not (signoff / "start.toml").exists()


def test_settle_unsettled_fails(signoff, monkeypatch):
    values = list(typed("ab").values())
    fake_ngspice(monkeypatch, settle_table(settle_stop(), lambda t: 200.0 * t), settle_log(values))
    with pytest.raises(measure.Unsettled):
        bench.settle()
    assert not (signoff / "start.toml").exists()


# ----------------------------------------------------------------------------
# Committed start values
# ----------------------------------------------------------------------------

def test_start_file_holds_every_corner():
    text = bench.START.read_text() if bench.START.exists() else ""
    assert text, f"{bench.START} is missing (make start-values writes it)"
    assert "Do not edit by hand" in text
    for corner in CORNERS:
        values = bench.start_values(corner, "ab")
        assert list(values) == bench.nodes("ab")
        assert all(math.isfinite(value) for value in values.values())
