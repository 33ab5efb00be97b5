# ---------------------------------------------------------------------------
# test_decimator_bench.py      figures of the decimator bench logs
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from menta import decimator_bench
from menta.decimator_bench import BenchError, parse_log

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "decimator"
MAIN  = (CASES / "decimator_tb.log").read_text()
RESET = (CASES / "decimator_reset_tb.log").read_text()

MAIN_NAMES  = ["counts_compared", "failures"]
RESET_NAMES = ["samples", "unknown_outputs"]


def parse_main(text):
    return parse_log(text, "menta_decimator_tb", MAIN_NAMES)


# known good
def test_known_good_logs():
    assert parse_main(MAIN) == {"counts_compared": 15, "failures": 0}
    assert parse_log(RESET, "menta_decimator_reset_tb", RESET_NAMES) == {
        "samples": 16832, "unknown_outputs": 0}


def test_failures_are_passed_through():
    assert parse_main(MAIN.replace("failures = 0", "failures = 2"))["failures"] == 2
    unknown = RESET.replace("unknown_outputs = 0", "unknown_outputs = 276")
    assert parse_log(unknown, "menta_decimator_reset_tb", RESET_NAMES)["unknown_outputs"] == 276


# missing or garbled
def test_missing_line_fails():
    with pytest.raises(BenchError, match="failures"):
        parse_main(MAIN.replace("failures = 0\n", ""))
    with pytest.raises(BenchError, match="unknown_outputs"):
        parse_log(RESET.replace("unknown_outputs = 0\n", ""), "menta_decimator_reset_tb",
                  RESET_NAMES)


@pytest.mark.parametrize("value", ["0x", "-1", "1.5", "", "x", "nan"])
def test_garbled_number_fails(value):
    with pytest.raises(BenchError, match="failures"):
        parse_main(MAIN.replace("failures = 0", f"failures = {value}"))


def test_repeated_line_fails():
    with pytest.raises(BenchError, match="2 'failures ='"):
        parse_main(MAIN.replace("failures = 0\n", "failures = 0\nfailures = 0\n"))


def test_unfinished_bench_fails():
    with pytest.raises(BenchError, match="did not finish"):
        parse_main(MAIN.replace("menta_decimator_tb done\n", ""))
    with pytest.raises(BenchError, match="did not finish"):
        parse_log(MAIN, "menta_decimator_reset_tb", MAIN_NAMES)


def test_nothing_compared_fails():
    with pytest.raises(BenchError, match="no count"):
        parse_main(MAIN.replace("counts_compared = 15", "counts_compared = 0"))


def test_nothing_sampled_fails():
    with pytest.raises(BenchError, match="no output was sampled"):
        parse_log(RESET.replace("samples = 16832", "samples = 0"), "menta_decimator_reset_tb",
                  RESET_NAMES)
    with pytest.raises(BenchError, match="samples"):
        parse_log(RESET.replace("samples = 16832\n", ""), "menta_decimator_reset_tb",
                  RESET_NAMES)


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
    monkeypatch.setattr(decimator_bench, "run_benches",
                        lambda folder: {"counts_compared": 15, "failures": 2,
                                        "samples": 16832, "unknown_outputs": 0})
    assert decimator_bench.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "counts_compared = 15", "failures = 2", "reset_samples = 16832",
        "unknown_outputs = 0"]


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
    assert run_copy(tmp_path)["failures"] == "0"


def test_bench_catches_a_narrow_count(tmp_path):
    assert int(run_copy(tmp_path, CASES / "narrow_count.patch")["failures"]) > 0
