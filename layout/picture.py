import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot
from matplotlib.collections import PolyCollection
from matplotlib.patches import Rectangle

ROOT = Path(__file__).resolve().parent.parent
CELL = "stringtrim_ldo"

# layer, colour, opacity, in drawing order
LAYERS = (
    ((64, 20), "#c8e6c9", 0.5),   # nwell
    ((65, 20), "#2e7d32", 0.6),   # diffusion
    ((66, 20), "#c62828", 0.6),   # poly
    ((67, 20), "#8e24aa", 0.35),  # li
    ((68, 20), "#1e88e5", 0.35),  # met1
    ((69, 20), "#f9a825", 0.35),  # met2
    ((70, 20), "#00897b", 0.3),   # met3
    ((71, 20), "#6d4c41", 0.3),   # met4
)


def main():
    path = ROOT / "build" / "layout" / f"{CELL}.gds"
    if not path.exists():
        print(f"picture: {path} is missing; run make gds first", file=sys.stderr)
        return 1
    library = gdstk.read_gds(str(path))
    top = [cell for cell in library.top_level() if cell.name == CELL][0]
    (x0, y0), (x1, y1) = top.bounding_box()
    figure, axis = pyplot.subplots(figsize=(9, 9 * (y1 - y0 + 12) / (x1 - x0)))
    for layer, colour, alpha in LAYERS:
        polygons = top.get_polygons(layer=layer[0], datatype=layer[1])
        axis.add_collection(PolyCollection([polygon.points for polygon in polygons], facecolors=colour,
                                           edgecolors="none", alpha=alpha))

    # BLOCK OUTLINES AND NAMES
    for reference in top.references:
        (bx0, by0), (bx1, by1) = reference.bounding_box()
        axis.add_patch(Rectangle((bx0, by0), bx1 - bx0, by1 - by0, fill=False, edgecolor="black", linewidth=0.6))
        axis.text((bx0 + bx1) / 2, (by0 + by1) / 2, f"{reference.cell.name}\n{bx1 - bx0:.0f} by {by1 - by0:.0f} um",
                  ha="center", va="center", fontsize=7, bbox={"facecolor": "white", "alpha": 0.7, "linewidth": 0})
    # Pins closer than a few um, such as the TRIM tracks, share one caption.
    captions = []
    for text in top.labels:
        near = next((caption for caption in captions if abs(caption[0] - text.origin[0]) < 3
                     and abs(caption[1] - text.origin[1]) < 3), None)
        if near:
            near[2].append(text.text)
        else:
            captions.append((text.origin[0], text.origin[1], [text.text]))
    for x, y, texts in captions:
        axis.text(x, y, ", ".join(sorted(texts)), fontsize=6, color="#b71c1c",
                  ha="right" if x > x1 - 3 else "left" if x < x0 + 3 else "center", va="center")

    axis.set_xlim(x0 - 2, x1 + 2)
    axis.set_ylim(y0 - 2, y1 + 6)
    axis.set_aspect("equal")
    axis.set_xlabel("um")
    axis.set_title(f"stringtrim_ldo as drawn in build/layout, {x1 - x0:.1f} by {y1 - y0:.1f} um, devices and met1 "
                   "to met4", fontsize=9)
    figure.tight_layout()
    out = ROOT / "doc" / "plots" / "layout.png"
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
