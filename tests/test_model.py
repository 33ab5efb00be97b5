# ---------------------------------------------------------------------------
# test_model.py      loop model, its runs and the model bench
# ---------------------------------------------------------------------------

import math
import shutil

import numpy as np
import pytest

from cases import loop_record
from cases.model_inputs import CINT, GM, fake_signoff, ideal_parameters, sinusoid
from menta import blocks, measure, model
from menta.model import ModelError
from menta.reading import HARMONICS

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")

def sine_law(phase_deg):
    return 45 + 67.5 * loop_record.ideal_density(phase_deg)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.skip("Icarus is not installed")
    return model.compile_model(tmp_path_factory.mktemp("vvp"))


def convert(binary, folder, parameters, row, conversions=2, seed=1):
    blocks.write_emf(folder / "test.emf", row)
    return model.simulate(binary, folder, "test", parameters, folder / "test.emf", seed=seed,
                          wanted=conversions)


# ---------------------------------------------------------------------------
# Loop against known answers
# ---------------------------------------------------------------------------

@needs_icarus
@pytest.mark.parametrize("phase", [60.0, 75.0, 97.0])
def test_ideal_loop_reads_sine_law(binary, tmp_path, phase):
    result = convert(binary, tmp_path, ideal_parameters(), sinusoid(phase))
    assert result.ideal == pytest.approx(sine_law(phase), abs=0.005)
    assert result.precise == pytest.approx(result.ideal, abs=1e-9)
    assert result.error == pytest.approx(0.0, abs=1e-9)


@needs_icarus
def test_gm_lag_adds_to_phase(binary, tmp_path):
    result = convert(binary, tmp_path, ideal_parameters(lag1=1.0), sinusoid(75.0))
    slope = (sine_law(75.5) - sine_law(74.5))
    assert result.error == pytest.approx(slope, rel=0.02)


@needs_icarus
@pytest.mark.parametrize("offset, sign", [(0.5e-3, 1), (-0.5e-3, -1)])
def test_leak_with_gm_offset_moves_phase(binary, tmp_path, offset, sign):
    # The chopped offset makes a triangle with a negative mean under ref_lo
    # and a positive one under ref_hi, so the leak lengthens both steps. At
    # 75 degrees the density is below one half, and a positive offset reads
    # higher.
    plain = convert(binary, tmp_path, ideal_parameters(rout=2e8), sinusoid(75.0))
    moved = convert(binary, tmp_path, ideal_parameters(rout=2e8, gm_offset=offset), sinusoid(75.0))
    assert sign * (moved.precise - plain.precise) > 0.01


def switched(row):
    """EMF file sections of a heater that turns over at once at each toggle."""
    return {"rise": [blocks.inverted(row)], "fall": [row]}


def convert_chopped(binary, folder, parameters, row, conversions=2):
    blocks.write_emf(folder / "chopped.emf", row, **switched(row))
    return model.simulate(binary, folder, "chopped", parameters, folder / "chopped.emf",
                          wanted=conversions, chop=True)


@needs_icarus
@pytest.mark.parametrize("phase", [60.0, 97.0])
def test_chopped_ideal_loop_reads_sine_law(binary, tmp_path, phase):
    # Without noise the state at each toggle repeats, which leaves up to two counts.
    result = convert_chopped(binary, tmp_path, ideal_parameters(), sinusoid(phase))
    assert result.precise == pytest.approx(sine_law(phase), abs=0.05)


@needs_icarus
@pytest.mark.parametrize("offset", [2.5e-3, -2.5e-3])
def test_chopping_cancels_leak_with_gm_offset(binary, tmp_path, offset):
    plain = convert(binary, tmp_path, ideal_parameters(rout=5e7), sinusoid(75.0))
    moved = convert(binary, tmp_path, ideal_parameters(rout=5e7, gm_offset=offset), sinusoid(75.0))
    chopped = convert_chopped(binary, tmp_path, ideal_parameters(rout=5e7), sinusoid(75.0))
    chopped_moved = convert_chopped(binary, tmp_path, ideal_parameters(rout=5e7, gm_offset=offset),
                                    sinusoid(75.0))
    assert abs(moved.precise - plain.precise) > 0.2
    assert abs(chopped_moved.precise - chopped.precise) < 0.35 * abs(moved.precise - plain.precise)


@needs_icarus
def test_chop_toggles_every_half_conversion(binary, tmp_path):
    # A heater that never turns over reads the mirror of the sine law, so
    # the toggles must fall where the decimator turns its count over.
    row = sinusoid(75.0)
    blocks.write_emf(tmp_path / "stuck.emf", row, rise=[row], fall=[row])
    stuck = model.simulate(binary, tmp_path, "stuck", ideal_parameters(), tmp_path / "stuck.emf",
                           wanted=2, chop=True)
    assert abs(stuck.precise - sine_law(75.0)) > 5.0


@needs_icarus
def test_comparator_offset_without_leak_changes_nothing(binary, tmp_path):
    result = convert(binary, tmp_path, ideal_parameters(comparator_offset=2e-3), sinusoid(75.0))
    assert abs(result.error) < 0.003


@needs_icarus
def test_noise_per_period(binary, tmp_path):
    density = 2e-16
    parameters = ideal_parameters(noise_density=density)
    blocks.write_parameters(tmp_path / "noise.params", parameters)
    blocks.write_emf(tmp_path / "noise.emf", sinusoid(75.0))
    model.run_model(binary, tmp_path / "noise.params", tmp_path / "noise.emf", seed=7,
                    periods=3000, trace=tmp_path / "noise.trace")
    trace = model.read_trace(tmp_path / "noise.trace", 3000)
    bits, volts = trace[:-1, 1].astype(int), trace[:, 2]
    steps = np.diff(volts)
    clean = {bit: steps[bits == bit].mean() for bit in (0, 1)}
    noise = steps - np.where(bits == 1, clean[1], clean[0])
    expected = GM * math.sqrt(density * model.PERIOD / 2) / CINT
    assert np.std(noise) == pytest.approx(expected, rel=0.08)


@needs_icarus
def test_seed_repeats_and_differs(binary, tmp_path):
    parameters = ideal_parameters(noise_density=1e-15)
    first = convert(binary, tmp_path, parameters, sinusoid(75.0), seed=3)
    again = convert(binary, tmp_path, parameters, sinusoid(75.0), seed=3)
    other = convert(binary, tmp_path, parameters, sinusoid(75.0), seed=4)
    assert first.precise == again.precise
    assert first.precise != other.precise


# ---------------------------------------------------------------------------
# Files the model reads
# ---------------------------------------------------------------------------

@needs_icarus
def test_missing_parameter_file_fails(binary, tmp_path):
    blocks.write_emf(tmp_path / "test.emf", sinusoid(75.0))
    with pytest.raises(ModelError, match="cannot open"):
        model.run_model(binary, tmp_path / "absent.params", tmp_path / "test.emf", conversions=1)


@needs_icarus
@pytest.mark.parametrize("text", ["gm1 4e-4 extra\n", "gm1 four\n", "unknown 1\n", "gm1 4e-4\n"])
def test_garbled_parameter_file_fails(binary, tmp_path, text):
    blocks.write_emf(tmp_path / "test.emf", sinusoid(75.0))
    (tmp_path / "bad.params").write_text(text)
    with pytest.raises(ModelError, match="FATAL"):
        model.run_model(binary, tmp_path / "bad.params", tmp_path / "test.emf", conversions=1)


@needs_icarus
@pytest.mark.parametrize("text", ["", "emf 2 1\n0 0 1 1\n", "emf 1 1\n0 0 1\n", "emf 1 1\n0 0 1 x\n",
                                  "emf 1 1\n0 0 1 1 1\n", "wave 1 1\n0 0 1 1\n"])
def test_garbled_emf_file_fails(binary, tmp_path, text):
    blocks.write_parameters(tmp_path / "test.params", ideal_parameters())
    (tmp_path / "bad.emf").write_text(text)
    with pytest.raises(ModelError, match="FATAL"):
        model.run_model(binary, tmp_path / "test.params", tmp_path / "bad.emf", conversions=1)


@needs_icarus
@pytest.mark.parametrize("tail", ["rise 1\n0 0 1 1\n", "rise 1\n0 0 1 1\nfell 1\n0 0 1 1\n",
                                  "rise 2\n0 0 1 1\nfall 1\n0 0 1 1\n",
                                  "rise 1\n0 0 1 1\nfall 1\n0 0 1 1\nfall 1\n0 0 1 1\n"])
def test_garbled_toggle_sections_fail(binary, tmp_path, tail):
    blocks.write_parameters(tmp_path / "test.params", ideal_parameters())
    (tmp_path / "bad.emf").write_text("emf 1 1\n0 0 1 1\n" + tail)
    with pytest.raises(ModelError, match="FATAL"):
        model.run_model(binary, tmp_path / "test.params", tmp_path / "bad.emf", conversions=1)


@needs_icarus
def test_chop_without_toggle_sections_fails(binary, tmp_path):
    blocks.write_parameters(tmp_path / "test.params", ideal_parameters())
    blocks.write_emf(tmp_path / "test.emf", sinusoid(75.0))
    with pytest.raises(ModelError, match="no rise and fall"):
        model.run_model(binary, tmp_path / "test.params", tmp_path / "test.emf", conversions=1, chop=True)


# ---------------------------------------------------------------------------
# Conversions and the worst case
# ---------------------------------------------------------------------------

def conversion_text(model_counts, ideal_counts, mode="precise", header="decimator drop 2 chop 0"):
    lines = [header] if header else []
    lines += [f"conversion model {mode} {i} {count}" for i, count in enumerate(model_counts)]
    lines += [f"conversion ideal {mode} {i} {count}" for i, count in enumerate(ideal_counts)]
    return "\n".join(lines)


def test_count_of_constant_density():
    n = model.OSR["precise"]
    text = conversion_text([n * n // 2] * 2, [n * n // 4] * 2)
    found = model.conversions_of(text, wanted=2)
    assert found[("model", "precise")] == pytest.approx([45 + 33.75] * 2)
    assert found[("ideal", "precise")] == pytest.approx([45 + 16.875] * 2)


def test_summary_rms_and_signed_error():
    n = model.OSR["precise"]
    text = conversion_text([n * n // 2, n * n // 2 + 2 * n * n // 675], [n * n // 2] * 2)
    text += "\n" + conversion_text([64 * 64 // 2] * 2, [64 * 64 // 2] * 2, mode="fast", header=None)
    result = model.summary(model.conversions_of(text, wanted=2), wanted=2)
    step = 67.5 * (2 * n * n // 675) / n ** 2
    assert result.error == pytest.approx(step / 2)
    assert result.precise_rms == pytest.approx(step / 2)
    assert result.fast_rms == 0


@pytest.mark.parametrize("line", ["conversion model precise 0 12x", "conversion model slow 0 12",
                                  "conversion model precise 1 12"])
def test_garbled_conversion_fails(line):
    with pytest.raises(ModelError):
        model.conversions_of(line, wanted=1)


@pytest.mark.parametrize("drop", [1, 3])
def test_chopped_count_reads_on_its_own_full_scale(drop):
    n = model.OSR["precise"]
    text = conversion_text([n * (n - 2 * drop) // 4] * 2, [n * n // 4] * 2, header=f"decimator drop {drop} chop 1")
    found = model.conversions_of(text, wanted=2)
    assert found[("model", "precise")] == pytest.approx([45 + 16.875] * 2)
    assert found[("ideal", "precise")] == pytest.approx([45 + 16.875] * 2)
    unchopped = model.conversions_of(text.replace("chop 1", "chop 0"), wanted=2)
    assert unchopped[("model", "precise")][0] == pytest.approx(45 + 16.875 * (n - 2 * drop) / n)


@pytest.mark.parametrize("header", [None, "decimator drop x chop 1", "decimator drop 2 chop 2"])
def test_run_without_its_decimator_line_fails(header):
    with pytest.raises(ModelError, match="decimator drop"):
        model.conversions_of(conversion_text([100] * 2, [100] * 2, header=header), wanted=2)


def test_fast_conversions_counted_on_their_own():
    text = conversion_text([64 * 64 // 2] * 3, [64 * 64 // 2] * 3, mode="fast")
    found = model.conversions_of(text, wanted=0, wanted_fast=3)
    assert len(found[("model", "fast")]) == 3
    with pytest.raises(ModelError, match="fewer than 4"):
        model.conversions_of(text, wanted=0, wanted_fast=4)


def test_too_few_conversions_fail():
    with pytest.raises(ModelError, match="fewer than 2"):
        model.conversions_of(conversion_text([100], [100]), wanted=2)


@pytest.mark.parametrize("errors, key", [({"a": 0.3, "b": -0.5}, "b"), ({"a": -0.5, "b": 0.3}, "a"),
                                         ({"a": 0.2, "b": 0.1}, "a"), ({"a": 0.1, "b": 0.2}, "b")])
def test_worst_offset_case_either_order(errors, key):
    assert model.worst(errors) == (key, errors[key])


@pytest.mark.parametrize("readings, key", [
    ({"nominal": 90.0, "a": 90.3, "b": 89.5}, "b"), ({"nominal": 90.0, "a": 89.5, "b": 90.3}, "a"),
    ({"b": 90.2, "nominal": 90.0, "a": 90.1}, "b")])
def test_offset_share_is_farthest_case(readings, key):
    assert model.offset_share(readings) == (key, pytest.approx(readings[key] - 90.0))


def test_offset_share_without_nominal_fails():
    with pytest.raises(ModelError, match="zero-offset"):
        model.offset_share({"a": 90.0, "b": 91.0})


def test_offset_cases_cover_four_signs():
    cases = model.offset_cases(ideal_parameters(comparator_offset=0.1e-3))
    pairs = {(round(case["comparator_offset"] * 1e4), round(case["gm_offset"] * 1e4)) for case in cases.values()}
    assert pairs == {(21, 25), (21, -25), (-19, 25), (-19, -25)}


# ---------------------------------------------------------------------------
# Model on a loop record
# ---------------------------------------------------------------------------

@needs_icarus
def test_agreement_on_ideal_record(binary, tmp_path):
    waves = measure.Waves(*loop_record.record(75.0).T)
    expected = measure.measure(waves)
    result = model.agreement(waves, ideal_parameters(), tmp_path, binary)
    assert result.phase == pytest.approx(expected.loop.phase, abs=0.01)
    assert result.step == pytest.approx(expected.loop.step, rel=2e-3)
    assert result.ideal_phase == pytest.approx(expected.ideal.phase, abs=0.01)
    assert result.emf_lag == pytest.approx(75.0, abs=0.01)
    assert result.formula_step == pytest.approx(expected.loop.step, rel=2e-3)


@needs_icarus
def test_agreement_held_inverted_reads_same_phase(binary, tmp_path):
    columns = loop_record.record(75.0)
    straight = measure.Waves(*columns.T)
    columns = columns.copy()
    emf = columns[:, 6]
    columns[:, 6] = 2 * loop_record.EMF_DC - emf
    flipped = measure.Waves(*columns.T)
    first = model.agreement(straight, ideal_parameters(), tmp_path / "straight", binary)
    second = model.agreement(flipped, ideal_parameters(), tmp_path / "inverted", binary, chop=1)
    assert second.phase == pytest.approx(first.phase, abs=0.01)
    assert second.ideal_phase == pytest.approx(first.ideal_phase, abs=0.01)
    assert second.step == pytest.approx(-first.step, rel=2e-3)
    with pytest.raises(ModelError):
        model.agreement(flipped, ideal_parameters(), tmp_path / "wrong", binary, chop=0)


@needs_icarus
def test_agreement_short_record_fails(binary, tmp_path):
    columns = loop_record.record(75.0)
    waves = measure.Waves(*columns[columns[:, 0] < 100 * model.PERIOD].T)
    with pytest.raises(ModelError, match="drive edges cover"):
        model.agreement(waves, ideal_parameters(), tmp_path, binary)


def test_formula_step_known_value():
    parameters = ideal_parameters()
    step = model.formula_step(parameters, 80e-6, 75.0)
    sines = math.sin(math.radians(30)) + math.sin(math.radians(37.5))
    assert step == pytest.approx(2 / math.pi * GM * 80e-6 * sines * model.PERIOD / CINT, rel=1e-12)
    assert step == pytest.approx(0.0133, rel=0.01)


# ---------------------------------------------------------------------------
# Model bench through the sign-off command
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("celsius, forward, backward", [
    (125, "ss_hot", "ff_hot"), (76, "tt", "ff_hot"), (-6.5, "tt", "ss_cold"),
    (-7, "ss_cold", "ss_cold"), (-6, "tt", "tt"), (100, "ss_hot", "ff_hot")])
def test_nearest_corner_takes_first_of_a_tie(celsius, forward, backward):
    corners = [("tt", 27.0), ("ss_cold", -40.0), ("ss_hot", 125.0), ("ff_hot", 125.0)]
    assert model.nearest_corner(celsius, corners) == forward
    assert model.nearest_corner(celsius, corners[::-1]) == backward


@pytest.mark.parametrize("celsius, corner", [(-30, "ss_cold"), (60, "tt"), (110, "ss_hot")])
def test_bench_at_nearest_corner(tmp_path, monkeypatch, celsius, corner):
    fake_signoff(tmp_path, monkeypatch, "precise_phase_deg = 75.25\nprecise_rms_deg = 0.054\n")
    found, values = model.bench_at(celsius, tmp_path / "out", ("precise_phase_deg", "precise_rms_deg"))
    assert found == corner
    assert values["precise_phase_deg"] == pytest.approx(75.25)


def test_bench_at_missing_figure_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, "precise_phase_deg = 75.25\n")
    with pytest.raises(ModelError, match="printed no precise_rms_deg"):
        model.bench_at(27, tmp_path / "out", ("precise_phase_deg", "precise_rms_deg"))


def test_bench_at_without_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF", "true")
    with pytest.raises(ModelError, match="wrote no model log"):
        model.bench_at(27, tmp_path / "out", ("precise_phase_deg",))


# ---------------------------------------------------------------------------
# Decimator bench inputs
# ---------------------------------------------------------------------------

def test_write_inputs_plusargs(tmp_path):
    arguments = model.write_inputs(tmp_path / "inputs", celsius=27, seed=7)
    assert arguments == [f"+model_params={tmp_path / 'inputs' / 'typical.params'}",
                         f"+model_emf={tmp_path / 'inputs' / 'typical.emf'}", "+model_seed=7"]
    assert blocks.read_parameters(tmp_path / "inputs" / "typical.params") == pytest.approx(blocks.TYPICAL)
    assert (tmp_path / "inputs" / "typical.emf").read_text().startswith(f"emf 1 {HARMONICS}\n")
