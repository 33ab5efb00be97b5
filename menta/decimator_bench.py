# ---------------------------------------------------------------------------
# decimator_bench.py      decimator benches in Icarus, failures and resets
# ---------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

RTL   = "rtl/menta_decimator.sv"
MODEL = "model/menta_loop.sv"


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------
# name, top module, sources, figures read from its log
BENCHES = [
    ("decimator_tb", "menta_decimator_tb",
     ["benches/menta_decimator_tb.sv", RTL, MODEL],
     ["counts_compared", "failures"]),
    ("decimator_reset_tb", "menta_decimator_reset_tb",
     ["benches/menta_decimator_reset_tb.sv", RTL],
     ["samples", "unknown_outputs"]),
]


# ---------------------------------------------------------------------------
# Log parser
# ---------------------------------------------------------------------------
def parse_log(text, top, names):
    """Figures `name = N` of one bench log, each exactly once, as integers."""
    figures = {}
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


# Sources are named from the project's root, and the benches run in the
# work folder, so that what the model writes stays there.
def run_benches(folder):
    for source in {source for _, _, sources, _ in BENCHES for source in sources}:
        if not Path(source).is_file():
            raise BenchError(f"{source} not found")

    plusargs = model_plusargs(folder)
    figures = {}
    for name, top, sources, names in BENCHES:
        program = folder / f"{name}.vvp"
        log_path = folder / f"{name}.log"
        run_logged(["iverilog", "-g2012", "-s", top, "-I", "model", "-o", program] + sources,
                   folder / f"{name}.compile.log")
        run_logged(["vvp", "-n", program] + (plusargs if MODEL in sources else []), log_path,
                   folder)
        figures.update(parse_log(log_path.read_text(errors="replace"), top, names))
    return figures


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
        figures = run_benches(folder)
    except (BenchError, OSError) as error:
        print(f"decimator_bench: error: {error}", file=sys.stderr)
        return 1

    print(f"counts_compared = {figures['counts_compared']}")
    print(f"failures = {figures['failures']}")
    print(f"reset_samples = {figures['samples']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
