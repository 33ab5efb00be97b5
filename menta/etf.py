# ---------------------------------------------------------------------------
# etf.py      electrothermal filter bench model generator
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import numpy as np


# ---------------------------------------------------------------------------
# Silicon and geometry
# ---------------------------------------------------------------------------

CONDUCTIVITY = 148.0        # W/(m K)
DIFFUSIVITY  = 0.89e-4      # m^2/s at 300 K
EXPONENT     = 1.8          # D goes as T^-1.8
FREQUENCY    = 85e3         # Hz
SPACING      = 24e-6        # m, heater to thermopile
HEATER       = 1600.0       # ohm
THERMOPILE   = 5000.0       # ohm
AMPLITUDE    = 80e-6        # V, EMF fundamental at 1 mW mean and 27 C
MEAN_POWER   = 1e-3         # W

# Heat enters at a small inner radius, so the phase at the thermopile is the
# point-source value within about (inner / delta)^2 rad.
INNER        = 0.25e-6      # m
GROWTH       = 1.1          # inner shells, ratio of successive radii
SHELLS_PER_DELTA = 12       # outer shells per diffusion length at 125 C
OUTER_DELTAS = 8            # outer radius in diffusion lengths at -40 C

COLD, ROOM, HOT = -40.0, 27.0, 125.0


def diffusivity(celsius):
    return DIFFUSIVITY * ((celsius + 273.15) / 300.0) ** -EXPONENT


def diffusion_length(celsius, frequency=FREQUENCY):
    return math.sqrt(diffusivity(celsius) / (math.pi * frequency))


def ideal_phase(celsius, frequency=FREQUENCY):
    """Point-source lag (degrees) at the thermopile, s sqrt(pi f / D)."""
    return math.degrees(SPACING / diffusion_length(celsius, frequency))


# ---------------------------------------------------------------------------
# Ladder
# ---------------------------------------------------------------------------

def radii():
    step = diffusion_length(HOT) / SHELLS_PER_DELTA
    outer = OUTER_DELTAS * diffusion_length(COLD)
    points = [INNER]
    while points[-1] * (GROWTH - 1) < step:
        points.append(points[-1] * GROWTH)

    # Uniform shells land one node exactly on the thermopile radius
    start = points[-1]
    count = math.ceil((SPACING - start) / step)
    points += list(start + (SPACING - start) * np.arange(1, count + 1) / count)
    count = math.ceil((outer - SPACING) / step)
    points += list(SPACING + (outer - SPACING) * np.arange(1, count + 1) / count)
    return np.array(points)


def shells(points):
    """Thermal resistances between nodes and capacitances per node at 300 K.

    Node i holds the shell between the midpoints around it; the last node is
    ambient and holds none.
    """
    heat_capacity = CONDUCTIVITY / DIFFUSIVITY
    resistance = (1 / points[:-1] - 1 / points[1:]) / (2 * math.pi * CONDUCTIVITY)
    middle = 0.5 * (points[:-1] + points[1:])
    low = np.concatenate(([points[0]], middle[:-1]))
    capacitance = 2 * math.pi / 3 * heat_capacity * (middle ** 3 - low ** 3)
    return resistance, capacitance


def thermopile_node(points):
    index = int(np.argmin(np.abs(points - SPACING)))
    if abs(points[index] - SPACING) > 1e-12:
        raise ValueError("no ladder node at the thermopile radius")
    return index


def response(points, celsius, frequency=FREQUENCY):
    """Temperature phasor (K/W) at every node for heat into the first."""
    resistance, capacitance = shells(points)
    capacitance = capacitance * ((celsius + 273.15) / 300.0) ** EXPONENT
    size = len(points) - 1
    conductance = 1 / resistance
    matrix = np.zeros((size, size), dtype=complex)
    for i in range(size):
        matrix[i, i] += conductance[i] + 2j * math.pi * frequency * capacitance[i]
        if i + 1 < size:
            matrix[i + 1, i + 1] += conductance[i]
            matrix[i, i + 1] -= conductance[i]
            matrix[i + 1, i] -= conductance[i]
    source = np.zeros(size, dtype=complex)
    source[0] = 1.0
    return np.linalg.solve(matrix, source)


def figures(points):
    """Sensitivity (V/K), and lag (deg) and EMF fundamental (V) per temperature."""
    node = thermopile_node(points)
    fundamental_power = 4 / math.pi * MEAN_POWER
    room = response(points, ROOM)[node]
    sensitivity = AMPLITUDE / (fundamental_power * abs(room))
    table = {}
    for celsius in (COLD, ROOM, HOT):
        phasor = response(points, celsius)[node]
        table[celsius] = (-math.degrees(np.angle(phasor)), sensitivity * fundamental_power * abs(phasor))
    steady = MEAN_POWER * (1 / SPACING - 1 / points[-1]) / (2 * math.pi * CONDUCTIVITY)
    return sensitivity, table, sensitivity * steady


# ---------------------------------------------------------------------------
# Waveform analysis
# ---------------------------------------------------------------------------

def fundamental(time, values, frequency, start, cycles, points_per_cycle=2000):
    """Phasor X of the fundamental, values ~ Re(X exp(j w t)), over whole cycles.

    An offset and a linear drift are fitted together with the sinusoid, so a
    DC part that is still settling does not leak into the phasor.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    stop = start + cycles / frequency
    if time.size < 2 or time[0] > start or time[-1] < stop:
        raise ValueError(f"waveform does not cover {start:g} s to {stop:g} s")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("waveform holds non-finite values")
    uniform = start + np.arange(cycles * points_per_cycle + 1) / (frequency * points_per_cycle)
    inside = time[(time > start) & (time < stop)]
    grid = np.union1d(uniform[uniform < stop], np.concatenate((inside, [stop])))
    sampled = np.interp(grid, time, values)

    # Least squares in the integral sense, the sample points kept so that
    # edges are not moved to the resampling grid
    angle = 2 * math.pi * frequency * grid
    basis = np.stack([np.ones_like(grid), (grid - start) * frequency / cycles - 0.5,
                      np.cos(angle), np.sin(angle)])
    weight = np.zeros_like(grid)
    weight[1:] += 0.5 * np.diff(grid)
    weight[:-1] += 0.5 * np.diff(grid)
    gram = (basis * weight) @ basis.T
    projection = (basis * weight) @ sampled
    coefficients = np.linalg.solve(gram, projection)
    return complex(coefficients[2], -coefficients[3])


def lag(reference, signal):
    """Degrees by which the signal phasor lags the reference, in (-180, 180]."""
    degrees = math.degrees(np.angle(reference / signal))
    return degrees if degrees > -180 else degrees + 360


# ---------------------------------------------------------------------------
# Subcircuit text
# ---------------------------------------------------------------------------

def subcircuit():
    points = radii()
    resistance, capacitance = shells(points)
    node = thermopile_node(points)
    sensitivity, table, dc = figures(points)
    count = len(points) - 1

    def name(i):
        return "0" if i == count else f"t{i}"

    rule = "* " + "-" * 75
    lines = [
        rule,
        "* menta_etf.spice      electrothermal filter bench model",
        rule,
        "* Hemispherical shells around a point heater in silicon, 1 V = 1 K and",
        "* 1 A = 1 W on the thermal nodes. Figures at 85 kHz, 1 mW mean power:",
        "*",
        f"*   thermal conductivity     {CONDUCTIVITY:g} W/(m K), D(300 K) {DIFFUSIVITY * 1e4:g} cm2/s, D ~ T^-{EXPONENT:g}",
        f"*   shells                   {count}, from {points[0] * 1e6:g} um to {points[-1] * 1e6:.1f} um (ambient)",
        f"*   thermopile radius        {SPACING * 1e6:g} um, node t{node}",
        f"*   sensitivity              {sensitivity * 1e3:.4f} mV/K",
        f"*   EMF at DC                {dc * 1e3:.3f} mV",
        "*",
        "*   tetf (C)   lag (deg)   s sqrt(pi f/D)   EMF fundamental (uV)",
    ]
    for celsius, (phase, amplitude) in table.items():
        lines.append(f"*   {celsius:>8g}   {phase:>9.2f}   {ideal_phase(celsius):>14.2f}   {amplitude * 1e6:>20.1f}")
    lines += [
        "",
        ".subckt menta_etf hp hn tp tn emf tetf=27 emf_dc=0",
        ".param heat_capacity_scale = {pow((tetf + 273.15) / 300, %g)}" % EXPONENT,
        "",
        "* Heater",
        f"rheat hp hn {HEATER:g}",
        "bheat 0 t0 i = v(hp, hn) * v(hp, hn) / %g" % HEATER,
        "",
        "* Thermopile",
        "* emf_dc (V) is a DC part of the sensor in series with the EMF, for",
        "* offset runs. The probe emf and the pins carry it alike.",
        f"eemf emf emfdc t{node} 0 {sensitivity:.6e}",
        "vemfdc emfdc 0 {emf_dc}",
        f"ethermopile tpi tpdc t{node} 0 {sensitivity:.6e}",
        "vthermopiledc tpdc tn {emf_dc}",
        f"rthermopile tpi tp {THERMOPILE:g}",
        "",
        "* Shells, noiseless because they stand for heat and not for charge",
    ]
    for i in range(count):
        lines.append(f"r{i} {name(i)} {name(i + 1)} {resistance[i]:.6e} noisy=0")
    for i in range(count):
        lines.append(f"c{i} t{i} 0 {{{capacitance[i]:.6e} * heat_capacity_scale}}")
    lines += [".ends menta_etf", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m menta.etf")
    parser.add_argument("output", nargs="?", default="build/etf/menta_etf.spice")
    arguments = parser.parse_args(argv)
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(subcircuit())
    print(f"{output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
