#!/usr/bin/env python3
"""Layout plots of the tile and the array"""

import pathlib

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "layout"
PLOTS = ROOT / "doc" / "plots"

# Drawing order, bottom layer first
LAYERS = [
    ((31, 0), "NWell", "#c8b46e", 0.35),
    ((14, 0), "pSD", "#e6a0c8", 0.25),
    ((1, 0), "Activ", "#2e9e3e", 0.6),
    ((5, 0), "GatPoly", "#d2232a", 0.6),
    ((6, 0), "Cont", "#000000", 0.9),
    ((8, 0), "Metal1", "#3a6fd8", 0.4),
    ((19, 0), "Via1", "#202060", 0.9),
    ((10, 0), "Metal2", "#d88a1e", 0.4),
    ((29, 0), "Via2", "#603010", 0.9),
    ((30, 0), "Metal3", "#7c3ab8", 0.35),
]


def plot(gds, cell_name, path, size, labels):
    library = gdstk.read_gds(gds)
    cell = next(cell for cell in library.cells if cell.name == cell_name)
    polygons = cell.get_polygons()

    # Group the flattened polygons by layer
    shapes = {}
    for polygon in polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    figure, axes = plt.subplots(figsize=size, dpi=100)
    handles = []
    for key, name, colour, alpha in LAYERS:
        if key not in shapes:
            continue
        axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))

    # Mark the port labels of the top cell
    if labels:
        for text in cell.labels:
            axes.annotate(text.text, text.origin, fontsize=7, ha="center", va="center",
                          bbox={"boxstyle": "round,pad=0.1", "fc": "white", "ec": "none", "alpha": 0.7})

    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell_name}, {x1 - x0:.2f} x {y1 - y0:.2f} um bounding box")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} KB)")


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)

    # Tile with its labels
    plot(LAYOUT / "bitcell.gds", "bitcell", PLOTS / "bitcell_tile.png", (6.4, 6.0), True)

    # Whole array, labels left off since 50 of them would cover it
    plot(LAYOUT / "gaiter_array.gds", "gaiter_array", PLOTS / "gaiter_array.png", (7.5, 6.8), False)


if __name__ == "__main__":
    main()
