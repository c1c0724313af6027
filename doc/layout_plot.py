"""Plot of the drawn core for the README, from build/gds/core.gds: make layout-plot."""

import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

GDS = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
OUT = Path(__file__).resolve().parent / "layout.png"

# sky130 GDS layer, datatype, colour, opacity, in drawing order
LAYERS = [
    ("nwell", 64, 20, "#b0c4de", 0.5),
    ("diff", 65, 20, "#2e8b57", 0.7),
    ("tap", 65, 44, "#8fbc8f", 0.7),
    ("poly", 66, 20, "#d62728", 0.6),
    ("metal1", 68, 20, "#1f77b4", 0.35),
    ("metal2", 69, 20, "#9467bd", 0.35),
    ("metal3", 70, 20, "#8c564b", 0.3),
    ("capm", 89, 44, "#ff7f0e", 0.35),
    ("metal4", 71, 20, "#7f7f7f", 0.2),
    ("metal5", 72, 20, "#bcbd22", 0.35),
]


def main():
    if not GDS.is_file():
        raise SystemExit(f"{GDS} is missing: run make layout first")
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    box = top.bbox().to_dtype(layout.dbu)
    figure, axes = plt.subplots(figsize=(6, 6 * box.height() / box.width()))
    for name, layer, datatype, colour, alpha in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        polygons = [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()]
                    for polygon in region.each()]
        if polygons:
            axes.add_collection(PolyCollection(polygons, facecolor=colour, edgecolor="none", alpha=alpha, label=name))
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"core, {box.width():.0f} x {box.height():.0f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(OUT, dpi=110)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
