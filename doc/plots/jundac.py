"""This script generated doc/plots/jundac.png from build/gds/jundac.gds.

Run it from the project's root with make plots, after make layout.
"""
import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

GDS = "build/gds/jundac.gds"
PNG = "doc/plots/jundac.png"
BOUNDARY = (189, 0)
BUSES = [((126, 0), "TopMetal1", "#d9a441", 0.45), ((134, 0), "TopMetal2", "#5a7fb5", 0.35)]
PINS = (134, 2)

library = gdstk.read_gds(GDS)
macro = next(cell for cell in library.cells if cell.name == "jundac")
figure, axes = plt.subplots(figsize=(6.4, 6.4))

# drawn blocks and outlines
for reference in macro.references:
    if reference.cell.name.startswith("jundac_cut"):
        continue
    (x0, y0), (x1, y1) = reference.bounding_box()
    axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, facecolor="#e8e8e8", edgecolor="black", linewidth=0.8))
    axes.text((x0 + x1) / 2, y1 - 6, reference.cell.name, ha="center", va="top", fontsize=8)
for polygon in macro.polygons:
    if (polygon.layer, polygon.datatype) == BOUNDARY:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, fill=False, edgecolor="gray", linestyle="--",
                                 linewidth=0.8))
for label in macro.labels:
    if (label.layer, label.texttype) == (BOUNDARY[0], 1):
        axes.text(*label.origin, f"{label.text}\n(outline)", ha="center", va="center", fontsize=8, color="gray")

# buses and pins
for layer, name, color, alpha in BUSES:
    first = True
    for polygon in macro.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, facecolor=color, alpha=alpha, edgecolor="none",
                                     label=name if first else None))
            first = False
for label in macro.labels:
    if (label.layer, label.texttype) == PINS:
        axes.text(*label.origin, label.text, ha="center", va="center", fontsize=8, fontweight="bold")

(left, bottom), (right, top) = macro.bounding_box()
axes.set_xlim(left - 5, right + 5)
axes.set_ylim(bottom - 5, top + 5)
axes.set_aspect("equal")
axes.set_xlabel("x (um)")
axes.set_ylabel("y (um)")
axes.set_title("jundac floorplan, layout/jundac.py", fontsize=10)
axes.legend(loc="upper right", fontsize=8)
figure.tight_layout()
figure.savefig(PNG, dpi=110)
