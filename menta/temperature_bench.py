# ---------------------------------------------------------------------------
# temperature_bench.py      temperature benches in Icarus, failures and law error
# ---------------------------------------------------------------------------

import argparse
import os
import random
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

PACKAGE = "rtl/menta_law_pkg.sv"
RTL     = ["rtl/menta_decimator.sv", "rtl/menta_temperature.sv", "rtl/menta_logic.sv"]

VECTOR_TOP     = "menta_temperature_tb"
VECTOR_SOURCES = [PACKAGE, "rtl/menta_temperature.sv", "benches/menta_temperature_tb.sv"]
MODES          = ["fast_straight", "fast_chopped", "precise_straight", "precise_chopped"]
VECTOR_NAMES   = (["vectors", "periods"] + [f"compared_{mode}" for mode in MODES]
                  + ["compared", "abandoned", "restarted", "conversion_periods",
                     "shortest_conversion_periods", "failures"])

LOGIC_TOP     = "menta_logic_tb"
LOGIC_SOURCES = [PACKAGE, *RTL, "benches/menta_logic_tb.sv"]
LOGIC_NAMES   = ["periods", "results_straight", "results_chopped", "failures"]

RESET_TOP     = "menta_logic_reset_tb"
RESET_SOURCES = [PACKAGE, *RTL, "benches/menta_logic_reset_tb.sv"]
RESET_NAMES   = ["samples", "temperatures", "unknown_outputs"]

# Vector kinds of the bench
CONVERT, CHANGE_AT_START, RESTART = 0, 1, 2

# (N, chopped) in the order the bench runs them. Each step changes one of
# osr_sel and chop_en, and the last returns to the first mode.
MODE_ORDER = [(64, 0), (64, 1), (4096, 1), (4096, 0)]

RANDOM_COUNTS = 1000
MIN_COMPARED  = 1000
# Whole kelvins are multiples of the output's 1/64 K, so the law's own error
# would round away on them. Thirds of a kelvin fall between output steps.
LAW_CELSIUS   = [-40 + step / 3 for step in range(3 * 165 + 1)]
TRIM_ENDS     = (-512, 0, 511)
RESTART_AFTER = (1, 10, 19)      # the shortest conversion, at 8 segment bits, takes 20
SEED          = 1
LSB_K         = 1 / 64


class BenchError(Exception):
    pass


def mode_name(osr, chopped):
    return f"{'precise' if osr == 4096 else 'fast'}_{'chopped' if chopped else 'straight'}"


# ---------------------------------------------------------------------------
# Vectors
# ---------------------------------------------------------------------------
def first_count_at(table, target, osr, chopped, full):
    """Smallest count whose position reaches target (full + 1 if none does)."""
    position = load_law().position
    low, high = 0, full + 1
    while low < high:
        middle = (low + high) // 2
        if position(table, middle, osr, chopped) >= target:
            high = middle
        else:
            low = middle + 1
    return low


def edge_counts(table, osr, chopped, full):
    """Counts on both sides of every segment boundary and of X_LOW and X_HIGH."""
    value_bits = 24 - table.segment_bits
    targets = [segment << value_bits for segment in range(1, 1 << table.segment_bits)]
    targets += [table.x_low, table.x_low + 1, table.x_high, table.x_high + 1]
    counts = {0, full}
    for target in targets:
        first = first_count_at(table, target, osr, chopped, full)
        counts.update(count for count in (first - 1, first, first + 1) if 0 <= count <= full)
    return sorted(counts)


def build_vectors(law, table, seed=SEED):
    """Vector rows for the bench, and {tag: (N, chopped, celsius, count)} of the law rows."""
    generator = random.Random(seed)
    rows, law_rows = [], {}

    def convert(count, osr, chopped, trim, tag=0):
        expected = law.fixed_temperature(table, count, osr, chopped, trim)
        rows.append((CONVERT, count, osr, chopped, trim, expected, tag))

    for index, (osr, chopped) in enumerate(MODE_ORDER):
        full = law.full_scale(osr, chopped)

        for celsius in LAW_CELSIUS:
            count = round(law.ideal_density(celsius) * full)
            tag = len(law_rows) + 1
            law_rows[tag] = (osr, chopped, celsius, count)
            convert(count, osr, chopped, 0, tag)

        for number, count in enumerate(edge_counts(table, osr, chopped, full)):
            convert(count, osr, chopped, TRIM_ENDS[number % len(TRIM_ENDS)])

        # Most counts fall inside the law's range, some beyond its clamps
        for number in range(RANDOM_COUNTS):
            if generator.random() < 0.8:
                low = table.x_low / 2 ** 24 - 0.01
                high = table.x_high / 2 ** 24 + 0.01
                count = round(generator.uniform(low, high) * full)
            else:
                count = generator.randint(0, full)
            if number % 4 == 0:
                trim = TRIM_ENDS[(number // 4) % len(TRIM_ENDS)]
            else:
                trim = generator.randint(-512, 511)
            convert(count, osr, chopped, trim)

        # valid falls part of the way through a conversion
        for after in RESTART_AFTER:
            count = generator.randint(0, full)
            rows.append((RESTART, count, osr, chopped, generator.randint(-512, 511), 0, after))
            convert(generator.randint(0, full), osr, chopped, generator.randint(-512, 511))

        # The next mode is set at the start edge of a count of this one
        next_osr, next_chopped = MODE_ORDER[(index + 1) % len(MODE_ORDER)]
        rows.append((CHANGE_AT_START, generator.randint(0, full), next_osr, next_chopped,
                     generator.randint(-512, 511), 0, 0))

    # Back in the first mode after the last change
    osr, chopped = MODE_ORDER[0]
    for _ in range(4):
        convert(generator.randint(0, law.full_scale(osr, chopped)), osr, chopped,
                generator.randint(-512, 511))
    return rows, law_rows


def write_vectors(path, rows):
    with open(path, "w") as out:
        for row in rows:
            out.write(" ".join(str(value) for value in row) + "\n")


# ---------------------------------------------------------------------------
# Log parser
# ---------------------------------------------------------------------------
FIGURE = re.compile(r"^(\w+)\s*=\s*(.*?)\s*$")
RESULT = re.compile(r"^result\s+(\S+)\s+(\S+)\s*$")
LOGIC  = re.compile(r"^logic\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
NUMBER = re.compile(r"-?\d+")


def integer(text, what):
    if not NUMBER.fullmatch(text):
        raise BenchError(f"{what}: '{text}' is not an integer")
    return int(text)


def parse_log(text, top, names):
    """(figures, results, logic lines) of one bench log; every line must be read.

    results is {tag: temperature} from the 'result' lines and logic a list
    of (N, chopped, trim, count, temperature) from the 'logic' lines.
    """
    figures, results, logic = {}, {}, []
    finished = False
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("FAIL "):
            continue
        if stripped == f"{top} done":
            finished = True
            continue
        match = FIGURE.match(stripped)
        if match:
            name, value = match.groups()
            if name not in names:
                raise BenchError(f"{top}: unexpected figure '{name}'")
            if name in figures:
                raise BenchError(f"{top}: '{name} =' printed twice")
            if not re.fullmatch(r"\d+", value):
                raise BenchError(f"{top}: '{name} = {value}' is not a count")
            figures[name] = int(value)
            continue
        match = RESULT.match(stripped)
        if match:
            tag = integer(match.group(1), f"{top} result tag")
            if tag in results:
                raise BenchError(f"{top}: result {tag} printed twice")
            results[tag] = integer(match.group(2), f"{top} result {tag}")
            continue
        match = LOGIC.match(stripped)
        if match:
            logic.append(tuple(integer(value, f"{top} logic line") for value in match.groups()))
            continue
        raise BenchError(f"{top}: unread line {stripped!r}")

    for name in names:
        if name not in figures:
            raise BenchError(f"{top}: no '{name} =' line")
    if not finished:
        raise BenchError(f"{top}: the bench did not finish")
    return figures, results, logic


# ---------------------------------------------------------------------------
# Checks and figures
# ---------------------------------------------------------------------------
def check_vectors(figures, results, law_rows):
    for mode in MODES:
        if figures[f"compared_{mode}"] < MIN_COMPARED:
            raise BenchError(f"{VECTOR_TOP}: only {figures[f'compared_{mode}']} temperatures "
                             f"compared {mode.replace('_', ' ')}, at least {MIN_COMPARED} needed")
    total = sum(figures[f"compared_{mode}"] for mode in MODES)
    if total != figures["compared"]:
        raise BenchError(f"{VECTOR_TOP}: compared is {figures['compared']}, "
                         f"but the modes add up to {total}")
    if figures["abandoned"] == 0 or figures["restarted"] == 0:
        raise BenchError(f"{VECTOR_TOP}: no conversion was abandoned")
    if figures["conversion_periods"] == 0:
        raise BenchError(f"{VECTOR_TOP}: no conversion length was measured")
    if set(results) != set(law_rows):
        missing = sorted(set(law_rows) - set(results))
        extra = sorted(set(results) - set(law_rows))
        raise BenchError(f"{VECTOR_TOP}: law results missing {missing[:5]} or unexpected {extra[:5]}")
    return figures


def logic_mismatches(law, table, lines, wanted):
    """Logic results whose temperature is not the law's for the count reported."""
    found = {0: 0, 1: 0}
    mismatches = []
    for osr, chopped, trim, count, temperature in lines:
        if chopped not in found:
            raise BenchError(f"{LOGIC_TOP}: chopped {chopped} is not 0 or 1")
        found[chopped] += 1
        expected = law.fixed_temperature(table, count, osr, chopped, trim)
        if temperature != expected:
            mismatches.append((osr, chopped, trim, count, temperature, expected))
    for chopped, name in ((0, "results_straight"), (1, "results_chopped")):
        if found[chopped] != wanted[name] or found[chopped] == 0:
            raise BenchError(f"{LOGIC_TOP}: {found[chopped]} logic lines for {name} = {wanted[name]}")
    return mismatches


def worst(errors):
    """Largest magnitude of a list of errors."""
    if not errors:
        raise BenchError("no law error to judge")
    return max(abs(error) for error in errors)


def law_errors(results, law_rows, exact):
    """Law and quantised errors in K for each N, from the RTL's results.

    exact is {tag: the law's exact temperature of the count given}.
    """
    law_error = {64: [], 4096: []}
    quantised = {64: [], 4096: []}
    for tag, (osr, _, celsius, _) in law_rows.items():
        measured = results[tag] * LSB_K
        law_error[osr].append(measured - exact[tag])
        quantised[osr].append(measured - celsius)
    return law_error, quantised


# ---------------------------------------------------------------------------
# Compile and run
# ---------------------------------------------------------------------------
def run_bench(folder, name, top, sources, names, plusargs=()):
    program = folder / f"{name}.vvp"
    log_path = folder / f"{name}.log"
    with open(folder / f"{name}.compile.log", "w") as log:
        result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(program), *sources],
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"iverilog exited with {result.returncode}, see {folder / name}.compile.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["vvp", "-n", str(program), *plusargs],
                                stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}, see {log_path}")
    return parse_log(log_path.read_text(errors="replace"), top, names)


def load_law():
    try:
        from menta import law
    except ImportError as error:
        raise BenchError(f"the temperature law cannot be loaded: {error}")
    return law


# The law's exact temperatures are worked out while the simulations run
def run_benches(folder):
    for source in sorted(set(VECTOR_SOURCES + LOGIC_SOURCES + RESET_SOURCES)):
        if not Path(source).is_file():
            raise BenchError(f"{source} not found")

    law = load_law()
    try:
        return judge(folder, law)
    except law.LawError as error:
        raise BenchError(f"the law refused an input: {error}") from None


def judge(folder, law):
    table = law.build_table()
    rows, law_rows = build_vectors(law, table)
    vectors = folder / "temperature_vectors.txt"
    write_vectors(vectors, rows)

    jobs = {"vectors": ("temperature_tb", VECTOR_TOP, VECTOR_SOURCES, VECTOR_NAMES,
                        [f"+vectors={vectors}"]),
            "logic": ("logic_tb", LOGIC_TOP, LOGIC_SOURCES, LOGIC_NAMES, ()),
            "reset": ("logic_reset_tb", RESET_TOP, RESET_SOURCES, RESET_NAMES, ())}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {run: pool.submit(run_bench, folder, *job) for run, job in jobs.items()}
        exact = {tag: law.exact_temperature(count / law.full_scale(osr, chopped))
                 for tag, (osr, chopped, _, count) in law_rows.items()}
        outputs = {run: future.result() for run, future in futures.items()}

    figures, results, _ = outputs["vectors"]
    check_vectors(figures, results, law_rows)
    logic_figures, _, logic_lines = outputs["logic"]
    mismatches = logic_mismatches(law, table, logic_lines, logic_figures)
    reset, _, _ = outputs["reset"]
    if reset["samples"] == 0 or reset["temperatures"] == 0:
        raise BenchError(f"{RESET_TOP}: no output sampled or no temperature converted")

    law_error, quantised = law_errors(results, law_rows, exact)
    return figures, logic_figures, mismatches, reset, law_error, quantised


def summary(figures, logic_figures, mismatches, reset, law_error, quantised):
    """Printed figures of the whole bench, as (name, value) pairs."""
    lines = [(f"compared_{mode}", figures[f"compared_{mode}"]) for mode in MODES]
    lines += [("counts_compared", figures["compared"]),
              ("abandoned", figures["abandoned"] + figures["restarted"]),
              ("conversion_periods", figures["conversion_periods"]),
              ("logic_results", logic_figures["results_straight"] + logic_figures["results_chopped"]),
              ("failures_vectors", figures["failures"]),
              ("failures_logic", logic_figures["failures"] + len(mismatches)),
              ("failures", figures["failures"] + logic_figures["failures"] + len(mismatches)),
              ("law_error_fine_k", worst(law_error[4096])),
              ("law_error_coarse_k", worst(law_error[64])),
              ("quantised_error_coarse_k", worst(quantised[64])),
              ("reset_samples", reset["samples"]),
              ("unknown_outputs", reset["unknown_outputs"])]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m menta.temperature_bench")
    parser.add_argument("folder", nargs="?", help="work folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("temperature_bench: error: no folder given and SIGNOFF_DIR is not set",
              file=sys.stderr)
        return 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        results = run_benches(folder)
    except (BenchError, OSError) as error:
        print(f"temperature_bench: error: {error}", file=sys.stderr)
        return 1

    for mismatch in results[2][:10]:
        print("logic N = {} chopped {} trim {} count {}: temperature {}, law {}".format(*mismatch),
              file=sys.stderr)
    for name, value in summary(*results):
        if isinstance(value, float):
            print(f"{name} = {value:.6f}")
        else:
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
