import json

import pytest

from rawcapcount import clk_energy
from rawcapcount.clk_energy import EnergyError


# A toggle flip-flop: DFFX clocked by clk, its Q (state[0]) into INVX, INVX back into D and out.
LIBERTY = r"""
library (tiny) {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    nom_voltage : 1.8;
    /* tables indexed by slew, then load */
    power_lut_template (power_inputs_1) {
        variable_1 : input_transition_time;
        index_1 ("1, 2");
    }
    power_lut_template (power_outputs_2) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell (INVX) {
        cell_leakage_power : 1000.0;
        pin (A) {
            direction : input;
            capacitance : 0.002;
        }
        pin (Y) {
            direction : output;
            internal_power () {
                related_pin : "A";
                rise_power (power_outputs_2) {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.001, 0.011");
                    values ("0.010, 0.020", \
                            "0.030, 0.040");
                }
                fall_power (power_outputs_2) {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.001, 0.011");
                    values ("0.005, 0.015", "0.025, 0.035");
                }
            }
        }
    }
    cell (DFFX) {
        cell_leakage_power : 0.0;
        pin (CLK) {
            direction : input;
            clock : true;
            capacitance : 0.003;
            internal_power () {
                rise_power (power_inputs_1) {
                    index_1 ("0.05, 0.2");
                    values ("0.010, 0.010");
                }
                fall_power (power_inputs_1) {
                    index_1 ("0.05, 0.2");
                    values ("0.020, 0.020");
                }
            }
        }
        pin (D) {
            direction : input;
            capacitance : 0.001;
        }
        pin (Q) {
            direction : output;
            internal_power () {
                related_pin : "CLK";
                rise_power (scalar) { values ("0.012"); }
                fall_power (scalar) { values ("0.008"); }
            }
            internal_power () {
                related_pin : "D";
                rise_power (scalar) { values ("0.0"); }
                fall_power (scalar) { values ("0.0"); }
            }
        }
    }
}
"""

NETLIST = {
    "modules": {
        "toggle": {
            "attributes": {"top": "00000000000000000000000000000001"},
            "ports": {
                "clk": {"direction": "input", "bits": [2]},
                "out": {"direction": "output", "bits": [4]},
            },
            "cells": {
                "flop": {"type": "DFFX", "connections": {"CLK": [2], "D": [4], "Q": [3]}},
                "inverter": {"type": "INVX", "connections": {"A": [3], "Y": [4]}},
            },
            "netnames": {
                "clk": {"hide_name": 0, "bits": [2]},
                "state": {"hide_name": 0, "bits": [3, 5]},
                "out": {"hide_name": 0, "bits": [4]},
            },
        }
    }
}

# clk rises at 15, 35, 55 and 75 ns inside the window (10 ns, 110 ns], with one
# pulse before it and one after it that must not count.
VCD = """$timescale 1ns $end
$scope module bench $end
$scope module dut $end
$var wire 1 ! clk $end
$var wire 2 " state [1:0] $end
$var wire 1 # out $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
b0 "
1#
$end
#5
1!
#7
0!
#15
1!
#16
b1 "
#17
0#
#25
0!
#35
1!
#36
b0 "
#37
1#
#45
0!
#55
1!
#56
b1 "
#57
0#
#65
0!
#75
1!
#76
b0 "
#77
1#
#85
0!
#120
1!
#121
b1 "
#122
0#
"""

VDD = 1.8
HALF_CV2 = 0.5 * VDD ** 2
EXPECTED = {
    "clock_pins": 4 * 0.010 + 4 * 0.020,
    # INVX at 0.1 ns slew (a third of the way along) and 1 fF of pin load
    "output_internal": 2 * 0.012 + 2 * 0.008 + 2 * (0.010 + 0.020 / 3) + 2 * (0.005 + 0.020 / 3),
    "input_pins": 0.0,
    # clk 3+1 fF, 8 toggles; state[0] 2+1 fF, 4 toggles; out 1+2 fF (D pin and port), 4 toggles
    "net_switching": HALF_CV2 * (0.004 * 8 + 0.003 * 4 + 0.003 * 4),
    "leakage": 1000e-9 * 100e-9 * 1e12,
}


@pytest.fixture
def files(tmp_path):
    paths = {"liberty": tmp_path / "tiny.lib", "netlist": tmp_path / "toggle.json", "vcd": tmp_path / "toggle.vcd"}
    paths["liberty"].write_text(LIBERTY)
    paths["netlist"].write_text(json.dumps(NETLIST))
    paths["vcd"].write_text(VCD)
    return paths


def run(paths, t_from=10e-9, t_to=110e-9):
    netlist = clk_energy.read_netlist(paths["netlist"])
    library = clk_energy.read_liberty(paths["liberty"], {"DFFX", "INVX"})
    scopes, changes = clk_energy.read_vcd(paths["vcd"])
    return clk_energy.estimate(netlist, library, scopes, changes, t_from, t_to)


# KNOWN ANSWER

def test_toggle_flop_energy_matches_hand_sum(files):
    result = run(files)
    for part, energy in EXPECTED.items():
        assert result["parts_pj"][part] == pytest.approx(energy, rel=1e-6, abs=1e-12), part
    assert result["total_pj"] == pytest.approx(sum(EXPECTED.values()), rel=1e-6)
    assert result["toggles"] == 16


def test_toggles_outside_the_window_do_not_count(files):
    wide = run(files, 0.0, 200e-9)
    assert wide["parts_pj"]["clock_pins"] == pytest.approx(6 * 0.010 + 5 * 0.020)
    assert wide["toggles"] == 16 + 3 + 1 + 1


def test_bit_toggles_counts_rises_and_falls_apart():
    events = [(0.0, "0"), (1.0, "1"), (2.0, "x"), (3.0, "1"), (4.0, "0"), (5.0, "1")]
    assert clk_energy.bit_toggles(events, 0, -1.0, 10.0) == (2, 1)
    assert clk_energy.bit_toggles(events, 0, 1.5, 10.0) == (1, 1)


def test_command_line_prints_the_total(files, capsys):
    status = clk_energy.main(["--netlist", str(files["netlist"]), "--liberty", str(files["liberty"]),
                              "--vcd", str(files["vcd"]), "--from", "10n", "--to", "110n"])
    assert status == 0
    first = capsys.readouterr().out.splitlines()[0]
    assert first.startswith("e_clk_domain_pj = ")
    assert float(first.split("=")[1]) == pytest.approx(sum(EXPECTED.values()), abs=1e-4)


# WINDOW ORDER

def test_swapped_window_fails(files):
    with pytest.raises(EnergyError, match="before"):
        run(files, 110e-9, 10e-9)


def test_swapped_window_fails_on_the_command_line(files, capsys):
    status = clk_energy.main(["--netlist", str(files["netlist"]), "--liberty", str(files["liberty"]),
                              "--vcd", str(files["vcd"]), "--from", "110n", "--to", "10n"])
    assert status == 1
    assert "before" in capsys.readouterr().err


# MISSING AND GARBLED INPUT

def test_missing_vcd_fails(files):
    files["vcd"].unlink()
    with pytest.raises(EnergyError, match="no such VCD"):
        run(files)


def test_missing_liberty_fails(files):
    files["liberty"].unlink()
    with pytest.raises(EnergyError, match="no such Liberty"):
        run(files)


@pytest.mark.parametrize("garble", [
    lambda text: text.split("$enddefinitions")[0],
    lambda text: text.replace("#16\n", "#16\nq?\n"),
    lambda text: text.replace("#36", "#3"),
    lambda text: text.replace("b1 \"", "b1 %"),
    lambda text: "",
])
def test_garbled_vcd_fails(files, garble):
    files["vcd"].write_text(garble(VCD))
    with pytest.raises(EnergyError):
        run(files)


@pytest.mark.parametrize("garble", [
    lambda text: text.rstrip().rstrip("}"),
    lambda text: text.replace('values ("0.012");', 'values ("zero");'),
    lambda text: text.replace('values ("0.010, 0.020", \\', 'values ("0.010", \\'),
    lambda text: text.replace("cell (INVX)", "cell (NOTX)"),
    lambda text: "not a liberty file",
])
def test_garbled_liberty_fails(files, garble):
    files["liberty"].write_text(garble(LIBERTY))
    with pytest.raises(EnergyError):
        run(files)


def test_net_missing_from_vcd_fails(files):
    files["vcd"].write_text(VCD.replace("$var wire 1 # out $end\n", "").replace("1#", "").replace("0#", ""))
    with pytest.raises(EnergyError, match="out"):
        run(files)


def test_garbled_netlist_fails(files):
    files["netlist"].write_text("{ not json")
    with pytest.raises(EnergyError, match="JSON"):
        run(files)
