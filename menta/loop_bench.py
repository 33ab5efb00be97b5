# ---------------------------------------------------------------------------
# loop_bench.py      whole-circuit loop run, record figures and model
# ---------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

from menta import blocks, loop_post
from menta.reading import ModelError

DECK    = blocks.BENCHES / "loop.sp"
FIGURES = ("power_mw", "heater_mw")


def emf_dc(text):
    """DC part of the EMF in mV, from $SIGNOFF_EMF_DC_MV."""
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"SIGNOFF_EMF_DC_MV is {text!r}, expected a number of mV") from None
    if not math.isfinite(value):
        raise ModelError(f"SIGNOFF_EMF_DC_MV is {text!r}, expected a finite number of mV")
    return value


def main(argv=None):
    try:
        folder = Path(blocks.environment("SIGNOFF_DIR"))
        header = blocks.environment("SIGNOFF_HEADER")
        netlist = blocks.environment("SIGNOFF_NETLIST")
        chop = os.environ.get("SIGNOFF_CHOP", "0")
        if chop not in ("0", "1"):
            raise ModelError(f"SIGNOFF_CHOP is {chop!r}, expected 0 or 1")
        emf_dc_mv = emf_dc(os.environ.get("SIGNOFF_EMF_DC_MV", "0"))
        values = blocks.run_deck("loop_run", DECK, folder, header, netlist, FIGURES,
                                extra=[f".param chop = {chop}", f".param emf_dc_mv = {emf_dc_mv!r}"])
    except ModelError as error:
        print(f"loop_bench: error: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")
    sys.stdout.flush()
    return loop_post.main([str(folder / "loop.dat"), "--log", str(folder / "loop_run.log"),
                           "--chop", chop])


if __name__ == "__main__":
    sys.exit(main())
