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


# Stage 1 and D3 of the core as the schematic draws them
SCHEMATIC_CORE = """\
.subckt klovan_core c1 c2 out other vref on tap ref06 thr_hi thr_lo vdd33 vss
XC1 n1 c1 cap_cmim w=141u l=141u
XD1 n1 vss vss vss sg13_hv_pmos w=20u l=0.5u ng=4 $ wide for low drop
XD2 n2 n1 n1 vss sg13_hv_pmos w=20u l=0.5u ng=4
XD3 out n2 n2 vss sg13_hv_pmos w=20u l=0.5u ng=4
.ends klovan_core
"""

# Fingers of an extracted core, drain and source swapped on some of them
EXTRACTED_CORE = """\
* klovan_core, extracted by Magic
.subckt klovan_drv ph1 ph2 n1 vss
X0 n1 ph1 vss vss sg13_hv_pmos w=5u l=0.5u
.ends klovan_drv
.subckt klovan_core c1 c2 out other vref on tap ref06 thr_hi thr_lo
+ vdd33 vss
X9 n1 c1 cap_cmim l=70.5u w=70.5u
X8 out n2 n2 vss sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X17 stop on vref vss sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X20 vss vss n1 vss sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X21 n2 n1 n1 vss sg13_hv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X45 out other vss vss sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X54 N1 N1 N2 VSS SG13_HV_PMOS ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X70 n1 vss vss vss sg13_hv_pmos
+ ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X77
+ n1 vss vss vss sg13_hv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X90 vss vss
+ n1 vss sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
Cw1 c1 n1 2.62508e-14
Rfloat0 net_150_220 0 1e15
.ends klovan_core
"""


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
    for name, path, text in (("HEADER", tmp_path / "header.spice", ""),
                             ("NETLIST", tmp_path / "cells.spice", SCHEMATIC_CORE)):
        path.write_text(f"* {name.lower()}\n{text}")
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
                 "xdut.xcha.xdrv.rail", "xdut.xcha.xcore.n1", "xdut.xcha.xcore.n2",
                 "xdut.xcha.xcore.stop", "xdut.xcha.xwin.lo3", "out_a", "out_b", "win_a_hi",
                 "win_a_lo"):
        assert name in names, name
    assert not [name for name in names if name.startswith(("xdut.xchb.", "win_b_"))]
    assert [name for name in names if ".xcore." in name] == [
        "xdut.xcha.xcore.n1", "xdut.xcha.xcore.n2", "xdut.xcha.xcore.stop"]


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


def resistor_nets():
    """Inner nets of the core that only the ends of rhigh units touch."""
    ports, ends, others = set(), set(), set()
    for line in joined((ROOT / "design" / "klovan_core.sp").read_text().lower()):
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*") or fields[0] == ".ends":
            continue
        if fields[0] == ".subckt":
            ports.update(fields[2:])
            continue
        *terminals, model = [field for field in fields[1:] if "=" not in field]
        if model == "rhigh":
            ends.update(terminals[:2])
            others.update(terminals[2:])
        else:
            others.update(terminals)
    return ends - others - ports


def test_divider_nets_of_the_core():
    assert resistor_nets() == ({f"f{index}" for index in (1, 2, *range(4, 14))}
                               | {f"s{index}" for index in (*range(1, 18), *range(21, 38))})


@pytest.mark.parametrize("channels", ["a", "ab"])
def test_no_typed_node_inside_the_divider(channels):
    # Extraction names these nets by coordinates, so a deck could not set them
    core = {name.rsplit(".", 1)[1] for name in bench.nodes(channels) if ".xcore." in name}
    assert core == {"n1", "n2", "stop"}
    assert not core & resistor_nets()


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
    del values["xdut.xchb.xcore.stop"]
    path = start_file(tmp_path / "start.toml", {"tt": values})
    with pytest.raises(bench.BenchError, match="xdut.xchb.xcore.stop"):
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
    """The clock delay of the plain macro deck, drift."""
    fixture = (ROOT / "benches" / "fixture.sp").read_text().lower()
    assert re.search(r"^vclk\s.*pulse\((.*)\)", fixture, re.M)[1].split()[2] == "{clock_delay}"
    text = (ROOT / "benches" / "drift.sp").read_text().lower()
    delay = re.search(r"^\.param .*\bclock_delay=(\S+)", text, re.M)[1]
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
# Macro benches on the generated tables
# ----------------------------------------------------------------------------

COMMAND_BENCHES = ["steady", "startup", "swap", "loadstep", "powerdown"]
BENCH_ENDS = {"steady": case.STEADY_END, "startup": case.STARTUP_END, "swap": case.SWAP_END,
              "loadstep": case.LOAD_END, "powerdown": case.POWERDOWN_END}

# Fixed levels of the benches that start from power-down without an operating point
UIC_STARTS = {
    "steady":  {"out_a": -1.6, "out_b": 0.037, "xdut.xcha.xdrv.rail": 2.2, "xdut.xcha.xea.cz": 0.92},
    "startup": {"out_a": 0.0, "out_b": 0.0},
}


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


def nominal_tables(name, **changes):
    return case.bench_tables(name, **{**case.BENCH_SETS["nominal"][name], **changes})


@pytest.mark.parametrize("name", COMMAND_BENCHES)
def test_command_bench_figures(signoff, monkeypatch, capsys, typed_start, name):
    monkeypatch.setenv("SIGNOFF_DIR", str(case.CASES / "nominal"))
    expected = post_figures(capsys, name)
    monkeypatch.setenv("SIGNOFF_DIR", str(signoff))

    decks = fake_ngspice(monkeypatch, nominal_tables(name))
    getattr(bench, name)()
    assert capsys.readouterr().out == expected + "reruns = 0\n"
    attempt = f"{name}0"
    uic = name in UIC_STARTS
    assert list(decks) == [attempt, f"{attempt} uic"]
    assert decks[f"{attempt} uic"] is uic
    (tran,) = [line for line in joined(decks[attempt]) if line.startswith("tran ")]
    assert ("uic" in tran.split()) is uic

    (initial,) = [line for line in joined(decks[attempt]) if line.startswith(".ic ")]
    read = {node: float(value) for node, value in re.findall(r"v\((\S+?)\)=(\S+)", initial)}
    assert read == pytest.approx(UIC_STARTS.get(name, typed("ab")), rel=1e-9)


@pytest.mark.parametrize("name", COMMAND_BENCHES)
def test_command_bench_rerun_after_a_stop(signoff, monkeypatch, capsys, typed_start, name):
    tables = nominal_tables(name)
    decks = []

    def ngspice(text, attempt, uic=False):
        decks.append((attempt, text, uic))
        if len(decks) == 1:
            return "doAnalyses: TRAN:  Timestep too small; time = 2e-05", True
        case.write_tables(os.environ["SIGNOFF_DIR"], tables)
        return "", False
    monkeypatch.setattr(bench, "ngspice", ngspice)

    getattr(bench, name)()
    output = capsys.readouterr()
    assert output.out.endswith("reruns = 1\n")
    assert "attempt 1 stopped" in output.err
    assert [attempt for attempt, _, _ in decks] == [f"{name}0", f"{name}1"]
    assert [uic for _, _, uic in decks] == [name in UIC_STARTS] * 2
    delays = [float(re.search(r"\bclock_delay=(\S+)", text)[1]) for _, text, _ in decks]
    assert delays == pytest.approx([bench.CLOCK_DELAY, bench.CLOCK_DELAY + 157e-9], rel=1e-9)


@pytest.mark.parametrize("name", COMMAND_BENCHES)
def test_command_bench_stopped(signoff, monkeypatch, typed_start, name):
    fake_ngspice(monkeypatch, stopped=True)
    with pytest.raises(bench.BenchError, match="stopped"):
        getattr(bench, name)()


@pytest.mark.parametrize("name", COMMAND_BENCHES)
def test_command_bench_short_table(signoff, monkeypatch, typed_start, name):
    fake_ngspice(monkeypatch, nominal_tables(name, stop=BENCH_ENDS[name] - 10e-6))
    with pytest.raises(bench.BenchError, match="ends at"):
        getattr(bench, name)()


@pytest.mark.parametrize("name", COMMAND_BENCHES)
def test_command_bench_without_table(signoff, monkeypatch, typed_start, name):
    fake_ngspice(monkeypatch)
    with pytest.raises(measure.MeasureError, match="cannot read"):
        getattr(bench, name)()


@pytest.mark.parametrize("name", list(UIC_STARTS))
def test_uic_bench_needs_no_start_values(signoff, monkeypatch, name):
    def unread(corner, channels):
        raise AssertionError("start values read")
    monkeypatch.setattr(bench, "start_values", unread)
    fake_ngspice(monkeypatch, nominal_tables(name))
    getattr(bench, name)()


# ----------------------------------------------------------------------------
# Stage-1 junction probes
# ----------------------------------------------------------------------------

def probe(channel, device, junction):
    return f"@n.xdut.xch{channel}.xcore.{device}.nsg13_hv_pmos[{junction}]"


def core_netlist(text):
    Path(os.environ["SIGNOFF_NETLIST"]).write_text(text)


def test_junctions_of_the_schematic(signoff):
    assert bench.junctions("a") == [probe("a", "xd1", "ijd"), probe("a", "xd2", "ijs")]
    assert bench.junctions("b") == [probe("b", "xd1", "ijd"), probe("b", "xd2", "ijs")]

    # The design's own core gives the columns of the generated cases
    core_netlist((ROOT / "design" / "klovan_core.sp").read_text())
    probes = bench.junctions("a")
    assert probes == [probe("a", "xd1", "ijd"), probe("a", "xd2", "ijs")]
    (columns,) = case.bench_tables("steady", **case.BENCH_SETS["nominal"]["steady"]).values()
    assert [name for name in columns if name.endswith(("[ijd]", "[ijs]"))] == probes


def test_junctions_of_an_extracted_core(signoff):
    # Every finger on n1 counts, as drain or source, and no other cell's device
    core_netlist(EXTRACTED_CORE)
    assert bench.junctions("a") == [probe("a", "x20", "ijs"), probe("a", "x21", "ijs"),
                                    probe("a", "x54", "ijd"), probe("a", "x70", "ijd"),
                                    probe("a", "x77", "ijd"), probe("a", "x90", "ijs")]


def test_junctions_without_core(signoff):
    core_netlist(SCHEMATIC_CORE.replace("klovan_core", "klovan_pump"))
    with pytest.raises(bench.BenchError, match="no subcircuit klovan_core"):
        bench.junctions("a")


def test_junctions_without_pmos_on_n1(signoff):
    # D3 and the clamp only, and a MIM capacitor and an nmos on n1
    core_netlist("""\
.subckt klovan_core c1 c2 out other vref on tap ref06 thr_hi thr_lo vdd33 vss
XC1 n1 c1 cap_cmim w=141u l=141u
XN1 n1 on vss vss sg13_hv_nmos w=1u l=0.5u
XG1 vss n1 vss vss sg13_hv_pmos w=1u l=0.5u
XD3 out n2 n2 vss sg13_hv_pmos w=20u l=0.5u ng=4
XCL out other vss vss sg13_hv_pmos w=4u l=2u
.ends klovan_core
""")
    with pytest.raises(bench.BenchError, match="no hv PMOS of klovan_core on n1"):
        bench.junctions("a")


def test_junctions_of_an_unreadable_netlist(signoff):
    Path(os.environ["SIGNOFF_NETLIST"]).unlink()
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.junctions("a")


@pytest.mark.parametrize("name", list(UIC_STARTS))
def test_uic_bench_fails_without_junctions(signoff, monkeypatch, name):
    core_netlist("* netlist\n")
    decks = fake_ngspice(monkeypatch, nominal_tables(name))
    with pytest.raises(bench.BenchError, match="no subcircuit klovan_core"):
        getattr(bench, name)()
    assert decks == {}


def test_steady_deck_saves_the_junctions(signoff, monkeypatch):
    core_netlist(EXTRACTED_CORE)
    decks = fake_ngspice(monkeypatch, nominal_tables("steady"))
    bench.steady()
    lines = joined(decks["steady0"])
    assert decks["steady0 uic"] is True
    (tran,) = [line for line in lines if line.startswith("tran ")]
    assert tran.split() == ["tran", "1n", "8e-05", "0", "10n", "uic"]

    probes = bench.junctions("a")
    (save,) = [line for line in lines if line.startswith("save ")]
    (wrdata,) = [line for line in lines if line.startswith("wrdata ")]
    assert save.split()[-len(probes):] == probes
    assert wrdata.split()[-len(probes):] == probes
    assert wrdata.split()[1] == "steady.txt"
    assert not [line for line in lines if "xd1" in line or "xd2" in line]


# ----------------------------------------------------------------------------
# Operating point of a run
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("action", ["unsolved", "fallback"])
def test_ngspice_needs_an_operating_point(project, monkeypatch, action):
    # The fake ngspice reads its plan from the attempt number of an mc deck
    for name in ENVIRONMENT:
        monkeypatch.setenv(name, project.environment[name])
    monkeypatch.setenv("PATH", project.environment["PATH"])
    project.plan.write_text(json.dumps({"actions": [action], "drawn": [None]}))
    control = "tran 1n 1e-06 0 10n{}\nwrdata mc.txt v(out_a)\n"
    with pytest.raises(bench.BenchError, match="no operating point"):
        bench.ngspice("* typed start\n" + control.format(""), "mc0")
    log, stopped = bench.ngspice("* uic start\n" + control.format(" uic"), "mc0", uic=True)
    assert not stopped
    assert "Circuit: * uic start" in log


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
