# ---------------------------------------------------------------------------
# test_measure.py      loop record, density and ideal loop
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from cases import loop_record
from menta import blocks, loop_post, measure, model
from menta.measure import MeasureError


def modulator(low, high, start, count=129, chop=0):
    """Strobe voltages and bits of a sigma-delta stepping +low on bit 0 and -high on
    bit 1, or -low on bit 0 and +high on bit 1 in the inverted state."""
    sign = -1 if chop else 1
    volts = [start]
    bits = []
    for _ in range(count - 1):
        bits.append(int(volts[-1] > 0) ^ chop)
        volts.append(volts[-1] + sign * (-high if bits[-1] else low))
    return np.array(volts), np.array(bits)


@pytest.fixture(scope="module")
def columns():
    return loop_record.record(75.0)


@pytest.fixture(scope="module")
def waves(columns):
    return measure.Waves(*columns.T)


@pytest.fixture
def loop_file(tmp_path, columns):
    path = tmp_path / "loop.dat"
    loop_record.write(path, columns)
    return path


def run_post(capsys, *arguments, with_model=False):
    options = [] if with_model else ["--no-model"]
    code = loop_post.main(options + [str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# ---------------------------------------------------------------------------
# Density of a record
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(7e-3, 3e-3), (3e-3, 7e-3), (11e-3, 2.5e-3), (1.7e-3, 9e-3)])
@pytest.mark.parametrize("seed", [1, 2, 3])
@pytest.mark.parametrize("chop", [0, 1])
def test_density_known_steps(low, high, seed, chop):
    start = np.random.default_rng(seed).uniform(-high, low)
    volts, bits = modulator(low, high, start, chop=chop)
    result = measure.density(volts, bits, chop)
    assert result.mu == pytest.approx(low / (low + high), abs=1e-9)
    assert result.step == pytest.approx((-1) ** chop * (low + high), rel=1e-9)
    assert result.windows_lo + result.windows_hi == 128


@pytest.mark.parametrize("chop", [0, 1])
def test_density_wrong_state_fails(chop):
    volts, bits = modulator(7e-3, 3e-3, 1e-3, chop=chop)
    with pytest.raises(MeasureError, match=f"not paired with their steps in state chop {1 - chop}"):
        measure.density(volts, bits, 1 - chop)


@pytest.mark.parametrize("chop", [2, -1, "1", None])
def test_density_bad_state_fails(chop):
    volts, bits = modulator(7e-3, 3e-3, 1e-3)
    with pytest.raises(MeasureError, match="chop must be 0 or 1"):
        measure.density(volts, bits, chop)


def test_density_128_strobes_fails():
    volts, bits = modulator(7e-3, 3e-3, 1e-3, count=128)
    with pytest.raises(MeasureError, match="128 strobes, fewer than 129"):
        measure.density(volts, bits)


@pytest.mark.parametrize("shift", [1, -1])
@pytest.mark.parametrize("chop", [0, 1])
def test_density_shifted_bits_fail(shift, chop):
    volts, bits = modulator(7e-3, 3e-3, 1e-3, count=130, chop=chop)
    shifted = bits[1:] if shift > 0 else np.concatenate(([1 - bits[0]], bits[:-1]))
    with pytest.raises(MeasureError, match="not paired"):
        measure.density(volts[:129], shifted[:128], chop)


@pytest.mark.parametrize("low, high, message", [
    (100e-3, 1e-3, "with bit 0"),
    (1e-3, 100e-3, "with bit 1"),
])
def test_density_too_few_windows_fail(low, high, message):
    volts, bits = modulator(low, high, 0.5e-3)
    with pytest.raises(MeasureError, match="fewer than 10 of either") as error:
        measure.density(volts, bits)
    assert message in str(error.value)


def test_density_nan_fails():
    volts, bits = modulator(7e-3, 3e-3, 1e-3)
    volts[40] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.density(volts, bits)


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

def test_edges_through_half_local_supply():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    values = np.array([0.0, 0.0, 2.0, 2.0, 2.0, 0.0, 0.0])
    supply = np.array([2.0, 2.0, 2.0, 2.0, 3.0, 3.0, 3.0])
    assert measure.edges(time, values, supply, rising=True) == pytest.approx([1.5])
    assert measure.edges(time, values, supply, rising=False) == pytest.approx([4.25])


def test_edges_ignore_ringing_near_threshold():
    time = np.arange(8.0)
    values = np.array([0.0, 0.95, 0.85, 0.95, 1.8, 1.8, 0.0, 0.0])
    edges = measure.edges(time, values, np.full(8, 1.8), rising=True)
    assert len(edges) == 1
    assert edges[0] == pytest.approx(2.5)


# ---------------------------------------------------------------------------
# Ideal loop
# ---------------------------------------------------------------------------

def test_reference_windows_have_the_loop_signs(waves):
    drive = measure.edges(waves.time, waves.drive, waves.vdd)
    references = measure.References(drive, measure.drive_period(drive))
    integral = measure.Integral(waves.time, waves.emf)
    low = references.window(integral, 50, 0)
    high = references.window(integral, 50, 1)
    assert low > 0 > high
    assert low / -high == pytest.approx(math.sin(math.radians(30)) / math.sin(math.radians(37.5)), rel=1e-4)


def test_ideal_loop_sine_law(waves):
    drive = measure.edges(waves.time, waves.drive, waves.vdd)
    volts, bits = measure.ideal_loop(waves, drive, measure.drive_period(drive))
    assert len(volts) == 129 and len(bits) == 128
    result = measure.density(volts, bits)
    assert loop_record.ideal_density(75.0) == pytest.approx(0.4509, abs=1e-4)
    assert result.mu == pytest.approx(0.4509, abs=1 / 128)
    assert result.mu == pytest.approx(loop_record.ideal_density(75.0), abs=1e-4)


def test_ideal_loop_follows_phase():
    waves = measure.Waves(*loop_record.record(97.0).T)
    drive = measure.edges(waves.time, waves.drive, waves.vdd)
    result = measure.density(*measure.ideal_loop(waves, drive, measure.drive_period(drive)))
    assert result.mu == pytest.approx(loop_record.ideal_density(97.0), abs=1e-4)


@pytest.mark.parametrize("phase", [75.0, 97.0])
def test_ideal_loop_inverted_follows_heater_input(phase):
    waves = measure.Waves(*loop_record.record(phase, chop=1).T)
    drive = measure.edges(waves.time, waves.drive, waves.vdd)
    heater, phase_deg = measure.heater_edges(waves, 1)
    assert phase_deg == -180.0
    assert heater[0] == pytest.approx(0.5 * loop_record.PERIOD + loop_record.RAMP / 2, abs=1e-12)
    volts, bits = measure.ideal_loop(waves, heater, measure.drive_period(drive), phase_deg)
    result = measure.density(volts, bits)
    assert result.step > 0
    assert result.mu == pytest.approx(loop_record.ideal_density(phase), abs=1e-4)


def test_integral_is_exact_for_linear_pieces():
    integral = measure.Integral(np.array([0.0, 1.0, 3.0]), np.array([0.0, 2.0, -2.0]))
    assert integral.over(0.5, 2.5) == pytest.approx(1.5, abs=1e-12)
    assert integral.over(0.0, 3.0) == pytest.approx(1.0)


# ---------------------------------------------------------------------------
# Whole measurement in both states
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("phase", [75.0, 97.0])
@pytest.mark.parametrize("chop", [0, 1])
def test_measure_known_answer(phase, chop):
    result = measure.measure(measure.Waves(*loop_record.record(phase, chop=chop).T), chop)
    assert result.loop.mu == pytest.approx(loop_record.ideal_density(phase), abs=1e-4)
    assert result.ideal.mu == pytest.approx(loop_record.ideal_density(phase), abs=1e-4)
    assert abs(result.signed_error) < 1e-3
    assert result.loop.step == pytest.approx((-1) ** chop * 13.3e-3, rel=0.05)
    assert result.ideal.step > 0


@pytest.mark.parametrize("chop", [0, 1])
def test_measure_dc_part_cancelled(chop):
    result = measure.measure(measure.Waves(*loop_record.record(75.0, chop=chop, emf_dc=2e-3).T), chop)
    assert result.ideal.mu == pytest.approx(loop_record.ideal_density(75.0), abs=1e-4)
    assert abs(result.signed_error) < 1e-3


@pytest.mark.parametrize("shift", [1, -1])
@pytest.mark.parametrize("chop", [0, 1])
def test_measure_shifted_bits_fail(shift, chop):
    waves = measure.Waves(*loop_record.record(75.0, bit_shift=shift, chop=chop).T)
    with pytest.raises(MeasureError, match="not paired"):
        measure.measure(waves, chop)


@pytest.mark.parametrize("chop", [0, 1])
def test_measure_wrong_state_fails(chop):
    waves = measure.Waves(*loop_record.record(75.0, chop=chop).T)
    with pytest.raises(MeasureError, match="not paired"):
        measure.measure(waves, 1 - chop)
    with pytest.raises(MeasureError, match="chop must be 0 or 1"):
        measure.measure(waves, 2)


# ---------------------------------------------------------------------------
# Post script on synthetic loop.dat
# ---------------------------------------------------------------------------

def test_post_on_ideal_record(capsys, loop_file):
    code, out, err = run_post(capsys, loop_file)
    assert code == 0, err
    values = dict(line.split(" = ") for line in out.splitlines())
    assert list(values) == ["chop", "density", "phase_deg", "ideal_phase_deg", "error_deg", "signed_error_deg",
                            "step_mv", "start_steps", "cm_first_mv", "windows_lo", "windows_hi",
                            "cpu_s"]
    assert values["chop"] == "0"
    assert float(values["cpu_s"]) == pytest.approx(loop_record.ANALYSIS_SECONDS, abs=0.05)
    assert float(values["error_deg"]) < 0.01
    assert float(values["density"]) == pytest.approx(0.4509, abs=1 / 128)
    assert float(values["step_mv"]) == pytest.approx(13.3, rel=0.05)
    assert float(values["cm_first_mv"]) == pytest.approx(2.0, abs=0.01)
    assert float(values["start_steps"]) < 1
    assert int(values["windows_lo"]) + int(values["windows_hi"]) == 128


def test_post_reads_signoff_dir(capsys, loop_file, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(loop_file.parent))
    code, out, _ = run_post(capsys)
    assert code == 0
    assert out.startswith("chop = 0\ndensity = ")


@pytest.fixture
def inverted_file(tmp_path):
    path = tmp_path / "loop.dat"
    loop_record.write(path, loop_record.record(75.0, chop=1))
    return path


def test_post_on_inverted_record(capsys, inverted_file):
    code, out, err = run_post(capsys, inverted_file, "--chop", 1)
    assert code == 0, err
    values = dict(line.split(" = ") for line in out.splitlines())
    assert values["chop"] == "1"
    assert float(values["density"]) == pytest.approx(loop_record.ideal_density(75.0), abs=1e-4)
    assert abs(float(values["signed_error_deg"])) < 0.01
    assert float(values["step_mv"]) == pytest.approx(13.3, rel=0.05)
    assert 0 <= float(values["start_steps"]) < 1


@pytest.mark.parametrize("chop", ["0", "1"])
def test_post_takes_state_from_signoff(capsys, tmp_path, monkeypatch, chop):
    path = tmp_path / "loop.dat"
    loop_record.write(path, loop_record.record(75.0, chop=int(chop)))
    monkeypatch.setenv("SIGNOFF_CHOP", chop)
    code, out, err = run_post(capsys, path)
    assert code == 0, err
    assert out.startswith(f"chop = {chop}\n")

    monkeypatch.setenv("SIGNOFF_CHOP", str(1 - int(chop)))
    code, out, err = run_post(capsys, path)
    assert code == 1 and out == ""
    assert "not paired" in err

    code, out, err = run_post(capsys, path, "--chop", chop)
    assert code == 0, err


@pytest.mark.parametrize("chop", ["2", "-1", "on", ""])
def test_post_bad_state_fails(capsys, loop_file, monkeypatch, chop):
    code, out, err = run_post(capsys, loop_file, "--chop", chop)
    assert code == 1 and out == ""
    assert "expected 0 or 1" in err
    monkeypatch.setenv("SIGNOFF_CHOP", chop)
    code, out, err = run_post(capsys, loop_file)
    assert code == 1 and out == ""
    assert "expected 0 or 1" in err


def test_post_shifted_bits_fail(capsys, tmp_path):
    path = tmp_path / "loop.dat"
    loop_record.write(path, loop_record.record(75.0, bit_shift=1))
    code, out, err = run_post(capsys, path)
    assert code == 1 and out == ""
    assert "not paired" in err


def test_post_short_run_fails(capsys, tmp_path, columns):
    path = tmp_path / "loop.dat"
    loop_record.write(path, columns[columns[:, 0] < (loop_record.PERIODS - 0.5) * loop_record.PERIOD])
    code, out, err = run_post(capsys, path)
    assert code == 1 and out == ""
    assert "fewer than 129" in err


def test_post_plate_out_of_range_fails(capsys, tmp_path, columns):
    broken = columns.copy()
    time = broken[:, 0]
    span = (time > 100.1 * loop_record.PERIOD) & (time < 100.2 * loop_record.PERIOD)
    broken[span, 4] = 1.5
    path = tmp_path / "loop.dat"
    loop_record.write(path, broken)
    code, out, err = run_post(capsys, path)
    assert code == 1 and out == ""
    assert "plate intp at 1.500 V" in err


def test_post_plate_during_warmup_accepted(capsys, tmp_path, columns):
    broken = columns.copy()
    time = broken[:, 0]
    broken[(time > 10.1 * loop_record.PERIOD) & (time < 10.2 * loop_record.PERIOD), 5] = 0.2
    path = tmp_path / "loop.dat"
    loop_record.write(path, broken)
    code, _, err = run_post(capsys, path)
    assert code == 0, err


def test_post_missing_file_fails(capsys, tmp_path):
    code, out, err = run_post(capsys, tmp_path / "loop.dat")
    assert code == 1 and out == ""
    assert "loop.dat not found" in err


def test_post_missing_log_fails(capsys, loop_file):
    loop_file.with_name("run.log").unlink()
    code, out, err = run_post(capsys, loop_file)
    assert code == 1 and out == ""
    assert "run.log not found" in err


def test_post_log_without_time_fails(capsys, loop_file):
    loop_file.with_name("run.log").write_text("Total analysis time (seconds) = soon\n")
    code, out, err = run_post(capsys, loop_file)
    assert code == 1 and out == ""
    assert "no 'Total analysis time' line" in err


def test_post_without_path_or_directory_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = run_post(capsys)
    assert code == 1 and out == ""
    assert "SIGNOFF_DIR" in err


@pytest.mark.parametrize("damage, message", [
    (lambda lines: [], "is empty"),
    (lambda lines: lines[:1], "fewer than two data rows"),
    (lambda lines: [" ".join(lines[0].split()[:8])] + lines[1:], "header has 8 names"),
    (lambda lines: lines[1:], "first line is data"),
    (lambda lines: lines[:-1] + [lines[-1][:40]], "truncated or garbled"),
    (lambda lines: lines[:500] + [lines[500].replace("e", "x", 1)] + lines[501:], "not a number"),
    (lambda lines: lines[:500] + [" ".join(["nan"] + lines[500].split()[1:])] + lines[501:], "NaN"),
])
def test_post_garbled_file_fails(capsys, loop_file, damage, message):
    lines = loop_file.read_text().splitlines()
    loop_file.write_text("\n".join(damage(lines)) + "\n" if damage(lines) else "")
    code, out, err = run_post(capsys, loop_file)
    assert code == 1 and out == ""
    assert message in err


# ---------------------------------------------------------------------------
# Model figures of the post script
# ---------------------------------------------------------------------------

def fake_model(monkeypatch, phase, formula_step, chop=0):
    def block_parameters(header, netlist, folder, celsius, jobs=2):
        assert (header, netlist, celsius) == ("corner.spice", "cells.spice", 125.0)
        return blocks.Blocks({"gm1": 3e-4}, [("gm1_us", "300.0000")], None)

    def agreement(waves, parameters, folder, binary=None, chop=0):
        assert chop == expected
        return model.Agreement(phase, 11e-3, formula_step, 75.0, 80e-6, 75.0)

    expected = chop

    monkeypatch.setattr(blocks, "block_parameters", block_parameters)
    monkeypatch.setattr(model, "agreement", agreement)
    for name, value in (("SIGNOFF_HEADER", "corner.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_TEMP", "125")):
        monkeypatch.setenv(name, value)


@pytest.mark.parametrize("offset", [0.4, -0.3])
def test_post_model_gap_sign(capsys, loop_file, monkeypatch, offset):
    code, out, _ = run_post(capsys, loop_file)
    transistors = float(dict(line.split(" = ") for line in out.splitlines())["phase_deg"])
    step = float(dict(line.split(" = ") for line in out.splitlines())["step_mv"]) * 1e-3

    fake_model(monkeypatch, transistors + offset, step / 1.08)
    code, out, err = run_post(capsys, loop_file, with_model=True)
    assert code == 0, err
    values = dict(line.split(" = ") for line in out.splitlines())
    assert float(values["signed_model_gap_deg"]) == pytest.approx(offset, abs=1e-3)
    assert float(values["model_gap_deg"]) == pytest.approx(abs(offset), abs=1e-3)
    assert float(values["signed_step_formula_gap_pct"]) == pytest.approx(8.0, abs=0.01)
    assert float(values["formula_step_mv"]) == pytest.approx(step / 1.08 * 1e3, rel=1e-3)
    assert values["block_gm1_us"] == "300.0000"


@pytest.mark.parametrize("offset", [0.4, -0.3])
def test_post_model_in_inverted_state(capsys, inverted_file, monkeypatch, offset):
    code, out, _ = run_post(capsys, inverted_file, "--chop", 1)
    values = dict(line.split(" = ") for line in out.splitlines())
    transistors, step = float(values["phase_deg"]), float(values["step_mv"]) * 1e-3

    fake_model(monkeypatch, transistors + offset, -step / 1.08, chop=1)
    code, out, err = run_post(capsys, inverted_file, "--chop", 1, with_model=True)
    assert code == 0, err
    values = dict(line.split(" = ") for line in out.splitlines())
    assert float(values["signed_model_gap_deg"]) == pytest.approx(offset, abs=1e-3)
    assert float(values["signed_step_formula_gap_pct"]) == pytest.approx(8.0, abs=0.01)


def test_post_model_without_header_fails(capsys, loop_file, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    code, out, err = run_post(capsys, loop_file, with_model=True)
    assert code == 1
    printed = [line.split(" = ")[0] for line in out.splitlines()]
    assert printed[:2] == ["chop", "density"] and "cpu_s" in printed
    assert not [name for name in printed if name.startswith("model_")]
    assert "SIGNOFF_HEADER" in err
