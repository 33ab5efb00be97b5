# ---------------------------------------------------------------------------
# measure.py      loop record, corrected density and ideal loop
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Record definition
# ---------------------------------------------------------------------------

COLUMNS = ("time", "drive", "strobe", "bit", "intp", "intn", "emf", "vcmo", "vdd")

WARMUP      = 16          # periods before the first measured strobe
STROBES     = 129         # measured strobes, k = 0..128
WINDOWS     = STROBES - 1
MIN_WINDOWS = 10          # of either bit
BEFORE      = 10e-9       # s, integrator sampled ahead of the strobe edge
PLATE_LOW   = 0.45        # V
PLATE_TOP   = 0.5         # V below the local supply

STROBE_DEG = 258.75
REF_LO     = (135.0, 315.0)
REF_HI     = (202.5, 382.5)
FIRST_IDEAL_STROBE = 1    # the integrator reset is released at the second strobe

# The heater driver's input rises with drive when straight (chop 0) and falls
# with it when inverted (chop 1). Period j of the inverted state starts half a
# period early, so the ideal loop's last window ends inside the record.
HEATER_DEG = {0: 0.0, 1: -180.0}


@dataclass
class Waves:
    time:   np.ndarray
    drive:  np.ndarray
    strobe: np.ndarray
    bit:    np.ndarray
    intp:   np.ndarray
    intn:   np.ndarray
    emf:    np.ndarray
    vcmo:   np.ndarray
    vdd:    np.ndarray

    def at(self, name, times):
        return np.interp(times, self.time, getattr(self, name))


@dataclass
class Density:
    mu:         float
    step:       float
    ones:       int
    windows_lo: int
    windows_hi: int

    @property
    def phase(self):
        return 45.0 + 67.5 * self.mu


@dataclass
class Result:
    loop:         Density
    ideal:        Density
    start_volts:  float
    common_first: float

    @property
    def signed_error(self):
        return self.loop.phase - self.ideal.phase


# ---------------------------------------------------------------------------
# File
# ---------------------------------------------------------------------------

def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_waves(path):
    """The nine columns of a loop.dat written by wrdata with a header line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} not found")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].strip():
        raise MeasureError(f"{path} is empty")
    names = lines[0].split()
    if len(names) != len(COLUMNS):
        raise MeasureError(f"{path}: header has {len(names)} names, expected {len(COLUMNS)} "
                           f"({' '.join(COLUMNS)})")
    if is_number(names[0]):
        raise MeasureError(f"{path}: first line is data, expected a header of vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {len(COLUMNS)} "
                               f"(truncated or garbled file)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: a field is not a number") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")

    data = np.array(rows)
    bad = ~np.all(np.isfinite(data), axis=1)
    if bad.any():
        raise MeasureError(f"{path}:{int(np.argmax(bad)) + 2}: value is NaN or infinite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards at line {int(np.argmax(np.diff(data[:, 0]) < 0)) + 3}")
    return Waves(*data.T)


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

def edges(time, values, supply, rising=True, band=0.2):
    """Crossing times through half of the local supply, by linear interpolation.

    A crossing counts only once the signal has left a band of +-band*supply
    around the threshold on both sides, so ringing near vdd/2 gives one edge.
    """
    offset = np.asarray(values, dtype=float) - 0.5 * np.asarray(supply, dtype=float)
    if not rising:
        offset = -offset
    limit = band * np.asarray(supply, dtype=float)
    state = np.where(offset < -limit, -1, np.where(offset > limit, 1, 0))
    settled = np.nonzero(state)[0]
    levels = state[settled]
    turns = np.nonzero((levels[:-1] == -1) & (levels[1:] == 1))[0]

    times = []
    for turn in turns:
        first, last = settled[turn], settled[turn + 1]
        segment = offset[first:last + 1]
        crossings = np.nonzero((segment[:-1] < 0) & (segment[1:] >= 0))[0]
        i = first + crossings[-1]
        fraction = -offset[i] / (offset[i + 1] - offset[i])
        times.append(time[i] + fraction * (time[i + 1] - time[i]))
    return np.array(times)


def drive_period(drive_edges):
    if len(drive_edges) < 3:
        raise MeasureError(f"only {len(drive_edges)} rising edges of drive")
    intervals = np.diff(drive_edges)
    period = float(np.median(intervals))
    if np.any(np.abs(intervals - period) > 0.01 * period):
        raise MeasureError("drive edges are not evenly spaced")
    return period


def numbered(times, period, phase_deg):
    """Absolute period index of each edge that sits phase_deg into its period."""
    index = np.rint(times / period - phase_deg / 360.0).astype(int)
    if np.any(np.diff(index) != 1):
        raise MeasureError(f"edges at {phase_deg:g} degrees skip or repeat a period")
    return index


# ---------------------------------------------------------------------------
# Density
# ---------------------------------------------------------------------------

def density(volts, bits, chop=0):
    """Corrected density (N1 + dV/D)/128 of a record of strobes k = 0..128.

    volts holds V_0..V_128 and bits b_0..b_127; b_k selects the reference of
    window k, so bit 0 must step up and bit 1 down. In the inverted state
    (chop 1) the pairing turns over and D is negative.
    """
    if chop not in (0, 1):
        raise MeasureError(f"chop must be 0 or 1, not {chop!r}")
    volts = np.asarray(volts, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if len(volts) < STROBES:
        raise MeasureError(f"record holds {len(volts)} strobes, fewer than {STROBES}")
    volts = volts[:STROBES]
    if len(bits) < WINDOWS:
        raise MeasureError(f"record holds {len(bits)} bits, fewer than {WINDOWS}")
    bits = bits[:WINDOWS]
    if not np.all(np.isfinite(volts)):
        raise MeasureError("record holds NaN")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be 0 or 1")

    steps = np.diff(volts)
    low, high = steps[bits == 0], steps[bits == 1]
    if len(low) < MIN_WINDOWS or len(high) < MIN_WINDOWS:
        raise MeasureError(f"{len(low)} windows with bit 0 and {len(high)} with bit 1, "
                           f"fewer than {MIN_WINDOWS} of either")
    upward = steps if chop == 0 else -steps
    wrong = np.nonzero(((bits == 0) & (upward <= 0)) | ((bits == 1) & (upward >= 0)))[0]
    if len(wrong):
        k = int(wrong[0])
        raise MeasureError(f"bits are not paired with their steps in state chop {chop}: window {k} "
                           f"has bit {bits[k]} and steps by {steps[k]:.4g} ({len(wrong)} such windows)")

    step = float(low.mean() - high.mean())
    ones = int(bits.sum())
    mu = (ones + (volts[-1] - volts[0]) / step) / WINDOWS
    return Density(mu, step, ones, len(low), len(high))


# ---------------------------------------------------------------------------
# Transistor record
# ---------------------------------------------------------------------------

def strobe_record(waves, period):
    rising = edges(waves.time, waves.strobe, waves.vdd, rising=True)
    falling = edges(waves.time, waves.strobe, waves.vdd, rising=False)
    if len(rising) == 0:
        raise MeasureError("no rising edge of strobe")
    index = numbered(rising, period, STROBE_DEG)
    measured = (index >= WARMUP) & (index < WARMUP + STROBES)
    if measured.sum() < STROBES:
        raise MeasureError(f"{int(measured.sum())} strobes from strobe {WARMUP} on, fewer than {STROBES}")
    rising = rising[measured]

    # Bit is read on the falling edge that closes each strobe pulse
    following = np.searchsorted(falling, rising, side="right")
    if following[-1] >= len(falling):
        raise MeasureError("record ends before the last strobe falls")
    falling = falling[following]
    if np.any(falling - rising > 0.5 * period):
        raise MeasureError("a strobe pulse has no falling edge within half a period")

    sample = rising - BEFORE
    volts = waves.at("intp", sample) - waves.at("intn", sample)
    bits = (waves.at("bit", falling) > 0.5 * waves.at("vdd", falling)).astype(int)
    return sample, volts, bits


def check_plates(waves, start, stop):
    inside = (waves.time >= start) & (waves.time <= stop)
    for name in ("intp", "intn"):
        plate = getattr(waves, name)[inside]
        top = waves.vdd[inside] - PLATE_TOP
        low = np.nonzero(plate < PLATE_LOW)[0]
        high = np.nonzero(plate > top)[0]
        if len(low) or len(high):
            i = int(low[0]) if len(low) else int(high[0])
            when = waves.time[inside][i]
            raise MeasureError(f"integrator plate {name} at {plate[i]:.3f} V at t = {when * 1e6:.3f} us, "
                               f"outside its linear range {PLATE_LOW} V to vdd - {PLATE_TOP} V")


# ---------------------------------------------------------------------------
# Ideal loop
# ---------------------------------------------------------------------------

class Integral:
    """Exact integral of the piecewise-linear waveform between any two times."""

    def __init__(self, time, values):
        self.time = time
        self.values = values
        self.cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (values[1:] + values[:-1]))))

    def primitive(self, t):
        i = np.clip(np.searchsorted(self.time, t, side="right") - 1, 0, len(self.time) - 2)
        value = np.interp(t, self.time, self.values)
        return self.cumulative[i] + (t - self.time[i]) * 0.5 * (self.values[i] + value)

    def over(self, start, stop):
        return self.primitive(stop) - self.primitive(start)


class References:
    """Ideal strobes and reference windows timed from the heater input's rising
    edges, which sit phase_deg into their periods of drive."""

    def __init__(self, drive_edges, period, phase_deg=0.0):
        index = numbered(drive_edges, period, phase_deg)

        # The last period takes its length from the one before, because the
        # run stops within it.
        lengths = np.append(np.diff(drive_edges), np.diff(drive_edges)[-1])
        self.origin = {int(j): (t, length) for j, t, length in zip(index, drive_edges, lengths)}
        self.first, self.last = int(index[0]), int(index[-1])

    def at(self, j, degrees):
        t, length = self.origin[j]
        return t + degrees / 360.0 * length

    def strobe(self, j):
        return self.at(j, STROBE_DEG)

    def window(self, integral, j, bit):
        """Integral of EMF times the reference (+1 high, -1 low) from strobe j to j + 1."""
        start, stop = self.strobe(j), self.strobe(j + 1)
        high_from, high_to = REF_HI if bit else REF_LO
        inside = 0.0
        for owner in (j - 1, j, j + 1):
            if owner in self.origin:
                left = max(start, self.at(owner, high_from))
                right = min(stop, self.at(owner, high_to))
                if right > left:
                    inside += integral.over(left, right)
        return 2 * inside - integral.over(start, stop)


def heater_edges(waves, chop):
    """Rising edges of the heater driver's input, (drive XOR chop), and the
    drive phase in degrees at which they sit."""
    if chop not in HEATER_DEG:
        raise MeasureError(f"chop must be 0 or 1, not {chop!r}")
    return edges(waves.time, waves.drive, waves.vdd, rising=(chop == 0)), HEATER_DEG[chop]


def ideal_loop(waves, drive_edges, period, phase_deg=0.0):
    """Strobe voltages V_j (j = WARMUP..WARMUP + 128) and bits b_j of an ideal
    loop on the record's EMF, in volt-seconds, with its references timed from
    drive_edges at phase_deg. Bit 0 steps up."""
    references = References(drive_edges, period, phase_deg)
    last = WARMUP + STROBES - 1
    if references.first > FIRST_IDEAL_STROBE or references.last < last:
        raise MeasureError(f"drive edges cover periods {references.first} to {references.last}, "
                           f"the ideal loop needs {FIRST_IDEAL_STROBE} to {last}")
    if references.strobe(last) > waves.time[-1]:
        raise MeasureError("EMF record ends before the last ideal strobe")

    integral = Integral(waves.time, waves.emf)
    volts = [0.0]
    bits = []
    for j in range(FIRST_IDEAL_STROBE, last):
        bits.append(int(volts[-1] > 0))
        volts.append(volts[-1] + references.window(integral, j, bits[-1]))
    bits.append(int(volts[-1] > 0))

    first = WARMUP - FIRST_IDEAL_STROBE
    return np.array(volts[first:]), np.array(bits[first:first + WINDOWS])


# ---------------------------------------------------------------------------
# Whole measurement
# ---------------------------------------------------------------------------

def measure(waves, chop=0):
    """Loop and ideal densities of a record taken in state chop (0 straight,
    1 inverted). The ideal loop follows the heater input in both states."""
    if chop not in HEATER_DEG:
        raise MeasureError(f"chop must be 0 or 1, not {chop!r}")
    drive_edges = edges(waves.time, waves.drive, waves.vdd, rising=True)
    period = drive_period(drive_edges)

    sample, volts, bits = strobe_record(waves, period)
    check_plates(waves, sample[0], sample[-1] + BEFORE)
    loop = density(volts, bits, chop)

    try:
        heater, phase_deg = heater_edges(waves, chop)
        ideal = density(*ideal_loop(waves, heater, period, phase_deg))
    except MeasureError as error:
        raise MeasureError(f"ideal loop: {error}") from None

    common = 0.5 * (waves.at("intp", sample[0]) + waves.at("intn", sample[0])) - waves.at("vcmo", sample[0])
    return Result(loop, ideal, float(volts[0]), float(common))


def measure_file(path, chop=0):
    return measure(read_waves(path), chop)
