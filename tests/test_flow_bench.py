# ---------------------------------------------------------------------------
# test_flow_bench.py      flow violations and corner slack from reports
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from menta import flow_bench

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def finished_run(folder, drc=None, antenna=None, slow=None, fast=None, area=None):
    """A work folder laid out as run_flow.sh leaves it."""
    reports = folder / "reports" / flow_bench.RESULTS
    reports.mkdir(parents=True)
    (folder / "sta").mkdir()
    (reports / "5_route_drc.rpt").write_text(case("route_drc.rpt") if drc is None else drc)
    (folder / "sta" / "antenna.log").write_text(case("antenna.log") if antenna is None else antenna)
    (folder / "sta" / "slow.log").write_text(case("sta_slow.log") if slow is None else slow)
    (folder / "sta" / "fast.log").write_text(case("sta_fast.log") if fast is None else fast)
    (folder / "sta" / "area.log").write_text(case("area.log") if area is None else area)
    return folder


# ---------------------------------------------------------------------------
# Routing and antenna violations
# ---------------------------------------------------------------------------

def test_drc_report_counts_every_violation():
    assert flow_bench.drc_violations(case("route_drc.rpt")) == 3


def test_empty_drc_report_is_clean():
    assert flow_bench.drc_violations("") == 0
    assert flow_bench.drc_violations("\n\n") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(ValueError):
        flow_bench.drc_violations(case("route_drc.rpt") + "Segmentation fault\n")


def test_antenna_log_gives_pin_violations():
    assert flow_bench.antenna_violations(case("antenna.log")) == 3


def test_antenna_log_without_summary_fails():
    with pytest.raises(ValueError):
        flow_bench.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(ValueError):
        flow_bench.antenna_violations("")


# ---------------------------------------------------------------------------
# Worst slack at one corner
# ---------------------------------------------------------------------------

def test_slow_corner_known_answer():
    assert flow_bench.worst_slacks(case("sta_slow.log")) == pytest.approx((0.5293, 0.7232))


def test_fast_corner_known_answer():
    assert flow_bench.worst_slacks(case("sta_fast.log")) == pytest.approx((10.3680, 0.0957))


def test_negative_slack_keeps_its_sign():
    text = case("sta_slow.log").replace("worst slack max 0.5293", "worst slack max -1.2500")
    assert flow_bench.worst_slacks(text) == pytest.approx((-1.25, 0.7232))


@pytest.mark.parametrize("line", ["worst slack max abc", "worst slack max INF",
                                  "worst slack max 1e30x"])
def test_unread_slack_fails(line):
    text = case("sta_slow.log").replace("worst slack max 0.5293", line)
    with pytest.raises(ValueError):
        flow_bench.worst_slacks(text)


def test_missing_hold_slack_fails():
    text = case("sta_slow.log").replace("worst slack min 0.7232", "")
    with pytest.raises(ValueError):
        flow_bench.worst_slacks(text)


def test_slack_reported_twice_fails():
    with pytest.raises(ValueError):
        flow_bench.worst_slacks(case("sta_slow.log") + "worst slack max 3.0\n")


# ---------------------------------------------------------------------------
# Logic cells and area
# ---------------------------------------------------------------------------

def test_area_log_known_answer():
    assert flow_bench.logic_size(case("area.log")) == (2836, pytest.approx(25690.89))


@pytest.mark.parametrize("text", ["", "logic cells 2836\n", "logic area 25690.89\n",
                                  "logic cells 2836\nlogic area x\n",
                                  "logic cells 28.5\nlogic area 25690.89\n",
                                  "logic cells 0\nlogic area 0.00\n",
                                  "logic cells 2836\nlogic area nan\n",
                                  "logic cells 2836\nlogic cells 2836\nlogic area 1.0\n"])
def test_garbled_or_missing_area_fails(text):
    with pytest.raises(ValueError):
        flow_bench.logic_size(text)


# ---------------------------------------------------------------------------
# Figures of a finished run
# ---------------------------------------------------------------------------

def test_figures_pick_the_worst_of_setup_and_hold(tmp_path):
    figures = flow_bench.read_figures(finished_run(tmp_path))
    assert figures["violations"] == 6
    assert figures["slack_slow_ns"] == pytest.approx(0.5293)
    assert figures["slack_fast_ns"] == pytest.approx(0.0957)
    assert figures["cells"] == 2836
    assert figures["area_um2"] == pytest.approx(25690.89)


def test_figures_pick_the_worst_in_the_other_order(tmp_path):
    slow = case("sta_slow.log").replace("worst slack min 0.7232", "worst slack min 0.3000")
    fast = case("sta_fast.log").replace("worst slack max 10.3680", "worst slack max -0.0500")
    figures = flow_bench.read_figures(finished_run(tmp_path, drc="", slow=slow, fast=fast))
    assert figures["violations"] == 3
    assert figures["slack_slow_ns"] == pytest.approx(0.3)
    assert figures["slack_fast_ns"] == pytest.approx(-0.05)


def test_missing_report_fails(tmp_path):
    folder = finished_run(tmp_path)
    (folder / "sta" / "fast.log").unlink()
    with pytest.raises(OSError):
        flow_bench.read_figures(folder)


def test_missing_area_log_fails(tmp_path):
    folder = finished_run(tmp_path)
    (folder / "sta" / "area.log").unlink()
    with pytest.raises(OSError):
        flow_bench.read_figures(folder)


def test_bench_prints_figures(tmp_path, monkeypatch, capsys):
    folder = finished_run(tmp_path / "run")
    monkeypatch.setattr("sys.argv", ["flow_bench", str(folder)])
    monkeypatch.setattr(flow_bench.subprocess, "call", lambda *args, **kwargs: 0)
    assert flow_bench.main() == 0
    printed = capsys.readouterr().out.splitlines()
    assert "violations = 6" in printed
    assert "slack_slow_ns = 0.5293" in printed
    assert "slack_fast_ns = 0.0957" in printed
    assert "cells = 2836" in printed
    assert "area_um2 = 25690.8900" in printed


def test_bench_fails_with_the_flow(tmp_path, monkeypatch, capsys):
    folder = finished_run(tmp_path / "run")
    monkeypatch.setattr("sys.argv", ["flow_bench", str(folder)])
    monkeypatch.setattr(flow_bench.subprocess, "call", lambda *args, **kwargs: 2)
    assert flow_bench.main() == 1
    assert "slack_slow_ns" not in capsys.readouterr().out


def test_bench_fails_on_a_garbled_report(tmp_path, monkeypatch, capsys):
    folder = finished_run(tmp_path / "run", antenna="Killed\n")
    monkeypatch.setattr("sys.argv", ["flow_bench", str(folder)])
    monkeypatch.setattr(flow_bench.subprocess, "call", lambda *args, **kwargs: 0)
    assert flow_bench.main() == 1
    assert "violations" not in capsys.readouterr().out
