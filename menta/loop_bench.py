# ---------------------------------------------------------------------------
# loop_bench.py      whole-circuit loop run, record figures and model
# ---------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

from menta import blocks, loop_post
from menta.reading import ModelError

DECK     = blocks.BENCHES / "loop.sp"
ETF_VIEW = blocks.ROOT / "build" / "etf" / "menta_etf.spice"
FIGURES  = ("power_mw", "heater_mw")


def emf_dc(text):
    """DC part of the EMF in mV, from $SIGNOFF_EMF_DC_MV."""
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"SIGNOFF_EMF_DC_MV is {text!r}, expected a number of mV") from None
    if not math.isfinite(value):
        raise ModelError(f"SIGNOFF_EMF_DC_MV is {text!r}, expected a finite number of mV")
    return value


def check_etf_view(path=None):
    """The ETF view must take emf_dc.

    ngspice drops an instance parameter that the subcircuit does not declare
    without a word, so a view older than emf_dc runs every DC case at zero DC.
    """
    path = Path(path or ETF_VIEW)
    if not path.is_file():
        raise ModelError(f"{path} not found; run make etf")
    for line in path.read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "menta_etf"]:
            if not any(word.startswith("emf_dc=") for word in words):
                raise ModelError(f"{path} declares no emf_dc; it is older than menta/etf.py, run make etf")
            return
    raise ModelError(f"{path} holds no .subckt menta_etf")


def main(argv=None):
    try:
        folder = Path(blocks.environment("SIGNOFF_DIR"))
        header = blocks.environment("SIGNOFF_HEADER")
        netlist = blocks.environment("SIGNOFF_NETLIST")
        chop = os.environ.get("SIGNOFF_CHOP", "0")
        if chop not in ("0", "1"):
            raise ModelError(f"SIGNOFF_CHOP is {chop!r}, expected 0 or 1")
        emf_dc_mv = emf_dc(os.environ.get("SIGNOFF_EMF_DC_MV", "0"))
        check_etf_view()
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
