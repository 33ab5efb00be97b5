# ---------------------------------------------------------------------------
# test_temperature_bench.py      figures of the temperature bench logs
# ---------------------------------------------------------------------------

from pathlib import Path
from types import SimpleNamespace

import pytest

from menta import law
from menta import temperature_bench as bench
from menta.temperature_bench import (BenchError, LOGIC_NAMES, LOGIC_TOP, RESET_NAMES, RESET_TOP,
                                     VECTOR_NAMES, VECTOR_TOP, parse_log)

CASES  = Path(__file__).resolve().parent / "cases" / "temperature"
VECTOR = (CASES / "temperature_tb.log").read_text()
LOGIC  = (CASES / "logic_tb.log").read_text()
RESET  = (CASES / "logic_reset_tb.log").read_text()

VECTOR_FIGURES = {"vectors": 4821, "periods": 308560, "compared_fast_straight": 1202,
                  "compared_fast_chopped": 1198, "compared_precise_straight": 1200,
                  "compared_precise_chopped": 1201, "compared": 4801, "abandoned": 4,
                  "restarted": 12, "conversion_periods": 45, "shortest_conversion_periods": 44,
                  "failures": 1}
LAW_ROWS = {1: (64, 0, -40, 1010), 2: (4096, 1, 0, 7000000), 3: (4096, 0, 125, 12000000)}


def parse_vector(text):
    return parse_log(text, VECTOR_TOP, VECTOR_NAMES)


# A law whose temperature is the count plus the trim, on a table whose
# positions are easy to work out by hand
TABLE = SimpleNamespace(reciprocal_bits=20, reciprocal_coarse=1118481, reciprocal_fine=1049601,
                        x_low=3364987, x_high=14111527, segment_bits=3)


def linear_law():
    def full_scale(osr, chopped):
        return osr * (osr - 4) if chopped else osr * osr

    return SimpleNamespace(full_scale=full_scale,
                           ideal_density=lambda celsius: 0.2 + 0.003 * (celsius + 55),
                           fixed_temperature=lambda table, count, osr, chopped, trim: count + trim)


# ---------------------------------------------------------------------------
# Logs
# ---------------------------------------------------------------------------

def test_vector_log_known_answer():
    figures, results, logic = parse_vector(VECTOR)
    assert figures == VECTOR_FIGURES
    assert results == {1: -2560, 2: 1, 3: 8000}
    assert logic == []


def test_logic_and_reset_logs_known_answer():
    figures, results, logic = parse_log(LOGIC, LOGIC_TOP, LOGIC_NAMES)
    assert figures == {"periods": 3146, "results_straight": 2, "results_chopped": 1, "failures": 0}
    assert logic == [(64, 0, 37, 1828, 1770), (64, 0, 37, 1830, 1795), (64, 1, -211, 1713, 1500)]
    assert results == {}
    figures, _, _ = parse_log(RESET, RESET_TOP, RESET_NAMES)
    assert figures == {"samples": 34002, "temperatures": 6, "unknown_outputs": 0}


@pytest.mark.parametrize("name", VECTOR_NAMES)
def test_missing_figure_fails(name):
    text = "".join(line for line in VECTOR.splitlines(keepends=True)
                   if not line.startswith(f"{name} ="))
    with pytest.raises(BenchError, match=f"no '{name} ='"):
        parse_vector(text)


@pytest.mark.parametrize("value", ["0x", "-1", "1.5", "", "x", "nan"])
def test_garbled_figure_fails(value):
    with pytest.raises(BenchError, match="failures"):
        parse_vector(VECTOR.replace("failures = 1", f"failures = {value}"))


@pytest.mark.parametrize("line", ["result 2 12.5", "result x 3", "result 4", "logic 64 0 1 2",
                                  "logic 64 0 1 2 x", "Segmentation fault",
                                  "benches/menta_temperature_tb.sv:284: $finish called at 1 (1ps)",
                                  "stray = 3", "failures = 1"])
def test_unread_or_repeated_line_fails(line):
    with pytest.raises(BenchError):
        parse_vector(VECTOR.replace("result 3 8000", f"result 3 8000\n{line}"))


def test_repeated_result_fails():
    with pytest.raises(BenchError, match="twice"):
        parse_vector(VECTOR + "result 1 5\n")


def test_unfinished_log_fails():
    with pytest.raises(BenchError, match="did not finish"):
        parse_vector(VECTOR.replace("menta_temperature_tb done", ""))
    with pytest.raises(BenchError, match="unread"):
        parse_vector(VECTOR.replace("menta_temperature_tb done", "menta_logic_tb done"))


def test_empty_log_fails():
    with pytest.raises(BenchError):
        parse_vector("")


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def test_vector_checks_pass_the_known_log():
    figures, results, _ = parse_vector(VECTOR)
    assert bench.check_vectors(figures, results, LAW_ROWS)["failures"] == 1


def test_too_few_counts_in_a_mode_fail():
    figures, results, _ = parse_vector(VECTOR.replace("compared_fast_chopped = 1198",
                                                      "compared_fast_chopped = 999")
                                       .replace("compared = 4801", "compared = 4602"))
    with pytest.raises(BenchError, match="fast chopped"):
        bench.check_vectors(figures, results, LAW_ROWS)


def test_modes_that_do_not_add_up_fail():
    figures, results, _ = parse_vector(VECTOR.replace("compared = 4801", "compared = 4800"))
    with pytest.raises(BenchError, match="add up"):
        bench.check_vectors(figures, results, LAW_ROWS)


def test_missing_law_result_fails():
    figures, results, _ = parse_vector(VECTOR.replace("result 2 1\n", ""))
    with pytest.raises(BenchError, match="law results"):
        bench.check_vectors(figures, results, LAW_ROWS)


def test_no_abandoned_conversion_fails():
    figures, results, _ = parse_vector(VECTOR.replace("abandoned = 4", "abandoned = 0"))
    with pytest.raises(BenchError, match="abandoned"):
        bench.check_vectors(figures, results, LAW_ROWS)


def test_logic_lines_against_the_law():
    figures, _, lines = parse_log(LOGIC, LOGIC_TOP, LOGIC_NAMES)
    mismatches = bench.logic_mismatches(linear_law(), TABLE, lines, figures)
    # 1828 + 37 = 1865 is not 1770; 1830 + 37 = 1867 is not 1795; 1713 - 211 = 1502 is not 1500
    assert [(count, temperature, expected) for _, _, _, count, temperature, expected in mismatches] \
        == [(1828, 1770, 1865), (1830, 1795, 1867), (1713, 1500, 1502)]
    good = [(64, 0, 37, 1828, 1865), (64, 1, -211, 1713, 1502)]
    assert bench.logic_mismatches(linear_law(), TABLE, good,
                                  {"results_straight": 1, "results_chopped": 1}) == []


def test_logic_lines_that_do_not_match_the_figures_fail():
    figures, _, lines = parse_log(LOGIC, LOGIC_TOP, LOGIC_NAMES)
    with pytest.raises(BenchError, match="results_straight"):
        bench.logic_mismatches(linear_law(), TABLE, lines[1:], figures)


# ---------------------------------------------------------------------------
# Law error
# ---------------------------------------------------------------------------

def test_law_error_known_answer():
    results = {1: -2560 + 1, 2: 0, 3: 8000 - 3}
    exact = {1: -40.0, 2: 0.01, 3: 124.99}
    law_error, quantised = bench.law_errors(results, LAW_ROWS, exact)
    assert law_error[64] == pytest.approx([1 / 64])
    assert law_error[4096] == pytest.approx([-0.01, 125 - 3 / 64 - 124.99])
    assert quantised[64] == pytest.approx([1 / 64])
    assert quantised[4096] == pytest.approx([0.0, -3 / 64])


@pytest.mark.parametrize("errors", [[0.004, -0.031, 0.02], [0.02, -0.031, 0.004]])
def test_worst_takes_the_largest_magnitude_in_either_order(errors):
    assert bench.worst(errors) == pytest.approx(0.031)
    assert bench.worst([-error for error in errors]) == pytest.approx(0.031)


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        bench.worst([])


def test_summary_known_answer():
    figures, _, _ = parse_vector(VECTOR)
    lines = dict(bench.summary(figures, {"results_straight": 2, "results_chopped": 1, "failures": 1},
                               [("mismatch",)], {"samples": 9, "unknown_outputs": 2},
                               {64: [0.01, -0.04], 4096: [0.002, -0.001]},
                               {64: [-0.05, 0.03], 4096: [0.0]}))
    assert lines["failures"] == 3
    assert lines["failures_logic"] == 2
    assert lines["counts_compared"] == 4801
    assert lines["abandoned"] == 16
    assert lines["law_error_fine_k"] == pytest.approx(0.002)
    assert lines["law_error_coarse_k"] == pytest.approx(0.04)
    assert lines["quantised_error_coarse_k"] == pytest.approx(0.05)
    assert lines["unknown_outputs"] == 2


# ---------------------------------------------------------------------------
# Vectors
# ---------------------------------------------------------------------------

def test_position_known_answer():
    assert law.position(TABLE, 12345, 4096, 0) == 12345
    assert law.position(TABLE, 100, 64, 0) == 100 << 12
    assert law.position(TABLE, 3840, 64, 1) == (3840 * 4096 * 1118481) >> 20
    assert law.position(TABLE, 3840, 64, 1) == 2 ** 24 - 1
    assert law.position(TABLE, 4096 * 4092, 4096, 1) == (4096 * 4092 * 1049601) >> 20


def test_first_count_at_a_boundary():
    full = 4096 * 4096
    assert bench.first_count_at(TABLE, 1 << 21, 4096, 0, full) == 1 << 21
    first = bench.first_count_at(TABLE, 1 << 21, 64, 1, 3840)
    assert law.position(TABLE, first, 64, 1) >= 1 << 21 > law.position(TABLE, first - 1, 64, 1)
    assert bench.first_count_at(TABLE, 2 ** 25, 64, 0, 4096) == 4097


def test_edge_counts_straddle_the_boundaries():
    counts = bench.edge_counts(TABLE, 4096, 0, 4096 * 4096)
    for boundary in [segment << 21 for segment in range(1, 8)] + [TABLE.x_low, TABLE.x_high]:
        assert {boundary - 1, boundary, boundary + 1} <= set(counts)
    assert counts[0] == 0 and counts[-1] == 4096 * 4096


def test_vectors_cover_every_mode():
    rows, law_rows = bench.build_vectors(linear_law(), TABLE)
    kinds = [row[0] for row in rows]
    assert kinds.count(bench.CHANGE_AT_START) == 4
    assert kinds.count(bench.RESTART) == 12
    assert len(law_rows) == 4 * 496
    assert sum((celsius * 64) % 1 > 0 for _, _, celsius, _ in law_rows.values()) == 4 * 330
    for osr, chopped in bench.MODE_ORDER:
        full = osr * (osr - 4) if chopped else osr * osr
        converted = [row for row in rows if row[0] == bench.CONVERT and row[2:4] == (osr, chopped)]
        assert len(converted) >= bench.MIN_COMPARED
        counts = {row[1] for row in converted}
        assert {0, full} <= counts
        assert all(0 <= count <= full for count in counts)
        trims = [row[4] for row in converted]
        assert {-512, 0, 511} <= set(trims)
        assert all(row[5] == row[1] + row[4] for row in converted)
    assert bench.build_vectors(linear_law(), TABLE) == (rows, law_rows)


def test_law_rows_take_the_rounded_ideal_count():
    _, law_rows = bench.build_vectors(linear_law(), TABLE)
    osr, chopped, celsius, count = law_rows[1]
    assert (osr, chopped, celsius) == (64, 0, -40)
    assert count == round((0.2 + 0.003 * 15) * 4096)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def test_missing_source_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert bench.main([str(tmp_path / "work")]) == 1
    assert "not found" in capsys.readouterr().err


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_law_refusal_fails(tmp_path, monkeypatch, capsys):
    class LawError(Exception):
        pass

    def build_table():
        raise LawError("count 5000 outside 0 to 4096")

    monkeypatch.chdir(Path(__file__).resolve().parent.parent)
    monkeypatch.setattr(bench, "load_law",
                        lambda: SimpleNamespace(LawError=LawError, build_table=build_table))
    assert bench.main([str(tmp_path)]) == 1
    assert "law refused" in capsys.readouterr().err
