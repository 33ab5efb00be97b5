# ---------------------------------------------------------------------------
# loop_record.py      synthetic loop bench records
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from menta.measure import STROBES, WARMUP

PERIOD    = 1 / 85e3
PERIODS   = WARMUP + STROBES
POINTS    = 400            # uniform points per period, edges added
RAMP      = 1e-9
VDD       = 1.8
VCMO      = 0.9
GAIN      = 0.4e-3 / 20e-12  # Gm / C, 1/s
AMPLITUDE = 80e-6
EMF_DC    = 0.2e-3
COMMON    = 2e-3           # plate common mode above vcmo
DECISION  = 2e-9           # comparator delay after the strobe edge

STROBE_DEG = 258.75
STROBE_END = 303.75
REF_LO     = (135.0, 315.0)
REF_HI     = (202.5, 382.5)


def edge_time(n):
    """Crossing of the drive's rising edge n through vdd/2."""
    return n * PERIOD + RAMP / 2


def pulse(time, rises, falls):
    """0/1 waveform with linear ramps of RAMP starting at the given times."""
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        level += np.clip((time - rise) / RAMP, 0, 1) - np.clip((time - fall) / RAMP, 0, 1)
    return level


def grid(extra):
    uniform = np.arange(PERIODS * POINTS + 1) * PERIOD / POINTS
    marks = np.concatenate([extra, extra + RAMP])
    marks = marks[(marks >= 0) & (marks <= uniform[-1])]
    return np.union1d(uniform, marks)


def record(phase_deg=75.0, bit_shift=0, chop=0, emf_dc=EMF_DC):
    """Columns of an ideal sigma-delta with a sinusoidal EMF lagging the heater input.

    The integrator follows GAIN times the integral of EMF times the reference
    selected at each strobe, and is held at zero until the second strobe. With
    chop 1 the heater input is the inverted drive, so the EMF's AC part turns
    over, and the select is the decision inverted.
    """
    periods = np.arange(PERIODS + 1)
    starts = periods * PERIOD
    strobe_rise = starts + (STROBE_DEG / 360) * PERIOD
    strobe_fall = starts + (STROBE_END / 360) * PERIOD
    lo = [starts + (d / 360) * PERIOD + RAMP / 2 for d in REF_LO]
    hi = [starts + (d / 360) * PERIOD + RAMP / 2 for d in REF_HI]
    strobes = strobe_rise + RAMP / 2
    time = grid(np.concatenate([starts, starts + PERIOD / 2, strobe_rise, strobe_fall,
                                strobe_rise + DECISION, lo[0], lo[1], hi[0], hi[1], strobes]))

    omega = 2 * math.pi / PERIOD
    emf = emf_dc + AMPLITUDE * np.sin(omega * (time - RAMP / 2) - math.radians(phase_deg + 180 * chop))

    # Integrator, window by window, the sign taken at segment midpoints
    middle = 0.5 * (time[1:] + time[:-1])
    piece = np.diff(time) * 0.5 * (emf[1:] + emf[:-1])
    volts = np.zeros_like(time)
    bits = np.zeros(PERIODS + 1, dtype=int)
    value = 0.0
    for j in range(1, PERIODS):
        if strobes[j] > time[-1]:
            break
        bits[j] = int(value > 0) ^ chop
        edges = hi if bits[j] else lo
        inside = (middle >= strobes[j]) & (middle < min(strobes[j + 1], time[-1]))
        high = np.zeros(np.count_nonzero(inside), dtype=bool)
        for owner in (j - 1, j, j + 1):
            high |= (middle[inside] >= edges[0][owner]) & (middle[inside] < edges[1][owner])
        steps = np.where(high, 1.0, -1.0) * piece[inside]
        running = value + GAIN * np.cumsum(steps)
        positions = np.nonzero(inside)[0] + 1
        volts[positions] = running
        value = running[-1]
        after = time > strobes[j + 1] if j + 1 <= PERIODS else time > time[-1]
        volts[after] = value

    shown = np.roll(bits, bit_shift)
    decisions = strobe_rise + DECISION
    bit = VDD * pulse(time, decisions[:-1][shown[:-1] == 1], decisions[1:][shown[:-1] == 1])

    drive = VDD * pulse(time, starts, starts + PERIOD / 2)
    strobe = VDD * pulse(time, strobe_rise, strobe_fall)
    vdd = VDD + 1e-3 * np.sin(omega * time)
    vcmo = np.full_like(time, VCMO)
    intp = VCMO + COMMON + volts / 2
    intn = VCMO + COMMON - volts / 2
    return np.column_stack([time, drive, strobe, bit, intp, intn, emf, vcmo, vdd])


ANALYSIS_SECONDS = 123.4


def write(path, columns):
    """loop.dat as wrdata writes it, and the simulator log beside it."""
    header = "time v(drive) v(strobe) v(bit) v(xro.intp) v(xro.intn) v(emf) v(vcmo) v(vddi)"
    np.savetxt(path, columns, fmt="% .9e", header=header, comments="")
    Path(path).with_name("run.log").write_text(
        "No. of Data Rows : 1000\n"
        f"Total analysis time (seconds) = {ANALYSIS_SECONDS}\n")


def ideal_density(phase_deg):
    """Density of the ideal loop on a pure sinusoid, the loop's sine law."""
    low = math.sin(math.radians(phase_deg - 45))
    high = math.sin(math.radians(112.5 - phase_deg))
    return low / (low + high)
