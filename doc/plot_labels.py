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
        ("dummy", -0.65, 0.9, 2.25, 2.6),
        ("N1", 2.55, 0.9, 5.45, 2.6),
        ("N2", 5.75, 0.9, 8.65, 2.6),
        ("N2", 8.95, 0.9, 11.85, 2.6),
        ("N1", 12.15, 0.9, 15.05, 2.6),
        ("dummy", 15.35, 0.9, 18.25, 2.6),
        ("dummy", -0.65, 3.8, 2.25, 5.6),
        ("P3", 2.55, 3.8, 5.45, 5.6),
        ("P1", 5.75, 3.8, 8.65, 5.6),
        ("P1", 8.95, 3.8, 11.85, 5.6),
        ("P3", 12.15, 3.8, 15.05, 5.6),
        ("dummy", 15.35, 3.8, 18.25, 5.6),
    ],
    "regulator": [
        ("spines", -1.9, 1.0, 9.8, 209.8),
        ("level shifter, detector, pulls", 10.3, 12.6, 52.0, 24.5),
        ("NB mirrors with dummies", 10.3, 29.5, 81.3, 44.0),
        ("input pair, ABBA with dummies", 10.3, 49.3, 45.0, 57.0),
        ("OTA mirror and PB", 10.5, 60.9, 46.0, 67.0),
        ("latch, start-up, off-state pulls", 10.5, 80.1, 46.0, 86.5),
        ("pass device MP", 10.5, 89.7, 27.0, 104.0),
        ("CG", 9.5, 112.0, 61.8, 164.4),
        ("CDET", 63.7, 112.0, 72.0, 120.4),
        ("RB", 74.0, 110.5, 87.0, 168.0),
        ("CL", 9.5, 173.3, 46.8, 209.8),
        ("CD", 48.7, 173.3, 77.0, 201.6),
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

# A second panel enlarges part of a cell, so that its devices can be read.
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
                  verticalalignment="top", clip_on=True, bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.85, "pad": 1})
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
    aspects = [(w[3] - w[1]) / (w[2] - w[0]) for w in windows]
    if height > width:
        figure_height = 12.0
        figure, axes_list = plt.subplots(1, 1, squeeze=False,
                                         figsize=(figure_height / aspects[0] + 0.6, figure_height + 1.0))
        panels = axes_list[0, :]
    else:
        figure_width = 9.0
        heights = [figure_width * aspect + 0.8 for aspect in aspects]
        figure, axes_list = plt.subplots(len(windows), 1, figsize=(figure_width, sum(heights) + 0.5),
                                         gridspec_kw={"height_ratios": heights}, squeeze=False)
        panels = axes_list[:, 0]
    for axes, window in zip(panels, windows):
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
