# ---------------------------------------------------------------------------
# loop_post.py      loop bench figures from loop.dat
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

from menta import blocks, model
from menta.measure import MeasureError, measure, read_waves


def figures(result):
    loop, ideal = result.loop, result.ideal
    return [
        ("density",          f"{loop.mu:.6f}"),
        ("phase_deg",        f"{loop.phase:.4f}"),
        ("ideal_phase_deg",  f"{ideal.phase:.4f}"),
        ("error_deg",        f"{abs(result.signed_error):.4f}"),
        ("signed_error_deg", f"{result.signed_error:.4f}"),
        ("step_mv",          f"{abs(loop.step) * 1e3:.4f}"),
        ("start_steps",      f"{abs(result.start_volts / loop.step):.4f}"),
        ("cm_first_mv",      f"{result.common_first * 1e3:.4f}"),
        ("windows_lo",       f"{loop.windows_lo}"),
        ("windows_hi",       f"{loop.windows_hi}"),
    ]


def model_figures(waves, result, folder, chop):
    """The model on the record's own EMF with block parameters at the corner."""
    header = blocks.environment("SIGNOFF_HEADER")
    netlist = blocks.environment("SIGNOFF_NETLIST")
    celsius = float(blocks.environment("SIGNOFF_TEMP"))

    folder.mkdir(parents=True, exist_ok=True)
    found = blocks.block_parameters(header, netlist, folder, celsius, jobs=1)
    agreement = model.agreement(waves, found.parameters, folder, chop=chop)
    gap = agreement.phase - result.loop.phase
    step_gap = (abs(result.loop.step) / abs(agreement.formula_step) - 1) * 100
    return [
        ("model_phase_deg",           f"{agreement.phase:.4f}"),
        ("model_gap_deg",             f"{abs(gap):.4f}"),
        ("signed_model_gap_deg",      f"{gap:.4f}"),
        ("model_step_mv",             f"{abs(agreement.step) * 1e3:.4f}"),
        ("formula_step_mv",           f"{abs(agreement.formula_step) * 1e3:.4f}"),
        ("step_formula_gap_pct",      f"{abs(step_gap):.3f}"),
        ("signed_step_formula_gap_pct", f"{step_gap:.3f}"),
    ] + [(f"block_{name}", value) for name, value in found.printed]


def analysis_seconds(log_path):
    """CPU seconds of the analysis, from the line that `rusage time` prints."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise MeasureError(f"{log_path} not found")
    found = re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$",
                       log_path.read_text(errors="replace"), flags=re.MULTILINE)
    if not found:
        raise MeasureError(f"{log_path}: no 'Total analysis time' line")
    return float(found[-1])


def chop_state(text):
    if text not in ("0", "1"):
        raise MeasureError(f"chop is {text!r}, expected 0 or 1")
    return int(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m menta.loop_post")
    parser.add_argument("path", nargs="?", help="loop.dat (default: $SIGNOFF_DIR/loop.dat)")
    parser.add_argument("--log", help="simulator log (default: run.log beside loop.dat)")
    parser.add_argument("--no-model", action="store_true",
                        help="leave out the real-number model and its block simulations")
    parser.add_argument("--chop", help="input chop state, 0 or 1 (default: $SIGNOFF_CHOP, else 0)")
    arguments = parser.parse_args(argv)

    if arguments.path:
        path = Path(arguments.path)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "loop.dat"
    else:
        print("loop_post: error: no path given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        chop = chop_state(arguments.chop if arguments.chop is not None
                          else os.environ.get("SIGNOFF_CHOP", "0"))
        waves = read_waves(path)
        result = measure(waves, chop)
        seconds = analysis_seconds(arguments.log or path.parent / "run.log")
    except MeasureError as error:
        print(f"loop_post: error: {error}", file=sys.stderr)
        return 1

    # Record figures go out ahead of the model, which may still fail
    for name, value in [("chop", f"{chop}")] + figures(result) + [("cpu_s", f"{seconds:.1f}")]:
        print(f"{name} = {value}")
    sys.stdout.flush()
    if arguments.no_model:
        return 0

    try:
        extra = model_figures(waves, result, path.parent / "model", chop)
    except (MeasureError, model.ModelError) as error:
        print(f"loop_post: error: {error}", file=sys.stderr)
        return 1
    for name, value in extra:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
