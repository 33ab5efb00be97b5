# ---------------------------------------------------------------------------
# conv.py      one conversion through the model bench, in kelvin
# ---------------------------------------------------------------------------

import argparse
import sys

from menta import model, reading
from menta.blocks import ROOT
from menta.measure import MeasureError
from menta.reading import ModelError

TRIM_LSB = 1 / 64           # kelvin
TRIM_MIN = -512
TRIM_MAX = 511


def law_temperature(phase):
    """Celsius of a reading by the exact inverse of the law."""
    return reading.temperature(phase)


def kelvin(rms_deg, celsius):
    """An rms in degrees as kelvin, through the law's slope at that temperature."""
    return rms_deg / reading.slope(celsius)


def trim_kelvin(trim):
    if isinstance(trim, bool) or not isinstance(trim, int) or not TRIM_MIN <= trim <= TRIM_MAX:
        raise ModelError(f"TRIM must be an integer from {TRIM_MIN} to {TRIM_MAX} (1/64 K), not {trim!r}")
    return trim * TRIM_LSB


def conv(mode, celsius, chop=0, trim=0):
    """make conv: the model bench at the corner nearest in temperature, ETF at that temperature."""
    if mode not in model.OSR:
        raise ModelError(f"MODE must be one of {', '.join(model.OSR)}")
    if not -40.0 <= celsius <= 125.0:
        raise ModelError("TEMP must lie within -40 to 125 C")
    if chop not in (0, 1):
        raise ModelError("CHOP must be 0 or 1")
    offset = trim_kelvin(trim)
    prefix = "chopped_" if chop else ""

    corner = model.nearest_corner(celsius, model.limits_corners())
    print(f"conv: model bench at {corner}, ETF at {celsius:g} C, about 3 minutes on two cores", flush=True)
    corner, values = model.bench_at(celsius, ROOT / "build" / "conv",
                                    (f"{prefix}{mode}_phase_deg", f"{prefix}{mode}_rms_deg", "precise_phase_deg"))
    phase = values[f"{prefix}{mode}_phase_deg"]
    rms = values[f"{prefix}{mode}_rms_deg"]
    law = law_temperature(phase)

    print(f"corner = {corner}")
    print(f"tetf_c = {celsius:g}")
    print(f"osr = {model.OSR[mode]}")
    print(f"chop = {chop}")
    if chop:
        print(f"drop = {model.DROP}")
    print(f"trim = {trim}")
    print(f"phase_deg = {phase:.4f}")
    print(f"temperature_c = {law + offset:.3f}")
    print(f"rms_deg = {rms:.4f}")
    print(f"rms_k = {kelvin(rms, law):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m menta.conv")
    parser.add_argument("--mode", required=True)
    parser.add_argument("--temp", required=True, type=float)
    parser.add_argument("--chop", type=int, default=0)
    parser.add_argument("--trim", type=int, default=0)
    arguments = parser.parse_args(argv)
    try:
        conv(arguments.mode, arguments.temp, arguments.chop, arguments.trim)
    except (ModelError, MeasureError) as error:
        print(f"conv: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
