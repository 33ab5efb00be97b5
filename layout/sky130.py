# ---------------------------------------------------------------------------
# sky130.py      SKY130 layers, MOS finger rows and tap rings
# ---------------------------------------------------------------------------
# Numbers follow sky130A.map under $PDK_ROOT/sky130A/libs.tech/klayout/tech.

import math

import gdstk

# drawing layers
LAYER = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via":   (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
    "via3":  (70, 44),
    "met4":  (71, 20),
    "via4":  (71, 44),
    "met5":  (72, 20),
    "capm":  (89, 44),
    "hvtp":  (78, 44),
    "lvtn":  (125, 44),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
    "npc":   (95, 20),
}

# port labels and pins, by metal
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5),
         "met4": (71, 5), "met5": (72, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16),
       "met4": (71, 16), "met5": (72, 16)}

# ---------------------------------------------------------------------------
# Rule values (um)
# ---------------------------------------------------------------------------
GRID = 0.005
CUT = 0.17              # licon and mcon
LICON_SPACE = 0.17
MCON_SPACE = 0.19
DIFF_END = 0.29         # diffusion beyond an outer gate
SD_GAP = 0.28           # diffusion between two gates, one licon column
ENDCAP = 0.13
POLY_SPACE = 0.21
PAD_POLY = 0.27         # poly around a gate licon, across the finger
GATE_TO_DIFF = 0.235    # gate licon to pdiff, which also covers ndiff
TAP_WIDTH = 0.29
IMPLANT = 0.125
WELL = 0.18
LVT = 0.18

MODELS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")


def snap(value, up=False):
    steps = value / GRID
    steps = math.ceil(steps - 1e-6) if up else math.floor(steps + 1e-6)
    return round(steps * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer][0],
                             datatype=LAYER[layer][1]))
    return (x0, y0, x1, y1)


def label(cell, text, metal, x, y, rect=None):
    layer, datatype = LABEL[metal]
    cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=datatype))
    if rect:
        layer, datatype = PIN[metal]
        cell.add(gdstk.rectangle(rect[:2], rect[2:], layer=layer,
                                 datatype=datatype))


def cuts(lo, hi, space):
    """Lower edges of the cuts that fit in [lo, hi], centred."""
    count = max(1, int((hi - lo + space) / (CUT + space) + 1e-6))
    start = snap(lo + (hi - lo - count * CUT - (count - 1) * space) / 2)
    return [round(start + i * (CUT + space), 3) for i in range(count)]


def _bounds(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


# ---------------------------------------------------------------------------
# MOS finger row
# ---------------------------------------------------------------------------
def mos_row(cell, model, w, l, gates, x=0.0, y=0.0, contacts="alternate"):
    """One diffusion with len(gates) fingers; (x, y) is its lower left corner.

    contacts is "alternate" (first gate contact above the diffusion, then
    below, and so on), "top" or "bottom". One-sided contacts widen the
    source/drain gaps of short gates so that the poly pads keep their space.
    """
    if model not in MODELS:
        raise ValueError(f"unknown model {model}")
    if contacts not in ("alternate", "top", "bottom"):
        raise ValueError(f"unknown contact side {contacts}")
    w, l = snap(w), snap(l)
    pfet = model.startswith("pfet")
    pad = max(l, PAD_POLY)
    gap = SD_GAP if contacts == "alternate" else \
        max(SD_GAP, snap(POLY_SPACE + pad - l, up=True))
    count = len(gates)

    # diffusion and strip centres
    left = [x + DIFF_END + i * (l + gap) for i in range(count)]
    left = [round(v, 3) for v in left]
    x1 = round(left[-1] + l + DIFF_END, 3)
    y1 = round(y + w, 3)
    edges = [x] + [v for g in left for v in (g, g + l)] + [x1]
    centres = [snap((edges[2 * i] + edges[2 * i + 1]) / 2)
               for i in range(count + 1)]
    shapes = [box(cell, "diff", x, y, x1, y1)]

    # source and drain contacts
    licons = cuts(y + 0.06, y1 - 0.06, LICON_SPACE)
    li_lo, li_hi = licons[0] - 0.08, licons[-1] + CUT + 0.08
    mcons = cuts(li_lo, li_hi, MCON_SPACE)
    m1_lo = snap(min(y, mcons[0] - 0.06))
    m1_hi = snap(max(y1, mcons[-1] + CUT + 0.06), up=True)
    sd = []
    for c in centres:
        cx = c - CUT / 2
        for v in licons:
            box(cell, "licon", cx, v, cx + CUT, v + CUT)
        box(cell, "li", cx, li_lo, cx + CUT, li_hi)
        for v in mcons:
            box(cell, "mcon", cx, v, cx + CUT, v + CUT)
        sd.append((round(c - 0.115, 3), round(c + 0.115, 3)))
        shapes.append(box(cell, "met1", c - 0.115, m1_lo, c + 0.115, m1_hi))

    # gates and their contacts
    reach = snap(max(GATE_TO_DIFF, li_hi - y1 + 0.17 + 0.09,
                     m1_hi - y1 + 0.14 + 0.06), up=True)
    gate = []
    npc = {True: [], False: []}
    for i, g in enumerate(left):
        top = contacts == "top" or (contacts == "alternate" and i % 2 == 0)
        c = round(g + l / 2, 3)
        if top:
            cy = y1 + reach
            poly = (g, y - ENDCAP, g + l, cy + CUT + 0.08)
        else:
            cy = y - reach - CUT
            poly = (g, cy - 0.08, g + l, y1 + ENDCAP)
        cy = round(cy, 3)
        shapes.append(box(cell, "poly", *poly))
        box(cell, "poly", c - pad / 2, cy - 0.08, c + pad / 2, cy + CUT + 0.08)
        box(cell, "licon", c - CUT / 2, cy, c + CUT / 2, cy + CUT)
        box(cell, "li", c - CUT / 2, cy - 0.09, c + CUT / 2, cy + CUT + 0.09)
        box(cell, "mcon", c - CUT / 2, cy, c + CUT / 2, cy + CUT)
        gate.append(box(cell, "met1", c - 0.145, cy - 0.06, c + 0.145,
                        cy + CUT + 0.06))
        npc[top].append((c - CUT / 2 - 0.1, cy - 0.1, c + CUT / 2 + 0.1,
                         cy + CUT + 0.1))
    for rects in npc.values():
        if rects:
            box(cell, "npc", *_bounds(rects))

    # implants and well
    shapes.append(box(cell, "psdm" if pfet else "nsdm", x - IMPLANT,
                      y - IMPLANT, x1 + IMPLANT, y1 + IMPLANT))
    if model.endswith("lvt"):
        shapes.append(box(cell, "lvtn", x - LVT, y - LVT, x1 + LVT, y1 + LVT))
    if pfet:
        lo, hi = _bounds(shapes)[1], _bounds(shapes)[3]
        shapes.append(box(cell, "nwell", x - WELL, min(y - WELL, lo),
                          x1 + WELL, max(y1 + WELL, hi)))

    return {"sd": sd, "sd_y": (m1_lo, m1_hi), "gate": gate,
            "gates": list(gates), "diff": (x, y, x1, y1),
            "bbox": _bounds(shapes)}


# ---------------------------------------------------------------------------
# Guard ring
# ---------------------------------------------------------------------------
def tap_ring(cell, x0, y0, x1, y1, kind, sides="lrbt"):
    """Tap ring whose outer tap edge is (x0, y0, x1, y1).

    kind "p" is a substrate ring (tap in psdm). kind "n" is a well ring (tap
    in nsdm), and its n-well fills the whole ring so that it also holds the
    pfet rows drawn inside. Only the sides listed (left, right, bottom, top)
    are contacted and carry li and met1, so that met1 can cross the others.
    """
    if kind not in ("p", "n"):
        raise ValueError(f"unknown ring kind {kind}")
    t = TAP_WIDTH
    rects = [(x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1),
             (x0, y0, x0 + t, y1), (x1 - t, y0, x1, y1)]
    met1 = []
    for k, (a, b, c, d) in enumerate(rects):
        box(cell, "tap", a, b, c, d)
        if "btlr"[k] not in sides:
            continue
        horizontal = k < 2
        mid = snap((b + d) / 2 if horizontal else (a + c) / 2)
        lo, hi = (x0 + t + 0.1, x1 - t - 0.1) if horizontal else \
            (y0 + t + 0.1, y1 - t - 0.1)
        half = CUT / 2
        for v in cuts(lo, hi, LICON_SPACE):
            r = (v, mid - half, v + CUT, mid + half)
            box(cell, "licon", *(r if horizontal else (r[1], r[0], r[3], r[2])))
        for v in cuts(lo, hi, MCON_SPACE):
            r = (v, mid - half, v + CUT, mid + half)
            box(cell, "mcon", *(r if horizontal else (r[1], r[0], r[3], r[2])))
        if horizontal:
            box(cell, "li", x0 + 0.06, mid - half, x1 - 0.06, mid + half)
            met1.append(box(cell, "met1", x0 + 0.03, mid - 0.115, x1 - 0.03,
                            mid + 0.115))
        else:
            box(cell, "li", mid - half, y0 + 0.06, mid + half, y1 - 0.06)
            met1.append(box(cell, "met1", mid - 0.115, y0 + 0.03, mid + 0.115,
                            y1 - 0.03))
    implant = "psdm" if kind == "p" else "nsdm"
    for a, b, c, d in rects:
        box(cell, implant, a - IMPLANT, b - IMPLANT, c + IMPLANT, d + IMPLANT)
    grow = WELL if kind == "n" else IMPLANT
    bbox = (x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    if kind == "n":
        box(cell, "nwell", *bbox)
    return {"met1": met1, "bbox": bbox}
