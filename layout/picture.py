import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("error_amp", "beta_ref", "trim_string")
GAP = 10.0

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
    figure, axis = pyplot.subplots(figsize=(8, 4.5))
    x = 0.0
    for name in CELLS:
        path = ROOT / "build" / "layout" / f"{name}.gds"
        if not path.exists():
            print(f"picture: {path} is missing; run make gds first", file=sys.stderr)
            return 1
        library = gdstk.read_gds(str(path))
        top = [cell for cell in library.top_level() if cell.name == name][0]
        (x0, y0), (x1, y1) = top.bounding_box()
        for layer, colour, alpha in LAYERS:
            polygons = top.get_polygons(layer=layer[0], datatype=layer[1])
            shapes = [polygon.points + (x - x0, -y0) for polygon in polygons]
            axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        axis.text(x + (x1 - x0) / 2, -4, f"{name}, {x1 - x0:.0f} by {y1 - y0:.0f} um", ha="center", va="top",
                  fontsize=8)
        x += x1 - x0 + GAP
    axis.set_aspect("equal")
    axis.autoscale_view()
    axis.set_ylim(bottom=-14)
    axis.set_xlabel("um")
    axis.set_title("Drawn core from build/layout, met1 to met4 and devices")
    figure.tight_layout()
    out = ROOT / "doc" / "plots" / "layout.png"
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
