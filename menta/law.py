# ---------------------------------------------------------------------------
# law.py      temperature law table and its fixed-point model
# ---------------------------------------------------------------------------

import argparse
import functools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from numpy.polynomial import Polynomial
from scipy.interpolate import PchipInterpolator

from menta.model import DROP
from menta.reading import etf_reading

# ---------------------------------------------------------------------------
# Contract
# ---------------------------------------------------------------------------
LOW_CELSIUS      = -55.0
HIGH_CELSIUS     = 150.0
X_BITS           = 24
RECIPROCAL_BITS  = 20
OSRS             = (64, 4096)
TRIM_LOW         = -512
TRIM_HIGH        = 511
TEMPERATURE_BITS = 16
FAST_SHIFT       = 12           # N = 64 counts are scaled by 4096 to the 2^24 of N = 4096

# ---------------------------------------------------------------------------
# Table search
# ---------------------------------------------------------------------------
BUDGET        = 0.004           # K, worst law error before the output rounding
ORDERS        = (1, 2, 3)
SEGMENT_BITS  = range(1, 9)
FRACTION_BITS = range(1, 17)
FIT_SAMPLES   = 4001            # per segment
LAWSON_STEPS  = 40
SEARCH_STRIDE = 16              # x step while searching; the chosen table is checked at every x

# menta_temperature shares one multiplier that takes two bits a strobe
# period, so each order costs time and not area. Tables are ranked by their
# coefficient bits, among those that convert within 40 periods; that leaves
# margin within the 64 periods between counts at N = 64.
MULTIPLIER_BITS = 2
PERIOD_BUDGET   = 40

# The inverse law is sampled 1 K beyond each end, so that the ends of the
# range are interpolated and never extrapolated. A step of 0.1 K reproduces
# brentq inversion within 1e-8 K.
SAMPLE_TENTHS = (-560, 1510)


class LawError(Exception):
    pass


# ---------------------------------------------------------------------------
# Exact law
# ---------------------------------------------------------------------------

def ideal_density(celsius):
    """Bit density of the ideal loop on the bench ETF at a temperature."""
    return (etf_reading(celsius) - 45.0) / 67.5


@functools.lru_cache(maxsize=None)
def inverse_law():
    celsius = np.arange(SAMPLE_TENTHS[0], SAMPLE_TENTHS[1] + 1) / 10
    density = np.array([ideal_density(value) for value in celsius])
    if not np.all(np.diff(density) > 0):
        raise LawError("the ideal density does not rise monotonically with temperature")
    return PchipInterpolator(density, celsius, extrapolate=False)


def exact_temperature(density):
    """Celsius whose ideal density this is; a scalar or an array."""
    law = inverse_law()
    values = np.asarray(density, dtype=float)
    if values.size == 0:
        raise LawError("no density given")
    if not np.all(np.isfinite(values)) or values.min() < law.x[0] or values.max() > law.x[-1]:
        raise LawError(f"density outside {law.x[0]:.6f} to {law.x[-1]:.6f}, "
                       f"the law's span of {SAMPLE_TENTHS[0] / 10:g} to {SAMPLE_TENTHS[1] / 10:g} C")
    result = law(values)
    return float(result) if result.ndim == 0 else result


@functools.lru_cache(maxsize=None)
def x_range():
    """X_LOW and X_HIGH, the densities of -55 C (floor) and 150 C (ceil) times 2^24."""
    return (math.floor(ideal_density(LOW_CELSIUS) * 2 ** X_BITS),
            math.ceil(ideal_density(HIGH_CELSIUS) * 2 ** X_BITS))


# ---------------------------------------------------------------------------
# Fixed point
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    drop: int
    reciprocal_bits: int
    reciprocal_coarse: int
    reciprocal_fine: int
    x_low: int
    x_high: int
    segment_bits: int
    order: int
    fraction_bits: int
    coefficient_width: int
    accumulator_width: int
    coefficients: tuple         # [segment][power]


def full_scale(osr, chopped, drop=DROP):
    """Count of a density of one: N (N - 2 DROP) chopped, N^2 otherwise."""
    if osr not in OSRS:
        raise LawError(f"osr {osr!r} is neither 64 nor 4096")
    return osr * (osr - 2 * drop) if chopped else osr * osr


def reciprocal(osr, drop=DROP):
    """round(2^20 N / (N - 2 DROP)), in integers."""
    numerator = osr << RECIPROCAL_BITS
    denominator = osr - 2 * drop
    return (2 * numerator + denominator) // (2 * denominator)


def signed_width(low, high):
    """Bits of the two's complement word that holds every value from low to high."""
    return max((-int(low) - 1).bit_length() if low < 0 else 0, int(high).bit_length()) + 1


def horner(coefficients, segment_bits, order, x, track=False):
    """Accumulator of steps 5 and 6 for clamped x (int64 arrays), and its extremes if asked."""
    shift = X_BITS - segment_bits
    segment = x >> shift
    v = x & ((1 << shift) - 1)
    acc = coefficients[segment, order]
    extremes = [acc.min(), acc.max()]
    for power in range(order - 1, -1, -1):
        product = acc * v
        acc = (product >> shift) + coefficients[segment, power]
        if track:
            extremes += [product.min(), product.max(), acc.min(), acc.max()]
    return (acc, min(extremes), max(extremes)) if track else acc


def law_accumulator(table, x):
    """acc of step 6 for densities x * 2^-24 (steps 4 to 6)."""
    x = np.clip(np.asarray(x, dtype=np.int64), table.x_low, table.x_high)
    return horner(np.array(table.coefficients, dtype=np.int64), table.segment_bits, table.order, x)


def position(table, count, osr, chopped):
    """Density * 2^24 of a count before the clamp (steps 1 to 3)."""
    scaled = int(count) << FAST_SHIFT if osr == 64 else int(count)
    if not chopped:
        factor = 1 << table.reciprocal_bits
    else:
        factor = table.reciprocal_coarse if osr == 64 else table.reciprocal_fine
    return (scaled * factor) >> table.reciprocal_bits


def fixed_temperature(table, count, osr, chopped, trim):
    """Temperature in 1/64 K of a count, step for step as the RTL."""
    if chopped not in (0, 1):
        raise LawError(f"chopped {chopped!r} is neither 0 nor 1")
    scale = full_scale(osr, chopped, table.drop)
    if not isinstance(count, (int, np.integer)) or not 0 <= count <= scale:
        raise LawError(f"count {count!r} outside 0 to {scale}")
    if not isinstance(trim, (int, np.integer)) or not TRIM_LOW <= trim <= TRIM_HIGH:
        raise LawError(f"trim {trim!r} outside {TRIM_LOW} to {TRIM_HIGH}")

    acc = int(law_accumulator(table, [position(table, count, osr, chopped)])[0])
    t = (acc + (1 << (table.fraction_bits - 1))) >> table.fraction_bits

    word = 1 << TEMPERATURE_BITS
    return (t + int(trim) + word // 2) % word - word // 2


# ---------------------------------------------------------------------------
# Fit and quantization
# ---------------------------------------------------------------------------

def segment_span(segment, segment_bits, x_low, x_high):
    shift = X_BITS - segment_bits
    return max(segment << shift, x_low), min(((segment + 1) << shift) - 1, x_high)


def near_minimax(u, values, order):
    """Lawson's reweighted least squares, which moves the fit towards equal ripple."""
    weights = np.ones_like(u)
    for _ in range(LAWSON_STEPS):
        poly = Polynomial.fit(u, values, order, w=np.sqrt(weights))
        error = np.abs(poly(u) - values)
        if error.max() == 0:
            break
        weights = weights * error
        weights /= weights.sum()
    return poly


def fit_segments(order, segment_bits, x_low, x_high):
    """Near-minimax polynomials in u = v / 2^VB over each segment's part of the range."""
    shift = X_BITS - segment_bits
    fits = {}
    for segment in range(x_low >> shift, (x_high >> shift) + 1):
        start, stop = segment_span(segment, segment_bits, x_low, x_high)
        x = np.linspace(start, stop, FIT_SAMPLES)
        u = (x - (segment << shift)) / 2 ** shift
        celsius = exact_temperature(x / 2 ** X_BITS)
        # Fitted in a scaled variable and converted, because an end segment
        # may hold only a sliver of u.
        if stop - start < order:
            poly = Polynomial([celsius.mean()])
        else:
            poly = near_minimax(u, celsius, order).convert()
        power = np.zeros(order + 1)
        power[:len(poly.coef)] = poly.coef
        fits[segment] = power
    return fits


def quantize(fits, segment_bits, order, fraction_bits, x_grid, exact):
    """Integer coefficients, each segment's constant term centred on its own error."""
    lsb = 2.0 ** -fraction_bits / 64
    coefficients = np.zeros((1 << segment_bits, 4), dtype=np.int64)
    for segment, power in fits.items():
        coefficients[segment, :order + 1] = np.round(power / lsb)

    shift = X_BITS - segment_bits
    acc = horner(coefficients, segment_bits, order, x_grid)
    error = acc - exact / lsb
    segments = x_grid >> shift
    for segment in fits:
        inside = error[segments == segment]
        coefficients[segment, 0] -= int(np.round((inside.max() + inside.min()) / 2))
    return coefficients


def worst_error(coefficients, segment_bits, order, fraction_bits, x_grid, exact):
    acc = horner(coefficients, segment_bits, order, x_grid)
    return float(np.max(np.abs(acc * (2.0 ** -fraction_bits / 64) - exact)))


@functools.lru_cache(maxsize=None)
def search_grid():
    """Every SEARCH_STRIDE-th x of the range, its ends and every segment edge, with the exact law."""
    x_low, x_high = x_range()
    edges = [edge for bits in SEGMENT_BITS for segment in range(1 << bits)
             for edge in ((segment << (X_BITS - bits)) - 1, segment << (X_BITS - bits))]
    x = np.concatenate([np.arange(x_low, x_high + 1, SEARCH_STRIDE), [x_high], edges]).astype(np.int64)
    x = np.unique(x[(x >= x_low) & (x <= x_high)])
    return x, exact_temperature(x / 2 ** X_BITS)


@functools.lru_cache(maxsize=None)
def every_x():
    x_low, x_high = x_range()
    x = np.arange(x_low, x_high + 1, dtype=np.int64)
    return x, exact_temperature(x / 2 ** X_BITS)


@dataclass(frozen=True)
class Candidate:
    order: int
    segment_bits: int
    segments: int               # segments that the clamped x reaches
    fraction_bits: int          # 0 where no F meets the budget
    error: float                # K, worst fixed-point error, or the fit's own if no F meets it
    coefficient_width: int
    coefficients: object = None

    @property
    def passes(self):
        return self.fraction_bits > 0 and self.error <= BUDGET


@functools.lru_cache(maxsize=None)
def candidate(order, segment_bits):
    """Smallest F that meets the budget on the search grid, for one order and segment count."""
    x_low, x_high = x_range()
    x_grid, exact = search_grid()
    fits = fit_segments(order, segment_bits, x_low, x_high)
    segments = len(fits)

    shift = X_BITS - segment_bits
    u = (x_grid & ((1 << shift) - 1)) / 2 ** shift
    power = np.array([fits[segment] for segment in x_grid >> shift])
    fitted = sum(power[:, k] * u ** k for k in range(order + 1))
    fit_error = float(np.max(np.abs(fitted - exact)))
    if fit_error > BUDGET:
        return Candidate(order, segment_bits, segments, 0, fit_error, 0)

    for fraction_bits in FRACTION_BITS:
        coefficients = quantize(fits, segment_bits, order, fraction_bits, x_grid, exact)
        error = worst_error(coefficients, segment_bits, order, fraction_bits, x_grid, exact)
        if error <= BUDGET:
            width = signed_width(coefficients.min(), coefficients.max())
            return Candidate(order, segment_bits, segments, fraction_bits, error, width, coefficients)
    return Candidate(order, segment_bits, segments, 0, fit_error, 0)


@functools.lru_cache(maxsize=None)
def candidates():
    """Per order, segment counts from the fewest up to the first that meets the budget."""
    rows = []
    for order in ORDERS:
        for segment_bits in SEGMENT_BITS:
            rows.append(candidate(order, segment_bits))
            if rows[-1].passes:
                break
    return tuple(rows)


def accepted(row):
    """Within the budget at every x, with codes that never fall as x rises."""
    return row.passes and accepted_at(row.order, row.segment_bits)


@functools.lru_cache(maxsize=None)
def accepted_at(order, segment_bits):
    table = table_at(order, segment_bits)
    return law_error(table) <= BUDGET and monotonic(table)


@functools.lru_cache(maxsize=None)
def table_at(order, segment_bits):
    return table_of(candidate(order, segment_bits))


def conversion_periods(order, segment_bits):
    """Strobe periods of the multiplies: the normalisation and one per order."""
    normalise = -(-(RECIPROCAL_BITS + 1) // MULTIPLIER_BITS)
    horner_step = -(-(X_BITS - segment_bits) // MULTIPLIER_BITS)
    return normalise + order * horner_step


def rom_bits(row):
    return row.segments * (row.order + 1) * row.coefficient_width


def table_of(row):
    x_low, x_high = x_range()
    x, _ = every_x()
    _, low, high = horner(row.coefficients, row.segment_bits, row.order, x, track=True)
    if signed_width(low, high) > 63:
        raise LawError("the Horner products overflow the model's 64-bit integers")
    used = row.coefficients[:, :row.order + 1]
    coefficients = tuple(tuple(int(value) for value in segment) for segment in used)
    return Table(drop=DROP, reciprocal_bits=RECIPROCAL_BITS,
                 reciprocal_coarse=reciprocal(64), reciprocal_fine=reciprocal(4096),
                 x_low=x_low, x_high=x_high, segment_bits=row.segment_bits, order=row.order,
                 fraction_bits=row.fraction_bits,
                 coefficient_width=signed_width(used.min(), used.max()),
                 accumulator_width=signed_width(low, high), coefficients=coefficients)


def law_error(table):
    """Worst |acc / 2^F / 64 - exact| in K over every x from X_LOW to X_HIGH."""
    x, exact = every_x()
    acc = law_accumulator(table, x)
    return float(np.max(np.abs(acc * (2.0 ** -table.fraction_bits / 64) - exact)))


def monotonic(table):
    """Whether the rounded code of step 7 never falls as x rises from X_LOW to X_HIGH."""
    x, _ = every_x()
    acc = law_accumulator(table, x)
    code = (acc + (1 << (table.fraction_bits - 1))) >> table.fraction_bits
    return bool(np.all(np.diff(code) >= 0))


@functools.lru_cache(maxsize=None)
def build_table():
    """Cheapest table within the budget: fewest coefficient bits among those quick enough."""
    # The search grid skips x, so a table is taken only once every x meets the
    # budget. Adjacent segments may disagree at their edge, so the codes are
    # checked for monotonicity as well.
    passing = sorted((row for row in candidates()
                      if row.passes and conversion_periods(row.order, row.segment_bits) <= PERIOD_BUDGET),
                     key=lambda row: (rom_bits(row), row.order, row.fraction_bits))
    for row in passing:
        if accepted(row):
            return table_at(row.order, row.segment_bits)
    raise LawError(f"no table of order {ORDERS[-1]} or less with {1 << SEGMENT_BITS[-1]} segments "
                   f"or fewer meets {BUDGET} K")


# ---------------------------------------------------------------------------
# Package
# ---------------------------------------------------------------------------

def literal(value, width):
    return f"-{width}'sd{-value}" if value < 0 else f"{width}'sd{value}"


def package_text(table):
    constants = [
        ("int",          "DROP",              str(table.drop)),
        ("int",          "RECIPROCAL_BITS",   str(table.reciprocal_bits)),
        ("logic [20:0]", "RECIPROCAL_COARSE", f"21'd{table.reciprocal_coarse}"),
        ("logic [20:0]", "RECIPROCAL_FINE",   f"21'd{table.reciprocal_fine}"),
        ("logic [23:0]", "X_LOW",             f"24'd{table.x_low}"),
        ("logic [23:0]", "X_HIGH",            f"24'd{table.x_high}"),
        ("int",          "SEGMENT_BITS",      str(table.segment_bits)),
        ("int",          "ORDER",             str(table.order)),
        ("int",          "FRACTION_BITS",     str(table.fraction_bits)),
        ("int",          "COEFFICIENT_WIDTH", str(table.coefficient_width)),
        ("int",          "ACCUMULATOR_WIDTH", str(table.accumulator_width)),
    ]
    rule = "// " + "-" * 75
    lines = [
        rule,
        "// menta_law_pkg.sv      temperature law segment table",
        rule,
        "// Generated by python3 -m menta.law (menta/law.py). Do not edit by hand;",
        "// run make law after a change to the generator.",
        "",
        "package menta_law_pkg;",
        "",
    ]
    lines += [f"    localparam {kind:<12} {name:<17} = {value};" for kind, name, value in constants]

    segment_width = table.segment_bits
    width = table.coefficient_width
    lines += [
        "",
        f"    // Coefficients in 2^-{table.fraction_bits} of 1/64 K, by segment and power",
        f"    function automatic logic signed [COEFFICIENT_WIDTH-1:0] coefficient(",
        f"        input logic [SEGMENT_BITS-1:0] segment,",
        f"        input logic [1:0]              power",
        f"    );",
        f"        case ({{segment, power}})",
    ]
    shift = X_BITS - table.segment_bits
    entries = [(f"{{{segment_width}'d{segment}, 2'd{power}}}:",
                literal(table.coefficients[segment][power], width))
               for segment in range(table.x_low >> shift, (table.x_high >> shift) + 1)
               for power in range(table.order + 1)]
    column = max(len(label) for label, _ in entries)
    lines += [f"            {label:<{column}} coefficient = {value};" for label, value in entries]
    lines += [
        f"            {'default:':<{column}} coefficient = '0;",
        "        endcase",
        "    endfunction",
        "",
        "endpackage",
        "",
    ]
    return "\n".join(lines)


def write_package(table, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(package_text(table))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def periods(row):
    return conversion_periods(row.order, row.segment_bits)


def costs_text():
    chosen = build_table()
    lines = [f"{'order':>5} {'segments':>8} {'periods':>7} {'F':>3} {'worst K':>9} {'width':>5} {'ROM bits':>8}"]
    for row in candidates():
        if row.passes and (row.order, row.segment_bits, row.fraction_bits) == \
                (chosen.order, chosen.segment_bits, chosen.fraction_bits):
            lines.append(f"{row.order:>5} {row.segments:>8} {periods(row):>7} {row.fraction_bits:>3} "
                         f"{law_error(chosen):>9.5f} {chosen.coefficient_width:>5} {rom_bits(row):>8}"
                         f"  chosen, every x")
        elif row.passes and periods(row) > PERIOD_BUDGET:
            lines.append(f"{row.order:>5} {row.segments:>8} {periods(row):>7} {row.fraction_bits:>3} "
                         f"{row.error:>9.5f} {row.coefficient_width:>5} {rom_bits(row):>8}"
                         f"  over {PERIOD_BUDGET} periods")
        elif row.passes and not accepted(row):
            lines.append(f"{row.order:>5} {row.segments:>8} {periods(row):>7} {row.fraction_bits:>3} "
                         f"{row.error:>9.5f} {row.coefficient_width:>5} {rom_bits(row):>8}"
                         f"  codes fall as x rises, or over budget at some x")
        elif row.passes:
            lines.append(f"{row.order:>5} {row.segments:>8} {periods(row):>7} {row.fraction_bits:>3} "
                         f"{row.error:>9.5f} {row.coefficient_width:>5} {rom_bits(row):>8}")
        else:
            reason = "fit alone" if row.error > BUDGET else f"every F up to {FRACTION_BITS[-1]}"
            lines.append(f"{row.order:>5} {row.segments:>8} {periods(row):>7} {'-':>3} {row.error:>9.5f} "
                         f"{'-':>5} {'-':>8}  {reason} over {BUDGET} K")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m menta.law")
    parser.add_argument("package", nargs="?", help="SystemVerilog package to write")
    parser.add_argument("--check", metavar="PACKAGE", help="compare a committed package with the generator")
    parser.add_argument("--costs", action="store_true", help="print the candidate tables")
    arguments = parser.parse_args(argv)
    if not (arguments.package or arguments.check or arguments.costs):
        parser.error("give a package to write, --check PACKAGE or --costs")

    try:
        if arguments.costs:
            print(costs_text())
        if arguments.package:
            write_package(build_table(), arguments.package)
            print(arguments.package)
        if arguments.check:
            path = Path(arguments.check)
            if not path.is_file():
                print(f"{path}: missing", file=sys.stderr)
                return 1
            if path.read_text() != package_text(build_table()):
                print(f"{path} differs from python3 -m menta.law; run make law", file=sys.stderr)
                return 1
    except LawError as error:
        print(f"law: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
