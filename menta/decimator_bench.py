# ---------------------------------------------------------------------------
# decimator_bench.py      decimator benches in Icarus, failures and resets
# ---------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

RTL   = "rtl/menta_decimator.sv"
MODEL = "model/menta_loop.sv"

MAIN_TOP     = "menta_decimator_tb"
MAIN_SOURCES = ["benches/menta_decimator_tb.sv", RTL, MODEL]
MODES        = ["fast_straight", "fast_chopped", "precise_straight", "precise_chopped"]
MAIN_NAMES   = (["drop", "strobes", "restarts", "restarts_dropping_one"]
                + [f"counts_{mode}" for mode in MODES]
                + ["full_scale_counts", "counts_compared", "failures"])

RESET_TOP     = "menta_decimator_reset_tb"
RESET_SOURCES = ["benches/menta_decimator_reset_tb.sv", RTL]
RESET_NAMES   = ["samples", "unknown_outputs"]

# Bits left out after a toggle, run besides the decimator's own default
DROPS    = [0, 4]
MAX_DROP = 4


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Log parser
# ---------------------------------------------------------------------------
def parse_log(text, top, names):
    """Figures `name = N` of one bench log, each exactly once, as integers."""
    figures = {}
    for name in re.findall(r"^(\w+)\s*=", text, flags=re.MULTILINE):
        if name not in names:
            raise BenchError(f"{top}: unexpected figure '{name}'")
    for name in names:
        lines = re.findall(rf"^{name}\s*=(.*)$", text, flags=re.MULTILINE)
        if not lines:
            raise BenchError(f"{top}: no '{name} =' line")
        if len(lines) > 1:
            raise BenchError(f"{top}: {len(lines)} '{name} =' lines")
        value = lines[0].strip()
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{top}: '{name} = {value}' is not a count")
        figures[name] = int(value)

    if not re.search(rf"^{top} done\s*$", text, flags=re.MULTILINE):
        raise BenchError(f"{top}: the bench did not finish")
    if figures.get("counts_compared") == 0:
        raise BenchError(f"{top}: no count was compared")
    if figures.get("samples") == 0:
        raise BenchError(f"{top}: no output was sampled")
    return figures


def check_main(figures, drop=None):
    """Consistency of one run of the main bench; drop is the value it was given."""
    if figures["drop"] > MAX_DROP:
        raise BenchError(f"{MAIN_TOP}: drop {figures['drop']} is outside 0 to {MAX_DROP}")
    if drop is not None and figures["drop"] != drop:
        raise BenchError(f"{MAIN_TOP}: ran with drop {figures['drop']}, expected {drop}")
    for mode in MODES:
        if figures[f"counts_{mode}"] == 0:
            raise BenchError(f"{MAIN_TOP}: no count was compared {mode.replace('_', ' ')}")
    total = sum(figures[f"counts_{mode}"] for mode in MODES)
    if total != figures["counts_compared"]:
        raise BenchError(f"{MAIN_TOP}: counts_compared is {figures['counts_compared']}, "
                         f"but the modes add up to {total}")
    if figures["full_scale_counts"] > total:
        raise BenchError(f"{MAIN_TOP}: more full-scale counts than counts compared")
    if figures["restarts_dropping_one"] > figures["restarts"]:
        raise BenchError(f"{MAIN_TOP}: more restarts dropping a 1 than restarts")
    return figures


# ---------------------------------------------------------------------------
# Compile and run
# ---------------------------------------------------------------------------
def run_logged(command, log_path, folder=None):
    with open(log_path, "w") as log:
        log.write(" ".join(str(part) for part in command) + "\n")
        log.flush()
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log_path}")


def model_plusargs(folder):
    try:
        from menta.model import write_inputs
    except ImportError as error:
        raise BenchError(f"the loop model's inputs cannot be written: {error}")
    return [str(argument) for argument in write_inputs(str(folder / "model"), celsius=27, seed=1)]


def run_bench(folder, name, top, sources, names, overrides=(), plusargs=()):
    program = folder / f"{name}.vvp"
    log_path = folder / f"{name}.log"
    options = [f"-P{top}.{key}={value}" for key, value in overrides]
    run_logged(["iverilog", "-g2012", "-s", top, "-I", "model", *options, "-o", program, *sources],
               folder / f"{name}.compile.log")
    run_logged(["vvp", "-n", program, *plusargs], log_path, folder)
    return parse_log(log_path.read_text(errors="replace"), top, names)


# Sources are named from the project's root, and the benches run in the
# work folder, so that what the model writes stays there. The main bench
# runs with the decimator's own DROP and with each value of DROPS, two runs
# at a time.
def run_benches(folder):
    """{run: main bench figures} and the reset bench's figures."""
    for source in sorted(set(MAIN_SOURCES + RESET_SOURCES)):
        if not Path(source).is_file():
            raise BenchError(f"{source} not found")

    plusargs = model_plusargs(folder)
    jobs = {"default": ("decimator_tb", MAIN_TOP, MAIN_SOURCES, MAIN_NAMES, (), plusargs)}
    for drop in DROPS:
        jobs[f"drop{drop}"] = (f"decimator_tb_drop{drop}", MAIN_TOP, MAIN_SOURCES, MAIN_NAMES,
                               [("DROP", drop)], plusargs)
    jobs["reset"] = ("decimator_reset_tb", RESET_TOP, RESET_SOURCES, RESET_NAMES, (), ())

    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {run: pool.submit(run_bench, folder, *job) for run, job in jobs.items()}
        figures = {run: future.result() for run, future in futures.items()}

    runs = {"default": check_main(figures["default"])}
    for drop in DROPS:
        runs[f"drop{drop}"] = check_main(figures[f"drop{drop}"], drop)
    return runs, figures["reset"]


def summary(runs, reset):
    """Printed figures of the whole bench, as (name, value) pairs."""
    lines = [("drop_default", runs["default"]["drop"])]
    for mode in MODES:
        lines.append((f"counts_{mode}", sum(run[f"counts_{mode}"] for run in runs.values())))
    lines.append(("full_scale_counts", sum(run["full_scale_counts"] for run in runs.values())))
    lines.append(("counts_compared", sum(run["counts_compared"] for run in runs.values())))
    for name, run in runs.items():
        lines.append((f"failures_{name}", run["failures"]))
    lines.append(("failures", sum(run["failures"] for run in runs.values())))
    lines.append(("reset_samples", reset["samples"]))
    lines.append(("unknown_outputs", reset["unknown_outputs"]))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m menta.decimator_bench")
    parser.add_argument("folder", nargs="?", help="work folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("decimator_bench: error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        runs, reset = run_benches(folder)
    except (BenchError, OSError) as error:
        print(f"decimator_bench: error: {error}", file=sys.stderr)
        return 1

    for name, value in summary(runs, reset):
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
