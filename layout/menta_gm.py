# ---------------------------------------------------------------------------
# menta_gm.py      folded-cascode transconductor layout
# ---------------------------------------------------------------------------
# The p half is drawn left of x = 0 and the n half is its mirror image. Every
# finger row has its source/drain nets on met2 tracks across the diffusion
# (below it where the fingers are too narrow for them) and its gate nets on
# met2 tracks above the gate contacts. Nets pass from row to row on vertical
# met3 trunks: shared nets near the centre line, the nets of one half further
# out. Each output is one met2 track between the facing drains of its two
# cascodes.

import re
import sys
from pathlib import Path

import gdstk

import sky130
from sky130 import box, mos_row, snap, tap_ring

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "ip" / "menta_gm.spice"
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vbp", "vbpc", "vbnc",
         "vbn", "vcmfb"]

# ---------------------------------------------------------------------------
# Rules and spacings (um)
# ---------------------------------------------------------------------------
VIA1 = 0.15
VIA2 = 0.2
TRACK = 0.4             # met2 track width
TRACK_PITCH = 0.8
TRUNK = 0.4             # met3 trunk width
TRUNK_PITCH = 1.0
TRUNK_MIN = 1.0         # shortest trunk, above the met3 minimum area
STRAP_HALF = 0.5        # short source/drain strap about its via
GATE_TRACK_START = 0.6  # gate contact to the first gate track
STRIP_GAP = 0.5         # last track to a tap strip
STRIP_TO_ROW = 0.75     # tap strip to the next diffusion
ROW_GAP = STRIP_GAP + sky130.TAP_WIDTH + STRIP_TO_ROW
SIDE_START = 14.5       # centre line to the rows of one half
RING_MARGIN = 1.5       # drawn rows to the inner edge of a tap ring
PAIR_MARGIN = 1.0       # pair row to the sides of its ring
PAIR_COLUMN_GAP = 0.5   # pair diffusion to its centre tap column
REGION_GAP = 2.5        # between tap rings
NARROW_PITCH = 0.6      # met2 tracks across a diffusion too narrow for two
BELOW_GAP = 0.5         # diffusion to the first track below it
RES_GAP = 3.0           # between the poly of two resistors in a line
ISLAND_SPACE = 0.7      # NMOS cascode diffusion to the tap of a cascode well
ISLAND_MARGIN = 0.6     # PMOS cascode row to its well tap
ISLAND_LIFT = 1.6       # PMOS cascode row above its NMOS cascode row

# poly resistor, with two layers that sky130.py does not hold
POLY_RES_ID = (66, 13)
RPM = (86, 20)
RES_WIDTH = 0.35
RES_HEAD = 2.1          # contact head beyond the resistor body
RES_SLOT = 2.0          # licon slot in the head
RES_RPM = 0.2
RES_RPM_WIDTH = 1.28
RES_PSDM = 0.11
RES_NPC = 0.095
RES_CLEAR = 1.0         # rpm to anything else

# trunk columns, by net
SHARED = ["vss", "vdd", "vbp", "vbpc", "tail", "tail_source", "vbnc", "vbn",
          "vcmfb", "inp", "inn"]
HALF = ["fold", "ngate", "boost_mid", "comp", "load", "pgate", "pcomp",
        "shift"]


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
def read_devices(path):
    """Devices of menta_gm as name: (nodes, model, parameters)."""
    text = path.read_text()
    body = re.search(r"^\.subckt\s+menta_gm\s+([^\n]*)$(.*?)^\.ends", text,
                     re.M | re.S | re.I)
    if not body:
        raise SystemExit(f"{path}: no menta_gm subcircuit")
    ports = body.group(1).split()
    if ports != PORTS:
        raise SystemExit(f"{path}: ports {ports}, expected {PORTS}")
    devices = {}
    for line in body.group(2).splitlines():
        code = line.split("$")[0].strip()
        if not code or code[0] in "*+.":
            continue
        tokens = code.split()
        if tokens[0][0].lower() != "x":
            raise SystemExit(f"{path}: {tokens[0]} is not a kit device")
        first = next(k for k, t in enumerate(tokens) if "=" in t)
        model = tokens[first - 1].replace("sky130_fd_pr__", "")
        values = dict(t.split("=", 1) for t in tokens[first:])
        parameters = {k: float(values[k]) for k in ("w", "l") if k in values}
        parameters["nf"] = int(float(values.get("nf", 1)))
        if "m" in values and float(values["m"]) != 1:
            raise SystemExit(f"{path}: {tokens[0]} has m=, draw it as fingers")
        devices[tokens[0][1:]] = (tokens[1:first - 1], model, parameters)
    return devices


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
def via1(cell, x, y):
    h = VIA1 / 2
    box(cell, "via", x - h, y - h, x + h, y + h)
    box(cell, "met1", x - 0.145, y - 0.165, x + 0.145, y + 0.165)
    box(cell, "met2", x - 0.16, y - TRACK / 2, x + 0.16, y + TRACK / 2)


def via2(cell, x, y):
    h = VIA2 / 2
    box(cell, "via2", x - h, y - h, x + h, y + h)
    box(cell, "met2", x - 0.2, y - TRACK / 2, x + 0.2, y + TRACK / 2)
    box(cell, "met3", x - TRUNK / 2, y - 0.2, x + TRUNK / 2, y + 0.2)


class Layout:
    def __init__(self, cell, devices):
        self.cell = cell
        self.devices = devices
        self.trunk_x = {}
        self.trunk_y = {}
        self.drawn = {}

    # terminal nets of one finger
    def check(self, device, left, right, gate):
        if device == "dummy":
            return
        nodes = self.devices[device][0]
        drain, g, source = nodes[0], nodes[1], nodes[2]
        if {left, right} != {drain, source} or g != gate:
            raise SystemExit(f"{device}: drawn {left}/{gate}/{right}, "
                             f"netlist {drain}/{g}/{source}")

    def row(self, model, w, l, fingers, strips, x, y, mirror=False,
            track_order=None, tracks_at="middle", short_straps=True,
            pitch=TRACK_PITCH, common_span=False):
        """One finger row; fingers are device names, strips their nets.

        A dummy finger must sit between two strips of one net, and its gate
        is tied to that net.

        Source/drain tracks sit about the middle of the diffusion, or from
        its bottom or top edge in track_order, nearest net first. With
        short_straps, met1 is kept on each strip only about its via.

        Tracks that do not fit across the diffusion are placed below it,
        nearest net first, with the met1 strips extended down to them. The
        row is then raised so that y stays its lower edge.

        With common_span, every source/drain track runs over the same x
        range, so that nets of a matched pair see equal wiring.
        """
        if len(strips) != len(fingers) + 1:
            raise SystemExit("strip count does not match the fingers")
        if mirror:
            fingers, strips = fingers[::-1], strips[::-1]
        gates = []
        for k, name in enumerate(fingers):
            if name == "dummy":
                if strips[k] != strips[k + 1]:
                    raise SystemExit("a dummy must be shorted")
                gates.append(strips[k])
            else:
                gate = self.devices[name][0][1]
                self.check(name, strips[k], strips[k + 1], gate)
                gates.append(gate)
                self.drawn[name] = self.drawn.get(name, 0) + 1

        # source/drain nets, and room below the row for their tracks
        nets = []
        for net in strips:
            if net not in nets:
                nets.append(net)
        if track_order:
            nets = [n for n in track_order if n in nets]
        count = len(nets)
        below = count * pitch > snap(w) - 0.2
        if below:
            y = snap(y + BELOW_GAP + (count - 1) * pitch + TRACK / 2)
        shape = mos_row(self.cell, model, w, l, fingers, x=x, y=y,
                        contacts="top")

        # source/drain tracks
        y0, y1 = shape["diff"][1], shape["diff"][3]
        middle = (y0 + y1) / 2
        strip_track = [None] * len(strips)
        span = None
        if common_span:
            ends = [(a + b) / 2 for a, b in shape["sd"]] + \
                [self.trunk(net) for net in nets]
            span = (min(ends), max(ends))
        for i, net in enumerate(nets):
            if below:
                ty = snap(y0 - BELOW_GAP - i * pitch)
            elif tracks_at == "bottom":
                ty = snap(y0 + 0.5 + i * pitch)
            elif tracks_at == "top":
                ty = snap(y1 - 0.5 - i * pitch)
            else:
                ty = snap(middle + (i - (count - 1) / 2) * pitch)
            xs = [(a + b) / 2 for (a, b), n in zip(shape["sd"], strips)
                  if n == net]
            for sx in xs:
                via1(self.cell, sx, ty)
            self.track(net, xs, ty, span)
            for k, n in enumerate(strips):
                if n == net:
                    strip_track[k] = ty

        if below:
            for (a, b), ty in zip(shape["sd"], strip_track):
                box(self.cell, "met1", a, ty, b, shape["sd_y"][0])
            low = min(strip_track) - TRACK / 2
            shape["bbox"] = (shape["bbox"][0], low) + shape["bbox"][2:]
        elif short_straps:
            self.shorten_straps(shape, strip_track)

        # gate tracks above the gate contacts
        top = max(r[3] for r in shape["gate"])
        gate_nets = []
        for net in gates:
            if net not in gate_nets:
                gate_nets.append(net)
        if track_order:
            gate_nets = [n for n in track_order if n in gate_nets] + \
                [n for n in gate_nets if n not in track_order]
        ty = top + GATE_TRACK_START
        for net in gate_nets:
            ty = snap(ty)
            xs = []
            for rect, g in zip(shape["gate"], gates):
                if g != net:
                    continue
                gx = (rect[0] + rect[2]) / 2
                box(self.cell, "met1", rect[0], rect[1], rect[2], ty + 0.165)
                via1(self.cell, gx, ty)
                xs.append(gx)
            self.track(net, xs, ty)
            ty += TRACK_PITCH
        shape["top"] = max(shape["bbox"][3], ty - TRACK_PITCH + TRACK / 2)
        return shape

    def shorten_straps(self, shape, strip_track):
        """Cuts each source/drain met1 strip down to the span of its via.

        The li of the strip still carries its current, and the met1 beside
        every gate of a wide row would otherwise load the gate nets.
        """
        lo, hi = shape["sd_y"]
        met1, mcon = sky130.LAYER["met1"], sky130.LAYER["mcon"]
        spans = list(zip(shape["sd"], strip_track))
        removed = []
        for polygon in self.cell.polygons:
            kind = (polygon.layer, polygon.datatype)
            if kind not in (met1, mcon):
                continue
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if y0 < lo - 1e-6 or y1 > hi + 1e-6:
                continue
            for (a, b), ty in spans:
                if x0 < a - 1e-6 or x1 > b + 1e-6:
                    continue
                if kind == met1 and y0 < ty - STRAP_HALF:
                    removed.append(polygon)
                elif kind == mcon and abs((y0 + y1) / 2 - ty) > STRAP_HALF - 0.145:
                    removed.append(polygon)
        self.cell.remove(*removed)
        for (a, b), ty in spans:
            box(self.cell, "met1", a, ty - STRAP_HALF, b, ty + STRAP_HALF)

    def track(self, net, xs, ty, span=None):
        tx = self.trunk(net)
        ends = xs + [tx] + list(span or [])
        lo = min(ends) - 0.2
        hi = max(ends) + 0.2
        box(self.cell, "met2", lo, ty - TRACK / 2, hi, ty + TRACK / 2)
        via2(self.cell, tx, ty)
        self.trunk_y.setdefault(net, []).append(ty)

    def trunk(self, net):
        if net not in self.trunk_x:
            raise SystemExit(f"net {net} has no trunk column")
        return self.trunk_x[net]

    def trunks(self):
        for net, ys in self.trunk_y.items():
            x = self.trunk_x[net]
            lo, hi = min(ys) - 0.3, max(ys) + 0.3
            grow = max(0.0, TRUNK_MIN - (hi - lo)) / 2
            box(self.cell, "met3", x - TRUNK / 2, snap(lo - grow),
                x + TRUNK / 2, snap(hi + grow, up=True))

    def ring_tie(self, ring, net):
        """Ties the top and bottom met1 of a tap ring to a trunk."""
        x = self.trunk(net)
        for side in ring["met1"]:
            if side[2] - side[0] < side[3] - side[1]:
                continue
            y = snap((side[1] + side[3]) / 2)
            via1(self.cell, x, y)
            via2(self.cell, x, y)
            self.trunk_y.setdefault(net, []).append(y)


def tap_strip(cell, x0, x1, y, kind):
    """Horizontal tap from x0 to x1 with its lower edge at y, on met1."""
    t = sky130.TAP_WIDTH
    box(cell, "tap", x0, y, x1, y + t)
    implant = "nsdm" if kind == "n" else "psdm"
    box(cell, implant, x0 - sky130.IMPLANT, y - sky130.IMPLANT,
        x1 + sky130.IMPLANT, y + t + sky130.IMPLANT)
    mid = snap(y + t / 2)
    half = sky130.CUT / 2
    for v in sky130.cuts(x0 + 0.45, x1 - 0.45, sky130.LICON_SPACE):
        box(cell, "licon", v, mid - half, v + sky130.CUT, mid + half)
    for v in sky130.cuts(x0 + 0.45, x1 - 0.45, sky130.MCON_SPACE):
        box(cell, "mcon", v, mid - half, v + sky130.CUT, mid + half)
    box(cell, "li", x0 + 0.06, mid - half, x1 - 0.06, mid + half)
    box(cell, "met1", x0 + 0.03, mid - 0.115, x1 - 0.03, mid + 0.115)


def tap_column(cell, x, y0, y1, kind):
    """Vertical tap centred on x from y0 to y1, on met1."""
    t = sky130.TAP_WIDTH
    x0 = snap(x - t / 2)
    box(cell, "tap", x0, y0, x0 + t, y1)
    implant = "nsdm" if kind == "n" else "psdm"
    box(cell, implant, x0 - sky130.IMPLANT, y0 - sky130.IMPLANT,
        x0 + t + sky130.IMPLANT, y1 + sky130.IMPLANT)
    mid = snap(x0 + t / 2)
    half = sky130.CUT / 2
    for v in sky130.cuts(y0 + 0.45, y1 - 0.45, sky130.LICON_SPACE):
        box(cell, "licon", mid - half, v, mid + half, v + sky130.CUT)
    for v in sky130.cuts(y0 + 0.45, y1 - 0.45, sky130.MCON_SPACE):
        box(cell, "mcon", mid - half, v, mid + half, v + sky130.CUT)
    box(cell, "li", mid - half, y0 + 0.06, mid + half, y1 - 0.06)
    box(cell, "met1", mid - 0.115, y0 + 0.03, mid + 0.115, y1 - 0.03)


def width_of(l, count):
    return round(2 * sky130.DIFF_END + count * l + (count - 1) * sky130.SD_GAP, 3)


def resistor(cell, x, y, length):
    """Horizontal res_high_po from x; returns the met1 of both heads."""
    w = RES_WIDTH
    x0, x1 = x, x + 2 * RES_HEAD + length
    body = (x0 + RES_HEAD, y, x1 - RES_HEAD, y + w)
    box(cell, "poly", x0, y, x1, y + w)
    cell.add(gdstk.rectangle(body[:2], body[2:], layer=POLY_RES_ID[0],
                             datatype=POLY_RES_ID[1]))
    rpm = (x0 - RES_RPM, y + w / 2 - RES_RPM_WIDTH / 2, x1 + RES_RPM,
           y + w / 2 + RES_RPM_WIDTH / 2)
    cell.add(gdstk.rectangle(rpm[:2], rpm[2:], layer=RPM[0], datatype=RPM[1]))
    box(cell, "psdm", x0 - RES_PSDM, y - RES_PSDM, x1 + RES_PSDM, y + w + RES_PSDM)
    box(cell, "npc", x0 - RES_NPC, y - RES_NPC, x1 + RES_NPC, y + w + RES_NPC)
    heads = []
    for start in (x0 + 0.08, x1 - 0.08 - RES_SLOT):
        cy = y + w / 2
        box(cell, "licon", start, cy - 0.095, start + RES_SLOT, cy + 0.095)
        box(cell, "li", start - 0.08, y, start + RES_SLOT + 0.08, y + w)
        mid = start + RES_SLOT / 2
        for k in (-1, 0, 1):
            mx = mid + k * 0.4
            box(cell, "mcon", mx - 0.085, cy - 0.085, mx + 0.085, cy + 0.085)
        heads.append(box(cell, "met1", start, cy - 0.145, start + RES_SLOT,
                         cy + 0.145))
    return heads, rpm


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------
def draw(devices):
    cell = gdstk.Cell("menta_gm")
    lay = Layout(cell, devices)

    # trunk columns
    for k, net in enumerate(SHARED):
        lay.trunk_x[net] = (k - (len(SHARED) - 1) / 2) * TRUNK_PITCH
    for k, net in enumerate(HALF):
        x = SIDE_START - 1.5 - k * TRUNK_PITCH
        lay.trunk_x[f"{net}_p"] = -x
        lay.trunk_x[f"{net}_n"] = x

    def size(name):
        nodes, model, p = devices[name]
        return model, p["w"] / p["nf"], p["l"], p["nf"]

    def to_n(net):
        if net == "outp":
            return "outn"
        return net[:-2] + "_n" if net.endswith("_p") else net

    def side_rows(name_p, name_n, strips_p, y, x_start=SIDE_START,
                  fingers_p=None, track_order=None, tracks_at="middle",
                  pitch=TRACK_PITCH):
        """A row of the p half and its mirror image in the n half."""
        model, w, l, nf = size(name_p)
        fingers = fingers_p or [name_p] * nf
        width = width_of(l, len(fingers))
        strips_n = [to_n(s) for s in strips_p]
        order_n = [to_n(s) for s in track_order] if track_order else None
        fingers_n = [name_n if f == name_p else f for f in fingers]
        left = lay.row(model, w, l, fingers, strips_p, -x_start - width, y, track_order=track_order,
                       tracks_at=tracks_at, pitch=pitch)
        right = lay.row(model, w, l, fingers_n, strips_n, x_start, y,
                        mirror=True, track_order=order_n, tracks_at=tracks_at,
                        pitch=pitch)
        return left, right

    def outside(rows, gap=2.0):
        """x_start of a row drawn beyond a pair of side rows."""
        return snap(rows[1]["diff"][2] + gap, up=True)

    nmos_strips, pmos_strips = [], []

    def after(top, strips):
        """Next row above a band, with a tap strip in between."""
        strips.append(snap(top + STRIP_GAP))
        return top + ROW_GAP

    def centre_row(name, fingers, strips, y, x=None, **options):
        model, w, l, nf = size(name)
        width = width_of(l, len(fingers))
        if x is None:
            x = -width / 2
        return lay.row(model, w, l, fingers, strips, x, y, **options)

    def region_ring(boxes, bottom, top, kind, net, strip_ys):
        """Tap ring around a region of rows, tied to net, with its tap strips."""
        x0 = min(b[0] for b in boxes)
        x1 = max(b[2] for b in boxes)
        ring = tap_ring(cell, x0 - RING_MARGIN - 0.29, bottom - RING_MARGIN - 0.29,
                        x1 + RING_MARGIN + 0.29, top + RING_MARGIN + 0.29, kind)
        lay.ring_tie(ring, net)
        outer = ring["met1"][0]
        for sy in strip_ys:
            tap_strip(cell, outer[0], outer[2], sy, kind)
        return ring

    def abba_units(name_a, name_b, drain_a, drain_b, source, units):
        """ABBA units of two fingers sharing a drain, a dummy at each end."""
        fingers, strips = ["dummy"], [source, source]
        for unit in ("ABBA" * units)[:units]:
            name, drain = (name_a, drain_a) if unit == "A" else (name_b, drain_b)
            fingers += [name, name]
            strips += [drain, source]
        return fingers + ["dummy"], strips + [source]

    def abba_row(name_a, name_b, drain_a, drain_b, source, y, **options):
        fingers, strips = abba_units(name_a, name_b, drain_a, drain_b, source,
                                     size(name_a)[3])
        return centre_row(name_a, fingers, strips, y, **options)

    def single_row(name, outer, inner, y):
        """One device with a dummy at each end, inner and outer strips alternating."""
        nf = size(name)[3]
        fingers = ["dummy"] + [name] * nf + ["dummy"]
        strips = [outer, outer] + [inner if k % 2 == 0 else outer for k in range(nf)] + [outer]
        return centre_row(name, fingers, strips, y)

    def zero_resistors(name_p, nets_p, y, x_start=SIDE_START, lift=0.0):
        """Resistors of both halves, outer head on the first net.

        Returns the rpm markers and the top of the upper track.
        """
        length = devices[name_p][2]["l"]
        span = 2 * RES_HEAD + length
        heads_p, rpm_p = resistor(cell, -x_start - span, y, length)
        heads_n, rpm_n = resistor(cell, x_start, y, length)
        ty = snap(rpm_p[3] + 0.6 + lift)
        for heads, nets in ((heads_p, nets_p),
                            (heads_n[::-1], [to_n(n) for n in nets_p])):
            for head, net, offset in zip(heads, nets, (0.0, TRACK_PITCH)):
                hx = snap((head[0] + head[2]) / 2)
                box(cell, "met1", hx - 0.145, head[1], hx + 0.145,
                    ty + offset + 0.165)
                via1(cell, hx, ty + offset)
                lay.track(net, [hx], ty + offset)
        return [rpm_p, rpm_n], ty + TRACK_PITCH

    # ---- input pair in its own well, at the bottom
    # ABBA units of two fingers sharing a drain, sources on the tail
    y = 0.0
    nf = size("pair_p")[3]
    if nf % 8:
        raise SystemExit("the pair needs a multiple of eight fingers a side")
    # Each half of the row is ABBAABBA, on either side of a tap column on
    # the centre line that keeps every diffusion within the latch-up
    # distance of an n-tap.
    fingers, strips = abba_units("pair_p", "pair_n", "fold_n", "fold_p", "tail",
                                 nf // 2)
    width = width_of(size("pair_p")[2], len(fingers))
    half = PAIR_COLUMN_GAP + sky130.TAP_WIDTH / 2
    order = ["tail", "fold_n", "fold_p"]
    halves = [centre_row("pair_p", fingers, strips, y, x=x, track_order=order)
              for x in (-half - width, half)]
    bounds = [row["bbox"] for row in halves]
    pair_ring = (min(b[0] for b in bounds) - PAIR_MARGIN - 0.29,
                 min(b[1] for b in bounds) - RING_MARGIN - 0.29,
                 max(b[2] for b in bounds) + PAIR_MARGIN + 0.29,
                 max(row["top"] for row in halves) + RING_MARGIN + 0.29)
    ring_pair = tap_ring(cell, *pair_ring, "n")
    tap_column(cell, 0.0, pair_ring[1], pair_ring[3], "n")
    lay.ring_tie(ring_pair, "tail")

    # ---- NMOS rows in a substrate ring
    y = ring_pair["bbox"][3] + REGION_GAP + 0.29 + RING_MARGIN
    nmos_bottom = y

    # Folding sinks in units of two fingers sharing a drain, ordered
    # ABBAABBAAB. Ten units cannot share one centroid, so the halves lie 0.4
    # finger apart. The CMFB fingers are placed so that the sink and CMFB
    # shares each lie within 0.7 finger of their partner.
    drains = ["fold_p" if unit == "A" else "fold_n" for unit in "ABBAABBAAB"]
    cmfb = {1, 9, 17, 5, 11, 13}
    fingers, strips = ["dummy"], ["vss", "vss"]
    for k, drain in enumerate(drains):
        half = drain[-2:]
        fingers += [f"sink_cmfb{half}" if 2 * k + i in cmfb else f"sink{half}"
                    for i in range(2)]
        strips += [drain, "vss"]
    fingers.append("dummy")
    strips.append("vss")
    sinks = centre_row("sink_p", fingers, strips, y)
    y = after(sinks["top"], nmos_strips)

    # PMOS boost sinks, the 3 uA sink inside and the 1 uA follower sink beyond
    bsink = side_rows("boost_load_p_p", "boost_load_p_n", ["pgate_p", "vss"],
                      y, track_order=["vss", "pgate_p"], tracks_at="top")
    ssink = side_rows("shift_sink_p", "shift_sink_n", ["shift_p", "vss"], y,
                      x_start=outside(bsink), pitch=NARROW_PITCH)
    y = after(max(r["top"] for r in bsink + ssink), nmos_strips)

    # followers of the load nodes
    follower = side_rows("shift_p", "shift_n", ["vdd", "shift_p"], y)
    y = after(max(r["top"] for r in follower), nmos_strips)

    # boost compensation capacitors and zero resistors
    caps = side_rows("boost_comp_p", "boost_comp_n", ["vss", "vss"], y)
    y = snap(after(max(c["top"] for c in caps), nmos_strips) + RES_CLEAR)
    rpms, top = zero_resistors("boost_zero_p", ["ngate_p", "comp_p"], y)

    # The PMOS-side resistors lie beyond the NMOS-side ones, and their tracks
    # run above those of the inner pair.
    length = devices["boost_zero_p"][2]["l"]
    rpms_p, top = zero_resistors("boost_zero_pp", ["pgate_p", "pcomp_p"], y,
                                 x_start=SIDE_START + 2 * RES_HEAD + length + RES_GAP,
                                 lift=2 * TRACK_PITCH)
    y = after(top + TRACK / 2, nmos_strips)

    # boost cascodes, boost devices and NMOS cascodes
    bcas = side_rows("boost_cascode_n_p", "boost_cascode_n_n",
                     ["boost_mid_p", "ngate_p"], y)
    y = after(max(r["top"] for r in bcas), nmos_strips)
    boost = side_rows("boost_n_p", "boost_n_n", ["vss", "boost_mid_p", "vss"],
                      y)
    y = after(max(r["top"] for r in boost), nmos_strips)

    # Each PMOS cascode sits in a well of its own, tied to its load node,
    # just beyond its NMOS cascode. The output is one met2 track between the
    # facing drain strips. The PMOS row is lifted so that its load and gate
    # tracks pass above the tracks of the NMOS cascode.
    ncas_l, ncas_nf = size("cascode_n_p")[2:]
    pcas_start = snap(SIDE_START + width_of(ncas_l, ncas_nf) + ISLAND_SPACE
                      + sky130.TAP_WIDTH + ISLAND_MARGIN + sky130.WELL, up=True)
    out_x = snap(pcas_start + sky130.DIFF_END / 2)
    lay.trunk_x["outp"] = -out_x
    lay.trunk_x["outn"] = out_x
    ncas = side_rows("cascode_n_p", "cascode_n_n", ["outp", "fold_p"], y,
                     track_order=["fold_p", "outp"], tracks_at="bottom",
                     pitch=ISLAND_LIFT)
    pcas = side_rows("cascode_p_p", "cascode_p_n", ["load_p", "outp"],
                     y + ISLAND_LIFT, x_start=pcas_start,
                     track_order=["outp", "load_p"], tracks_at="bottom")
    load_y = snap(y + ISLAND_LIFT + 0.5 + TRACK_PITCH)
    islands = []
    for row, net, inner in ((pcas[0], "load_p", 3), (pcas[1], "load_n", 2)):
        x0, y0, x1, _ = row["bbox"]
        grow = ISLAND_MARGIN + sky130.TAP_WIDTH
        ring = tap_ring(cell, x0 - grow, y0 - grow, x1 + grow,
                        row["top"] + grow, "n")
        side = ring["met1"][inner]
        via1(cell, (side[0] + side[2]) / 2, load_y)
        islands.append(ring["bbox"])
    nmos_top = max([r["top"] for r in ncas] + [b[3] for b in islands])

    nmos_rows = [sinks] + list(bsink + ssink + follower + caps + bcas + boost
                               + ncas)
    ring_nmos = region_ring([r["bbox"] for r in nmos_rows] + rpms + rpms_p
                            + islands, nmos_bottom - 0.5, nmos_top, "p", "vss",
                            nmos_strips)

    # ---- PMOS rows in the supply well
    y = ring_nmos["bbox"][3] + REGION_GAP + 0.29 + RING_MARGIN
    pmos_bottom = y

    # boost loads of the NMOS side, the PMOS boost devices beyond them
    bload = side_rows("boost_load_n_p", "boost_load_n_n", ["ngate_p", "vdd"],
                      y)
    pboost = side_rows("boost_p_p", "boost_p_n", ["vdd", "pgate_p", "vdd"], y,
                       x_start=outside(bload), track_order=["vdd", "pgate_p"],
                       tracks_at="bottom")
    y = after(max(r["top"] for r in bload + pboost), pmos_strips)
    pcomp = side_rows("boost_comp_pp", "boost_comp_pn", ["vdd", "vdd"], y)
    y = after(max(r["top"] for r in pcomp), pmos_strips)

    # PMOS loads, ABBA units of two fingers sharing a drain
    if size("load_p")[3] % 2:
        raise SystemExit("the loads need an even finger count")
    # Both load tracks span the row with vdd between them, because each
    # load node sits inside a PMOS boost loop and must carry equal wiring.
    loads = abba_row("load_p", "load_n", "load_p", "load_n", "vdd", y,
                     track_order=["load_p", "vdd", "load_n"], common_span=True,
                     pitch=2 * TRACK_PITCH)
    y = after(loads["top"], pmos_strips)

    tcas = single_row("tail_cascode", "tail_source", "tail", y)
    y = after(tcas["top"], pmos_strips)
    tail = single_row("tail", "vdd", "tail_source", y)
    pmos_top = tail["top"]

    pmos_rows = list(bload + pboost + pcomp) + [loads, tcas, tail]
    ring_pmos = region_ring([r["bbox"] for r in pmos_rows], pmos_bottom,
                            pmos_top, "n", "vdd", pmos_strips)

    # ---- every netlist finger drawn once
    for name, (nodes, model, parameters) in devices.items():
        if model.startswith("res_"):
            if parameters["w"] != RES_WIDTH:
                raise SystemExit(f"{name}: only w={RES_WIDTH} is drawn")
            continue
        if lay.drawn.get(name, 0) != parameters["nf"]:
            raise SystemExit(f"{name}: {lay.drawn.get(name, 0)} fingers drawn, "
                             f"nf={parameters['nf']}")

    # ---- trunks and port labels
    lay.trunks()
    for net in PORTS:
        x = lay.trunk_x[net]
        ys = lay.trunk_y[net]
        ly = snap((min(ys) + max(ys)) / 2)
        rect = (x - TRUNK / 2, ly - 0.2, x + TRUNK / 2, ly + 0.2)
        sky130.label(cell, net, "met3", x, ly, rect)
    return cell


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: menta_gm.py OUT.gds")
    library = gdstk.Library("menta_gm", unit=1e-6, precision=1e-9)
    library.add(draw(read_devices(NETLIST)))
    out = Path(sys.argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


if __name__ == "__main__":
    main()
