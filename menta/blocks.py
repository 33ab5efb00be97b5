# ---------------------------------------------------------------------------
# blocks.py      block decks, EMF windows and loop parameters
# ---------------------------------------------------------------------------

import concurrent.futures
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from menta import measure
from menta.measure import MeasureError
from menta.reading import HARMONICS, ModelError

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# ---------------------------------------------------------------------------
# Strobe timing and block settings
# ---------------------------------------------------------------------------
STROBE_DEG      = 258.75
STROBE_FALL_DEG = 303.75
SETTLED         = 18        # ETF deck period whose strobe window repeats

SOURCE_RESISTANCE = 5000.0  # ohm, thermopile
BOLTZMANN         = 1.380649e-23

# Parameters of menta_loop, in SI units
NAMES = ("gm1", "gm3", "gm5", "lag1", "lag3", "lag5", "rout", "cint", "cr", "cnode",
         "comparator_offset", "kick_zero", "kick_one", "inject", "noise_density", "gm_offset")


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


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"${name} is not set; run this bench through signoff")
    return value


# ---------------------------------------------------------------------------
# Typical parameters
# ---------------------------------------------------------------------------
# Rounded tt figures of the model bench on the extracted core. The decimator
# bench needs a realistic bitstream, not a corner, so it runs no block deck.
TYPICAL = {
    "gm1": 340e-6, "gm3": 340e-6, "gm5": 340e-6, "lag1": 0.14, "lag3": 0.41, "lag5": 0.68,
    "rout": 4.6e9, "cint": 20.2e-12, "cr": 26e-15, "cnode": 21e-15,
    "comparator_offset": 0.0, "kick_zero": 0.0, "kick_one": 0.0, "inject": 0.0,
    "noise_density": 15.2e-9 ** 2, "gm_offset": 0.0,
}
