# ---------------------------------------------------------------------------
# views.py      PNG views of the drawn core cells
# ---------------------------------------------------------------------------
# Run from the project root as build/venv/bin/python layout/views.py [CELL ...].
# With no cell named, every drawn core cell whose GDS exists is rendered and
# the missing ones are listed. A named cell without its GDS is an error.

import sys
from pathlib import Path

import gdstk
from matplotlib.collections import PolyCollection
from matplotlib.figure import Figure
from matplotlib.patches import Patch

from sky130 import LABEL, LAYER

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["menta_gm", "menta_chopper", "menta_cint"]
WIDTH_PX     = 640
HEIGHT_PX    = 720
MIN_WIDTH_PX = 420
DPI          = 100
LEGEND_BAND  = 0.45       # inches under the plot

# ---------------------------------------------------------------------------
# Layers, bottom to top
# ---------------------------------------------------------------------------
# (layer, face colour, alpha, edge colour)
STYLE = [
    ("nwell", "none",    1.0,  "#3a9a3a"),
    ("diff",  "#6fcf6f", 0.6,  None),
    ("tap",   "#2e7d32", 0.7,  None),
    ("poly",  "#d32f2f", 0.6,  None),
    ("li",    "#8e7cc3", 0.45, None),
    ("met1",  "#1e6fd9", 0.40, None),
    ("met2",  "#c2185b", 0.35, None),
    ("met3",  "#00acc1", 0.35, None),
    ("capm",  "#d7ccc8", 0.55, None),
    ("met4",  "#f9a825", 0.45, None),
    ("met5",  "#5d4037", 0.35, None),
]
CUTS = ["licon", "mcon", "via", "via2", "via3", "via4"]
CUT_COLOUR = "#202020"


def render(cell_name, gds, png):
    library = gdstk.read_gds(str(gds))
    tops = [cell for cell in library.top_level() if cell.name == cell_name]
    if not tops:
        raise SystemExit(f"{gds}: no top cell {cell_name}")
    cell = tops[0].copy(cell_name + "_flat").flatten()

    by_layer = {}
    for polygon in cell.polygons:
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    (x0, y0), (x1, y1) = cell.bounding_box()
    width, height = x1 - x0, y1 - y0

    scale = min(WIDTH_PX / width, HEIGHT_PX / height) / DPI
    plot_width, plot_height = max(width * scale, MIN_WIDTH_PX / DPI), height * scale
    band = LEGEND_BAND
    total = plot_height + band
    figure = Figure(figsize=(plot_width, total), dpi=DPI)
    axes = figure.add_axes([0.01, band / total, 0.98, plot_height / total])
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.axis("off")

    legend = []
    for name, face, alpha, edge in STYLE:
        shapes = by_layer.get(LAYER[name], [])
        if not shapes:
            continue
        axes.add_collection(PolyCollection(
            shapes, facecolors=face, alpha=alpha, edgecolors=edge or "none",
            linewidths=0.6 if edge else 0))
        legend.append(Patch(facecolor=face if face != "none" else "white",
                            edgecolor=edge or face, alpha=alpha, label=name))
    cuts = [points for name in CUTS for points in by_layer.get(LAYER[name], [])]
    if cuts:
        axes.add_collection(PolyCollection(cuts, facecolors=CUT_COLOUR,
                                           edgecolors="none", alpha=0.5))
        legend.append(Patch(facecolor=CUT_COLOUR, alpha=0.5, label="contacts"))

    # port labels
    label_layers = set(LABEL.values())
    for text in cell.labels:
        if (text.layer, text.texttype) in label_layers:
            x, y = text.origin
            axes.text(x, y, text.text, fontsize=9, weight="bold", ha="center",
                      va="center", color="black",
                      bbox={"boxstyle": "round,pad=0.15", "fc": "white",
                            "ec": "none", "alpha": 0.8})

    figure.legend(handles=legend, loc="lower left", bbox_to_anchor=(0.0, 0.0),
                  ncol=min(len(legend), int(plot_width / 0.95)), fontsize=7,
                  frameon=False, handlelength=1.2, columnspacing=0.8)
    figure.text(0.99, 0.3 * band / total,
                f"{cell_name}\n{width:.1f} x {height:.1f} um",
                ha="right", va="bottom", fontsize=7)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=DPI, pil_kwargs={"optimize": True})


def main(argv):
    named = argv[1:]
    unknown = [name for name in named if name not in CELLS]
    if unknown:
        raise SystemExit(f"not a drawn core cell: {' '.join(unknown)}")

    status = 0
    for name in named or CELLS:
        gds = ROOT / "build" / "gds" / f"{name}.gds"
        png = ROOT / "doc" / "img" / f"{name}.png"
        if not gds.exists():
            print(f"{name}: {gds.relative_to(ROOT)} is missing", file=sys.stderr)
            if named:
                status = 1
            continue
        render(name, gds, png)
        print(f"{name}: wrote {png.relative_to(ROOT)} ({png.stat().st_size // 1024} kB)")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
