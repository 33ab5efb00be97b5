# ---------------------------------------------------------------------------
# loop_bench.py      whole-circuit loop run, record figures and model
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

from menta import loop_post, model
from menta.model import ModelError

DECK = model.BENCHES / "loop.sp"


def power_figures(text):
    """power_mw and heater_mw as the deck prints them."""
    values = model.figures_of(text)
    missing = [name for name in ("power_mw", "heater_mw")
               if name not in values or not math.isfinite(values[name])]
    if missing:
        raise ModelError(f"the loop run printed no {', '.join(missing)}")
    return [(name, f"{values[name]:.6g}") for name in ("power_mw", "heater_mw")]


def run_loop(folder, header, netlist):
    deck = folder / "loop_run.sp"
    deck.write_text(model.compose(DECK, header, netlist))
    log = folder / "run.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failure = model.FAILURE.search(text)
    if done.returncode != 0 or failure:
        cause = failure[0].strip() if failure else f"exit code {done.returncode}"
        raise ModelError(f"ngspice loop: {cause}; see {log}")
    return text


def main(argv=None):
    try:
        folder = Path(model.environment("SIGNOFF_DIR"))
        header = model.environment("SIGNOFF_HEADER")
        netlist = model.environment("SIGNOFF_NETLIST")
        power = power_figures(run_loop(folder, header, netlist))
    except ModelError as error:
        print(f"loop_bench: error: {error}", file=sys.stderr)
        return 1

    for name, value in power:
        print(f"{name} = {value}")
    sys.stdout.flush()
    return loop_post.main([str(folder / "loop.dat"), "--log", str(folder / "run.log")])


if __name__ == "__main__":
    sys.exit(main())
