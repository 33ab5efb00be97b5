# ---------------------------------------------------------------------------
# reading.py      ETF law and the ideal loop's reading of it
# ---------------------------------------------------------------------------

import math

import numpy as np
from scipy.linalg import solve_banded
from scipy.optimize import brentq

from menta import etf

HARMONICS = 15


class ModelError(Exception):
    pass


# ---------------------------------------------------------------------------
# ETF law
# ---------------------------------------------------------------------------

def ladder_response(points, celsius, frequency):
    """etf.response by a banded solve, which is what makes a search over temperature quick."""
    resistance, capacitance = etf.shells(points)
    capacitance = capacitance * ((celsius + 273.15) / 300.0) ** etf.EXPONENT
    conductance = 1 / resistance
    size = len(points) - 1
    diagonal = conductance + 2j * math.pi * frequency * capacitance
    diagonal[1:] += conductance[:-1]
    bands = np.zeros((3, size), dtype=complex)
    bands[0, 1:] = -conductance[:size - 1]
    bands[1] = diagonal
    bands[2, :-1] = -conductance[:size - 1]
    source = np.zeros(size, dtype=complex)
    source[0] = 1.0
    return solve_banded((1, 1), bands, source)


def etf_reading(celsius, harmonics=HARMONICS):
    """Reading of the ideal loop on the bench ETF at a temperature.

    The heater is driven by a square wave, so harmonic k of its power is 1/k
    of the fundamental, and each odd harmonic of the EMF is demodulated by
    the square-wave reference with weight 1/k.
    """
    points = etf.radii()
    node = etf.thermopile_node(points)
    emf = [ladder_response(points, celsius, k * etf.FREQUENCY)[node] * -1j / k
           for k in range(1, harmonics + 1, 2)]
    charges = []
    for rise in (135.0, 202.5):
        charges.append(sum(-abs(phasor) * math.sin(math.radians(k * rise) + np.angle(phasor)) / k
                           for k, phasor in zip(range(1, harmonics + 1, 2), emf)))
    low, high = charges
    if not (low > 0 > high):
        raise ModelError(f"the ETF at {celsius:g} C lies outside the loop's range")
    return 45.0 + 67.5 * low / (low - high)


def temperature(reading, low=-55.0, high=160.0):
    """Celsius whose ideal reading on the bench ETF is the given phase."""
    try:
        ends = etf_reading(low) - reading, etf_reading(high) - reading
    except ModelError:
        ends = (1.0, 1.0)
    if ends[0] * ends[1] > 0:
        raise ModelError(f"reading {reading:.3f} degrees lies outside the ETF law from {low:g} to {high:g} C")
    return brentq(lambda celsius: etf_reading(celsius) - reading, low, high, xtol=1e-6)


def slope(celsius, step=0.5):
    """Degrees per kelvin of the law at a temperature, by a central difference."""
    return (etf_reading(celsius + step) - etf_reading(celsius - step)) / (2 * step)


# ---------------------------------------------------------------------------
# EMF of the bench ETF
# ---------------------------------------------------------------------------

def ladder_emf(celsius, harmonics=HARMONICS):
    """One window of EMF coefficients from the bench ETF ladder, heater at 1 mW mean.

    The heater power is a square wave, mean P plus (4/pi) P sin(k theta) / k
    for odd k, and each harmonic reaches the thermopile through the ladder.
    """
    points = etf.radii()
    node = etf.thermopile_node(points)
    sensitivity, _, steady = etf.figures(points)
    row = np.zeros(2 + 2 * harmonics)
    row[0] = steady
    for k in range(1, harmonics + 1, 2):
        phasor = sensitivity * 4 / (math.pi * k) * etf.MEAN_POWER * \
            ladder_response(points, celsius, k * etf.FREQUENCY)[node]
        row[2 * k], row[2 * k + 1] = phasor.imag, phasor.real
    return row

