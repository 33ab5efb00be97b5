# ---------------------------------------------------------------------------
# sizing.py      gm/ID tables and device width writer
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class SizingError(Exception):
    pass


# ---------------------------------------------------------------------------
# Corners, devices and sweep
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    process: str
    vdd:     float
    temp:    float


CORNERS = {
    "tt":      Corner("tt", 1.80,  27),
    "ss_cold": Corner("ss", 1.62, -40),
    "ss_hot":  Corner("ss", 1.62, 125),
    "ff_hot":  Corner("ff", 1.98, 125),
}

# pfet_01v8_lvt has no model bin below 0.35 um
LENGTHS = {
    "nfet_01v8":     [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8, 12, 16, 20],
    "nfet_01v8_lvt": [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8, 12, 16, 20],
    "pfet_01v8":     [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8, 12, 16, 20],
    "pfet_01v8_lvt": [0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8, 12, 16, 20],
}

PMOS = {"pfet_01v8", "pfet_01v8_lvt"}

# Width bins (um) of the kit's model cards. One sweep width sits in each,
# because ngspice picks the bin by total w and current densities differ by
# several percent across bins.
WIDTH_BINS = {
    "nfet_01v8":     [0.42, 0.55, 1.0, 3.0, 5.0, 7.0, 1010.0],
    "nfet_01v8_lvt": [0.42, 1.0, 3.0, 5.0, 7.0, 1010.0],
    "pfet_01v8":     [0.42, 0.55, 1.0, 3.0, 5.0, 7.0, 1010.0],
    "pfet_01v8_lvt": [0.42, 0.55, 1.0, 3.0, 5.0, 7.0, 1010.0],
}
SWEEP_WIDTHS = [0.5, 0.8, 2.0, 4.0, 6.0, 10.0]

LOW_VDS    = 0.3
VGS_STEP   = 0.01
WIDTH_GRID = 0.01

COLUMNS = ["l_um", "w_um", "vgs_v", "vds_v", "id_per_w_a_um", "gm_id_per_v",
           "gds_id_per_v", "gm_gds", "vdsat_v", "vth_v", "cgg_per_w_f_um"]

PARAMETERS = ["id", "gm", "gds", "vdsat", "vth", "cgg"]


def kit_library():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SizingError(f"kit model library not found at {path}")
    return path


def drain_voltages(corner):
    return [corner.vdd / 2, LOW_VDS]


def junctions(width, fingers):
    """Drain and source area and perimeter for a total width over fingers.

    w is the total width of all fingers (ngspice BSIM4 divides it by nf), so
    each finger is w/nf wide. A single finger has a 0.29 um end strip on each
    side. Drawn fingers share their 0.28 um strips with the next finger, so
    each finger is given half a strip on either side, 0.14*w/nf um^2 and
    w/nf + 0.28 um of its perimeter.
    """
    if fingers == 1:
        return 0.29 * width, 2 * (width + 0.29)
    return 0.14 * width, width + 0.28 * fingers


# ---------------------------------------------------------------------------
# Sweep deck
# ---------------------------------------------------------------------------

def sweep_points(model, corner):
    return [(length, width, vds) for length in LENGTHS[model]
            for width in SWEEP_WIDTHS for vds in drain_voltages(corner)]


def sweep_deck(model, corner_name, output):
    corner = CORNERS[corner_name]
    full = f"sky130_fd_pr__{model}"
    lines = [
        f"* gm/ID sweep {model} {corner_name}",
        f".lib {kit_library()} {corner.process}",
        f".temp {corner.temp}",
        f"vsup sup 0 {corner.vdd}",
    ]

    # Sources are referred to the device source, so the sweep runs in |VGS|
    # for both polarities.
    if model in PMOS:
        lines.append("vgate sup g 0")
    else:
        lines.append("vgate g 0 0")

    saves = []
    for k, (length, width, vds) in enumerate(sweep_points(model, corner)):
        name = f"x{k}"
        drain = f"d{k}"
        area, perimeter = junctions(width, 1)
        geometry = (f"w={width:g} l={length:g} nf=1 ad={area:.4f} as={area:.4f} "
                    f"pd={perimeter:.4f} ps={perimeter:.4f}")
        if model in PMOS:
            lines.append(f"v{k} sup {drain} {vds:.4f}")
            lines.append(f"{name} {drain} g sup sup {full} {geometry}")
        else:
            lines.append(f"v{k} {drain} 0 {vds:.4f}")
            lines.append(f"{name} {drain} g 0 0 {full} {geometry}")
        for parameter in PARAMETERS:
            saves.append(f"@m.{name}.m{full}[{parameter}]")

    lines.append(".save " + " ".join(saves))
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vgate 0 {corner.vdd} {VGS_STEP}",
        f"wrdata {output} " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_sweep(model, corner_name, directory):
    directory = Path(directory)
    stem = f"{model}_{corner_name}"
    data = directory / f"{stem}.txt"
    deck = directory / f"{stem}.sp"
    log = directory / f"{stem}.log"
    deck.write_text(sweep_deck(model, corner_name, data.name))
    if data.exists():
        data.unlink()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not data.is_file():
        raise SizingError(f"ngspice sweep of {model} at {corner_name} failed, see {log}")
    return parse_sweep(model, corner_name, data)


def parse_sweep(model, corner_name, data):
    points = sweep_points(model, CORNERS[corner_name])
    values = np.loadtxt(data, skiprows=1, ndmin=2)
    expected = 1 + len(points) * len(PARAMETERS)
    if values.shape[1] != expected:
        raise SizingError(f"{data}: {values.shape[1]} columns, expected {expected}")
    if not np.all(np.isfinite(values)):
        raise SizingError(f"{data}: sweep holds non-finite values")

    vgs = values[:, 0]
    rows = []
    for k, (length, width, vds) in enumerate(points):
        column = 1 + k * len(PARAMETERS)
        block = np.abs(values[:, column:column + len(PARAMETERS)])
        drain_current, gm, gds, vdsat, vth, cgg = block.T
        current = np.maximum(drain_current, 1e-18)
        for i in range(len(vgs)):
            rows.append([length, width, vgs[i], vds, current[i] / width,
                         gm[i] / current[i], gds[i] / current[i],
                         gm[i] / max(gds[i], 1e-18), vdsat[i], vth[i],
                         cgg[i] / width])
    return rows


def write_table(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{row[0]:g}", f"{row[1]:g}", f"{row[2]:.4f}", f"{row[3]:.4f}"]
                            + [f"{value:.6e}" for value in row[4:]])


def build_tables(output, jobs=3):
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    work = output / "sweeps"
    work.mkdir(exist_ok=True)
    tasks = [(model, corner) for model in LENGTHS for corner in CORNERS]
    written = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_sweep, model, corner, work): (model, corner)
                   for model, corner in tasks}
        for future in concurrent.futures.as_completed(futures):
            model, corner = futures[future]
            rows = future.result()
            path = output / f"{model}_{corner}.csv"
            write_table(rows, path)
            written.append(path)
            print(f"{path}  {len(rows)} rows")
    return sorted(written)


# ---------------------------------------------------------------------------
# Table lookup
# ---------------------------------------------------------------------------

@dataclass
class Curve:
    vgs:     np.ndarray
    id_w:    np.ndarray
    gm_id:   np.ndarray


class Table:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise SizingError(f"table {self.path} not found; run 'python3 -m menta.sizing tables'")
        with open(self.path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header is None or [name.strip() for name in header] != COLUMNS:
                raise SizingError(f"{self.path}: header is not {','.join(COLUMNS)}")
            data = []
            for number, row in enumerate(reader, start=2):
                if len(row) != len(COLUMNS):
                    raise SizingError(f"{self.path}:{number}: {len(row)} fields, expected {len(COLUMNS)}")
                try:
                    data.append([float(value) for value in row])
                except ValueError:
                    raise SizingError(f"{self.path}:{number}: field is not a number") from None
        if not data:
            raise SizingError(f"{self.path}: table is empty")
        self.data = np.array(data)
        if not np.all(np.isfinite(self.data)):
            raise SizingError(f"{self.path}: table holds non-finite values")

    def lengths(self):
        return sorted(set(self.data[:, 0]))

    def widths(self):
        return sorted(set(self.data[:, 1]))

    def curve(self, length, width, vds):
        index = COLUMNS.index
        at_length = np.isclose(self.data[:, index("l_um")], length, rtol=0, atol=1e-9)
        if not at_length.any():
            swept = ", ".join(f"{value:g}" for value in self.lengths())
            raise SizingError(f"{self.path}: l={length:g} was not swept (swept: {swept})")
        selected = (at_length
                    & np.isclose(self.data[:, index("w_um")], width, rtol=0, atol=1e-9)
                    & np.isclose(self.data[:, index("vds_v")], vds, rtol=0, atol=1e-6))
        if selected.sum() < 2:
            raise SizingError(f"{self.path}: no sweep at l={length:g}, w={width:g} and |VDS|={vds:g}")
        rows = self.data[selected]
        rows = rows[np.argsort(rows[:, index("vgs_v")])]
        return Curve(rows[:, index("vgs_v")], rows[:, index("id_per_w_a_um")],
                     rows[:, index("gm_id_per_v")])


def solve_gm_id(curve, target):
    """VGS and ID/W where gm/ID falls through target above weak inversion."""
    peak = int(np.argmax(curve.gm_id))
    gm_id = curve.gm_id[peak:]
    if target > gm_id[0]:
        raise SizingError(f"gm/ID {target:g} is above the largest value {gm_id[0]:.3g} the table reaches")
    if target < gm_id[-1]:
        raise SizingError(f"gm/ID {target:g} is below the smallest value {gm_id[-1]:.3g} the table reaches")

    for k in range(len(gm_id) - 1):
        high, low = gm_id[k], gm_id[k + 1]
        if high >= target >= low and high > low:
            fraction = (high - target) / (high - low)
            i = peak + k
            vgs = curve.vgs[i] + fraction * (curve.vgs[i + 1] - curve.vgs[i])
            log_id = math.log(curve.id_w[i]) + fraction * (math.log(curve.id_w[i + 1]) - math.log(curve.id_w[i]))
            return vgs, math.exp(log_id)
        if high == target:
            return curve.vgs[peak + k], curve.id_w[peak + k]
    raise SizingError(f"gm/ID {target:g} not found on the table's curve")


def width_bin(width, model):
    # ngspice puts a width on a bin edge into the lower bin
    edges = WIDTH_BINS[model]
    for low, high in zip(edges, edges[1:]):
        if low < width <= high or (low == edges[0] and width == low):
            return low
    return None


def width_for(table, model, length, gm_id, current, vds):
    """Total width (um), |VGS| and the sweep width used, for a current in A.

    The answer is taken from the nearest sweep in the same width bin where
    the table has one; starting from the widest sweep, a few passes settle it.
    """
    widths = table.widths()
    sweep = widths[-1]
    tried = []
    while True:
        vgs, id_w = solve_gm_id(table.curve(length, sweep, vds), gm_id)
        width = current / id_w
        tried.append(sweep)
        same_bin = sorted((w for w in widths if width_bin(w, model) == width_bin(width, model)),
                          key=lambda w: abs(math.log(w / width)))
        if not same_bin or sweep in same_bin or same_bin[0] in tried:
            return width, vgs, sweep
        sweep = same_bin[0]


# ---------------------------------------------------------------------------
# Netlist rewrite
# ---------------------------------------------------------------------------

TAG     = re.compile(r"gm/ID\s+([0-9.eE+-]+)\s+at\s+([0-9.eE+-]+)\s*uA", re.IGNORECASE)
MENTION = re.compile(r"gm/ID", re.IGNORECASE)
COMMENT = re.compile(r"\s\$")


def parameter(code, name):
    return re.search(rf"(?<=\s){name}\s*=\s*([^\s]+)", code, re.IGNORECASE)


def decimal(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


@dataclass
class Change:
    where:    str
    instance: str
    model:    str
    length:   float
    fingers:  int
    gm_id:    float
    current:  float
    vgs:      float
    old:      str
    new:      str
    note:     str


def parse_tag(comment, where):
    if not MENTION.search(comment):
        return None
    match = TAG.search(comment)
    if not match:
        raise SizingError(f"{where}: gm/ID tag is not 'gm/ID <value> at <current> uA'")
    try:
        gm_id, current = float(match.group(1)), float(match.group(2))
    except ValueError:
        raise SizingError(f"{where}: gm/ID tag holds a value that is not a number") from None
    if not (gm_id > 0 and current > 0 and math.isfinite(gm_id) and math.isfinite(current)):
        raise SizingError(f"{where}: gm/ID tag needs positive gm/ID and current")
    return gm_id, current


def rewrite_line(line, where, tables):
    """The line with new w, ad, as, pd and ps, or None if it has no tag."""
    body = line.rstrip("\r\n")
    ending = line[len(body):]
    if not body.strip() or body.lstrip()[0] in "*+.":
        return None
    split = COMMENT.search(body)
    if not split:
        return None
    code, comment = body[:split.start()], body[split.start():]
    tag = parse_tag(comment, where)
    if tag is None:
        return None
    gm_id, current = tag

    tokens = code.split()
    first_parameter = next((k for k, token in enumerate(tokens) if "=" in token), None)
    if first_parameter is None or first_parameter < 2:
        raise SizingError(f"{where}: tagged line has no model and parameters")
    instance = tokens[0]
    model = tokens[first_parameter - 1].lower()
    if model.startswith("sky130_fd_pr__"):
        model = model[len("sky130_fd_pr__"):]

    values = {}
    for name in ("w", "l", "nf", "ad", "as", "pd", "ps"):
        match = parameter(code, name)
        if match is None:
            raise SizingError(f"{where}: tagged device has no {name}=")
        values[name] = match
    try:
        length = float(values["l"].group(1))
        fingers = int(float(values["nf"].group(1)))
    except ValueError:
        raise SizingError(f"{where}: l or nf is not a number") from None
    if fingers < 1:
        raise SizingError(f"{where}: nf must be at least 1")
    table = tables(model, where)
    try:
        width, vgs, sweep = width_for(table, model, length, gm_id, current * 1e-6, CORNERS["tt"].vdd / 2)
    except SizingError as error:
        raise SizingError(f"{where}: {error}") from None
    finger = round(width / fingers / WIDTH_GRID) * WIDTH_GRID
    width = finger * fingers
    edges = WIDTH_BINS[model]
    if finger < edges[0]:
        raise SizingError(f"{where}: finger width {finger:.3f} um is below the kit's {edges[0]} um; "
                          f"use fewer fingers, a longer device or more current")
    if width > edges[-1]:
        raise SizingError(f"{where}: w={width:.1f} um is beyond the {edges[-1]:g} um that the kit's "
                          f"models cover; split the device with m=")
    if width_bin(finger, model) != width_bin(width, model):
        raise SizingError(f"{where}: nf={fingers} puts the {finger:.2f} um finger outside the model bin of "
                          f"w={width:.2f} um, which ngspice picks by total width and then extrapolates; "
                          f"use nf=1 with m= or fewer fingers")
    area, perimeter = junctions(width, fingers)

    updates = {"w": decimal(width), "ad": decimal(area), "as": decimal(area),
               "pd": decimal(perimeter), "ps": decimal(perimeter)}
    spans = sorted(((values[name].start(1), values[name].end(1), text)
                    for name, text in updates.items()), reverse=True)
    for start, end, text in spans:
        code = code[:start] + text + code[end:]

    note = "bin edge" if width_bin(sweep, model) != width_bin(width, model) else ""
    change = Change(where, instance, model, length, fingers, gm_id, current, vgs,
                    values["w"].group(1), decimal(width), note)
    return code + comment + ending, change


class TableSet:
    def __init__(self, directory, corner="tt"):
        self.directory = Path(directory)
        self.corner = corner
        self.loaded = {}

    def __call__(self, model, where):
        if model not in self.loaded:
            if model not in LENGTHS:
                raise SizingError(f"{where}: no gm/ID table for model {model}")
            path = self.directory / f"{model}_{self.corner}.csv"
            if not path.is_file():
                raise SizingError(f"{where}: table {path} not found; run 'python3 -m menta.sizing tables'")
            self.loaded[model] = Table(path)
        return self.loaded[model]


def write_files(paths, table_directory, out=None):
    out = out or sys.stdout
    tables = TableSet(table_directory)
    edits = []
    changes = []

    # Solve every file before writing any
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise SizingError(f"netlist {path} not found")
        with open(path, newline="") as handle:
            lines = handle.read().splitlines(keepends=True)
        touched = False
        for number, line in enumerate(lines, start=1):
            result = rewrite_line(line, f"{path}:{number}", tables)
            if result is not None:
                lines[number - 1], change = result
                changes.append(change)
                touched = True
        if touched:
            edits.append((path, "".join(lines)))

    for path, text in edits:
        with open(path, "w", newline="") as handle:
            handle.write(text)

    where = max([len("line")] + [len(c.where) for c in changes])
    device = max([len("device")] + [len(c.instance) for c in changes])
    print(f"{'line':<{where}} {'device':<{device}} {'model':<14} {'l':>5} {'nf':>3} "
          f"{'gm/ID':>6} {'I uA':>7} {'|VGS|':>6} {'w old':>8} {'w new':>8}  note", file=out)
    for c in changes:
        print(f"{c.where:<{where}} {c.instance:<{device}} {c.model:<14} {c.length:>5g} {c.fingers:>3} "
              f"{c.gm_id:>6g} {c.current:>7g} {c.vgs:>6.3f} {c.old:>8} {c.new:>8}  {c.note}", file=out)
    return changes


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m menta.sizing")
    commands = parser.add_subparsers(dest="command", required=True)
    tables = commands.add_parser("tables", help="gm/ID tables from ngspice sweeps")
    tables.add_argument("--out", default="build/sizing")
    tables.add_argument("--jobs", type=int, default=3)
    write = commands.add_parser("write", help="widths from gm/ID tags into SPICE files",
                                description="Rewrites w, ad, as, pd and ps of every device line whose "
                                            "inline comment holds 'gm/ID <value> at <current> uA'; "
                                            "the current is that of one copy where the line has m=.")
    write.add_argument("files", nargs="+")
    write.add_argument("--tables", default="build/sizing")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "tables":
            build_tables(arguments.out, min(max(arguments.jobs, 1), 3))
        else:
            write_files(arguments.files, arguments.tables)
    except SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
