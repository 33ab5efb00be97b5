# ---------------------------------------------------------------------------
# test_blocks.py      block decks, EMF windows and parameter files
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from cases import loop_record
from cases.model_inputs import ideal_parameters, sinusoid
from menta import blocks
from menta.reading import ModelError


# ---------------------------------------------------------------------------
# Parameter and EMF files
# ---------------------------------------------------------------------------

def test_write_emf_needs_both_sections(tmp_path):
    with pytest.raises(ModelError, match="both"):
        blocks.write_emf(tmp_path / "test.emf", sinusoid(75.0), rise=[sinusoid(255.0)])


def test_inverted_row_turns_ac_over_only():
    row = sinusoid(75.0, dc=1e-3)
    row[1] = 2e-6
    flipped = blocks.inverted(row)
    assert flipped[:2] == pytest.approx(row[:2])
    assert flipped[2:] == pytest.approx(-row[2:])
    assert blocks.emf_fundamental(flipped)[1] == pytest.approx(75.0 - 180.0)


def test_parameters_round_trip(tmp_path):
    parameters = ideal_parameters(lag1=0.25, inject=-1e-18)
    blocks.write_parameters(tmp_path / "p.params", parameters)
    assert blocks.read_parameters(tmp_path / "p.params") == pytest.approx(parameters)


@pytest.mark.parametrize("text, message", [("gm1 x\n", "not a number"), ("gm1\n", "not a 'name value'"),
                                           ("gm1 1e-4\n", "lack")])
def test_read_parameters_garbled_fails(tmp_path, text, message):
    (tmp_path / "p.params").write_text(text)
    with pytest.raises(ModelError, match=message):
        blocks.read_parameters(tmp_path / "p.params")


def test_negative_rout_fails(tmp_path):
    with pytest.raises(ModelError, match="rout"):
        blocks.write_parameters(tmp_path / "p.params", ideal_parameters(rout=-1.0))


# ---------------------------------------------------------------------------
# EMF coefficients
# ---------------------------------------------------------------------------

def test_window_coefficients_known_wave():
    period = loop_record.PERIOD
    edge = 3 * period
    start = edge + blocks.STROBE_DEG / 360 * period
    time = np.linspace(0, 6 * period, 30001)
    theta = 2 * math.pi * (time - edge) / period
    centre = 2 * math.pi * (start + period / 2 - edge) / period
    wave = (0.2e-3 + 1e-6 * (theta - centre) / (2 * math.pi) + 80e-6 * np.sin(theta - math.radians(75))
            + 9e-6 * np.cos(3 * theta) - 4e-6 * np.sin(5 * theta))
    row = blocks.window_coefficients(time, wave, start, period, edge)
    assert row[0] == pytest.approx(0.2e-3, rel=1e-4)
    assert row[1] == pytest.approx(1e-6, rel=1e-3)
    amplitude, lag = blocks.emf_fundamental(row)
    assert amplitude == pytest.approx(80e-6, rel=1e-5)
    assert lag == pytest.approx(75.0, abs=1e-3)
    assert row[2 + 2 * 2] == pytest.approx(9e-6, rel=1e-4)
    assert row[2 + 2 * 4 + 1] == pytest.approx(-4e-6, rel=1e-4)


def test_window_outside_record_fails():
    time = np.linspace(0, loop_record.PERIOD, 100)
    with pytest.raises(ModelError, match="does not cover"):
        blocks.window_coefficients(time, np.zeros_like(time), 0.5 * loop_record.PERIOD, loop_record.PERIOD, 0.0)


def test_etf_record_garbled_fails(tmp_path):
    path = tmp_path / "etf.dat"
    path.write_text("time v(drive) v(emf) v(vdd) v(chop)\n0 0 0 1.8 0\n1e-9 0 x 1.8 0\n")
    with pytest.raises(ModelError, match="not a number"):
        blocks.read_etf_record(path)
    with pytest.raises(ModelError, match="not found"):
        blocks.read_etf_record(tmp_path / "absent.dat")


def test_etf_record_without_chop_fails(tmp_path):
    path = tmp_path / "etf.dat"
    path.write_text("time v(drive) v(emf) v(vdd)\n0 0 0 1.8\n1e-9 0 0 1.8\n")
    with pytest.raises(ModelError, match="five columns"):
        blocks.read_etf_record(path)


def toggled_record(rise_deg=303.75, rise_period=20, held=10, lag=75.0, periods=42):
    """ETF record whose sinusoidal EMF turns over while chop is high."""
    period = loop_record.PERIOD
    starts = np.arange(periods + 1) * period
    rise = (rise_period + rise_deg / 360) * period
    marks = np.concatenate([starts, starts + period / 2, [rise, rise + held * period]])
    time = np.union1d(np.arange(periods * 400 + 1) * period / 400,
                      np.concatenate([marks, marks + loop_record.RAMP]))
    drive = loop_record.VDD * loop_record.pulse(time, starts, starts + period / 2)
    chop = loop_record.VDD * loop_record.pulse(time, [rise], [rise + held * period])
    sign = np.where(chop > loop_record.VDD / 2, -1.0, 1.0)
    emf = 2e-4 + 80e-6 * sign * np.sin(2 * math.pi * time / period - math.radians(lag))
    return time, drive, emf, np.full_like(time, loop_record.VDD), chop


def test_toggle_windows_follow_chop():
    rise, fall = blocks.toggle_windows(*toggled_record())
    assert len(rise) == len(fall) == 10
    for table, lag in ((rise, 75.0 - 180.0), (fall, 75.0)):
        for row in table[1:]:
            assert blocks.emf_fundamental(row)[1] == pytest.approx(lag, abs=0.03)
            assert row[0] == pytest.approx(2e-4, rel=1e-3)
        # the toggle's own window holds both states
        assert blocks.emf_fundamental(table[0])[0] < 0.95 * 80e-6


@pytest.mark.parametrize("changes, message", [({"rise_deg": 200.0}, "falling strobe edge"),
                                              ({"rise_period": 15}, "settled window"),
                                              ({"held": 1}, "fewer than two")])
def test_toggle_windows_refuse_other_timing(changes, message):
    with pytest.raises(ModelError, match=message):
        blocks.toggle_windows(*toggled_record(**changes))


def test_toggle_windows_need_one_toggle_each_way():
    time, drive, emf, vdd, chop = toggled_record()
    with pytest.raises(ModelError, match="0 rising edges"):
        blocks.toggle_windows(time, drive, emf, vdd, np.zeros_like(chop))


# ---------------------------------------------------------------------------
# Decks and netlists
# ---------------------------------------------------------------------------

def test_compose_replaces_cells_keeps_parents_and_title(tmp_path):
    deck = tmp_path / "benches" / "d.sp"
    deck.parent.mkdir()
    (tmp_path / "benches" / "other.spice").write_text("* other\n")
    netlist = tmp_path / "c.spice"
    netlist.write_text(".subckt menta_gm vdd vss\n.ends menta_gm\n")
    deck.write_text("* title\n.include ../ip/menta_gm.spice\n.include ../ip/menta_readout.spice\n"
                    ".include other.spice\nr1 a 0 1\n.end\n")
    text = blocks.compose(deck, "h.spice", netlist, (".param x=1",))
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines[1:3] == ['.include "h.spice"', f'.include "{netlist}"']
    assert "menta_gm.spice" not in text
    assert f".include {(tmp_path / 'ip' / 'menta_readout.spice').resolve()}" in lines
    assert f".include {(tmp_path / 'benches' / 'other.spice').resolve()}" in lines
    assert lines[-2:] == [".param x=1", ".end"]


def test_failed_log_is_seen():
    assert blocks.FAILURE.search("Error: unknown subckt: xb a b\n")
    assert blocks.FAILURE.search("doAnalyses: TRAN:  Timestep too small\n")
    assert not blocks.FAILURE.search("vn_nv = 12.2\nNo. of Data Rows : 1\n")


def test_figures_of_keeps_numbers_only():
    values = blocks.figures_of("gm1_us = 339.4\nlabel = abc\ncr_ff = 2.592e+01\n")
    assert values == {"gm1_us": 339.4, "cr_ff": 25.92}


def test_refresh_size_from_netlist():
    text = (".subckt menta_gm a b\nxrefresh_p a b sky130_fd_pr__cap_mim_m3_1 w=9 l=9\n.ends\n"
            ".subckt menta_cmfb vdd vss\nxrefresh_p t b sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.5  $ 25 fF\n.ends\n")
    assert blocks.refresh_size(text) == (3.45, 3.5)
    with pytest.raises(ModelError, match="no menta_cmfb"):
        blocks.refresh_size(".subckt menta_gm a b\n.ends\n")
