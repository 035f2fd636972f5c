# ----------------------------------------------------------------------------
# test_bist.py: sequencer bench helpers
# ----------------------------------------------------------------------------

import pytest

from klovan import bist


# ----------------------------------------------------------------------------
# Figures printed by the testbenches
# ----------------------------------------------------------------------------

def test_figures_read_each_name():
    text = "phase_end 452 sel 1\npass_a = 1\npass_b = 0\nother = 7\n"
    assert bist.figures(text, ["pass_a", "pass_b"]) == {"pass_a": 1, "pass_b": 0}


def test_figures_missing_name_fails():
    with pytest.raises(bist.BistError, match="pass_b"):
        bist.figures("pass_a = 1\n", ["pass_a", "pass_b"])


def test_figures_garbled_value_fails():
    with pytest.raises(bist.BistError, match="no integer"):
        bist.figures("pass_a = x\n", ["pass_a"])


def test_figures_twice_fails():
    with pytest.raises(bist.BistError, match="twice"):
        bist.figures("pass_a = 1\npass_a = 0\n", ["pass_a"])


# ----------------------------------------------------------------------------
# Faulty channels and their parameter file
# ----------------------------------------------------------------------------

def test_fault_overrides_one_channel_only():
    values = {"PUMP_R": 30e3, "CL_KSAT": 26e-6}
    dead = bist.channel_values(values, "dead", None)
    assert dead["PUMP_R"] == 1e18 and dead["CL_KSAT"] == 26e-6
    assert values["PUMP_R"] == 30e3
    assert bist.channel_values(values, None, None) == values


def test_open_load_sets_the_resistor():
    assert bist.channel_values({"PUMP_R": 30e3}, None, bist.OPEN_LOAD)["R_L"] == 1e12


def test_parameter_file_defines_both_channels():
    text = bist.parameter_file({"A": {"PUMP_R": 30e3, "C_PUMP": 4.5e-11},
                                "B": {"PUMP_R": 1e18}})
    lines = text.splitlines()
    first = lines.index("`define KLOVAN_PARAMS_A \\")
    assert lines[first + 1] == "  .PUMP_R(30000), \\"
    assert lines[first + 2] == "  .C_PUMP(4.5e-11)"
    second = lines.index("`define KLOVAN_PARAMS_B \\")
    assert lines[second + 1] == "  .PUMP_R(1e+18)"


def test_every_case_names_known_faults():
    for name, (fault_a, fault_b, load, pass_a, pass_b) in bist.CASES.items():
        assert fault_a in (None, *bist.FAULTS) and fault_b in (None, *bist.FAULTS), name
        assert pass_a in (0, 1) and pass_b in (0, 1), name
    # the good macro must pass both, and each fault must show in one case
    assert bist.CASES["good"][3:] == (1, 1)
    for fault in bist.FAULTS:
        assert any((case[0] == fault or case[1] == fault) and case[3:] != (1, 1)
                   for case in bist.CASES.values()), fault
