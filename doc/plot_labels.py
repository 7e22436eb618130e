"""Layout pictures for the docs: the KLayout rendering with the cell's name, a scale and its main groups."""
import argparse
import io
import json

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Rectangle
from PIL import Image

# GROUPS
# Boxes in the cell's own microns, read off the layout scripts' plans.
GROUPS = {
    "ptat_ring": [
        ("buffers", 2.4, 6.2, 9.4, 15.9),
        ("NAND", 9.8, 6.2, 13.9, 15.9),
        ("16 inverters, folded", 14.1, 6.2, 78.6, 15.9),
        ("cap_cmim node loads", 10.2, 1.2, 78.6, 5.2),
    ],
    "comp_bias": [
        ("dummy", -0.6, 0.5, 2.2, 2.7),
        ("N1", 2.6, 0.5, 5.4, 2.7),
        ("N2", 5.8, 0.5, 8.6, 2.7),
        ("dummy", 9.0, 0.5, 11.8, 2.7),
        ("P3", 2.6, 3.6, 5.4, 5.8),
        ("P1", 5.8, 3.6, 8.6, 5.8),
    ],
    "comp_ring": [
        ("buffers", 1.8, 16.2, 10.2, 24.0),
        ("NAND", 10.4, 0.9, 13.9, 39.2),
        ("PMOS starving mirrors", 14.1, 23.4, 54.6, 39.2),
        ("10 starved inverters", 14.1, 16.2, 54.6, 23.2),
        ("cap_cmim node loads", 14.1, 12.9, 54.6, 16.0),
        ("NMOS starving mirrors", 14.1, 0.9, 54.6, 12.7),
    ],
}

# A second panel enlarges part of a flat cell, so that its devices can be read.
DETAIL = {
    "ptat_ring": (1.3, 0.2, 30.0, 16.2),
}


def scale_length(width_um):
    for length in (1, 2, 5, 10, 20, 50, 100):
        if length >= width_um / 8:
            return length
    return 200


def draw_panel(axes, image, box, groups, window):
    left, bottom, right, top = box
    axes.imshow(image, extent=(left, right, bottom, top), interpolation="antialiased")
    axes.set_xlim(window[0], window[2])
    axes.set_ylim(window[1], window[3])
    axes.set_axis_off()
    for label, x1, y1, x2, y2 in groups:
        if x2 <= window[0] or x1 >= window[2]:
            continue
        axes.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, fill=False, edgecolor="#c00000",
                                 linestyle="--", linewidth=1.2))
        # A box too narrow for its name is named only in the enlarged panel
        if (min(x2, window[2]) - max(x1, window[0])) < len(label) * 0.011 * (window[2] - window[0]):
            continue
        axes.text(max(x1, window[0]) + 0.2, y2 - 0.2, label, color="#c00000", fontsize=9,
                  verticalalignment="top", bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.85, "pad": 1})
    length = scale_length(window[2] - window[0])
    x = window[0] + 0.02 * (window[2] - window[0])
    y = window[1] - 0.06 * (window[3] - window[1])
    axes.plot([x, x + length], [y, y], color="black", linewidth=3, clip_on=False)
    axes.text(x + length / 2, y - 0.02 * (window[3] - window[1]), f"{length} µm", ha="center", va="top",
              fontsize=9, clip_on=False)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--image", required=True, help="KLayout rendering of the whole cell")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    with open(arguments.image.rsplit(".", 1)[0] + ".json") as handle:
        meta = json.load(handle)
    cell = meta["cell"]
    if cell not in GROUPS:
        raise SystemExit(f"no groups for {cell} in {__file__}")
    box = meta["box_um"]
    image = plt.imread(arguments.image)
    width = box[2] - box[0]
    height = box[3] - box[1]

    windows = [box]
    if cell in DETAIL:
        windows.append(DETAIL[cell])
    figure_width = 9.0
    heights = [figure_width * (w[3] - w[1]) / (w[2] - w[0]) + 0.8 for w in windows]
    figure, axes_list = plt.subplots(len(windows), 1, figsize=(figure_width, sum(heights) + 0.5),
                                     gridspec_kw={"height_ratios": heights}, squeeze=False)
    for axes, window in zip(axes_list[:, 0], windows):
        draw_panel(axes, image, box, GROUPS[cell], window)
    figure.suptitle(f"{cell}, {width:.1f} by {height:.1f} µm, drawn in Magic", fontsize=11)
    figure.tight_layout()
    # A 64-colour palette keeps the picture small enough to commit
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=100, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(arguments.out, optimize=True)


if __name__ == "__main__":
    main()
