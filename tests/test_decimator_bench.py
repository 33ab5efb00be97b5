# ---------------------------------------------------------------------------
# test_decimator_bench.py      figures of the decimator bench logs
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from menta import decimator_bench
from menta.decimator_bench import MAIN_NAMES, RESET_NAMES, BenchError, check_main, parse_log

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "decimator"
MAIN    = (CASES / "decimator_tb.log").read_text()
FAILING = (CASES / "decimator_tb_failing.log").read_text()
RESET   = (CASES / "decimator_reset_tb.log").read_text()

MAIN_FIGURES = {"drop": 1, "strobes": 71336, "restarts": 11, "restarts_dropping_one": 8,
                "counts_fast_straight": 17, "counts_fast_chopped": 14,
                "counts_precise_straight": 6, "counts_precise_chopped": 6,
                "full_scale_counts": 9, "counts_compared": 43, "failures": 0}


def parse_main(text):
    return parse_log(text, "menta_decimator_tb", MAIN_NAMES)


def parse_reset(text):
    return parse_log(text, "menta_decimator_reset_tb", RESET_NAMES)


# known good
def test_known_good_logs():
    assert check_main(parse_main(MAIN)) == MAIN_FIGURES
    assert check_main(parse_main(MAIN), 1)["drop"] == 1
    assert parse_reset(RESET) == {"samples": 33658, "unknown_outputs": 0}


def test_failing_log_is_read_past_its_messages():
    figures = check_main(parse_main(FAILING), 0)
    assert figures["failures"] == 19
    assert figures["drop"] == 0
    assert figures["counts_compared"] == 43


def test_failures_are_passed_through():
    assert parse_main(MAIN.replace("failures = 0", "failures = 2"))["failures"] == 2
    assert parse_reset(RESET.replace("unknown_outputs = 0", "unknown_outputs = 276"))[
        "unknown_outputs"] == 276


# missing, garbled, repeated or unexpected
@pytest.mark.parametrize("name", MAIN_NAMES)
def test_missing_main_line_fails(name):
    text = "".join(line for line in MAIN.splitlines(keepends=True)
                   if not line.startswith(f"{name} ="))
    with pytest.raises(BenchError, match=f"no '{name} ='"):
        parse_main(text)


@pytest.mark.parametrize("name", RESET_NAMES)
def test_missing_reset_line_fails(name):
    text = "".join(line for line in RESET.splitlines(keepends=True)
                   if not line.startswith(f"{name} ="))
    with pytest.raises(BenchError, match=f"no '{name} ='"):
        parse_reset(text)


@pytest.mark.parametrize("value", ["0x", "-1", "1.5", "", "x", "nan"])
def test_garbled_number_fails(value):
    with pytest.raises(BenchError, match="failures"):
        parse_main(MAIN.replace("failures = 0", f"failures = {value}"))
    with pytest.raises(BenchError, match="counts_fast_chopped"):
        parse_main(MAIN.replace("counts_fast_chopped = 14", f"counts_fast_chopped = {value}"))


@pytest.mark.parametrize("name", MAIN_NAMES)
def test_repeated_line_fails(name):
    line = next(line for line in MAIN.splitlines() if line.startswith(f"{name} ="))
    with pytest.raises(BenchError, match=f"2 '{name} ='"):
        parse_main(MAIN.replace(line, f"{line}\n{line}"))


def test_unexpected_figure_fails():
    with pytest.raises(BenchError, match="unexpected figure 'counts_other'"):
        parse_main(MAIN.replace("failures = 0\n", "failures = 0\ncounts_other = 3\n"))


def test_unfinished_bench_fails():
    with pytest.raises(BenchError, match="did not finish"):
        parse_main(MAIN.replace("menta_decimator_tb done\n", ""))
    with pytest.raises(BenchError, match="unexpected figure"):
        parse_log(MAIN, "menta_decimator_reset_tb", RESET_NAMES)


def test_nothing_compared_fails():
    with pytest.raises(BenchError, match="no count"):
        parse_main(MAIN.replace("counts_compared = 43", "counts_compared = 0"))


def test_nothing_sampled_fails():
    with pytest.raises(BenchError, match="no output was sampled"):
        parse_reset(RESET.replace("samples = 33658", "samples = 0"))


# consistency of one run
def test_wrong_drop_fails():
    with pytest.raises(BenchError, match="drop 1, expected 4"):
        check_main(parse_main(MAIN), 4)
    with pytest.raises(BenchError, match="drop 0, expected 1"):
        check_main(parse_main(FAILING), 1)
    with pytest.raises(BenchError, match="outside 0 to 4"):
        check_main(parse_main(MAIN.replace("drop = 1", "drop = 5")))


@pytest.mark.parametrize("mode", ["fast_straight", "fast_chopped", "precise_straight",
                                  "precise_chopped"])
def test_mode_without_counts_fails(mode):
    figures = dict(MAIN_FIGURES)
    figures["counts_compared"] -= figures[f"counts_{mode}"]
    figures[f"counts_{mode}"] = 0
    with pytest.raises(BenchError, match=mode.replace("_", " ")):
        check_main(figures)


def test_counts_that_do_not_add_up_fail():
    for change in (+1, -1):
        figures = dict(MAIN_FIGURES, counts_compared=43 + change)
        with pytest.raises(BenchError, match="add up to 43"):
            check_main(figures)
    with pytest.raises(BenchError, match="more full-scale"):
        check_main(dict(MAIN_FIGURES, full_scale_counts=44))
    with pytest.raises(BenchError, match="more restarts dropping"):
        check_main(dict(MAIN_FIGURES, restarts_dropping_one=12))


# command
def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert decimator_bench.main([]) == 1


def test_failed_run_exits_non_zero(monkeypatch, tmp_path):
    def broken(folder):
        raise BenchError("iverilog exited with 1")
    monkeypatch.setattr(decimator_bench, "run_benches", broken)
    assert decimator_bench.main([str(tmp_path)]) == 1


def test_main_prints_failures(monkeypatch, tmp_path, capsys):
    runs = {"default": dict(MAIN_FIGURES, failures=2),
            "drop0":   dict(MAIN_FIGURES, drop=0, failures=0, counts_fast_chopped=15,
                            counts_compared=44),
            "drop4":   dict(MAIN_FIGURES, drop=4, failures=5)}
    reset = {"samples": 33658, "unknown_outputs": 1}
    monkeypatch.setattr(decimator_bench, "run_benches", lambda folder: (runs, reset))
    assert decimator_bench.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "drop_default = 1", "counts_fast_straight = 51", "counts_fast_chopped = 43",
        "counts_precise_straight = 18", "counts_precise_chopped = 18",
        "full_scale_counts = 27", "counts_compared = 130", "failures_default = 2",
        "failures_drop0 = 0", "failures_drop4 = 5", "failures = 7",
        "reset_samples = 33658", "unknown_outputs = 1"]


# bench on a copy of the sources, without and with a count one bit too narrow
def run_copy(tmp_path, patch=None):
    tree = tmp_path / "tree"
    for folder in ("rtl", "benches", "model", "menta"):
        shutil.copytree(ROOT / folder, tree / folder)
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tree, check=True,
                       capture_output=True)
    result = subprocess.run([sys.executable, "-m", "menta.decimator_bench", str(tmp_path / "run")],
                            cwd=tree, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def test_bench_passes_the_decimator(tmp_path):
    figures = run_copy(tmp_path)
    assert figures["failures"] == "0"
    assert figures["unknown_outputs"] == "0"
    assert figures["drop_default"] == "2"          # K of doc/notes/92


def test_bench_catches_a_narrow_count(tmp_path):
    assert int(run_copy(tmp_path, CASES / "narrow_count.patch")["failures"]) > 0


# The slip shows only where the toggle bit is counted, at DROP = 0
def test_bench_catches_a_toggle_bit_not_inverted(tmp_path):
    figures = run_copy(tmp_path, CASES / "toggle_not_inverted.patch")
    assert int(figures["failures_drop0"]) > 0
    assert int(figures["failures"]) > 0
