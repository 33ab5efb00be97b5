# ---------------------------------------------------------------------------
# menta_cint.py      common-centroid MIM array of the integrator
# ---------------------------------------------------------------------------
# The units sit in the pattern ABBA / BAAB, A with its top plate on p and B
# on n. Turned by half a revolution, the cell maps every A onto a B and every
# p wire onto an n wire, so both plates see the same bottom-plate and wire
# capacitance. Each row has a p bus above it and an n bus below it on met4,
# joined by a p spine on the west and an n spine on the east. The shorted
# dummies around the array are tied to a p+ guard ring through a met3 ring.

import re
import sys
from pathlib import Path

import gdstk

from sky130 import LABEL, LAYER, PIN

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "ip" / "menta_cint.spice"
MIM = "sky130_fd_pr__cap_mim_m3_1"
GRID = 0.005

# ---------------------------------------------------------------------------
# Rules and spacings (um)
# ---------------------------------------------------------------------------
PLATE_SURROUND   = 0.2    # met3 around capm
TOP_INSET        = 0.2    # met4 top strap inside capm
VIA3             = 0.2
STRAP_WIDTH      = 1.2    # met4 over the top-plate via3 columns
STRAP_VIAS       = 2
TOP_VIA_MARGIN   = 0.3    # capm edge to top-plate via3
BOTTOM_VIA       = 0.5    # capm edge to bottom-plate via3 row
BOTTOM_VIA_PITCH = 0.8
PLATE_EXTENSION  = 0.9    # met3 beyond capm under the bottom-plate vias
BUS_OFFSET       = 0.4    # capm edge to bus
BUS_WIDTH        = 1.0
COLUMN_GAP       = 2.0
ROW_GAP          = 3.4    # two buses and two plate extensions
RING_WIDTH       = 3.0    # met3 ring of the dummies
TAP_OFFSET       = 1.7    # capm edge to guard-ring tap, inside the met3 ring
TAP_WIDTH        = 0.6
TAP_PITCH        = 2.0
SPINE_OFFSET     = 3.6    # capm edge to spine
SPINE_WIDTH      = 2.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
def read_units(path):
    """Return (w, l, units), units as (name, top, bottom) in netlist order."""
    text = path.read_text()
    body = re.search(r"^\.subckt\s+menta_cint\s+p\s+n\s*$(.*?)^\.ends",
                     text, re.M | re.S | re.I)
    if not body:
        raise SystemExit(f"{path}: no subcircuit menta_cint p n")
    units, sizes = [], set()
    for line in body.group(1).splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0][0].lower() != "x" or MIM not in words:
            continue
        at = words.index(MIM)
        if at != 3:
            raise SystemExit(f"{path}: {words[0]} needs two nodes")
        params = dict(word.split("=", 1) for word in words[at + 1:])
        sizes.add((float(params["w"]), float(params["l"])))
        units.append((words[0], words[1].lower(), words[2].lower()))
    if len(sizes) != 1:
        raise SystemExit(f"{path}: units must share one size, found {sizes}")
    w, l = sizes.pop()
    return w, l, units


def pattern(side):
    """ABBA / BAAB: True where the top plate is on p."""
    grid = [[(min(c, side - 1 - c) % 2 == 0) != (r % 2 == 1)
             for c in range(side)] for r in range(side)]
    cells = [(r, c) for r in range(side) for c in range(side)]
    a = [(r, c) for r, c in cells if grid[r][c]]
    b = [(r, c) for r, c in cells if not grid[r][c]]
    assert len(a) == len(b)
    assert sum(r for r, _ in a) == sum(r for r, _ in b)
    assert sum(c for _, c in a) == sum(c for _, c in b)
    for r, c in cells:
        assert grid[r][c] != grid[side - 1 - r][side - 1 - c]
    return grid


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
def box(cell, layer, x0, y0, x1, y1):
    lo, hi = (min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1))
    cell.add(gdstk.rectangle((snap(lo[0]), snap(lo[1])),
                             (snap(hi[0]), snap(hi[1])),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def row_of_cuts(cell, layer, size, pitch, start, end, fixed, vertical):
    """Centred row of square cuts from start to end at the fixed coordinate."""
    count = int((end - start - size) / pitch + 1e-9) + 1
    first = start + (end - start - (count - 1) * pitch - size) / 2
    for k in range(count):
        along = snap(first + k * pitch)
        if vertical:
            box(cell, layer, fixed, along, fixed + size, along + size)
        else:
            box(cell, layer, along, fixed, along + size, fixed + size)


def top_strap(cell, x0, y0, w, l, vertical):
    """Top-plate via3 columns under a narrow met4 strap through the centre.

    The strap is kept narrow because Magic puts no shield between met4 and
    the bottom plate under capm, and would count the whole strap area as
    capacitance from p to n.
    """
    centre_x, centre_y = x0 + w / 2, y0 + l / 2
    half = STRAP_WIDTH / 2
    for k in range(STRAP_VIAS):
        offset = (k - (STRAP_VIAS - 1) / 2) * 2 * VIA3 - VIA3 / 2
        if vertical:
            row_of_cuts(cell, "via3", VIA3, 2 * VIA3, y0 + TOP_VIA_MARGIN,
                        y0 + l - TOP_VIA_MARGIN, snap(centre_x + offset), vertical=True)
        else:
            row_of_cuts(cell, "via3", VIA3, 2 * VIA3, x0 + TOP_VIA_MARGIN,
                        x0 + w - TOP_VIA_MARGIN, snap(centre_y + offset), vertical=False)
    if vertical:
        return [centre_x - half, y0 + TOP_INSET, centre_x + half, y0 + l - TOP_INSET]
    return [x0 + TOP_INSET, centre_y - half, x0 + w - TOP_INSET, centre_y + half]


def unit(cell, x0, y0, w, l, side):
    """One MIM unit whose bottom-plate contact row lies on the given side.

    The top-plate strap runs towards that side and is returned, so that
    the caller can extend it.
    """
    box(cell, "capm", x0, y0, x0 + w, y0 + l)
    plate = [x0 - PLATE_SURROUND, y0 - PLATE_SURROUND,
             x0 + w + PLATE_SURROUND, y0 + l + PLATE_SURROUND]
    if side == "north":
        plate[3] = y0 + l + PLATE_EXTENSION
        row_of_cuts(cell, "via3", VIA3, BOTTOM_VIA_PITCH, x0 + TOP_VIA_MARGIN,
                    x0 + w - TOP_VIA_MARGIN, y0 + l + BOTTOM_VIA, vertical=False)
    elif side == "south":
        plate[1] = y0 - PLATE_EXTENSION
        row_of_cuts(cell, "via3", VIA3, BOTTOM_VIA_PITCH, x0 + TOP_VIA_MARGIN,
                    x0 + w - TOP_VIA_MARGIN, y0 - BOTTOM_VIA - VIA3, vertical=False)
    elif side == "west":
        plate[0] = x0 - PLATE_EXTENSION
        row_of_cuts(cell, "via3", VIA3, BOTTOM_VIA_PITCH, y0 + TOP_VIA_MARGIN,
                    y0 + l - TOP_VIA_MARGIN, x0 - BOTTOM_VIA - VIA3, vertical=True)
    else:
        plate[2] = x0 + w + PLATE_EXTENSION
        row_of_cuts(cell, "via3", VIA3, BOTTOM_VIA_PITCH, y0 + TOP_VIA_MARGIN,
                    y0 + l - TOP_VIA_MARGIN, x0 + w + BOTTOM_VIA, vertical=True)
    box(cell, "met3", *plate)
    return top_strap(cell, x0, y0, w, l, side in ("north", "south"))


def label(cell, net, x0, y0, x1, y1):
    box(cell, "met4", x0, y0, x1, y1)
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=PIN["met4"][0], datatype=PIN["met4"][1]))
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=LABEL["met4"][0], texttype=LABEL["met4"][1]))


# ---------------------------------------------------------------------------
# Guard ring
# ---------------------------------------------------------------------------
def guard_ring(cell, x0, y0, x1, y1):
    """p+ tap ring on the given tap centre line, stacked up to met3."""
    half = TAP_WIDTH / 2
    sides = [(x0 - half, y0 - half, x1 + half, y0 + half),
             (x0 - half, y1 - half, x1 + half, y1 + half),
             (x0 - half, y0 - half, x0 + half, y1 + half),
             (x1 - half, y0 - half, x1 + half, y1 + half)]
    for left, bottom, right, top in sides:
        box(cell, "tap", left, bottom, right, top)
        box(cell, "psdm", left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
        for layer in ("li", "met1", "met2"):
            box(cell, layer, left, bottom, right, top)

    def stack(x, y):
        for layer, size in (("licon", 0.17), ("mcon", 0.17), ("via", 0.15),
                            ("via2", 0.2)):
            box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    for y in (y0, y1):
        count = int((x1 - x0) / TAP_PITCH)
        for k in range(count + 1):
            stack(x0 + k * (x1 - x0) / count, y)
    for x in (x0, x1):
        count = int((y1 - y0) / TAP_PITCH)
        for k in range(1, count):
            stack(x, y0 + k * (y1 - y0) / count)


# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------
def draw(w, l, units):
    halves = {"p": [u for u in units if (u[1], u[2]) == ("p", "n")],
              "n": [u for u in units if (u[1], u[2]) == ("n", "p")]}
    if len(halves["p"]) + len(halves["n"]) != len(units):
        raise SystemExit("every unit must join p and n")
    if len(halves["p"]) != len(halves["n"]):
        raise SystemExit("the two halves must hold equal units")
    side = round(len(units) ** 0.5)
    if side * side != len(units) or side % 4:
        raise SystemExit(f"{len(units)} units do not fill an ABBA square")
    grid = pattern(side)

    cell = gdstk.Cell("menta_cint")
    pitch_x, pitch_y = w + COLUMN_GAP, l + ROW_GAP
    width = (side + 1) * pitch_x + w
    height = (side + 1) * pitch_y + l

    def origin(row, column):
        return (column + 1) * pitch_x, (side - row) * pitch_y

    # active units
    for row in range(side):
        for column in range(side):
            x0, y0 = origin(row, column)
            top = "p" if grid[row][column] else "n"
            strap = unit(cell, x0, y0, w, l, "south" if top == "p" else "north")
            if top == "p":
                strap[3] = y0 + l + BUS_OFFSET
            else:
                strap[1] = y0 - BUS_OFFSET
            box(cell, "met4", *strap)

    # buses and spines
    spine_p = (-SPINE_OFFSET - SPINE_WIDTH, -SPINE_OFFSET)
    spine_n = (width + SPINE_OFFSET, width + SPINE_OFFSET + SPINE_WIDTH)
    for row in range(side):
        _, y0 = origin(row, 0)
        box(cell, "met4", spine_p[0], y0 + l + BUS_OFFSET,
            origin(row, side - 1)[0] + w, y0 + l + BUS_OFFSET + BUS_WIDTH)
        box(cell, "met4", origin(row, 0)[0], y0 - BUS_OFFSET - BUS_WIDTH,
            spine_n[1], y0 - BUS_OFFSET)
    top_bus = origin(0, 0)[1] + l + BUS_OFFSET + BUS_WIDTH
    bottom_bus = origin(side - 1, 0)[1] - BUS_OFFSET - BUS_WIDTH
    last_p = origin(side - 1, 0)[1] + l + BUS_OFFSET
    first_n = origin(0, 0)[1] - BUS_OFFSET
    label(cell, "p", spine_p[0], last_p, spine_p[1], top_bus)
    label(cell, "n", spine_n[0], bottom_bus, spine_n[1], first_n)

    # dummy ring, each unit shorted onto the met3 ring
    for row in range(-1, side + 1):
        for column in range(-1, side + 1):
            if 0 <= row < side and 0 <= column < side:
                continue
            x0, y0 = origin(row, column)
            if row == -1:
                side_out = "north"
            elif row == side:
                side_out = "south"
            else:
                side_out = "west" if column == -1 else "east"
            strap = unit(cell, x0, y0, w, l, side_out)
            near, far = BOTTOM_VIA - 0.1, BOTTOM_VIA + VIA3 + 0.1
            if side_out == "north":
                strap[3] = y0 + l + far
                bar = (x0 + TOP_INSET, y0 + l + near, x0 + w - TOP_INSET, y0 + l + far)
            elif side_out == "south":
                strap[1] = y0 - far
                bar = (x0 + TOP_INSET, y0 - far, x0 + w - TOP_INSET, y0 - near)
            elif side_out == "west":
                strap[0] = x0 - far
                bar = (x0 - far, y0 + TOP_INSET, x0 - near, y0 + l - TOP_INSET)
            else:
                strap[2] = x0 + w + far
                bar = (x0 + w + near, y0 + TOP_INSET, x0 + w + far, y0 + l - TOP_INSET)
            box(cell, "met4", *strap)
            box(cell, "met4", *bar)

    box(cell, "met3", -RING_WIDTH, -RING_WIDTH, width + RING_WIDTH, 0)
    box(cell, "met3", -RING_WIDTH, height, width + RING_WIDTH, height + RING_WIDTH)
    box(cell, "met3", -RING_WIDTH, 0, 0, height)
    box(cell, "met3", width, 0, width + RING_WIDTH, height)
    centre = TAP_OFFSET + TAP_WIDTH / 2
    guard_ring(cell, -centre, -centre, width + centre, height + centre)
    return cell


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: menta_cint.py OUT.gds")
    w, l, units = read_units(NETLIST)
    library = gdstk.Library("menta_cint", unit=1e-6, precision=1e-9)
    library.add(draw(w, l, units))
    out = Path(sys.argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


if __name__ == "__main__":
    main()
