# ----------------------------------------------------------------------------
# test_reduce.py: finger merging and capacitor pruning on small netlists
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from klovan import reduce as module

ROOT = Path(__file__).resolve().parent.parent
MOS = {"sg13_hv_pmos", "sg13_hv_nmos"}
SCALE = {"": 1.0, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}

# Four fingers between out and n2, the second and fourth drawn from n2 to out.
# The outer junctions carry the full diffusion (1.7p, 10.68u), the inner ones
# share it with the next finger (0.95p, 5.38u).
FOUR = """\
X8 out g n2 vss sg13_hv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X18 n2 g out vss sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X28 out g n2 vss sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X38 n2 g out vss sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
"""
FOUR_MERGED = ("X8 out g n2 vss sg13_hv_pmos w=2e-05 l=0.5u pre_layout=0 ng=4 "
               "ad=3.8e-12 as=5.3e-12 pd=2.152e-05 ps=3.212e-05")

# Devices that stay as they are, apart from the capacitors
VERBATIM = """\
* klovan_core, extracted
X9 n1 c1 cap_cmim l=70.5u w=70.5u
X1 vref net_340_290 vss rhigh l=0.29m w=0.5u b=0
Rfloat0 net_150_220 0 1e15
"""


def core(body, name="klovan_core"):
    return f".subckt {name} c1 c2 out vref vss\n{body}.ends {name}\n"


def finger(name, drain, gate, source, model="sg13_hv_pmos", extra="", bulk="vss",
           length="0.5u"):
    return (f"{name} {drain} {gate} {source} {bulk} {model} ad=0.95p pd=5.38u as=0.95p "
            f"ps=5.38u w=5u l={length} pre_layout=0{extra}\n")


def reduced(text):
    out, kept, dropped = module.reduce(text)
    return out.splitlines(), kept, dropped


# ----------------------------------------------------------------------------
# Independent reading of a netlist
# ----------------------------------------------------------------------------

def si(value):
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[kmunpfa])?", value.lower())
    assert match, f"unparsed value {value!r}"
    return float(match[1]) * SCALE[match[2] or ""]


def statements(text):
    return [line.split() for line in re.sub(r"\n\+", " ", text).splitlines() if line.strip()]


def devices(text):
    """Width, fingers and junction area of each set of parallel MOS."""
    totals = {}
    for tokens in statements(text):
        if len(tokens) < 6 or tokens[5].lower() not in MOS:
            continue
        drain, gate, source, bulk = tokens[1:5]
        values = dict(token.split("=") for token in tokens[6:])
        key = (tokens[5], gate, bulk, frozenset((drain, source)), si(values["l"]))
        width, count, area = totals.get(key, (0.0, 0, 0.0))
        totals[key] = (width + si(values["w"]), count + int(values.get("ng", 1)),
                       area + si(values["ad"]) + si(values["as"]))
    return totals


def parameters(line):
    return dict(token.split("=") for token in line.split()[6:])


def others(text):
    return Counter(" ".join(tokens) for tokens in statements(text)
                   if len(tokens) < 6 or tokens[5].lower() not in MOS)


def assert_same_devices(before, after):
    first, second = devices(before), devices(after)
    assert first.keys() == second.keys()
    for key, (width, count, area) in first.items():
        assert second[key] == (pytest.approx(width, rel=1e-9), count,
                               pytest.approx(area, rel=1e-9))


# ----------------------------------------------------------------------------
# Finger merging
# ----------------------------------------------------------------------------

def test_four_fingers_merge():
    lines, _, _ = reduced(core(FOUR))
    assert lines == [".subckt klovan_core c1 c2 out vref vss", FOUR_MERGED, ".ends klovan_core"]


def test_merged_junctions_follow_first_finger():
    # Flipped fingers must be swapped, otherwise ad and as both come to 4.55p
    values = parameters(reduced(core(FOUR))[0][1])
    assert si(values["ad"]) == pytest.approx(4 * 0.95e-12)
    assert si(values["as"]) == pytest.approx(2 * 1.7e-12 + 2 * 0.95e-12)
    assert si(values["pd"]) == pytest.approx(4 * 5.38e-6)
    assert si(values["ps"]) == pytest.approx(2 * 10.68e-6 + 2 * 5.38e-6)


def test_merged_core_is_same_circuit():
    text = core(VERBATIM + FOUR + finger("X50", "n1", "c1", "vss", model="sg13_hv_nmos"))
    out, _, _ = module.reduce(text)
    assert_same_devices(text, out)
    assert others(out) == others(text)
    assert sum(si(parameters(line)["w"]) for line in out.splitlines()
               if " sg13_hv_pmos " in line) == pytest.approx(20e-6)


def test_reduction_is_stable():
    out, _, _ = module.reduce(core(VERBATIM + FOUR + "Cw1 c1 c2 2f\nCw2 c1 out 0.05f\n"))
    assert module.reduce(out)[0] == out


def test_different_gates_stay_apart():
    lines, _, _ = reduced(core(finger("X1", "out", "g1", "n2") + finger("X2", "out", "g2", "n2")))
    assert [line.split()[0] for line in lines[1:-1]] == ["X1", "X2"]
    assert all("ng=1" in line.split() for line in lines[1:-1])


def test_different_lengths_stay_apart():
    text = core(finger("X1", "out", "g", "n2") + finger("X2", "out", "g", "n2", length="1u"))
    lines, _, _ = reduced(text)
    assert [line.split()[0] for line in lines[1:-1]] == ["X1", "X2"]
    assert_same_devices(text, "\n".join(lines))


def test_same_length_in_other_notation_merges():
    text = core(finger("X1", "out", "g", "n2") + finger("X2", "n2", "g", "out", length="5e-7"))
    lines, _, _ = reduced(text)
    assert len(lines) == 3
    assert "ng=2" in lines[1].split()


def test_length_in_nanometres_merges():
    lines, _, _ = reduced(core(finger("X1", "out", "g", "n2") +
                               finger("X2", "out", "g", "n2", length="500n")))
    assert len([line for line in lines if "sg13_hv_pmos" in line]) == 1


def test_node_case_keeps_the_orientation():
    upper = finger("X1", "OUT", "G", "N2").replace("as=0.95p", "as=1.7p")
    lower = finger("X2", "out", "g", "n2").replace("as=0.95p", "as=1.7p")
    lines, _, _ = reduced(core(upper + lower))
    merged = [line for line in lines if "sg13_hv_pmos" in line]
    assert len(merged) == 1
    assert "ad=1.9e-12 as=3.4e-12" in merged[0]


def test_different_bulks_stay_apart():
    text = core(finger("X1", "out", "g", "n2") + finger("X2", "out", "g", "n2", bulk="vdd33"))
    assert len(reduced(text)[0]) == 4


def test_other_drain_source_pair_stays_apart():
    text = core(finger("X1", "out", "g", "n2") + finger("X2", "out", "g", "n1"))
    assert len(reduced(text)[0]) == 4


def test_nmos_and_pmos_stay_apart():
    text = core(finger("X1", "out", "g", "n2") + finger("X2", "out", "g", "n2", "sg13_hv_nmos")
                + finger("X3", "n2", "g", "out") + finger("X4", "n2", "g", "out", "sg13_hv_nmos"))
    lines, _, _ = reduced(text)
    assert [line.split()[:6] for line in lines[1:-1]] == [
        ["X1", "out", "g", "n2", "vss", "sg13_hv_pmos"],
        ["X2", "out", "g", "n2", "vss", "sg13_hv_nmos"]]
    assert_same_devices(text, "\n".join(lines))


def test_single_finger_kept_with_one_gate():
    lines, _, _ = reduced(core(finger("X20", "vss", "vss", "n1")))
    assert lines[1] == ("X20 vss vss n1 vss sg13_hv_pmos w=5e-06 l=0.5u pre_layout=0 ng=1 "
                        "ad=9.5e-13 as=9.5e-13 pd=5.38e-06 ps=5.38e-06")


def test_existing_finger_count_adds():
    text = core(finger("X1", "out", "g", "n2", extra=" ng=2") + finger("X2", "n2", "g", "out"))
    assert "ng=3" in reduced(text)[0][1].split()


def test_continuation_lines_join():
    split = """\
X8 out g n2 vss sg13_hv_pmos
+ ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X18
+ n2 g out vss sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X28 out g n2 vss sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u
+ w=5u
+ l=0.5u pre_layout=0
X38 n2 g out vss sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
"""
    assert reduced(core(split))[0][1] == FOUR_MERGED


def test_subcircuits_merge_on_their_own():
    other = core(finger("X1", "out", "g", "n2") + finger("X2", "out", "g", "n2"), "klovan_drv")
    lines, _, _ = reduced(other + core(FOUR))
    assert lines[0] == ".subckt klovan_drv c1 c2 out vref vss"
    assert lines[1].startswith("X1 out g n2 vss sg13_hv_pmos w=1e-05 ")
    assert "ng=2" in lines[1].split()
    assert lines[2] == ".ends klovan_drv"
    assert lines[3:] == [".subckt klovan_core c1 c2 out vref vss", FOUR_MERGED,
                         ".ends klovan_core"]


def test_merged_lines_close_the_subcircuit():
    lines, _, _ = reduced(core(FOUR + VERBATIM))
    assert lines[1:5] == VERBATIM.splitlines()
    assert lines[5:] == [FOUR_MERGED, ".ends klovan_core"]


# ----------------------------------------------------------------------------
# Capacitor pruning
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value", ["0.099f", "9.9e-17", "9.9E-17", "99a", "0.000099p", "c=0.099f",
                                   "0.099F"])
def test_small_capacitor_dropped(value):
    lines, kept, dropped = reduced(core(f"Cw1 c1 c2 {value}\n"))
    assert lines == [".subckt klovan_core c1 c2 out vref vss", ".ends klovan_core"]
    assert kept == 0
    assert dropped == pytest.approx(0.099e-15)


@pytest.mark.parametrize("value", ["0.1f", "1e-16", "1E-16", "100a", "0.0001p", "c=0.1f",
                                   "0.1F", "1.0e-16"])
def test_threshold_capacitor_kept(value):
    lines, kept, dropped = reduced(core(f"Cw1 c1 c2 {value}\n"))
    assert lines[1] == f"Cw1 c1 c2 {value}"
    assert kept == pytest.approx(0.1e-15)
    assert dropped == 0


def test_capacitor_totals():
    capacitors = """\
Cw0 c1 c2 2.9079e-15
Cw1 c1 out 0.05f
Cw2 c1 vref 2.5f
Cw3 c2 out 30a
Cw4 out vss 0.00002p
Cw5 c1 vss
+ 1.5E-16
"""
    lines, kept, dropped = reduced(core(capacitors))
    assert [line.split()[0] for line in lines[1:-1]] == ["Cw0", "Cw2", "Cw5"]
    assert lines[3].split() == ["Cw5", "c1", "vss", "1.5E-16"]
    assert kept == pytest.approx(2.9079e-15 + 2.5e-15 + 0.15e-15)
    assert dropped == pytest.approx(0.05e-15 + 0.03e-15 + 0.02e-15)


def test_other_lines_kept_verbatim():
    lines, kept, dropped = reduced(core(VERBATIM + "* end of extraction\n"))
    assert lines[1:-1] == VERBATIM.splitlines() + ["* end of extraction"]
    assert (kept, dropped) == (0, 0)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "klovan.reduce", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_writes_reduced_netlist(tmp_path):
    source, target = tmp_path / "klovan_core.spice", tmp_path / "klovan_core.reduced.spice"
    text = core(VERBATIM + FOUR + "Cw1 c1 c2 2.5f\nCw2 c1 out 0.05f\nCw3 c2 out 30a\n")
    source.write_text(text)

    result = command(source, target)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert result.stdout == f"reduce: {target}: 2.5 fF kept, 0.08 fF dropped\n"

    header, *body = target.read_text().splitlines()
    assert header == ("* klovan_core.reduced.spice: klovan_core.spice with parallel MOS fingers "
                      "merged and the 0.08 fF of capacitors under 0.1 fF dropped, 2.5 fF kept "
                      "(python3 -m klovan.reduce)")
    assert body == reduced(text)[0]
    assert FOUR_MERGED in body


@pytest.mark.parametrize("count", [0, 1, 3])
def test_command_usage(tmp_path, count):
    source = tmp_path / "in.spice"
    source.write_text(core(FOUR))
    result = command(*[source, tmp_path / "out.spice", tmp_path / "extra.spice"][:count])
    assert result.returncode == 2
    assert result.stderr.startswith("usage: python3 -m klovan.reduce ")
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("name", ["absent.spice", "."])
def test_command_unreadable_file(tmp_path, name):
    target = tmp_path / "out.spice"
    result = command(tmp_path / name, target)
    assert result.returncode == 1
    assert result.stderr.startswith("reduce: ")
    assert "Traceback" not in result.stderr
    assert not target.exists()


# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

BROKEN = {
    "capacitor without value": (core("Cw6 c1 c2\n"), "has no value"),
    "capacitor in words":      (core("Cw6 c1 c2 small\n"), "not understood"),
    "capacitor unit unknown":  (core("Cw6 c1 c2 1.5x\n"), "not understood"),
    "capacitor empty value":   (core("Cw6 c1 c2 c=\n"), "not understood"),
    "width in words":          (core(finger("X1", "out", "g", "n2").replace("w=5u", "w=five")),
                                "not understood"),
    "length unparsed":         (core(finger("X1", "out", "g", "n2", length="0,5u")),
                                "not understood"),
    "area unparsed":           (core(FOUR.replace("as=1.7p", "as=1.7pp")), "not understood"),
    "parameter without value": (core(finger("X1", "out", "g", "n2", extra=" m=")),
                                "has no value"),
    "bare parameter":          (core(finger("X1", "out", "g", "n2", extra=" pre_layout")),
                                "has no value"),
    "subcircuit without ends": (core(FOUR).replace(".ends klovan_core\n", ""), "no .ends"),
    "MOS without length":      (core(finger("X1", "out", "g", "n2").replace(" l=0.5u", "")),
                                "has no l"),
    "negative capacitor":      (core("Cw6 c1 c2 -1e-15\n"), "is negative"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_netlist_raises(case):
    text, message = BROKEN[case]
    with pytest.raises(module.ReduceError, match=re.escape(message)):
        module.reduce(text)


@pytest.mark.parametrize("case", BROKEN)
def test_command_broken_netlist(tmp_path, case):
    text, message = BROKEN[case]
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(text)
    result = command(source, target)
    assert result.returncode == 1
    assert result.stderr.startswith(f"reduce: {source}: ")
    assert message in result.stderr
    assert result.stdout == ""
    assert not target.exists()
