# ---------------------------------------------------------------------------
# menta_chopper.py      output chopper and integrator reset layout
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sky130 as kit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "ip" / "menta_chopper.spice"

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Columns from left to right, each an nfet row under a pfet row, as
# (nfet devices, pfet devices, net of the left strip of each). Both rows of a
# column carry the same source/drain nets in the same order, so every strip
# runs straight up to its partner across the channel between the two lines.
# inp and inn each take the shared middle strip of one switch column, which
# keeps their diffusion and wiring small; the plates take the outer strips.
# The second switch column repeats the first with inp and inn, and ck and
# ckb, exchanged.
COLUMNS = [(["reset_inv_n"], ["reset_inv_p"], "vss", "vdd"),
           (["straight_np", "crossed_np"], ["straight_pp", "crossed_pp"],
            "outp", "outp"),
           (["reset_np", "reset_nn"], ["reset_pp", "reset_pn"],
            "outp", "outp"),
           (["crossed_nn", "straight_nn"], ["crossed_pn", "straight_pn"],
            "outp", "outp")]

# met2 tracks in the source/drain channel, upwards from the nfet line, and
# in the gate channels, outwards from each line
SD_TRACKS = ["outp", "outn"]
GATE_NFET = ["ck", "ckb", "rst"]
GATE_PFET = ["ck", "ckb", "rst", "rstb"]

ROW_GAP = 0.3           # diffusion to diffusion, implants bridged
VT_GAP = 1.0            # standard to low threshold rows
PITCH = 0.42            # met2 tracks, 0.28 wide
CLEAR = 0.3
STUB = 0.13             # half width of met1 under via1
STRAP = 0.185           # half width of met3 straps
STRAP_PITCH = 0.7


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
def read_devices(path):
    devices = {}
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        params = dict(word.split("=") for word in words if "=" in word)
        nets = [word for word in words[1:] if "=" not in word]
        devices[words[0][1:]] = {
            "d": nets[0], "g": nets[1], "s": nets[2], "b": nets[3],
            "model": nets[4].replace("sky130_fd_pr__", ""),
            "w": float(params["w"]), "l": float(params["l"]),
            "nf": int(params.get("nf", 1))}
    return devices


def row_nets(devices, names, left):
    """Strip nets, gate nets and size of one row of single-finger devices"""
    strips, gates = [left], []
    for name in names:
        device = devices[name]
        if device["nf"] != 1:
            raise ValueError(f"{name}: the floorplan draws one finger")
        if strips[-1] not in (device["d"], device["s"]):
            raise ValueError(f"{name} does not touch {strips[-1]}")
        strips.append(device["s"] if strips[-1] == device["d"]
                      else device["d"])
        gates.append(device["g"])
    sizes = {(devices[n]["model"], devices[n]["w"], devices[n]["l"])
             for n in names}
    if len(sizes) != 1:
        raise ValueError(f"{names} differ in size")
    return strips, gates, sizes.pop()


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
def via1(cell, x, y):
    kit.box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(cell, x, y):
    kit.box(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def stub(cell, x, y0, y1):
    kit.box(cell, "met1", x - STUB, min(y0, y1), x + STUB, max(y0, y1))


def track(cell, y, xs):
    return kit.box(cell, "met2", kit.snap(min(xs) - 0.185), y - 0.14,
                   kit.snap(max(xs) + 0.185, up=True), y + 0.14)


def centre(a, b):
    return kit.snap((a + b) / 2)


def row_width(model, w, l, gates, contacts):
    diff = kit.mos_row(gdstk.Cell("probe"), model, w, l, gates,
                       contacts=contacts)["diff"]
    return diff[2] - diff[0]


def bridge(cell, rows):
    """Implants and lvtn across the gaps between rows of one model"""
    for a, b in zip(rows, rows[1:]):
        if a["model"] != b["model"]:
            continue
        lo = max(a["diff"][1], b["diff"][1])
        hi = min(a["diff"][3], b["diff"][3])
        implant = "psdm" if a["model"].startswith("pfet") else "nsdm"
        kit.box(cell, implant, a["diff"][2], lo - kit.IMPLANT, b["diff"][0],
                hi + kit.IMPLANT)
        if a["model"].endswith("lvt"):
            kit.box(cell, "lvtn", a["diff"][2], lo - kit.LVT, b["diff"][0],
                    hi + kit.LVT)


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------
def draw(path):
    devices = read_devices(NETLIST)
    lib = gdstk.Library()
    cell = lib.new_cell("menta_chopper")

    # column centres
    specs = []
    for nnames, pnames, nleft, pleft in COLUMNS:
        nspec = row_nets(devices, nnames, nleft)
        pspec = row_nets(devices, pnames, pleft)
        if nspec[0][1:] != pspec[0][1:]:
            raise ValueError(f"{nnames} and {pnames} differ in nets")
        width = max(row_width(*nspec[2], nspec[1], "bottom"),
                    row_width(*pspec[2], pspec[1], "top"))
        specs.append((nspec, pspec, width))
    centres = [0.0]
    for (a, _, wa), (b, _, wb) in zip(specs, specs[1:]):
        gap = VT_GAP if a[2][0] != b[2][0] else ROW_GAP
        centres.append(kit.snap(centres[-1] + (wa + wb) / 2 + gap))

    # nfet line, diffusion tops at y = 0, gates below
    nrows = []
    for (nspec, _, _), xc in zip(specs, centres):
        strips, gates, (model, w, l) = nspec
        x0 = kit.snap(xc - row_width(model, w, l, gates, "bottom") / 2)
        row = kit.mos_row(cell, model, w, l, gates, x=x0, y=-w,
                          contacts="bottom")
        row.update(strips=strips, model=model)
        nrows.append(row)
    bridge(cell, nrows)

    # source/drain channel, with the p ring top and n ring bottom in it
    n_sd = max(row["sd_y"][1] for row in nrows)
    y_sd = {net: kit.snap(n_sd + 0.45 + PITCH * i)
            for i, net in enumerate(SD_TRACKS)}
    y_jog = kit.snap(max(y_sd.values()) + 0.14 + 0.14 + STUB, up=True)
    p_top = kit.snap(max(row["bbox"][3] for row in nrows) + CLEAR
                     + kit.TAP_WIDTH, up=True)
    n_bottom = kit.snap(p_top + 0.35, up=True)

    # pfet line, diffusion bottoms aligned, gates above
    y_p = kit.snap(max(y_jog + STUB + 0.1, n_bottom + kit.TAP_WIDTH + CLEAR
                       + kit.WELL), up=True)
    prows = []
    for (_, pspec, _), xc in zip(specs, centres):
        strips, gates, (model, w, l) = pspec
        x0 = kit.snap(xc - row_width(model, w, l, gates, "top") / 2)
        row = kit.mos_row(cell, model, w, l, gates, x=x0, y=y_p,
                          contacts="top")
        row.update(strips=strips, model=model)
        prows.append(row)
    bridge(cell, prows)

    # strips joined across the channel, and tracks between columns
    sd_x, jogs = {}, {}
    for nrow, prow in zip(nrows, prows):
        for net, pnet, (a, b), (c, d) in zip(nrow["strips"], prow["strips"],
                                             nrow["sd"], prow["sd"]):
            if net != pnet:
                continue
            xn, xp = centre(a, b), centre(c, d)
            stub(cell, xn, nrow["sd_y"][1] - 0.1, y_jog + STUB)
            stub(cell, xp, y_jog - STUB, prow["sd_y"][0] + 0.1)
            jog = kit.box(cell, "met1", min(xn, xp) - STUB, y_jog - STUB,
                          max(xn, xp) + STUB, y_jog + STUB)
            sd_x.setdefault(net, []).append(xn)
            jogs.setdefault(net, jog)
    for net, y in y_sd.items():
        for x in sd_x[net]:
            via1(cell, x, y)
        rect = track(cell, y, sd_x[net])
        kit.label(cell, net, "met2", centre(min(sd_x[net]), max(sd_x[net])), y,
                  rect)
    for net in ("inp", "inn", "vcmo"):
        kit.label(cell, net, "met1", sd_x[net][0], y_jog, jogs[net])

    # gate channels
    n_pad = min(row["bbox"][1] for row in nrows)
    p_pad = max(row["bbox"][3] for row in prows)
    gate_y, gate_x = {}, {}
    for rows, names, edge, sign in ((nrows, GATE_NFET, n_pad, -1),
                                    (prows, GATE_PFET, p_pad, 1)):
        ys = {net: kit.snap(edge + sign * (CLEAR + 0.14 + PITCH * i))
              for i, net in enumerate(names)}
        gate_y[sign] = ys
        for row in rows:
            for net, pad in zip(row["gates"], row["gate"]):
                x = centre(pad[0], pad[2])
                stub(cell, x, centre(pad[1], pad[3]), ys[net] + sign * 0.16)
                via1(cell, x, ys[net])
                gate_x.setdefault((sign, net), []).append(x)

    # straps between the gate channels; rstb rises from the inverter drains
    inverter = nrows[0]
    rstb_x = centre(*inverter["sd"][1])
    left = min(row["bbox"][0] for row in nrows + prows)
    right = max(row["bbox"][2] for row in nrows + prows)
    straps = {"rst": kit.snap(left - STRAP_PITCH),
              "ck": kit.snap(left - 2 * STRAP_PITCH),
              "ckb": kit.snap(left - 3 * STRAP_PITCH),
              "rstb": rstb_x}
    y_rstb = y_sd[SD_TRACKS[0]]
    via1(cell, rstb_x, y_rstb)
    kit.box(cell, "met2", rstb_x - 0.14, y_rstb - 0.185, rstb_x + 0.14,
            y_rstb + 0.185)
    for net, x in straps.items():
        ys = []
        for sign in (-1, 1):
            if net in gate_y[sign]:
                y = gate_y[sign][net]
                via2(cell, x, y)
                ys.append(y)
                gate_x[(sign, net)].append(x)
        if net == "rstb":
            via2(cell, x, y_rstb)
            ys.append(y_rstb)
        rect = (x - STRAP, min(ys) - 0.185, x + STRAP, max(ys) + 0.185)
        kit.box(cell, "met3", *rect)
        if net != "rstb":
            kit.label(cell, net, "met3", x, centre(rect[1], rect[3]), rect)

    # Both clock tracks span every row, because clock coupling into inp and
    # inn is demodulated onto the plates and cancels only when ck and ckb
    # couple alike.
    ends = [straps["ckb"], right]
    for sign in (-1, 1):
        for net, y in gate_y[sign].items():
            xs = gate_x[(sign, net)] + (ends if net in ("ck", "ckb") else [])
            track(cell, y, xs)

    # rings, with the channel sides open for the strips
    x0 = kit.snap(min(left, min(straps.values()) - STRAP) - CLEAR
                  - kit.TAP_WIDTH)
    x1 = kit.snap(max(right, max(straps.values()) + STRAP) + CLEAR
                  + kit.TAP_WIDTH, up=True)
    p_bottom = kit.snap(min(gate_y[-1].values()) - 0.16 - CLEAR
                        - kit.TAP_WIDTH)
    n_top = kit.snap(max(gate_y[1].values()) + 0.16 + CLEAR + kit.TAP_WIDTH,
                     up=True)
    pring = kit.tap_ring(cell, x0, p_bottom, x1, p_top, "p", sides="lrb")
    nring = kit.tap_ring(cell, x0, n_bottom, x1, n_top, "n", sides="lrt")

    # inverter sources to the rings
    for row, ring in ((nrows[0], pring), (prows[0], nring)):
        strip = row["sd"][0]
        rail = ring["met1"][1]
        y = centre(row["diff"][1], row["diff"][3])
        kit.box(cell, "met1", rail[0], y - 0.115, strip[1], y + 0.115)

    # supply ports
    for ring, net in ((pring, "vss"), (nring, "vdd")):
        r = ring["met1"][0]
        kit.label(cell, net, "met1", centre(r[0], r[2]), centre(r[1], r[3]), r)

    lib.write_gds(path)


if __name__ == "__main__":
    draw(sys.argv[1])
