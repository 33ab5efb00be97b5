# ---------------------------------------------------------------------------
# test_conv.py      make conv, its kelvin figures and trim
# ---------------------------------------------------------------------------

import pytest

from cases.model_inputs import fake_signoff
from menta import blocks, conv, reading
from menta.reading import ModelError

FIGURES = ("precise_phase_deg = 75.25\nprecise_rms_deg = 0.054\n"
           "chopped_precise_phase_deg = 75.10\nchopped_precise_rms_deg = 0.044\n")


def run_conv(tmp_path, monkeypatch, capsys, chop=0, trim=0, text=FIGURES):
    fake_signoff(tmp_path, monkeypatch, text)
    monkeypatch.setattr(conv, "ROOT", tmp_path)
    conv.conv("precise", 27.0, chop, trim)
    out = capsys.readouterr().out
    return out, blocks.figures_of(out)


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
    assert out.splitlines()[0].startswith("conv: model bench at tt, ETF at 27 C, about")


# ---------------------------------------------------------------------------
# Kelvin
# ---------------------------------------------------------------------------

def test_kelvin_of_a_known_slope(monkeypatch):
    monkeypatch.setattr(reading, "etf_reading", lambda celsius: 70.0 + 0.25 * celsius)
    assert reading.slope(40.0) == pytest.approx(0.25, rel=1e-9)
    assert conv.kelvin(0.05, 40.0) == pytest.approx(0.2, rel=1e-9)


def test_law_slope_near_27_c():
    # The reading rises 34 degrees from -40 to 125 C, so about 0.2 degree per kelvin.
    low, high = reading.etf_reading(17.0), reading.etf_reading(37.0)
    assert reading.slope(27.0) == pytest.approx((high - low) / 20.0, rel=0.01)
    assert 0.15 < reading.slope(27.0) < 0.3


def test_conv_prints_kelvin(tmp_path, monkeypatch, capsys):
    _, printed = run_conv(tmp_path, monkeypatch, capsys)
    celsius = reading.temperature(75.25)
    assert printed["temperature_c"] == pytest.approx(celsius, abs=1e-3)
    assert printed["rms_k"] == pytest.approx(0.054 / reading.slope(celsius), abs=1e-4)
    assert printed["rms_deg"] == pytest.approx(0.054)


# ---------------------------------------------------------------------------
# Trim
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("trim, shift", [(64, 1.0), (-512, -8.0), (511, 511 / 64)])
def test_trim_adds_to_temperature(tmp_path, monkeypatch, capsys, trim, shift):
    _, plain = run_conv(tmp_path, monkeypatch, capsys)
    _, trimmed = run_conv(tmp_path, monkeypatch, capsys, trim=trim)
    assert trimmed["temperature_c"] - plain["temperature_c"] == pytest.approx(shift, abs=1.5e-3)
    assert trimmed["rms_k"] == plain["rms_k"]
    assert trimmed["trim"] == trim


@pytest.mark.parametrize("trim", [512, -513, 1.5, True])
def test_trim_out_of_range_fails(trim):
    with pytest.raises(ModelError, match="TRIM"):
        conv.trim_kelvin(trim)


def test_trim_out_of_range_fails_before_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF", "false")
    assert conv.main(["--mode", "precise", "--temp", "27", "--trim", "512"]) == 1
    assert "TRIM" in capsys.readouterr().err
