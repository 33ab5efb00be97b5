# ---------------------------------------------------------------------------
# test_etf.py      ETF bench model phase and amplitude
# ---------------------------------------------------------------------------

import math
import subprocess

import numpy as np
import pytest

from menta import etf

FREQUENCY   = 85e3
PERIOD      = 1 / FREQUENCY
SPACING     = 24e-6
DIFFUSIVITY = 0.89e-4
TEMPERATURES = [-40, 27, 125]
START, CYCLES = 30, 8

DECK = """\
* menta_etf transient
.include {model}
vdrive hp 0 pulse(0 1.8 0 2n 2n {width:.6e} {period:.6e})
xcold hp 0 tp0 0 emf0 menta_etf tetf=-40
xroom hp 0 tp1 0 emf1 menta_etf
xhot  hp 0 tp2 0 emf2 menta_etf tetf=125
.control
set num_threads=1
set wr_singlescale
tran 10n {stop:.6e} 0 20n
wrdata {output} v(hp) v(emf0) v(emf1) v(emf2) v(tp1)
.endc
.end
"""


def point_source_lag(celsius):
    diffusivity = DIFFUSIVITY * ((celsius + 273.15) / 300) ** -1.8
    return math.degrees(SPACING * math.sqrt(math.pi * FREQUENCY / diffusivity))


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    folder = tmp_path_factory.mktemp("etf")
    model = folder / "menta_etf.spice"
    assert etf.main([str(model)]) == 0
    deck = folder / "etf.sp"
    deck.write_text(DECK.format(model=model, width=PERIOD / 2 - 2e-9, period=PERIOD,
                                stop=(START + CYCLES + 1) * PERIOD, output="waves.txt"))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(folder / "waves.txt")
    assert data.shape[1] == 6
    return data


def phasors(waves):
    time, drive = waves[:, 0], waves[:, 1]
    power = drive ** 2 / 1600
    start = START * PERIOD
    reference = etf.fundamental(time, power, FREQUENCY, start, CYCLES)
    window = (time >= start) & (time <= start + CYCLES * PERIOD)
    mean_power = np.trapezoid(power[window], time[window]) / (CYCLES * PERIOD)
    emfs = [etf.fundamental(time, waves[:, 2 + k], FREQUENCY, start, CYCLES) for k in range(3)]
    return reference, mean_power, emfs


# ---------------------------------------------------------------------------
# Transient on the generated subcircuit
# ---------------------------------------------------------------------------

def test_phase_follows_point_source_law(waves):
    reference, _, emfs = phasors(waves)
    for celsius, emf in zip(TEMPERATURES, emfs):
        assert etf.lag(reference, emf) == pytest.approx(point_source_lag(celsius), abs=0.3)


def test_phase_targets(waves):
    reference, _, emfs = phasors(waves)
    lags = [etf.lag(reference, emf) for emf in emfs]
    assert lags == pytest.approx([60.0, 75.3, 97.1], abs=0.4)


def test_amplitude_at_one_milliwatt(waves):
    _, mean_power, emfs = phasors(waves)
    assert mean_power == pytest.approx(1.8 ** 2 / 3200, rel=0.01)
    peak_to_peak = 2 * abs(emfs[1]) * 1e-3 / mean_power
    assert peak_to_peak == pytest.approx(160e-6, rel=0.02)


def test_amplitude_falls_with_temperature(waves):
    _, _, emfs = phasors(waves)
    amplitudes = [abs(emf) for emf in emfs]
    assert amplitudes[0] > 1.2 * amplitudes[1] > 1.2 * 1.2 * amplitudes[2]


def test_dc_part_settled(waves):
    time = waves[:, 0]
    for k in range(3):
        means = []
        for cycle in (START, START + CYCLES - 1):
            window = (time >= cycle * PERIOD) & (time <= (cycle + 1) * PERIOD)
            means.append(np.trapezoid(waves[window, 2 + k], time[window]) / PERIOD)
        assert 0.1e-3 < means[1] < 0.3e-3
        assert abs(means[1] - means[0]) < 2e-6


def test_thermopile_open_circuit_equals_emf(waves):
    assert np.max(np.abs(waves[:, 5] - waves[:, 3])) < 1e-9


# ---------------------------------------------------------------------------
# Phase extraction
# ---------------------------------------------------------------------------

def test_lag_of_known_sinusoid():
    time = np.sort(np.random.default_rng(3).uniform(0, 12 * PERIOD, 30000))
    omega = 2 * math.pi * FREQUENCY
    reference = np.sin(omega * time)
    signal = 0.2 + 1e3 * time + 0.5 * np.sin(omega * time - math.radians(75))
    lag = etf.lag(etf.fundamental(time, reference, FREQUENCY, PERIOD, 10),
                  etf.fundamental(time, signal, FREQUENCY, PERIOD, 10))
    assert lag == pytest.approx(75.0, abs=0.01)
    assert abs(etf.fundamental(time, signal, FREQUENCY, PERIOD, 10)) == pytest.approx(0.5, rel=1e-3)


def test_lag_sign_of_leading_signal():
    time = np.linspace(0, 4 * PERIOD, 8001)
    omega = 2 * math.pi * FREQUENCY
    lag = etf.lag(etf.fundamental(time, np.sin(omega * time), FREQUENCY, 0, 4),
                  etf.fundamental(time, np.sin(omega * time + 0.5), FREQUENCY, 0, 4))
    assert lag == pytest.approx(-math.degrees(0.5), abs=0.01)


def test_short_waveform_fails():
    time = np.linspace(0, 2 * PERIOD, 100)
    with pytest.raises(ValueError, match="does not cover"):
        etf.fundamental(time, np.sin(time), FREQUENCY, 0, 4)


def test_ladder_reaches_ambient_and_thermopile():
    points = etf.radii()
    assert points[0] < 1e-6
    assert points[-1] == pytest.approx(8 * math.sqrt(DIFFUSIVITY * (233.15 / 300) ** -1.8 / (math.pi * FREQUENCY)))
    assert points[etf.thermopile_node(points)] == pytest.approx(SPACING, abs=1e-12)
    hot_length = math.sqrt(DIFFUSIVITY * (398.15 / 300) ** -1.8 / (math.pi * FREQUENCY))
    outer = np.diff(points)[points[1:] > 2e-6]
    assert np.all(outer <= hot_length / 8)


# ---------------------------------------------------------------------------
# DC part in series with the EMF
# ---------------------------------------------------------------------------

DC_DECK = """\
* menta_etf with a DC part
.include {model}
vdrive hp 0 pulse(0 1.8 0 2n 2n {width:.6e} {period:.6e})
xplain   hp 0 tp0 tn0 emf0 menta_etf tetf=125
xshifted hp 0 tp1 tn1 emf1 menta_etf tetf=125 emf_dc=-1.5m
rtn0 tn0 0 1k
rtn1 tn1 0 1k
.control
set num_threads=1
set wr_singlescale
tran 10n {stop:.6e} 0 20n
wrdata {output} v(emf0) v(emf1) v(tp0,tn0) v(tp1,tn1)
.endc
.end
"""


def test_emf_dc_shifts_probe_and_pins_alike(tmp_path):
    model = tmp_path / "menta_etf.spice"
    assert etf.main([str(model)]) == 0
    assert ".subckt menta_etf hp hn tp tn emf tetf=27 emf_dc=0" in model.read_text()
    (tmp_path / "dc.sp").write_text(DC_DECK.format(model=model, width=PERIOD / 2 - 2e-9, period=PERIOD,
                                                   stop=3 * PERIOD, output="dc.txt"))
    result = subprocess.run(["ngspice", "-b", "dc.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(tmp_path / "dc.txt")
    assert data.shape[1] == 5
    plain, shifted, pins_plain, pins_shifted = data[:, 1:].T
    assert np.ptp(plain) > 50e-6
    assert np.max(np.abs(shifted - plain + 1.5e-3)) < 1e-9
    assert np.max(np.abs(pins_shifted - pins_plain + 1.5e-3)) < 1e-9
    assert np.max(np.abs(pins_plain - plain)) < 1e-9
