# ---------------------------------------------------------------------------
# test_conv.py      make conv, its kelvin figures and trim
# ---------------------------------------------------------------------------

import pytest

import numpy as np

from cases.model_inputs import fake_signoff
from menta import blocks, conv, law, reading
from menta.reading import ModelError

FIGURES = ("precise_phase_deg = 75.25\nprecise_rms_deg = 0.054\n"
           "chopped_precise_phase_deg = 75.10\nchopped_precise_rms_deg = 0.044\n")

# Model counts near 27 C, unchopped (full scale 2^24) and chopped (4096 x 4092)
STRAIGHT = [7470000, 7470400, 7469600, 7470800]
CHOPPED  = [7460000, 7460200, 7459800, 7460000]


def conversions(counts, other):
    lines = ["decimator drop 2 chop 0"]
    for index, (count, fast) in enumerate(zip(counts, other)):
        lines += [f"conversion model precise {index} {count}", f"conversion ideal precise {index} {count}",
                  f"conversion model    fast {index} {fast}"]
    return "\n".join(lines) + "\n"


LOGS = {"nominal.log": conversions(STRAIGHT, [1800, 1810, 1790, 1805]),
        "chopped.log": conversions(CHOPPED, [1700, 1690, 1710, 1700])}


def run_conv(tmp_path, monkeypatch, capsys, chop=0, trim=0, text=FIGURES, logs=LOGS, mode="precise"):
    fake_signoff(tmp_path, monkeypatch, text, logs)
    monkeypatch.setattr(conv, "ROOT", tmp_path)
    conv.conv(mode, 27.0, chop, trim)
    out = capsys.readouterr().out
    return out, blocks.figures_of(out)


def expected_codes(counts, osr, chop, trim=0):
    table = law.build_table()
    return np.array([law.fixed_temperature(table, count, osr, chop, trim) for count in counts])


@pytest.mark.parametrize("chop, phase", [(0, "75.2500"), (1, "75.1000")])
def test_conv_reads_the_chosen_state(tmp_path, monkeypatch, capsys, chop, phase):
    _, printed = run_conv(tmp_path, monkeypatch, capsys, chop)
    assert f"{printed['phase_deg']:.4f}" == phase
    assert printed["chop"] == chop


def test_conv_without_chopped_figure_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, "precise_phase_deg = 75.25\nprecise_rms_deg = 0.054\n")
    monkeypatch.setattr(conv, "ROOT", tmp_path)
    with pytest.raises(ModelError, match="chopped_precise_phase_deg"):
        conv.conv("precise", 27.0, 1)


def test_conv_says_what_it_runs_first(tmp_path, monkeypatch, capsys):
    out, _ = run_conv(tmp_path, monkeypatch, capsys)
    assert out.splitlines()[0].startswith("conv: model bench at tt, ETF at 27 C, then menta_temperature")


# ---------------------------------------------------------------------------
# Kelvin
# ---------------------------------------------------------------------------

def test_law_slope_of_a_known_reading(monkeypatch):
    monkeypatch.setattr(reading, "etf_reading", lambda celsius: 70.0 + 0.25 * celsius)
    assert reading.slope(40.0) == pytest.approx(0.25, rel=1e-9)


def test_law_slope_near_27_c():
    # The reading rises 34 degrees from -40 to 125 C, so about 0.2 degree per kelvin.
    low, high = reading.etf_reading(17.0), reading.etf_reading(37.0)
    assert reading.slope(27.0) == pytest.approx((high - low) / 20.0, rel=0.01)
    assert 0.15 < reading.slope(27.0) < 0.3


@pytest.mark.parametrize("chop, counts", [(0, STRAIGHT), (1, CHOPPED)])
def test_conv_prints_the_rtl_temperature(tmp_path, monkeypatch, capsys, chop, counts):
    _, printed = run_conv(tmp_path, monkeypatch, capsys, chop)
    codes = expected_codes(counts, 4096, chop)
    assert printed["conversions"] == 4
    assert printed["temperature_c"] == pytest.approx(codes.mean() / 64, abs=1e-3)
    assert printed["rms_k"] == pytest.approx(codes.std() / 64, abs=1e-4)
    density = np.mean(counts) / law.full_scale(4096, chop)
    assert printed["temperature_c"] == pytest.approx(law.exact_temperature(density), abs=0.02)


def test_conv_fast_mode_reads_the_fast_counts(tmp_path, monkeypatch, capsys):
    text = "fast_phase_deg = 71.0\nfast_rms_deg = 0.3\nprecise_phase_deg = 75.25\n"
    _, printed = run_conv(tmp_path, monkeypatch, capsys, text=text, mode="fast")
    codes = expected_codes([1800, 1810, 1790, 1805], 64, 0)
    assert printed["temperature_c"] == pytest.approx(codes.mean() / 64, abs=1e-3)
    assert printed["osr"] == 64


def test_conv_without_the_model_log_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(ModelError, match="no chopped.log"):
        run_conv(tmp_path, monkeypatch, capsys, chop=1, logs={"nominal.log": LOGS["nominal.log"]})


def test_conv_without_model_conversions_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(ModelError, match="no precise conversion"):
        run_conv(tmp_path, monkeypatch, capsys, logs={"nominal.log": "decimator drop 2 chop 0\n"})


# ---------------------------------------------------------------------------
# Trim
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("trim, shift", [(64, 1.0), (-512, -8.0), (511, 511 / 64)])
def test_trim_adds_to_temperature(tmp_path, monkeypatch, capsys, trim, shift):
    _, plain = run_conv(tmp_path, monkeypatch, capsys)
    _, trimmed = run_conv(tmp_path, monkeypatch, capsys, trim=trim)
    assert trimmed["temperature_c"] - plain["temperature_c"] == pytest.approx(shift, abs=1e-3)
    assert trimmed["rms_k"] == plain["rms_k"]
    assert trimmed["trim"] == trim


@pytest.mark.parametrize("trim", [512, -513, 1.5, True])
def test_trim_out_of_range_fails(trim):
    with pytest.raises(ModelError, match="TRIM"):
        conv.check_trim(trim)


def test_trim_out_of_range_fails_before_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF", "false")
    assert conv.main(["--mode", "precise", "--temp", "27", "--trim", "512"]) == 1
    assert "TRIM" in capsys.readouterr().err
