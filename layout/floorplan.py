"""Draws the IP's floorplan: the five drawn cells and the SAR macro side by side, with the routes
whose resistance and inductance the top-level netlist estimates."""

import argparse
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db
import matplotlib.pyplot as plt
from matplotlib.patches import Rectangle

# Lower-left corner of each cell in um, the core at the origin. rf_in faces the core's in pin,
# the latch sits under it beside the core's sense and Kelvin pins, the DAC under the core, and
# the load with rf_out on the core's right, facing its out pin.
PLACES = {
    "lna_core": (0.0, 0.0),
    "rf_esd (rf_in)": (-100.0, 170.0),
    "strongarm_latch": (-150.0, -8.0),
    "trim_sar": (-150.0, -130.0),
    "trim_dac": (0.0, -255.0),
    "lna_load": (353.0, 110.0),
    "rf_esd (rf_out)": (513.0, 60.0),
}
GDS = {"lna_core": "lna_core", "rf_esd (rf_in)": "rf_esd", "rf_esd (rf_out)": "rf_esd",
       "strongarm_latch": "strongarm_latch", "trim_dac": "trim_dac", "lna_load": "lna_load"}

# Routes as polylines in um, with the names the top level gives their parasitics
ROUTES = {
    "rroute_ref": [(20.0, -20.0), (20.0, -10.0), (-10.0, -10.0), (-10.0, 158.0), (0.0, 158.0)],
    "rroute_ibias": [(215.0, -20.0), (215.0, -10.0), (343.0, -10.0), (343.0, 159.6), (333.0, 159.6)],
    "rroute_tap": [(-20.0, 120.0), (-10.0, 120.0), (-10.0, 149.0), (0.0, 149.0)],
    "rroute_sense": [(-20.0, 130.0), (-15.0, 130.0), (-15.0, 155.5), (0.0, 155.5)],
}

COLOURS = {"lna_core": "#1f77b4", "rf_esd": "#7f7f7f", "strongarm_latch": "#2ca02c", "trim_dac": "#d62728",
           "lna_load": "#9467bd", "trim_sar": "#ff7f0e"}


def cell_size(path):
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    return box.left, box.bottom, box.width(), box.height()


def sar_size(odb):
    """The SAR macro's die, from the routed database of the stock flow."""
    script = f"read_db {odb}\nset die [[ord::get_db_block] getDieArea]\n" \
             "puts \"die [expr {[$die dx]/1000.0}] [expr {[$die dy]/1000.0}]\"\nexit\n"
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as handle:
        handle.write(script)
    run = subprocess.run(["openroad", "-no_init", "-exit", handle.name], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    Path(handle.name).unlink()
    for line in run.stdout.splitlines():
        if line.startswith("die "):
            width, height = map(float, line.split()[1:])
            return 0.0, 0.0, width, height
    raise SystemExit(f"no die area read from {odb}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--sar", default="build/flow/results/ihp-sg13g2/trim_sar/base/5_2_route.odb")
    args = parser.parse_args()

    sizes = {name: cell_size(Path(args.gds) / f"{cell}.gds") for name, cell in GDS.items()}
    sizes["trim_sar"] = sar_size(args.sar)

    figure, axes = plt.subplots(figsize=(7.5, 6.0))
    boxes = {}
    for name, (x, y) in PLACES.items():
        _, _, width, height = sizes[name]
        kind = name.split()[0]
        axes.add_patch(Rectangle((x, y), width, height, facecolor=COLOURS[kind], alpha=0.25,
                                 edgecolor=COLOURS[kind], linewidth=1.2))
        axes.text(x + width / 2, y + height / 2, f"{name}\n{width:.0f} x {height:.0f}", ha="center",
                  va="center", fontsize=7)
        boxes[name] = (x, y, x + width, y + height)
    for name, points in ROUTES.items():
        xs, ys = zip(*points)
        axes.plot(xs, ys, color="black", linewidth=0.9)
        length = sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(points, points[1:]))
        axes.text(xs[1], ys[1], f" {name} ({length:.0f} um)", fontsize=6, va="bottom")
        print(f"{name}_length_um = {length:.0f}")
    for name, (x1, y1, x2, y2) in boxes.items():
        for other, (u1, v1, u2, v2) in boxes.items():
            if name < other and x1 < u2 and u1 < x2 and y1 < v2 and v1 < y2:
                raise SystemExit(f"{name} overlaps {other}")

    left = min(box[0] for box in boxes.values()) - 20
    right = max(box[2] for box in boxes.values()) + 20
    bottom = min(box[1] for box in boxes.values()) - 20
    top = max(box[3] for box in boxes.values()) + 20
    axes.set_xlim(left, right)
    axes.set_ylim(bottom, top)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title(f"finebias_lna floorplan, {(right - left - 40) * (top - bottom - 40) / 1e6:.2f} mm2 outline")
    figure.tight_layout()
    figure.savefig(args.png, dpi=110)
    for name, (_, _, width, height) in sizes.items():
        print(f"{name.split()[0]}_area_um2 = {width * height:.0f}")


if __name__ == "__main__":
    main()
