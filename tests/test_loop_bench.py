# ---------------------------------------------------------------------------
# test_loop_bench.py      loop command bench with a stand-in simulator
# ---------------------------------------------------------------------------

import os
import stat

import pytest

from menta import loop_bench

PRINTED = "power_mw = 2.841234e-01\nheater_mw = 1.002710e+00\n"


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A run folder and an ngspice on PATH that prints the given text."""
    tools = tmp_path / "tools"
    tools.mkdir()
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "cells.spice").write_text(".subckt menta_gm vdd vss\n.ends menta_gm\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    view = tmp_path / "menta_etf.spice"
    view.write_text(".subckt menta_etf hp hn tp tn emf tetf=27 emf_dc=0\n.ends menta_etf\n")
    monkeypatch.setattr(loop_bench, "ETF_VIEW", view)
    for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice")):
        monkeypatch.setenv(name, str(value))

    def simulator(text, code=0):
        script = tools / "ngspice"
        script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}END\nexit {code}\n")
        script.chmod(script.stat().st_mode | stat.S_IEXEC)
        return folder

    return simulator


def test_power_printed_before_the_record_is_read(bench, capsys):
    folder = bench(PRINTED)
    assert loop_bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out.splitlines() == ["power_mw = 0.284123", "heater_mw = 1.00271"]
    assert "loop.dat not found" in captured.err
    assert (folder / "loop_run.sp").read_text().startswith("* MENTA whole-circuit loop bench")


@pytest.mark.parametrize("text, code, message", [
    (PRINTED.replace("heater_mw = 1.002710e+00\n", ""), 0, "no finite heater_mw"),
    (PRINTED.replace("2.841234e-01", "nan"), 0, "no finite power_mw"),
    (PRINTED, 1, "exit code 1"),
    ("Error: unknown subckt\n" + PRINTED, 0, "Error"),
])
def test_failed_run_fails(bench, capsys, text, code, message):
    bench(text, code)
    assert loop_bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_bench_outside_signoff_fails(capsys, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert loop_bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("chop, dc, lines", [
    (None, None, [".param chop = 0", ".param emf_dc_mv = 0.0"]),
    ("1", None, [".param chop = 1", ".param emf_dc_mv = 0.0"]),
    ("0", "2", [".param chop = 0", ".param emf_dc_mv = 2.0"]),
    ("1", "-1.5", [".param chop = 1", ".param emf_dc_mv = -1.5"]),
])
def test_state_and_emf_dc_reach_the_deck(bench, capsys, monkeypatch, chop, dc, lines):
    for name, value in (("SIGNOFF_CHOP", chop), ("SIGNOFF_EMF_DC_MV", dc)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    folder = bench(PRINTED)
    assert loop_bench.main() == 1
    deck = (folder / "loop_run.sp").read_text().splitlines()
    assert deck[-3:-1] == lines
    assert "emf_dc={emf_dc_mv*1e-3}" in " ".join(deck)


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_CHOP", "2", "SIGNOFF_CHOP is '2'"),
    ("SIGNOFF_CHOP", "1.0", "SIGNOFF_CHOP is '1.0'"),
    ("SIGNOFF_EMF_DC_MV", "2mV", "expected a number of mV"),
    ("SIGNOFF_EMF_DC_MV", "nan", "expected a finite number of mV"),
])
def test_bad_state_or_emf_dc_fails(bench, capsys, monkeypatch, name, value, message):
    folder = bench(PRINTED)
    monkeypatch.setenv(name, value)
    assert loop_bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err
    assert not (folder / "loop_run.sp").exists()


def test_state_reaches_the_measurement(bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CHOP", "1")
    folder = bench(PRINTED)
    calls = []
    monkeypatch.setattr(loop_bench.loop_post, "main", lambda argv: calls.append(argv) or 0)
    assert loop_bench.main() == 0
    assert calls == [[str(folder / "loop.dat"), "--log", str(folder / "loop_run.log"), "--chop", "1"]]


# ---------------------------------------------------------------------------
# ETF view
# ---------------------------------------------------------------------------

def test_etf_view_with_emf_dc_passes(tmp_path):
    view = tmp_path / "menta_etf.spice"
    view.write_text("* ETF\n.subckt menta_etf hp hn tp tn emf tetf=27 emf_dc=0\n.ends menta_etf\n")
    loop_bench.check_etf_view(view)


def test_etf_view_without_emf_dc_fails(tmp_path):
    view = tmp_path / "menta_etf.spice"
    view.write_text("* ETF\n.subckt menta_etf hp hn tp tn emf tetf=27\n.ends menta_etf\n")
    with pytest.raises(loop_bench.ModelError, match="declares no emf_dc"):
        loop_bench.check_etf_view(view)


def test_missing_or_empty_etf_view_fails(tmp_path):
    with pytest.raises(loop_bench.ModelError, match="not found"):
        loop_bench.check_etf_view(tmp_path / "none.spice")
    view = tmp_path / "menta_etf.spice"
    view.write_text("* nothing here\n")
    with pytest.raises(loop_bench.ModelError, match="no .subckt menta_etf"):
        loop_bench.check_etf_view(view)
