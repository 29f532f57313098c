# Layout plot for the datasheet

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# drawing order, bottom first
STYLE = [
    ((64, 20), "nwell", "#d8c8a0"),
    ((65, 20), "diff", "#3a9a3a"),
    ((65, 44), "tap", "#2a6a2a"),
    ((86, 20), "poly resistor", "#a04040"),
    ((66, 20), "poly", "#d04040"),
    ((68, 20), "met1", "#4060d0"),
    ((69, 20), "met2", "#c040c0"),
    ((70, 20), "met3", "#40b0b0"),
    ((89, 44), "MIM", "#e0a020"),
    ((71, 20), "met4", "#808080"),
    ((72, 20), "met5", "#b08060"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/gds/impscf_ota.gds")
    parser.add_argument("png", nargs="?", default="doc/img/impscf_ota_layout.png")
    args = parser.parse_args()

    print(f"reading {args.gds}")
    cell = gdstk.read_gds(str(ROOT / args.gds)).top_level()[0]
    figure, axes = plt.subplots(figsize=(7, 7), dpi=110)
    for (layer, datatype), name, color in STYLE:
        shapes = cell.get_polygons(layer=layer, datatype=datatype)
        if not shapes:
            continue
        collection = PolyCollection([shape.points for shape in shapes], facecolors=color,
                                    edgecolors="none", alpha=0.45, label=name)
        axes.add_collection(collection)

    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(cell.name)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, framealpha=0.8)

    out = ROOT / args.png
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, bbox_inches="tight")
    print(f"wrote {args.png}, {out.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
