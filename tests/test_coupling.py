# ----------------------------------------------------------------------------
# test_coupling.py: pump-to-divider coupling on small netlists
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# A core with two divider units, a five-unit string and one floating rhigh body
CORE = """\
* klovan_core, extracted
.subckt klovan_core c1 c2 out other vref on tap ref06 thr_hi thr_lo vdd33 vss
X9 n1 c1 cap_cmim l=70.5u w=70.5u
X20 vss vss n1 vss sg13_hv_pmos w=5u l=0.5u
X17 stop on vref vss sg13_hv_nmos w=5u l=0.5u
X1 vref net_340_290 vss rhigh l=0.29m w=0.5u b=0
X2 net_340_290 tap vss rhigh l=0.29m w=0.5u b=0
X3 tap out vss rhigh l=0.29m w=0.5u b=0
X4 stop net_153_5_336 vss rhigh l=0.116m w=2u b=0
X5 net_153_5_336 thr_hi vss rhigh l=0.116m w=2u b=0
X6 thr_hi ref06 vss rhigh l=0.116m w=2u b=0
X7 ref06 thr_lo vss rhigh l=0.116m w=2u b=0
X8 thr_lo vss vss rhigh l=0.116m w=2u b=0
{capacitors}
Rfloat0 net_150_220 0 1e15
.ends klovan_core
"""

# Pump to divider, string and floating body
COUPLED = """\
Cw1 n1 net_340_290 1e-15
Cw2 c2 tap 2.5f
Cw3 n2 net_150_220 300a
Cw4 net_153_5_336 c1 0.02p
Cw5 thr_lo n1 1.5E-16
Cw6 n2
+ ref06 4.0e-16
"""
COUPLED_AF = 1000 + 2500 + 300 + 20000 + 150 + 400
TAP_AF = 2500 + 150 + 400

# Pump to pump, pump to a driven net, and divider to divider or vss
UNCOUPLED = """\
Cw10 c1 c2 2.9079e-15
Cw11 n1 n2 7.17057e-15
Cw12 c1 vss 1.5946e-13
Cw13 n1 0 5e-15
Cw14 c2 vref 4e-15
Cw15 n2 out 6e-15
Cw16 n1 stop 3e-15
Cw17 tap vss 3e-14
Cw18 tap net_340_290 8e-15
Cw19 ref06 net_150_220 2e-15
"""


class Run:
    """Exit status, figures and messages of one coupling run."""

    def __init__(self, result):
        self.status = result.returncode
        self.stderr = result.stderr
        self.figures = {}
        for line in result.stdout.splitlines():
            match = re.fullmatch(r"(\w+) = (-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)", line)
            assert match, f"unparsed stdout line {line!r}"
            self.figures[match[1]] = float(match[2])


def run(netlist=None):
    environment = {**os.environ}
    environment.pop("SIGNOFF_NETLIST", None)
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    result = subprocess.run([sys.executable, "-m", "klovan.coupling"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    return Run(result)


def core(tmp_path, capacitors, text=CORE):
    path = tmp_path / "cells.spice"
    path.write_text(text.format(capacitors=capacitors))
    return run(path)


def assert_coupling(result, whole, taps):
    assert result.status == 0, result.stderr
    assert result.figures == {"coupling_af": pytest.approx(whole, rel=1e-6),
                              "tap_coupling_af": pytest.approx(taps, rel=1e-6)}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_coupled_capacitors(tmp_path):
    assert_coupling(core(tmp_path, COUPLED), COUPLED_AF, TAP_AF)


def test_uncoupled_capacitors(tmp_path):
    assert_coupling(core(tmp_path, UNCOUPLED), 0, 0)


def test_mixed_capacitors(tmp_path):
    assert_coupling(core(tmp_path, UNCOUPLED + COUPLED), COUPLED_AF, TAP_AF)


@pytest.mark.parametrize("value", ["1.25e-15", "1.25E-15", "12.5e-16", "1.25f", "1.25F", "1250a",
                                   "0.00125p", "c=1.25f", "1.25fF", "0.00000125n"])
def test_value_notations(tmp_path, value):
    assert_coupling(core(tmp_path, f"C1 n1 tap {value}"), 1250, 1250)


def test_string_coupling_is_not_tap_coupling(tmp_path):
    assert_coupling(core(tmp_path, "C1 c1 net_153_5_336 3f\nC2 n2 net_150_220 2f"), 5000, 0)


def test_other_subcircuit_is_not_read(tmp_path):
    text = ".subckt klovan_drv n1 tap\nC1 n1 tap 9f\n.ends klovan_drv\n" + CORE
    assert_coupling(core(tmp_path, "C2 c2 tap 1f", text), 1000, 1000)


def test_schematic_core_has_no_coupling():
    assert_coupling(run(ROOT / "design" / "klovan_core.sp"), 0, 0)


# ----------------------------------------------------------------------------
# Broken input
# ----------------------------------------------------------------------------

def assert_fails(result, message):
    assert result.status == 1
    assert result.figures == {}
    assert message in result.stderr


def test_no_core_fails(tmp_path):
    text = CORE.replace("klovan_core", "klovan_pump")
    assert_fails(core(tmp_path, COUPLED, text), "no subcircuit klovan_core")


@pytest.mark.parametrize("value", ["1,25f", "f", "c=", "1.25-15", "x1f"])
def test_unparsed_capacitance_fails(tmp_path, value):
    assert_fails(core(tmp_path, f"{COUPLED}C9 n1 tap {value}"), "not understood")


def test_capacitor_without_value_fails(tmp_path):
    assert_fails(core(tmp_path, f"{COUPLED}C9 n1 tap"), "has no value")


def test_core_without_taps_fails(tmp_path):
    text = "\n".join(line for line in CORE.splitlines() if "ref06" not in line.split()[1:3])
    assert_fails(core(tmp_path, COUPLED, text), "no rhigh terminals")


def test_netlist_unset_fails():
    assert_fails(run(), "SIGNOFF_NETLIST not set")


def test_missing_netlist_fails(tmp_path):
    assert_fails(run(tmp_path / "absent.spice"), "absent.spice")
