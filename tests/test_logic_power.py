# ============================================================================
# test_logic_power.py
# Tests of the logic supply-current bench and the netlist converter
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import gate_spice as gs  # noqa: E402
import logic_power as lp  # noqa: E402

HEADER = """\
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.option seed=1 method=gear pivtol=1e-30
.temp 27
.param vdd=1.2
"""

LOG = """\
No. of Data Rows : 5120
figure t_release = 4.205253e-08
figure t_done = 2.653e-07
figure cal_current = -1.25e-04
figure idle_current = -8.0e-06
"""

KIT = """\
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
.ends
"""


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------
def test_header_is_taken_from_a_signoff_deck():
    deck = "* run at tt, 1.2 V, 27 C\n" + HEADER + ".include cells.spice\nVDD supply 0 1.2\n"
    assert lp.header_from_deck(deck) == HEADER


@pytest.mark.parametrize("deck", [
    "* title\n" + HEADER,
    "* title\n.temp 27\n.param vdd=1.2\n.include cells.spice\n",
])
def test_deck_without_a_header_fails(deck):
    with pytest.raises(lp.BenchError):
        lp.header_from_deck(deck)


def test_supply_is_read_from_the_header():
    assert lp.supply_of(HEADER) == 1.2
    with pytest.raises(lp.BenchError):
        lp.supply_of(HEADER.replace(".param vdd=1.2\n", ""))


def test_post_script_reads_the_deck_when_the_named_header_is_missing(monkeypatch, tmp_path):
    deck = "* run at tt, 1.2 V, 27 C\n" + HEADER + ".include cells.spice\nVDD supply 0 1.2\n"
    (tmp_path / "run.sp").write_text(deck)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lp.find_header(None) == HEADER
    (tmp_path / "header.spice").write_text("* own header\n")
    assert lp.find_header(None) == "* own header\n"


def test_missing_header_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(lp.BenchError):
        lp.find_header(None)


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
def test_results_known_answer():
    figures = lp.results(LOG)
    assert figures["logic_ma"] == pytest.approx(0.008)
    assert figures["logic_cal_ma"] == pytest.approx(0.125)


@pytest.mark.parametrize("log", [
    LOG.replace("figure idle_current = -8.0e-06\n", ""),
    LOG.replace("-8.0e-06", ""),
    LOG.replace("-1.25e-04", "nan?"),
    LOG + "doAnalyses: TRAN:  Timestep too small; time = 1.46e-07\n",
    LOG + "Error: measure  t_done  when(WHEN) : out of interval\n",
    LOG.replace("2.653e-07", "1.0e-07"),
    LOG.replace("2.653e-07", "3.0e-07"),
    "",
])
def test_failed_or_missing_measures_fail(log):
    with pytest.raises(lp.BenchError):
        lp.results(log)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def test_decision_pattern_is_fixed():
    assert lp.dec_pattern(3, 1.2, 30) == lp.dec_pattern(3, 1.2, 30)
    assert lp.dec_pattern(3, 1.2, 30) != lp.dec_pattern(4, 1.2, 30)


def test_port_order_is_read_from_the_subcircuit():
    text = ".subckt sa_cal clk rst_n\n+ dec0 cal vdd vss\nX0 cal clk vdd vss sg13g2_inv_1\n.ends sa_cal\n"
    assert lp.port_order(text) == ["clk", "rst_n", "dec0", "cal"]
    with pytest.raises(lp.BenchError):
        lp.port_order(text.replace("vdd vss\n", "vss vdd\n"))


def test_deck_loads_every_output_and_no_input():
    pins = ["clk", "rst_n", "dec0", "cal", "trim_p0_0"]
    text = lp.deck(HEADER, Path("sa_cal.spice"), Path("cells.spice"), pins, 1.2)
    assert "Ccal cal 0 5f" in text and "Ctrim_p0_0 trim_p0_0 0 5f" in text
    assert "Cclk" not in text and "Cdec0" not in text
    assert "XLOGIC clk rst_n dec0 cal trim_p0_0 supply vss sa_cal" in text
    assert "set num_threads=1" in text


# ----------------------------------------------------------------------------
# Netlist converter
# ----------------------------------------------------------------------------
def netlist(cells, ports=None):
    ports = ports or {"clk": {"direction": "input", "bits": [2]},
                      "dec": {"direction": "input", "bits": [3, 4]},
                      "trim": {"direction": "output", "bits": [5, 6, 7, 8]}}
    return {"modules": {"top": {"ports": ports, "cells": cells}}}


def test_kit_pins_follow_continuation_lines():
    pins = gs.kit_pins(KIT)
    assert pins["sg13g2_inv_1"] == ["Y", "A", "VDD", "VSS"]
    assert pins["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]


def test_cells_are_written_in_the_kit_pin_order():
    cells = {"u1": {"type": "sg13g2_inv_1", "connections": {"A": [3], "Y": [9]}},
             "u2": {"type": "sg13g2_dfrbpq_1",
                    "connections": {"D": [9], "CLK": [2], "RESET_B": [4], "Q": [6]}}}
    text = gs.convert(netlist(cells), "top", gs.kit_pins(KIT), {"trim": 2})
    lines = text.splitlines()
    assert lines[0] == ".subckt top"
    assert lines[1] == "+ clk dec0 dec1 trim0_0 trim0_1 trim1_0 trim1_1 vdd"
    assert lines[2] == "+ vss"
    assert "X0 n9 dec0 vdd vss sg13g2_inv_1" in lines
    assert "X1 trim0_1 clk n9 dec1 vdd vss sg13g2_dfrbpq_1" in lines
    assert lines[-1] == ".ends top"


def test_unconnected_pin_gets_its_own_node():
    cells = {"u1": {"type": "sg13g2_inv_1", "connections": {"A": [3]}},
             "u2": {"type": "sg13g2_inv_1", "connections": {"A": [4]}}}
    text = gs.convert(netlist(cells), "top", gs.kit_pins(KIT), {})
    assert "X0 open1 dec0 vdd vss sg13g2_inv_1" in text
    assert "X1 open2 dec1 vdd vss sg13g2_inv_1" in text


@pytest.mark.parametrize("cells, ports", [
    ({"u1": {"type": "sg13g2_nand9_1", "connections": {"A": [3]}}}, None),
    ({"u1": {"type": "sg13g2_inv_1", "connections": {"A": ["1"], "Y": [9]}}}, None),
    ({"u1": {"type": "sg13g2_inv_1", "connections": {"A": [3], "Z": [9]}}}, None),
    ({}, {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "output", "bits": [2]}}),
    ({}, {"a": {"direction": "output", "bits": ["0"]}}),
])
def test_netlists_that_cannot_be_written_fail(cells, ports):
    with pytest.raises(gs.NetlistError):
        gs.convert(netlist(cells, ports), "top", gs.kit_pins(KIT), {})


def test_group_size_must_divide_the_port():
    with pytest.raises(gs.NetlistError):
        gs.convert(netlist({}), "top", gs.kit_pins(KIT), {"trim": 3})


# ----------------------------------------------------------------------------
# Gated state and the power bench's sum
# ----------------------------------------------------------------------------
GATED = """.subckt sa_cal cal cal_done clk vdd vss
X10 n5 n7 n8 vdd vss sg13g2_nand2_1
X11 n5 clk n9 n12 vdd vss sg13g2_dfrbpq_1
X12 n14 clk n5 n12 vdd vss sg13g2_dfrbpq_1
X13 cal_done n5 vdd vss sg13g2_buf_1
.ends sa_cal
"""


def test_done_register_is_tied_high():
    text = lp.after_calibration(GATED)
    assert "X11 n5_register clk n9 n12 vdd vss sg13g2_dfrbpq_1" in text
    assert "X12 n14 clk n5 n12 vdd vss sg13g2_dfrbpq_1" in text
    assert "XTIEDONE n5 vdd vss sg13g2_tiehi\n.ends" in text


def test_done_without_its_buffer_or_register_fails():
    with pytest.raises(lp.BenchError):
        lp.after_calibration(GATED.replace("X13 cal_done n5", "X13 done n5"))
    with pytest.raises(lp.BenchError):
        lp.after_calibration(GATED.replace("X11 n5 clk", "X11 n6 clk"))


def test_idle_results_known_answer():
    log = "figure idle_current = -1.5e-05\nfigure done_level = 1.2\nfigure cal_level = 0.001\nfigure supply = 1.2\n"
    assert lp.idle_results(log)["logic_ma"] == pytest.approx(0.015)


def test_idle_results_need_the_gated_state():
    log = "figure idle_current = -1.5e-05\nfigure done_level = 0.2\nfigure cal_level = 0.001\nfigure supply = 1.2\n"
    with pytest.raises(lp.BenchError):
        lp.idle_results(log)
    with pytest.raises(lp.BenchError):
        lp.idle_results("figure idle_current = -1.5e-05\n")


def test_macro_current_is_read_once(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("macro_ma = 0.4521\n")
    assert lp.macro_current(path) == pytest.approx(0.4521)
    path.write_text("macro_ma = 0.4521\nmacro_ma = 0.3\n")
    with pytest.raises(lp.BenchError):
        lp.macro_current(path)
    path.write_text("macro_ma = nan(ind)\n")
    with pytest.raises(lp.BenchError):
        lp.macro_current(path)
    with pytest.raises(lp.BenchError):
        lp.macro_current(tmp_path / "none.log")
