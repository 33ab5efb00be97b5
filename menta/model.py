# ---------------------------------------------------------------------------
# model.py      loop model runs, Icarus, and the model bench
# ---------------------------------------------------------------------------

import concurrent.futures
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from menta import etf, measure
from menta.blocks import (ROOT, block_parameters, environment, figures_of, inverted, write_emf,
                          window_coefficients, write_parameters, TYPICAL)
from menta.measure import MeasureError
from menta.reading import ModelError, ladder_emf, temperature

SOURCES = [ROOT / "model" / "menta_loop.sv", ROOT / "model" / "menta_model_tb.sv",
           ROOT / "rtl" / "menta_decimator.sv"]

# ---------------------------------------------------------------------------
# Loop and conversion settings
# ---------------------------------------------------------------------------
PERIOD       = 1 / 85e3
CONVERSIONS  = 32
OSR          = {"fast": 64, "precise": 4096}
SEED         = 1
DROP         = 2            # bits left out after a toggle, the model testbench's default
DROPS        = range(0, 5)
FAST_COSTS   = 1024         # fast conversions per run of the toggle costs

# Offsets at 3 sigma: the limits of the rows comparator_offset_3sigma and
# gm_offset_3sigma in signoff/menta.toml, which are held at tt. They are used
# at every corner, because the 3 sigma measured at the other corners lies
# inside them (doc/notes/78).
COMPARATOR_OFFSET_3SIGMA = 2e-3
GM_OFFSET_3SIGMA         = 2.5e-3


# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------

def compile_model(folder, drop=DROP):
    """The model testbench with the decimators leaving out drop bits after a toggle."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ModelError(f"{tool} not found")
    if drop not in DROPS:
        raise ModelError(f"drop must be one of {', '.join(map(str, DROPS))}, not {drop!r}")
    binary = Path(folder) / f"menta_model_drop{drop}.vvp"
    done = subprocess.run(["iverilog", "-g2012", f"-Pmenta_model_tb.DROP={drop}", "-s", "menta_model_tb",
                           "-o", str(binary), *map(str, SOURCES)], capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed: {done.stderr.strip()[:400]}")
    return binary


def run_model(binary, parameters_path, emf_path, seed=SEED, conversions=None, periods=None, trace=None,
              chop=None, held_chop=0, fast_conversions=None):
    """vvp of the model testbench; chop runs its decimators chopped, held_chop holds the loops' chop."""
    if held_chop not in (0, 1):
        raise ModelError(f"held chop must be 0 or 1, not {held_chop!r}")
    arguments = ["vvp", "-n", str(binary), f"+model_params={parameters_path}", f"+model_emf={emf_path}",
                 f"+model_seed={seed}", f"+model_held_chop={held_chop}"]
    if chop:
        arguments.append("+model_chop=1")
    if conversions:
        arguments.append(f"+model_conversions={conversions}")
    if fast_conversions is not None:
        arguments.append(f"+model_fast_conversions={fast_conversions}")
    if periods:
        arguments += [f"+model_periods={periods}", f"+model_trace={trace}"]
    done = subprocess.run(arguments, capture_output=True, text=True)
    output = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR|VVP ERROR)", output):
        raise ModelError(f"vvp failed: {output.strip()[-400:]}")
    return output


HEADER = re.compile(r"(?m)^decimator drop (\d+) chop ([01])\s*$")


def full_scale(mode, drop=0, chopped=False):
    """Count of a density of one: N (N - 2 drop) chopped, N^2 otherwise."""
    osr = OSR[mode]
    return osr * (osr - 2 * drop) if chopped else osr * osr


def conversions_of(text, wanted=CONVERSIONS, wanted_fast=None):
    """{(loop, mode): [phase in degrees]} from the conversion lines of a run.

    The run's first line gives the decimators' drop and whether the model's
    ran chopped, which sets their full scale; the ideal loop's never chop.
    """
    header = HEADER.findall(text)
    if len(header) != 1:
        raise ModelError("the run printed no single 'decimator drop K chop C' line")
    drop, chopped = int(header[0][0]), header[0][1] == "1"
    found = {(loop, mode): [] for loop in ("model", "ideal") for mode in OSR}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "conversion":
            continue
        if len(words) != 5 or (words[1], words[2]) not in found or not words[3].isdigit() or not words[4].isdigit():
            raise ModelError(f"garbled conversion line: {line!r}")
        values = found[(words[1], words[2])]
        if int(words[3]) != len(values):
            raise ModelError(f"conversion {words[3]} of {words[1]} {words[2]} is out of order")
        scale = full_scale(words[2], drop, chopped and words[1] == "model")
        values.append(45.0 + 67.5 * int(words[4]) / scale)
    counts = {key: wanted for key in found}
    if wanted_fast is not None:
        counts.update({("model", "fast"): wanted_fast, ("ideal", "fast"): wanted_fast})
    for key in (("model", "precise"), ("ideal", "precise")) if wanted_fast is None else found:
        if len(found[key]) < counts[key]:
            raise ModelError(f"{len(found[key])} conversions of {' '.join(key)}, fewer than {counts[key]}")
    return {key: np.array(values[:counts[key]]) if len(values) >= counts[key] else np.array(values)
            for key, values in found.items()}


@dataclass
class Conversion:
    error:       float      # mean of model minus ideal, precise
    precise_rms: float
    fast_rms:    float
    precise:     float      # mean phases
    fast:        float
    ideal:       float
    ideal_fast:  float = math.nan


def summary(found, wanted=CONVERSIONS, wanted_fast=None):
    counts = {key: wanted for key in found}
    if wanted_fast is not None:
        counts.update({("model", "fast"): wanted_fast, ("ideal", "fast"): wanted_fast})
    for key in found:
        if len(found[key]) < counts[key]:
            raise ModelError(f"{len(found[key])} conversions of {' '.join(key)}, fewer than {counts[key]}")
    precise, fast = found[("model", "precise")], found[("model", "fast")]
    ideal = found[("ideal", "precise")]

    # a mode that was not asked for reads as nan
    def mean(values):
        return float(np.mean(values)) if len(values) else math.nan

    def rms(values):
        return float(np.std(values)) if len(values) else math.nan

    return Conversion(error=mean(precise - ideal), precise_rms=rms(precise), fast_rms=rms(fast),
                      precise=mean(precise), fast=mean(fast), ideal=mean(ideal),
                      ideal_fast=mean(found[("ideal", "fast")]))


def worst(errors):
    """(key, error) with the largest magnitude."""
    if not errors:
        raise ModelError("no offset case ran")
    key = max(errors, key=lambda name: abs(errors[name]))
    return key, errors[key]


SIDES = {+1: "high", -1: "low"}


def offset_cases(parameters):
    cases = {}
    for comparator in (+1, -1):
        for gm in (+1, -1):
            case = dict(parameters)
            case["comparator_offset"] = parameters["comparator_offset"] + comparator * COMPARATOR_OFFSET_3SIGMA
            case["gm_offset"] = parameters["gm_offset"] + gm * GM_OFFSET_3SIGMA
            cases[f"comparator_{SIDES[comparator]}_gm_{SIDES[gm]}"] = case
    return cases


def simulate(binary, folder, name, parameters, emf_path, seed=SEED, wanted=CONVERSIONS, chop=False,
             wanted_fast=None):
    path = Path(folder) / f"{name}.params"
    write_parameters(path, parameters)
    output = run_model(binary, path, emf_path, seed=seed, conversions=wanted, chop=chop,
                       fast_conversions=wanted_fast)
    (Path(folder) / f"{name}.log").write_text(output)
    return summary(conversions_of(output, wanted, wanted_fast), wanted, wanted_fast)


# ---------------------------------------------------------------------------
# Model on a transistor loop record
# ---------------------------------------------------------------------------

@dataclass
class Agreement:
    phase:         float    # model, corrected, degrees
    step:          float    # model mean step D, volts
    formula_step:  float    # (2/pi) Gm A (sin(phi - 45) + sin(112.5 - phi)) T / C
    ideal_phase:   float    # model's ideal loop on the same windows
    emf_amplitude: float
    emf_lag:       float


def record_windows(waves):
    """EMF coefficients of strobe windows 1..WARMUP + 127 of a loop record."""
    drive_edges = measure.edges(waves.time, waves.drive, waves.vdd, rising=True)
    try:
        period = measure.drive_period(drive_edges)
        references = measure.References(drive_edges, period)
    except MeasureError as error:
        raise ModelError(f"record: {error}") from None
    last = measure.WARMUP + measure.WINDOWS - 1
    if references.first > measure.FIRST_IDEAL_STROBE or references.last < last + 1:
        raise ModelError(f"record drive edges cover periods {references.first} to {references.last}, "
                         f"the model needs {measure.FIRST_IDEAL_STROBE} to {last + 1}")
    rows = []
    for j in range(measure.FIRST_IDEAL_STROBE, last + 1):
        start = references.strobe(j)
        rows.append(window_coefficients(waves.time, waves.emf, start, references.strobe(j + 1) - start,
                                        references.at(j, 0.0)))
    return np.array(rows), references, period


def read_trace(path, strobes):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != 5:
            raise ModelError(f"{path}:{number}: expected five fields")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ModelError(f"{path}:{number}: a field is not a number") from None
    data = np.array(rows)
    if len(data) < strobes or np.any(data[:strobes, 0] != np.arange(strobes)):
        raise ModelError(f"{path}: expected strobes 0 to {strobes - 1} in order")
    return data[:strobes]


def agreement(waves, parameters, folder, binary=None, chop=0):
    """Model on the EMF of a transistor loop record, corrected as the record is.

    chop is the record's state, held for the run. The record's EMF in the
    inverted state already comes from the inverted drive, so it is used as it
    is, and the model's select is its decision inverted.
    """
    if chop not in (0, 1):
        raise ModelError(f"chop must be 0 or 1, not {chop!r}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rows, references, period = record_windows(waves)
    quiet = dict(parameters, noise_density=0.0)
    write_parameters(folder / "agreement.params", quiet)
    write_emf(folder / "agreement.emf", rows)
    binary = binary or compile_model(folder)
    strobes = len(rows) + 1
    run_model(binary, folder / "agreement.params", folder / "agreement.emf",
              periods=strobes, trace=folder / "agreement.trace", held_chop=chop)
    trace = read_trace(folder / "agreement.trace", strobes)

    # trace line n is record strobe n + FIRST_IDEAL_STROBE
    first = measure.WARMUP - measure.FIRST_IDEAL_STROBE
    chosen = slice(first, first + measure.STROBES)
    try:
        model = measure.density(trace[chosen, 2], trace[chosen, 1][:measure.WINDOWS].astype(int), chop=chop)
        ideal = measure.density(trace[chosen, 4], trace[chosen, 3][:measure.WINDOWS].astype(int), chop=chop)
    except MeasureError as error:
        raise ModelError(f"model on the record: {error}") from None

    start = references.at(measure.WARMUP, 0.0)
    phasor = etf.fundamental(waves.time, waves.emf, 1 / period, start, measure.WINDOWS)
    drive = np.exp(-1j * (2 * math.pi * start / period + math.pi / 2))
    amplitude = abs(phasor)
    lag = etf.lag(drive, phasor)
    return Agreement(model.phase, model.step, formula_step(parameters, amplitude, lag, period),
                     ideal.phase, amplitude, lag)


def formula_step(parameters, amplitude, lag, period=PERIOD):
    sines = math.sin(math.radians(lag - 45.0)) + math.sin(math.radians(112.5 - lag))
    return 2 / math.pi * parameters["gm1"] * amplitude * sines * period / parameters["cint"]


# ---------------------------------------------------------------------------
# Decimator bench inputs
# ---------------------------------------------------------------------------

def write_inputs(directory, celsius=27, seed=SEED):
    """Parameter and EMF files of a typical loop at a temperature, as plusargs."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    write_parameters(directory / "typical.params", TYPICAL)
    write_emf(directory / "typical.emf", ladder_emf(celsius))
    return [f"+model_params={directory / 'typical.params'}", f"+model_emf={directory / 'typical.emf'}",
            f"+model_seed={seed}"]


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def offset_share(readings):
    """(case, distance) of the offset case farthest from the zero-offset reading."""
    if "nominal" not in readings:
        raise ModelError("no zero-offset reading")
    nominal = readings["nominal"]
    return worst({name: value - nominal for name, value in readings.items() if name != "nominal"})


def run_cases(jobs, workers=2):
    """{name: Conversion} of simulate calls given as {name: (arguments, keywords)}."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(simulate, *arguments, **keywords)
                   for name, (arguments, keywords) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def bench():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    celsius = float(environment("SIGNOFF_TEMP"))
    tetf = float(os.environ.get("SIGNOFF_TETF", celsius))
    seed = int(os.environ.get("SIGNOFF_SEED") or SEED)
    try:
        costs = float(os.environ.get("SIGNOFF_COSTS", "0"))
    except ValueError:
        costs = math.nan
    if costs not in (0.0, 1.0):
        raise ModelError(f"SIGNOFF_COSTS is {os.environ['SIGNOFF_COSTS']!r}, expected 0 or 1")

    blocks = block_parameters(header, netlist, folder, celsius)
    emf = folder / "model.emf"
    switched = folder / "switched.emf"
    write_emf(emf, blocks.emf, blocks.rise, blocks.fall)
    write_emf(switched, blocks.emf, [inverted(blocks.emf)], [blocks.emf])
    binary = compile_model(folder)

    # Unchopped conversions, with noise
    cases = {"nominal": blocks.parameters, **offset_cases(blocks.parameters)}
    jobs = {name: ((binary, folder, name, case, emf, seed), {}) for name, case in cases.items()}

    # Chopped conversions with the EMF after each toggle, and with the EMF switched at once
    for name, path in (("chopped", emf), ("chopped_switched", switched)):
        jobs[name] = ((binary, folder, name, blocks.parameters, path, seed),
                      {"chop": True, "wanted_fast": FAST_COSTS})

    # Offset share without noise, chopped and not
    for name, case in cases.items():
        quiet = dict(case, noise_density=0.0)
        for chopped in (False, True):
            label = f"quiet_{'chopped_' if chopped else ''}{name}"
            jobs[label] = ((binary, folder, label, quiet, emf, seed), {"chop": chopped, "wanted_fast": 0})
    results = run_cases(jobs)

    nominal = results["nominal"]
    case, offset_error = worst({name: results[name].error for name in cases if name != "nominal"})
    chopped, switched_result = results["chopped"], results["chopped_switched"]
    share = {state: offset_share({name: results[f"quiet_{'chopped_' if state else ''}{name}"].precise
                                  for name in cases})
             for state in (False, True)}

    lines = [
        ("precise_error_deg",         f"{abs(nominal.error):.5f}"),
        ("precise_rms_deg",           f"{nominal.precise_rms:.5f}"),
        ("fast_rms_deg",              f"{nominal.fast_rms:.5f}"),
        ("precise_error_offsets_deg", f"{abs(offset_error):.5f}"),
        ("signed_precise_error_deg",  f"{nominal.error:.5f}"),
        ("precise_phase_deg",         f"{nominal.precise:.5f}"),
        ("fast_phase_deg",            f"{nominal.fast:.5f}"),
        ("ideal_phase_deg",           f"{nominal.ideal:.5f}"),
        ("temperature_c",             f"{temperature(nominal.precise):.4f}"),
        ("tetf_c",                    f"{tetf:g}"),
    ]
    lines += [(f"error_{name}_deg", f"{results[name].error:.5f}") for name in cases if name != "nominal"]
    lines += [("comparator_offset_3sigma_mv", f"{COMPARATOR_OFFSET_3SIGMA * 1e3:g}"),
              ("gm_offset_3sigma_mv",         f"{GM_OFFSET_3SIGMA * 1e3:g}")]

    # Chopped mode. Fast mode runs unchopped (doc/notes/93), and its chopped
    # figures are printed for comparison.
    lines += [
        ("chopped_offset_share_deg",          f"{abs(share[True][1]):.5f}"),
        ("unchopped_offset_share_deg",        f"{abs(share[False][1]):.5f}"),
        ("signed_chopped_offset_share_deg",   f"{share[True][1]:.5f}"),
        ("signed_unchopped_offset_share_deg", f"{share[False][1]:.5f}"),
        ("chopped_precise_phase_deg",         f"{chopped.precise:.5f}"),
        ("chopped_fast_phase_deg",            f"{chopped.fast:.5f}"),
        ("chopped_precise_error_deg",         f"{chopped.error:.5f}"),
        ("chopped_fast_error_deg",            f"{chopped.fast - chopped.ideal_fast:.5f}"),
        ("chopped_precise_rms_deg",           f"{chopped.precise_rms:.5f}"),
        ("chopped_fast_rms_deg",              f"{chopped.fast_rms:.5f}"),
        ("chopped_temperature_c",             f"{temperature(chopped.precise):.4f}"),
        ("toggle_cost_precise_deg",           f"{chopped.precise - switched_result.precise:.5f}"),
        ("toggle_cost_fast_deg",              f"{chopped.fast - switched_result.fast:.5f}"),
        ("drop",                              f"{DROP}"),
        ("chopped_fast_conversions",          f"{FAST_COSTS}"),
    ]

    # Readings without noise of every offset case, for the temperature error's bounds
    for chopped in (False, True):
        prefix = f"quiet_{'chopped_' if chopped else ''}"
        lines += [(f"{prefix}{name}_phase_deg", f"{results[prefix + name].precise:.5f}") for name in cases]
    if costs:
        lines += drop_costs(folder, blocks, emf, switched, seed)
    lines += blocks.printed
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines += [("conversions", f"{CONVERSIONS}"), ("seed", f"{seed}"),
              ("cpu_s", f"{cpu.ru_utime + cpu.ru_stime:.1f}")]
    print(f"worst offset case: {case}")
    print(f"worst offset case, chopped and without noise: {share[True][0]}")
    for name, value in lines:
        print(f"{name} = {value}")


def drop_costs(folder, blocks, emf, switched, seed):
    """Chopped readings for every drop, with the toggle's EMF and switched at once, and the fast offset share."""
    jobs = {}
    binaries = {drop: compile_model(folder, drop) for drop in DROPS}
    for drop in DROPS:
        for kind, path in (("toggle", emf), ("switched", switched)):
            name = f"cost_{kind}_drop{drop}"
            jobs[name] = ((binaries[drop], folder, name, blocks.parameters, path, seed),
                          {"chop": True, "wanted_fast": 2 * FAST_COSTS})
    cases = {"nominal": blocks.parameters, **offset_cases(blocks.parameters)}
    for name, case in cases.items():
        for chopped in (False, True):
            label = f"fast_{'chopped_' if chopped else ''}{name}"
            jobs[label] = ((binaries[DROP], folder, label, case, emf, seed),
                           {"chop": chopped, "wanted": 0, "wanted_fast": 2 * FAST_COSTS})
    results = run_cases(jobs)

    lines = []
    for drop in DROPS:
        toggle, switched_result = results[f"cost_toggle_drop{drop}"], results[f"cost_switched_drop{drop}"]
        lines += [
            (f"drop{drop}_precise_error_deg",       f"{toggle.error:.5f}"),
            (f"drop{drop}_fast_error_deg",          f"{toggle.fast - toggle.ideal_fast:.5f}"),
            (f"drop{drop}_precise_rms_deg",         f"{toggle.precise_rms:.5f}"),
            (f"drop{drop}_fast_rms_deg",            f"{toggle.fast_rms:.5f}"),
            (f"drop{drop}_toggle_cost_precise_deg", f"{toggle.precise - switched_result.precise:.5f}"),
            (f"drop{drop}_toggle_cost_fast_deg",    f"{toggle.fast - switched_result.fast:.5f}"),
            (f"drop{drop}_switched_fast_error_deg", f"{switched_result.fast - switched_result.ideal_fast:.5f}"),
        ]
    for chopped in (False, True):
        prefix = "chopped_" if chopped else "unchopped_"
        case, distance = offset_share({name: results[f"fast_{'chopped_' if chopped else ''}{name}"].fast
                                       for name in cases})
        lines.append((f"{prefix}fast_offset_share_deg", f"{abs(distance):.5f}"))
    lines.append(("cost_fast_conversions", f"{2 * FAST_COSTS}"))
    return lines


# ---------------------------------------------------------------------------
# Model bench at a temperature
# ---------------------------------------------------------------------------

def nearest_corner(celsius, corners):
    """Name of the corner nearest in temperature; a tie takes the first."""
    if not corners:
        raise ModelError("no corners")
    best = min(range(len(corners)), key=lambda i: (abs(corners[i][1] - celsius), i))
    return corners[best][0]


def limits_corners(path=ROOT / "signoff" / "menta.limits.toml"):
    import tomllib
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    return [(corner["name"], float(corner["temp"])) for corner in table.get("corner", [])]


def bench_at(celsius, out, needed):
    """(corner, figures) of the model bench at the corner nearest celsius, ETF at celsius."""
    corner = nearest_corner(celsius, limits_corners())
    command = [os.environ.get("SIGNOFF", "signoff"), "sim", "signoff/menta.toml", "model",
               "--corner", corner, "--samples", "0", "--at", f"tetf={celsius:g}", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    logs = sorted(Path(out).glob("spec/model/*/command.log"))
    if not logs:
        raise ModelError(f"{celsius:g} C: signoff sim wrote no model log: "
                         f"{done.stdout[-300:]}{done.stderr[-300:]}")
    values = figures_of(logs[-1].read_text(errors="replace"))
    missing = [name for name in needed if name not in values]
    if missing:
        raise ModelError(f"{celsius:g} C: the model bench printed no {', '.join(missing)}; see {logs[-1]}")
    return corner, values


def main():
    try:
        bench()
    except (ModelError, MeasureError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
