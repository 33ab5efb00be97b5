# ---------------------------------------------------------------------------
# conv.py      one conversion through the model bench, in kelvin
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from menta import blocks, law, model, temperature_bench
from menta.blocks import ROOT
from menta.measure import MeasureError
from menta.reading import ModelError

LSB_K = temperature_bench.LSB_K


def model_counts(out, chop, mode):
    """Counts of the model loop's conversions in one state and mode, from the model bench's log."""
    name = "chopped.log" if chop else "nominal.log"
    logs = sorted(Path(out).glob(f"spec/model/*/{name}"))
    if not logs:
        raise ModelError(f"the model bench wrote no {name} under {out}")
    text = logs[-1].read_text(errors="replace")
    counts = [int(count) for count in re.findall(rf"(?m)^conversion model\s+{mode} \d+ (\d+)\s*$", text)]
    if not counts:
        raise ModelError(f"{logs[-1]}: no {mode} conversion of the model loop")
    return counts


def rtl_temperatures(counts, osr, chop, trim, folder):
    """menta_temperature's outputs in 1/64 K for the counts, each checked against the law's fixed point."""
    table = law.build_table()
    rows = [(temperature_bench.CONVERT, count, osr, chop, trim,
             law.fixed_temperature(table, count, osr, chop, trim), tag)
            for tag, count in enumerate(counts, start=1)]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vectors = folder / "conv_vectors.txt"
    temperature_bench.write_vectors(vectors, rows)
    sources = [str(blocks.ROOT / source) for source in temperature_bench.VECTOR_SOURCES]
    figures, results, _ = temperature_bench.run_bench(
        folder, "conv_temperature", temperature_bench.VECTOR_TOP, sources,
        temperature_bench.VECTOR_NAMES, [f"+vectors={vectors}"])
    if figures["failures"] != 0:
        raise ModelError(f"menta_temperature differs from the law's fixed point on {figures['failures']} "
                         f"counts; see {folder / 'conv_temperature.log'}")
    if sorted(results) != list(range(1, len(counts) + 1)):
        raise ModelError(f"menta_temperature gave {len(results)} results for {len(counts)} counts")
    return [results[tag] for tag in range(1, len(counts) + 1)]


def check_trim(trim):
    if isinstance(trim, bool) or not isinstance(trim, int) or not law.TRIM_LOW <= trim <= law.TRIM_HIGH:
        raise ModelError(f"TRIM must be an integer from {law.TRIM_LOW} to {law.TRIM_HIGH} (1/64 K), "
                         f"not {trim!r}")


def conv(mode, celsius, chop=0, trim=0):
    """make conv: the model bench at the corner nearest in temperature, ETF at that temperature."""
    if mode not in model.OSR:
        raise ModelError(f"MODE must be one of {', '.join(model.OSR)}")
    if not -40.0 <= celsius <= 125.0:
        raise ModelError("TEMP must lie within -40 to 125 C")
    if chop not in (0, 1):
        raise ModelError("CHOP must be 0 or 1")
    check_trim(trim)
    prefix = "chopped_" if chop else ""

    corner = model.nearest_corner(celsius, model.limits_corners())
    print(f"conv: model bench at {corner}, ETF at {celsius:g} C, then menta_temperature in Icarus, "
          f"about 3 minutes on two cores", flush=True)
    out = ROOT / "build" / "conv"
    corner, values = model.bench_at(celsius, out,
                                    (f"{prefix}{mode}_phase_deg", f"{prefix}{mode}_rms_deg", "precise_phase_deg"))
    phase = values[f"{prefix}{mode}_phase_deg"]
    rms = values[f"{prefix}{mode}_rms_deg"]
    codes = np.array(rtl_temperatures(model_counts(out, chop, mode), model.OSR[mode], chop, trim,
                                      out / "temperature"))
    kelvins = codes * LSB_K

    print(f"corner = {corner}")
    print(f"tetf_c = {celsius:g}")
    print(f"osr = {model.OSR[mode]}")
    print(f"chop = {chop}")
    if chop:
        print(f"drop = {model.DROP}")
    print(f"trim = {trim}")
    print(f"conversions = {len(codes)}")
    print(f"phase_deg = {phase:.4f}")
    print(f"temperature_c = {kelvins.mean():.3f}")
    print(f"rms_deg = {rms:.4f}")
    print(f"rms_k = {kelvins.std():.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m menta.conv")
    parser.add_argument("--mode", required=True)
    parser.add_argument("--temp", required=True, type=float)
    parser.add_argument("--chop", type=int, default=0)
    parser.add_argument("--trim", type=int, default=0)
    arguments = parser.parse_args(argv)
    try:
        conv(arguments.mode, arguments.temp, arguments.chop, arguments.trim)
    except (ModelError, MeasureError, law.LawError, temperature_bench.BenchError) as error:
        print(f"conv: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
