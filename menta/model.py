# ---------------------------------------------------------------------------
# model.py      loop model from block simulations, Icarus runs
# ---------------------------------------------------------------------------

import argparse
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
from scipy.linalg import solve_banded
from scipy.optimize import brentq

from menta import etf, measure
from menta.measure import MeasureError

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SOURCES = [ROOT / "model" / "menta_loop.sv", ROOT / "model" / "menta_model_tb.sv",
           ROOT / "rtl" / "menta_decimator.sv"]

# ---------------------------------------------------------------------------
# Loop and conversion settings
# ---------------------------------------------------------------------------
PERIOD       = 1 / 85e3
STROBE_DEG   = 258.75
STROBE_FALL_DEG = 303.75
HARMONICS    = 15
CONVERSIONS  = 32
OSR          = {"fast": 64, "precise": 4096}
SETTLED      = 18           # ETF deck period whose strobe window repeats
SEED         = 1
DROP         = 2            # bits left out after a toggle, the model testbench's default
DROPS        = range(0, 5)
FAST_COSTS   = 1024         # fast conversions per run of the toggle costs

SOURCE_RESISTANCE = 5000.0  # ohm, thermopile
BOLTZMANN         = 1.380649e-23

# Offsets at 3 sigma: the limits of the rows comparator_offset_3sigma and
# gm_offset_3sigma in signoff/menta.toml, which are held at tt. They are used
# at every corner, because the 3 sigma measured at the other corners lies
# inside them (doc/notes/78).
COMPARATOR_OFFSET_3SIGMA = 2e-3
GM_OFFSET_3SIGMA         = 2.5e-3

# Parameters of menta_loop, in SI units
NAMES = ("gm1", "gm3", "gm5", "lag1", "lag3", "lag5", "rout", "cint", "cr", "cnode",
         "comparator_offset", "kick_zero", "kick_one", "inject", "noise_density", "gm_offset")


class ModelError(Exception):
    pass


# ---------------------------------------------------------------------------
# ngspice decks
# ---------------------------------------------------------------------------

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|Timestep too small|"
                     r"no such vector|Unable to open|Undefined parameter|is not a valid", re.I | re.M)
FIGURE  = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


def compose(deck, header, netlist, extra=()):
    """Deck text with the corner header and the bench netlist in place of its own cells."""
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ModelError(f"{deck} has no title line")
    cells = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text()))
    body = []
    for line in lines[1:]:
        found = re.match(r"(?i)^\s*\.include\s+(\S+)", line)
        if found and found[1].startswith("../ip/") and Path(found[1]).stem in cells:
            continue
        if found:
            line = f".include {(deck.parent / found[1]).resolve()}"
        if re.match(r"(?i)^\s*\.end\s*$", line):
            continue
        body.append(line)
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body, *extra, ".end", ""])


def figures_of(text):
    """{name: value} of the 'name = number' lines of a log; later lines win."""
    values = {}
    for name, word in FIGURE.findall(text):
        try:
            values[name.lower()] = float(word)
        except ValueError:
            continue
    return values


def run_deck(name, deck, folder, header, netlist, wanted, extra=()):
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(compose(deck, header, netlist, extra))
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failure = FAILURE.search(text)
    if done.returncode != 0 or failure:
        cause = failure[0].strip() if failure else f"exit code {done.returncode}"
        raise ModelError(f"ngspice {name}: {cause}; see {log}")
    values = figures_of(text)
    missing = [figure for figure in wanted if figure not in values or not math.isfinite(values[figure])]
    if missing:
        raise ModelError(f"ngspice {name}: no finite {', '.join(missing)}; see {log}")
    return {figure: values[figure] for figure in wanted}


def refresh_size(netlist_text):
    """Width and length of the refresh capacitor of menta_cmfb."""
    cell = re.search(r"(?ims)^\.subckt\s+menta_cmfb\b(.*?)^\.ends", netlist_text)
    if not cell:
        raise ModelError("the netlist holds no menta_cmfb")
    found = re.search(r"(?im)^x\S*refresh\S*\s.*sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)", cell[1])
    if not found:
        raise ModelError("menta_cmfb holds no refresh capacitor of cap_mim_m3_1")
    return float(found[1]), float(found[2])


# ---------------------------------------------------------------------------
# EMF
# ---------------------------------------------------------------------------

def window_coefficients(time, emf, start, length, drive_edge, harmonics=HARMONICS, points=1440):
    """dc, slope per period and cos/sin of harmonics 1..K over one strobe window.

    The angle is the drive phase, 2 pi (t - drive_edge) / length, and the fit
    is least squares in the integral sense, as in etf.fundamental.
    """
    stop = start + length
    if time[0] > start or time[-1] < stop:
        raise ModelError(f"EMF does not cover {start:g} s to {stop:g} s")
    uniform = start + np.arange(points + 1) * length / points
    inside = time[(time > start) & (time < stop)]
    grid = np.union1d(uniform, inside)
    values = np.interp(grid, time, emf)
    angle = 2 * math.pi * (grid - drive_edge) / length
    centre = 2 * math.pi * (start + 0.5 * length - drive_edge) / length
    basis = [np.ones_like(grid), (angle - centre) / (2 * math.pi)]
    for k in range(1, harmonics + 1):
        basis += [np.cos(k * angle), np.sin(k * angle)]
    basis = np.array(basis)
    weight = np.zeros_like(grid)
    weight[1:] += 0.5 * np.diff(grid)
    weight[:-1] += 0.5 * np.diff(grid)
    return np.linalg.solve((basis * weight) @ basis.T, (basis * weight) @ values)


def write_emf(path, rows, rise=None, fall=None):
    """EMF file of the loop model; rise and fall hold the windows after each toggle."""
    if (rise is None) != (fall is None):
        raise ModelError("the EMF after a toggle needs both the rise and the fall windows")
    sections = [("emf", rows)] + ([("rise", rise), ("fall", fall)] if rise is not None else [])
    width = np.atleast_2d(rows).shape[1]
    harmonics = (width - 2) // 2
    lines = []
    for name, table in sections:
        table = np.atleast_2d(table)
        if width != 2 + 2 * harmonics or table.shape[1] != width or not len(table) \
                or not np.all(np.isfinite(table)):
            raise ModelError("EMF coefficients are not dc, slope and harmonic pairs of finite numbers")
        lines.append(f"emf {len(table)} {harmonics}" if name == "emf" else f"{name} {len(table)}")
        lines += [" ".join(f"{value:.10e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


def inverted(row):
    """The window row with its AC part turned over, as an ideal switch of the heater would."""
    row = np.array(row, dtype=float)
    row[2:] = -row[2:]
    return row


def read_etf_record(path):
    """time, drive, emf, vdd and chop of the ETF deck's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} not found")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or len(lines[0].split()) != 5:
        raise ModelError(f"{path}: expected a header and five columns")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ModelError(f"{path}: a field is not a number") from None
    if data.ndim != 2 or data.shape[1] != 5 or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: garbled rows")
    return data.T


def drive_periods(time, drive, vdd):
    """Rising drive edges, the period and the number of each edge."""
    rising = measure.edges(time, drive, vdd, rising=True)
    try:
        period = measure.drive_period(rising)
        index = measure.numbered(rising, period, 0.0)
    except MeasureError as error:
        raise ModelError(f"ETF drive: {error}") from None
    return rising, period, index


def period_window(time, emf, rising, period, index, period_index):
    """Coefficients of the strobe window that opens in the given drive period."""
    where = np.nonzero(index == period_index)[0]
    if not len(where):
        raise ModelError(f"ETF record has no drive edge of period {period_index}")
    edge = rising[where[0]]
    return window_coefficients(time, emf, edge + STROBE_DEG / 360 * period, period, edge)


def settled_window(time, drive, emf, vdd, period_index=SETTLED):
    """Coefficients of one settled strobe window, fundamental amplitude and lag."""
    rising, period, index = drive_periods(time, drive, vdd)
    row = period_window(time, emf, rising, period, index, period_index)
    amplitude, lag = emf_fundamental(row)
    return row, amplitude, lag


def toggle_windows(time, drive, emf, vdd, chop, settled=SETTLED):
    """Windows from the toggle to the inverted state on, and from the toggle back on.

    chop must rise once and fall once, each at the falling strobe edge of a
    drive period after the settled window; the windows run from the one that
    the toggle falls in up to the next toggle, and the fall windows as many
    again.
    """
    rising, period, index = drive_periods(time, drive, vdd)
    edges = {}
    for name, sense in (("rise", True), ("fall", False)):
        found = measure.edges(time, chop, vdd, rising=sense)
        if len(found) != 1:
            raise ModelError(f"chop has {len(found)} {'rising' if sense else 'falling'} edges in the ETF record, "
                             "expected one")
        before = np.nonzero(rising <= found[0])[0]
        if not len(before):
            raise ModelError("chop toggles before the first drive edge")
        degrees = (found[0] - rising[before[-1]]) / period * 360
        if abs(degrees - STROBE_FALL_DEG) > 2.0:
            raise ModelError(f"chop toggles at {degrees:.2f} degrees, not at the falling strobe edge "
                             f"({STROBE_FALL_DEG} degrees)")
        edges[name] = int(index[before[-1]])
    if edges["rise"] <= settled:
        raise ModelError(f"chop rises in period {edges['rise']}, within the settled window of period {settled}")
    held = edges["fall"] - edges["rise"]
    if held < 2:
        raise ModelError(f"chop is held high for {held} periods, fewer than two")
    windows = {name: np.array([period_window(time, emf, rising, period, index, edges[name] + k)
                               for k in range(held)])
               for name in ("rise", "fall")}
    return windows["rise"], windows["fall"]


def emf_fundamental(row):
    """Amplitude and lag behind the drive (degrees) of the first harmonic."""
    # e = c cos + s sin = A sin(theta - phi), so c = -A sin(phi), s = A cos(phi)
    cosine, sine = row[2], row[3]
    return math.hypot(cosine, sine), math.degrees(math.atan2(-cosine, sine))


# ---------------------------------------------------------------------------
# Block simulations
# ---------------------------------------------------------------------------

@dataclass
class Blocks:
    parameters: dict        # menta_loop names, SI
    printed:    list        # (name, text) for the bench output
    emf:        np.ndarray  # one strobe window
    rise:       np.ndarray = None  # windows from a toggle to the inverted state on
    fall:       np.ndarray = None  # windows from a toggle back on


def block_parameters(header, netlist, folder, celsius, jobs=2):
    folder = Path(folder)
    netlist_text = Path(netlist).read_text()
    width, length = refresh_size(netlist_text)
    runs = {
        "model_gm": (BENCHES / "model_gm.sp",
                     ("vn_nv", "rout_mohm", "cnode_ff", "cr_ff", "gm1_us", "gm3_us", "gm5_us",
                      "lag1_deg", "lag3_deg", "lag5_deg"),
                     (f".param cr_w={width:g} cr_l={length:g}",)),
        "cint_cap": (BENCHES / "cint_cap.sp", ("cap_pf", "plate_p_ff", "plate_n_ff"), ()),
        "model_comparator": (BENCHES / "model_comparator.sp",
                             ("offset_mv", "kick_one_fc", "kick_zero_fc"), ()),
        "chopper_charge": (BENCHES / "chopper_charge.sp", ("charge_fc", "inject_fc"), ()),
        "model_etf": (BENCHES / "model_etf.sp", ("heater_mw",), ()),
    }
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_deck, name, deck, folder, header, netlist, wanted, extra)
                   for name, (deck, wanted, extra) in runs.items()}
        found = {}
        for name, future in futures.items():
            found[name] = future.result()

    gm, cint, comparator = found["model_gm"], found["cint_cap"], found["model_comparator"]
    chopper, drive = found["chopper_charge"], found["model_etf"]
    time, drive_wave, emf, vdd, chop = read_etf_record(folder / "etf.dat")
    row, amplitude, lag = settled_window(time, drive_wave, emf, vdd)
    rise, fall = toggle_windows(time, drive_wave, emf, vdd, chop)

    # The plates' loads to ground add their series value to the differential capacitance.
    ground = cint["plate_p_ff"] * cint["plate_n_ff"] / (cint["plate_p_ff"] + cint["plate_n_ff"])
    capacitance = cint["cap_pf"] * 1e-12 + ground * 1e-15
    kelvin = celsius + 273.15
    density = (gm["vn_nv"] * 1e-9) ** 2 + 4 * BOLTZMANN * kelvin * SOURCE_RESISTANCE

    # The chopper bench reads the plate step on the nominal 20 pF.
    parameters = {
        "gm1": gm["gm1_us"] * 1e-6,
        "gm3": gm["gm3_us"] * 1e-6,
        "gm5": gm["gm5_us"] * 1e-6,
        "lag1": gm["lag1_deg"],
        "lag3": gm["lag3_deg"],
        "lag5": gm["lag5_deg"],
        "rout": gm["rout_mohm"] * 1e6,
        "cint": capacitance,
        "cr": gm["cr_ff"] * 1e-15,
        "cnode": gm["cnode_ff"] * 1e-15,
        "comparator_offset": comparator["offset_mv"] * 1e-3,
        "kick_zero": comparator["kick_zero_fc"] * 1e-15,
        "kick_one": comparator["kick_one_fc"] * 1e-15,
        "inject": chopper["inject_fc"] * 1e-15,
        "noise_density": density,
        "gm_offset": 0.0,
    }
    check_parameters(parameters)
    printed = [
        ("gm1_us",               f"{gm['gm1_us']:.4f}"),
        ("gm3_us",               f"{gm['gm3_us']:.4f}"),
        ("gm5_us",               f"{gm['gm5_us']:.4f}"),
        ("gm1_lag_deg",          f"{gm['lag1_deg']:.4f}"),
        ("gm3_lag_deg",          f"{gm['lag3_deg']:.4f}"),
        ("gm5_lag_deg",          f"{gm['lag5_deg']:.4f}"),
        ("rout_mohm",            f"{gm['rout_mohm']:.2f}"),
        ("tau_rout_ms",          f"{gm['rout_mohm'] * 1e6 * capacitance * 1e3:.3f}"),
        ("cint_pf",              f"{cint['cap_pf']:.4f}"),
        ("cint_diff_pf",         f"{capacitance * 1e12:.4f}"),
        ("cr_ff",                f"{gm['cr_ff']:.3f}"),
        ("cnode_ff",             f"{gm['cnode_ff']:.3f}"),
        ("comparator_offset_mv", f"{comparator['offset_mv']:.4f}"),
        ("kick_zero_fc",         f"{comparator['kick_zero_fc']:.6f}"),
        ("kick_one_fc",          f"{comparator['kick_one_fc']:.6f}"),
        ("inject_fc",            f"{chopper['inject_fc']:.6f}"),
        ("vn_gm_nv",             f"{gm['vn_nv']:.4f}"),
        ("vn_total_nv",          f"{math.sqrt(density) * 1e9:.4f}"),
        ("heater_mw",            f"{drive['heater_mw']:.4f}"),
        ("emf_amplitude_uv",     f"{amplitude * 1e6:.3f}"),
        ("emf_lag_deg",          f"{lag:.4f}"),
        ("emf_dc_mv",            f"{row[0] * 1e3:.4f}"),
    ]
    for name, table, settled_lag in (("rise", rise, lag - 180.0), ("fall", fall, lag)):
        for k in (1, 2):
            shift = (emf_fundamental(table[k])[1] - settled_lag + 180.0) % 360.0 - 180.0
            printed.append((f"emf_{name}_window{k}_lag_shift_deg", f"{shift:.4f}"))
    return Blocks(parameters, printed, row, rise, fall)


def check_parameters(parameters):
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ModelError(f"parameters lack {', '.join(missing)}")
    bad = [name for name in NAMES if not math.isfinite(parameters[name])]
    if bad:
        raise ModelError(f"parameters {', '.join(bad)} are not finite")
    for name in ("gm1", "gm3", "gm5", "rout", "cint"):
        if parameters[name] <= 0:
            raise ModelError(f"parameter {name} = {parameters[name]:g} is not positive")
    if parameters["noise_density"] < 0:
        raise ModelError("noise density is negative")


def write_parameters(path, parameters):
    check_parameters(parameters)
    Path(path).write_text("".join(f"{name} {parameters[name]:.10e}\n" for name in NAMES))


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} not found")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2 or words[0] not in NAMES:
            raise ModelError(f"{path}:{number}: not a 'name value' line of a model parameter")
        try:
            parameters[words[0]] = float(words[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: {words[1]} is not a number") from None
    check_parameters(parameters)
    return parameters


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
# Rounded tt figures of the model bench on the extracted core. The decimator
# bench needs a realistic bitstream, not a corner, so it runs no block deck.
TYPICAL = {
    "gm1": 340e-6, "gm3": 340e-6, "gm5": 340e-6, "lag1": 0.14, "lag3": 0.41, "lag5": 0.68,
    "rout": 4.6e9, "cint": 20.2e-12, "cr": 26e-15, "cnode": 21e-15,
    "comparator_offset": 0.0, "kick_zero": 0.0, "kick_one": 0.0, "inject": 0.0,
    "noise_density": 15.2e-9 ** 2, "gm_offset": 0.0,
}


def ladder_emf(celsius, harmonics=HARMONICS):
    """One window of EMF coefficients from the bench ETF ladder, heater at 1 mW mean.

    The heater power is a square wave, mean P plus (4/pi) P sin(k theta) / k
    for odd k, and each harmonic reaches the thermopile through the ladder.
    """
    points = etf.radii()
    node = etf.thermopile_node(points)
    sensitivity, _, steady = etf.figures(points)
    row = np.zeros(2 + 2 * harmonics)
    row[0] = steady
    for k in range(1, harmonics + 1, 2):
        phasor = sensitivity * 4 / (math.pi * k) * etf.MEAN_POWER * \
            ladder_response(points, celsius, k * etf.FREQUENCY)[node]
        row[2 * k], row[2 * k + 1] = phasor.imag, phasor.real
    return row


def write_inputs(directory, celsius=27, seed=SEED):
    """Parameter and EMF files of a typical loop at a temperature, as plusargs."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    write_parameters(directory / "typical.params", TYPICAL)
    write_emf(directory / "typical.emf", ladder_emf(celsius))
    return [f"+model_params={directory / 'typical.params'}", f"+model_emf={directory / 'typical.emf'}",
            f"+model_seed={seed}"]


# ---------------------------------------------------------------------------
# Temperature
# ---------------------------------------------------------------------------

def ladder_response(points, celsius, frequency):
    """etf.response by a banded solve, which is what makes a search over temperature quick."""
    resistance, capacitance = etf.shells(points)
    capacitance = capacitance * ((celsius + 273.15) / 300.0) ** etf.EXPONENT
    conductance = 1 / resistance
    size = len(points) - 1
    diagonal = conductance + 2j * math.pi * frequency * capacitance
    diagonal[1:] += conductance[:-1]
    bands = np.zeros((3, size), dtype=complex)
    bands[0, 1:] = -conductance[:size - 1]
    bands[1] = diagonal
    bands[2, :-1] = -conductance[:size - 1]
    source = np.zeros(size, dtype=complex)
    source[0] = 1.0
    return solve_banded((1, 1), bands, source)


def etf_reading(celsius, harmonics=HARMONICS):
    """Reading of the ideal loop on the bench ETF at a temperature.

    The heater is driven by a square wave, so harmonic k of its power is 1/k
    of the fundamental, and each odd harmonic of the EMF is demodulated by
    the square-wave reference with weight 1/k.
    """
    points = etf.radii()
    node = etf.thermopile_node(points)
    emf = [ladder_response(points, celsius, k * etf.FREQUENCY)[node] * -1j / k
           for k in range(1, harmonics + 1, 2)]
    charges = []
    for rise in (135.0, 202.5):
        charges.append(sum(-abs(phasor) * math.sin(math.radians(k * rise) + np.angle(phasor)) / k
                           for k, phasor in zip(range(1, harmonics + 1, 2), emf)))
    low, high = charges
    if not (low > 0 > high):
        raise ModelError(f"the ETF at {celsius:g} C lies outside the loop's range")
    return 45.0 + 67.5 * low / (low - high)


def temperature(reading, low=-55.0, high=160.0):
    """Celsius whose ideal reading on the bench ETF is the given phase."""
    try:
        ends = etf_reading(low) - reading, etf_reading(high) - reading
    except ModelError:
        ends = (1.0, 1.0)
    if ends[0] * ends[1] > 0:
        raise ModelError(f"reading {reading:.3f} degrees lies outside the ETF law from {low:g} to {high:g} C")
    return brentq(lambda celsius: etf_reading(celsius) - reading, low, high, xtol=1e-6)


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


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"${name} is not set; run this bench through signoff")
    return value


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


def conv(mode, celsius, chop=0):
    """make conv: the model bench at the corner nearest in temperature, ETF at that temperature."""
    if mode not in OSR:
        raise ModelError(f"MODE must be one of {', '.join(OSR)}")
    if not -40.0 <= celsius <= 125.0:
        raise ModelError("TEMP must lie within -40 to 125 C")
    if chop not in (0, 1):
        raise ModelError("CHOP must be 0 or 1")
    prefix = "chopped_" if chop else ""
    corner, values = bench_at(celsius, ROOT / "build" / "conv",
                              (f"{prefix}{mode}_phase_deg", f"{prefix}{mode}_rms_deg", "precise_phase_deg"))
    phase = values[f"{prefix}{mode}_phase_deg"]
    print(f"corner = {corner}")
    print(f"tetf_c = {celsius:g}")
    print(f"osr = {OSR[mode]}")
    print(f"chop = {chop}")
    if chop:
        print(f"drop = {DROP}")
    print(f"phase_deg = {phase:.4f}")
    print(f"temperature_c = {temperature(phase):.3f}")
    print(f"rms_deg = {values[f'{prefix}{mode}_rms_deg']:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m menta.model")
    commands = parser.add_subparsers(dest="command")
    converter = commands.add_parser("conv", help="one conversion mode at a temperature")
    converter.add_argument("--mode", required=True)
    converter.add_argument("--temp", required=True, type=float)
    converter.add_argument("--chop", type=int, default=0)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "conv":
            conv(arguments.mode, arguments.temp, arguments.chop)
        else:
            bench()
    except (ModelError, MeasureError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
