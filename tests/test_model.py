# ============================================================================
# test_model.py
# Known answers of the read-path model
# ============================================================================

import math

import numpy as np
import pytest

from model import amplifier, bitline, blocks, failure


# ----------------------------------------------------------------------------
# Bit-line development
# ----------------------------------------------------------------------------
class Constant:
    """10 uA whenever the word line is above half of 1.2 V."""

    def __call__(self, line, word):
        return 10e-6 if word > 0.6 else 0.0


def test_constant_current_drop():
    time = np.array([0.0, 1e-9, 1.001e-9, 2e-9])
    word = np.array([0.0, 0.0, 1.2, 1.2])
    drop = bitline.split(Constant(), 10e-15, time, word, 1.2, 0.0, 1.101e-9)
    assert drop == pytest.approx(0.100, rel=0.02)


def test_later_sense_gives_more_split():
    time = np.array([0.0, 1e-9, 1.001e-9, 2e-9])
    word = np.array([0.0, 0.0, 1.2, 1.2])
    early = bitline.split(Constant(), 10e-15, time, word, 1.2, 0.0, 1.2e-9)
    late = bitline.split(Constant(), 10e-15, time, word, 1.2, 0.0, 1.4e-9)
    assert late == pytest.approx(2 * early, rel=0.03)


def test_sense_outside_waveform_fails():
    with pytest.raises(ValueError):
        bitline.split(Constant(), 10e-15, np.array([0.0, 1e-9]), np.array([0.0, 1.2]), 1.2, 0.0, 2e-9)


def test_read_current_table():
    lines = np.array([0.6, 1.2])
    words = np.array([0.0, 1.2])
    grid = np.array([[0.0, 0.0], [10e-6, 20e-6]])
    current = bitline.ReadCurrent(lines, words, grid)
    assert current(0.9, 1.2) == pytest.approx(15e-6)
    assert current(1.2, 0.6) == pytest.approx(10e-6)


def test_split_error_both_orders():
    assert bitline.split_error_pct(115.0, 100.0) == pytest.approx(15.0)
    assert bitline.split_error_pct(85.0, 100.0) == pytest.approx(15.0)
    assert bitline.split_error_pct(100.0, 115.0) == pytest.approx(100 * 15 / 115)
    with pytest.raises(ValueError):
        bitline.split_error_pct(100.0, 0.0)


# ----------------------------------------------------------------------------
# Amplifier
# ----------------------------------------------------------------------------
def spread(input_sigma, n_sigma=0.0, p_sigma=0.0, n_gm=1e-3, p_gm=1e-3):
    return {"input": {"sigma_vt": input_sigma, "gm": 1e-3},
            "n_latch": {"sigma_vt": n_sigma, "gm": n_gm},
            "p_latch": {"sigma_vt": p_sigma, "gm": p_gm}}


def test_offset_sigma_input_pair():
    assert amplifier.offset_sigma_mv(spread(1e-3)) == pytest.approx(math.sqrt(2))


def test_offset_sigma_latch_referred_by_gm():
    alone = amplifier.offset_sigma_mv(spread(0.0, n_sigma=1e-3, n_gm=0.5e-3))
    assert alone == pytest.approx(math.sqrt(2) * 0.5)
    both = amplifier.offset_sigma_mv(spread(1e-3, p_sigma=1e-3, p_gm=2e-3))
    assert both == pytest.approx(math.sqrt(2 * (1 + 4)))


def test_lsb_known_answer():
    assert amplifier.lsb_mv(1e-15, 100e-15, 0.1) == pytest.approx(1.0)


def test_noise_known_answer():
    frequency = np.logspace(6, 11, 51)
    density = np.full_like(frequency, 1e-9)
    assert amplifier.noise_mv(frequency, density, 0.5e-9) == pytest.approx(1e-9 * math.sqrt(1e9) * 1e3)


def test_noise_without_white_region_fails():
    with pytest.raises(ValueError):
        amplifier.noise_mv(np.array([1e6, 1e7]), np.array([1e-8, 1e-8]), 1e-9)


@pytest.mark.parametrize("k", [0, 3, 7, 14])
@pytest.mark.parametrize("sign", [1, -1])
def test_rounding_to_nearest(k, sign):
    assert amplifier.ideal_code(sign * (k + 0.3) * 2.0, 2.0) == sign * k
    assert amplifier.ideal_code(sign * (k + 0.7) * 2.0, 2.0) == sign * (k + 1)


def test_code_saturates():
    assert amplifier.ideal_code(40.0, 2.0) == 15
    assert amplifier.ideal_code(-40.0, 2.0) == -15


def test_trim_shift_signs():
    assert amplifier.trim_shift_mv(1, 3, 0, 0, 2.0) == pytest.approx(-6.0)
    assert amplifier.trim_shift_mv(0, 3, 0, 0, 2.0) == pytest.approx(6.0)
    assert amplifier.trim_shift_mv(0, 0, 1, 0, 2.0) == pytest.approx(-1.0)
    assert amplifier.trim_shift_mv(1, 0, 0, 1, 2.0) == pytest.approx(1.0)


# ----------------------------------------------------------------------------
# Read failure
# ----------------------------------------------------------------------------
def test_failure_half_without_split():
    assert failure.read_failure(0.0, 1e-3, 1e-4, 1.0) == pytest.approx(0.5, abs=1e-3)


def test_failure_one_sigma():
    # split of one noise sigma, residual and range tail negligible
    assert failure.read_failure(1.0, 1e-3, 1e-4, 1.0) == pytest.approx(0.158655, rel=1e-3)


def test_failure_offset_beyond_range():
    # an offset spread far beyond full scale reads against the split
    assert failure.read_failure(1.0, 1e-3, 1e3, 1e-3) == pytest.approx(1.0, abs=0.01)


def test_failure_log_scale_agrees():
    linear = failure.read_failure(4.0, 0.5, 5.0, 1.0)
    assert failure.log10_read_failure(4.0, 0.5, 5.0, 1.0) == pytest.approx(math.log10(linear), abs=0.2)


# ----------------------------------------------------------------------------
# Block results
# ----------------------------------------------------------------------------
def test_table_reads_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time  v(wl0)\n 0 0\n 1e-9 1.2\n")
    data = blocks.table(path)
    assert list(data["v(wl0)"]) == [0.0, 1.2]


def test_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(blocks.ModelError):
        blocks.table(tmp_path / "none.txt")
    path = tmp_path / "bad.txt"
    path.write_text(" time  v(wl0)\n 0 zero\n")
    with pytest.raises(blocks.ModelError):
        blocks.table(path)
    path.write_text(" time  v(wl0)  v(sae)\n 0 0\n")
    with pytest.raises(blocks.ModelError):
        blocks.table(path)


def test_missing_figure_fails():
    with pytest.raises(blocks.ModelError):
        blocks.figures("capacitance = 3e-14\n", ["capacitance", "unit_on"])


def test_mismatch_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n")
    text = blocks.mismatch_header(header, tmp_path).read_text()
    assert "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "cornerMOShv.lib mos_ss\n" in text
    assert ".option seed=" in text
    header.write_text(".lib /kit/cornerMOShv.lib mos_ss\n")
    with pytest.raises(blocks.ModelError):
        blocks.mismatch_header(header, tmp_path)


FLAT = """.subckt sense_pair sae bl1 vdd vss
X1 xa1_oa xa1_da vss vss sg13_lv_nmos w=1u l=0.13u
.ends sense_pair
"""

HIERARCHICAL = """.subckt sense_pair_amp sae bl oa_unused vdd vss
X1 oa da vss vss sg13_lv_nmos w=1u l=0.13u
.ends sense_pair_amp
.subckt sense_pair sae bl1 vdd vss
XA1 sael bl1 dec1 vdd vss sense_pair_amp
XA2 sael bl1 dec2 vdd vss sense_pair_amp
.ends sense_pair
"""


def test_exposed_flat_pair(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(FLAT)
    text = blocks.exposed_pair(netlist, tmp_path).read_text()
    assert ".subckt model_sense_pair sae bl1 vdd vss xa1_oa xa1_da" in text
    assert ".ends model_sense_pair" in text


def test_exposed_schematic_pair(tmp_path):
    netlist = tmp_path / "netlist.spice"
    (tmp_path / "cells.spice").write_text(HIERARCHICAL)
    netlist.write_text('.include "cells.spice"\n')
    text = blocks.exposed_pair(netlist, tmp_path).read_text()
    assert ".subckt model_amp sae bl oa_unused vdd vss oa da" in text
    assert "XA1 sael bl1 dec1 vdd vss xa1_oa xa1_da model_amp" in text
    assert "XA2 sael bl1 dec2 vdd vss sense_pair_amp" in text


def test_missing_pair_fails(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(blocks.ModelError):
        blocks.exposed_pair(netlist, tmp_path)
