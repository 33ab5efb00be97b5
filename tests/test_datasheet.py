# ---------------------------------------------------------------------------
# test_datasheet.py      sine law and sweep table of the datasheet
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from menta import datasheet, reading
from menta.model import ModelError

ROW = {"temp_c": 27, "corner": "tt", "etf_phase_deg": 75.4, "ideal_phase_deg": 75.8,
       "precise_phase_deg": 75.9, "fast_phase_deg": 76.0, "precise_rms_deg": 0.05,
       "fast_rms_deg": 0.36, "vn_total_nv": 16.0, "emf_amplitude_uv": 80.0,
       "chopped_precise_phase_deg": 75.85, **{name: 0.01 for name in datasheet.SHARES}}


@pytest.mark.parametrize("phase", [45.0, 78.75, 112.5])
def test_sine_law_fixed_points(phase):
    assert datasheet.sine_law(phase) == pytest.approx(phase, abs=1e-9)


def test_sine_law_bends_both_ways():
    # sin(30) / (sin(30) + sin(37.5)) of 67.5 degrees above 45
    assert datasheet.sine_law(75.0) == pytest.approx(75.4394, abs=1e-3)
    assert datasheet.sine_law(90.0) < 90.0


def test_table_round_trip(tmp_path):
    path = tmp_path / "sweep.csv"
    datasheet.write_table(path, [ROW, dict(ROW, temp_c=125, corner="ss_hot", precise_rms_deg=0.12)])
    table = datasheet.read_table(path)
    assert list(table["temp_c"]) == [27, 125]
    assert table["corner"] == ["tt", "ss_hot"]
    assert table["precise_rms_deg"][1] == pytest.approx(0.12)


def test_table_missing_fails(tmp_path):
    with pytest.raises(ModelError, match="not found"):
        datasheet.read_table(tmp_path / "sweep.csv")


def test_table_garbled_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    datasheet.write_table(path, [ROW])
    path.write_text(path.read_text().replace("0.36000", "x"))
    with pytest.raises(ModelError, match="fast_rms_deg"):
        datasheet.read_table(path)


def test_table_wrong_columns_fail(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("temp_c,corner\n27,tt\n")
    with pytest.raises(ModelError, match="expected the columns"):
        datasheet.read_table(path)


# ---------------------------------------------------------------------------
# Offset sweep
# ---------------------------------------------------------------------------

OFFSET_ROWS = [{"block": "transconductor", "offset_mv": offset, "chop": chop, "precise_phase_deg": 95.9 + share,
                "share_deg": share}
               for offset, chop, share in ((-2.5, 0, -0.4), (0.0, 0, 0.0), (2.5, 0, 0.45),
                                           (-2.5, 1, 0.01), (0.0, 1, 0.0), (2.5, 1, -0.02))]


def test_offset_cases_sweep_one_block_at_a_time():
    parameters = {"gm_offset": 0.0, "comparator_offset": 0.5e-3, "noise_density": 1e-16}
    cases = datasheet.offset_cases(parameters)
    assert len(cases) == 2 * len(datasheet.OFFSET_STEPS)
    assert cases[("transconductor", 2.5)]["gm_offset"] == pytest.approx(2.5e-3)
    assert cases[("transconductor", 2.5)]["comparator_offset"] == pytest.approx(0.5e-3)
    assert cases[("comparator", -2.0)]["comparator_offset"] == pytest.approx(-1.5e-3)
    assert cases[("comparator", -2.0)]["gm_offset"] == 0.0
    assert all(case["noise_density"] == 0.0 for case in cases.values())


def test_offsets_round_trip(tmp_path):
    path = tmp_path / "offsets.csv"
    datasheet.write_offsets(path, "ss_hot", OFFSET_ROWS)
    rows = datasheet.read_offsets(path)
    assert [row["share_deg"] for row in rows] == pytest.approx([row["share_deg"] for row in OFFSET_ROWS])
    assert [row["chop"] for row in rows] == [0, 0, 0, 1, 1, 1]


def test_offsets_garbled_or_missing_fail(tmp_path):
    path = tmp_path / "offsets.csv"
    with pytest.raises(ModelError, match="not found"):
        datasheet.read_offsets(path)
    datasheet.write_offsets(path, "ss_hot", OFFSET_ROWS)
    path.write_text(path.read_text().replace("0.45000", "x"))
    with pytest.raises(ModelError, match="not a number"):
        datasheet.read_offsets(path)


def test_offset_plot_needs_every_curve(tmp_path):
    with pytest.raises(ModelError, match="comparator"):
        datasheet.plot_offsets(OFFSET_ROWS, tmp_path / "offsets.png")


# ---------------------------------------------------------------------------
# Temperature error
# ---------------------------------------------------------------------------

CELSIUS = np.array([-40.0, 27.0, 125.0])


def law_table(unchopped=0.0, chopped=0.0, shares=None):
    """Sweep table whose readings sit a given number of degrees off the law."""
    law = np.array([reading.etf_reading(celsius) for celsius in CELSIUS])
    table = {"temp_c": CELSIUS, "corner": ["ss_cold", "tt", "ss_hot"],
             "precise_phase_deg": law + unchopped, "chopped_precise_phase_deg": law + chopped}
    for name in datasheet.SHARES:
        table[name] = np.zeros_like(CELSIUS)
    table.update(shares or {})
    return table


def test_phase_offset_gives_kelvin_error_of_its_sign():
    errors = datasheet.temperature_errors(law_table(unchopped=0.2, chopped=-0.1))
    slopes = np.array([reading.slope(celsius) for celsius in CELSIUS])
    assert errors["unchopped_error_k"] == pytest.approx(0.2 / slopes, rel=0.02)
    assert errors["chopped_error_k"] == pytest.approx(-0.1 / slopes, rel=0.02)
    assert np.all(errors["unchopped_error_k"] > 0.5)
    assert errors["unchopped_trimmed_error_k"][1] == 0.0


def test_offset_bounds_take_the_extreme_cases():
    low, high = datasheet.SHARES[0], datasheet.SHARES[1]
    chopped = datasheet.SHARES[len(datasheet.CASES)]
    table = law_table(shares={low: np.full(3, -0.1), high: np.full(3, 0.3), chopped: np.full(3, 0.02)})
    errors = datasheet.temperature_errors(table)
    slopes = np.array([reading.slope(celsius) for celsius in CELSIUS])
    assert errors["unchopped_low_k"] == pytest.approx(-0.1 / slopes, rel=0.02)
    assert errors["unchopped_high_k"] == pytest.approx(0.3 / slopes, rel=0.02)
    assert errors["chopped_low_k"] == pytest.approx(0.0, abs=1e-4)
    assert errors["chopped_high_k"] == pytest.approx(0.02 / slopes, rel=0.02)


def test_trim_removes_each_case_at_27_c():
    # The high case leads at 27 C, the rising one at 125 C, so a trim of the
    # bound instead of each case would read low at 125 C.
    first, second = datasheet.SHARES[0], datasheet.SHARES[1]
    table = law_table(unchopped=0.1, shares={first: np.array([0.0, 0.3, 0.3]),
                                             second: np.array([0.0, 0.0, 0.4])})
    errors = datasheet.temperature_errors(table)
    for state in datasheet.STATES:
        for bound in ("error", "low", "high"):
            assert errors[f"{state}_trimmed_{bound}_k"][1] == 0.0
    assert errors["unchopped_trimmed_error_k"] == pytest.approx(
        errors["unchopped_error_k"] - errors["unchopped_error_k"][1], abs=1e-12)
    slope = reading.slope(125.0)
    assert errors["unchopped_trimmed_high_k"][2] == pytest.approx(
        errors["unchopped_trimmed_error_k"][2] + 0.4 / slope, rel=0.02)


def test_error_without_one_27_c_row_fails():
    table = law_table()
    table["temp_c"] = np.array([-40.0, 26.0, 125.0])
    with pytest.raises(ModelError, match="rows at 27 C"):
        datasheet.temperature_errors(table)


def test_errors_round_trip_and_plot(tmp_path):
    errors = datasheet.temperature_errors(law_table(unchopped=0.2, chopped=0.05))
    datasheet.write_errors(tmp_path / "errors.csv", errors)
    rows = datasheet.read_csv(tmp_path / "errors.csv", "plots", datasheet.ERROR_COLUMNS)
    assert [row["temp_c"] for row in rows] == ["-40", "27", "125"]
    assert float(rows[2]["unchopped_error_k"]) == pytest.approx(errors["unchopped_error_k"][2], abs=1e-5)
    datasheet.plot_temperature_error(errors, tmp_path / "error.png")
    assert (tmp_path / "error.png").stat().st_size < 60000


@pytest.mark.parametrize("old, new", [("75.85000", "x"), ("75.85000", "nan"), ("75.85000,", "")])
def test_sweep_with_garbled_share_or_phase_fails(tmp_path, old, new):
    path = tmp_path / "sweep.csv"
    datasheet.write_table(path, [ROW, dict(ROW, temp_c=125, corner="ss_hot")])
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(ModelError, match="chopped_precise_phase_deg|share"):
        datasheet.read_table(path)

