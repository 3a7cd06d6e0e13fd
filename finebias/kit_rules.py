"""Our own measure of two SG13G2 rules on a GDS: latch-up tie reach (LU.b) and wide-line spacing."""

import argparse
import json
import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

# Rule values in um, with the deck's rule names and the keys of its sg13g2_tech_default.json
LU_B_REACH = 20.0

WideRule = namedtuple("WideRule", "figure rule keys layers width run space")
WIDE_RULES = (
    WideRule("metal1_wide_space", "M1.e", ("M1_e_w", "M1_e_cr", "M1_e"), ("metal1_drw",), 0.30, 1.0, 0.22),
    WideRule("metal2to5_wide_space", "Mn.e", ("Mn_e_w", "Mn_e_cr", "Mn_e"),
             ("metal2_drw", "metal3_drw", "metal4_drw", "metal5_drw"), 0.39, 1.0, 0.24),
    WideRule("metal2to5_wide_long_space", "Mn.f", ("Mn_f_w", "Mn_f_cr", "Mn_f"),
             ("metal2_drw", "metal3_drw", "metal4_drw", "metal5_drw"), 10.0, 10.0, 0.60),
    WideRule("topmetal2_wide_space", "TM2.bR", ("TM2_bR_w", "TM2_bR_cr", "TM2_bR"), ("topmetal2_drw",), 5.0, 50.0, 5.0),
)

# The deck runs TM2.bR only as a recommended rule and leaves inductors (IND) out of it. We measure all TopMetal2.

LU_B_LAYERS = ("activ_drw", "psd_drw", "nsd_block", "nwell_drw")
DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"

# Ties reach out by a polygon of this many corners, which falls short of the circle by 1.5 nm at 20 um
DISK_CORNERS = 256
FAR_RESOLUTION = 0.005


class KitRuleError(Exception):
    pass


def deck_folder():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise KitRuleError("PDK_ROOT is not set")
    folder = Path(pdk) / DECK
    if not folder.is_dir():
        raise KitRuleError(f"no SG13G2 DRC deck in {folder}")
    return folder


def kit_layers(folder):
    text = (folder / "layers_def.drc").read_text()
    found = {name: (int(layer), int(datatype))
             for name, layer, datatype in re.findall(r"^(\w+) = get_polygons\((\d+), (\d+)\)", text, re.M)}
    names = set(LU_B_LAYERS).union(*(rule.layers for rule in WIDE_RULES))
    missing = names - found.keys()
    if missing:
        raise KitRuleError(f"layers_def.drc defines no {', '.join(sorted(missing))}")
    return {name: found[name] for name in names}


def check_table(folder):
    kit = json.loads((folder / "sg13g2_tech_default.json").read_text())["drc_rules"]
    ours = {"LU_b": LU_B_REACH}
    for rule in WIDE_RULES:
        ours.update(zip(rule.keys, (rule.width, rule.run, rule.space)))
    differ = [f"{key} {value} (kit {kit.get(key)})" for key, value in ours.items() if kit.get(key) != value]
    if differ:
        raise KitRuleError("rule table differs from the kit: " + ", ".join(differ))


def load(path, layers, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise KitRuleError(f"no such file: {path}")
    if path.stat().st_size == 0:
        raise KitRuleError(f"empty file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitRuleError(f"cannot read {path}: {error}") from None

    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise KitRuleError(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise KitRuleError(f"{path} has {len(tops)} top cells, not one (pick one with --cell)")
        top = tops[0]

    regions = {}
    for name, (layer, datatype) in layers.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    if all(region.is_empty() for region in regions.values()):
        raise KitRuleError(f"{top.name} has no shapes on the layers measured here")
    return layout.dbu, regions


def disk(radius):
    step = 2 * math.pi / DISK_CORNERS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(DISK_CORNERS)])


def beyond(nplus, ties, radius):
    """Parts of N+ farther than radius (in database units) from every tie."""
    if radius <= 0:
        return nplus - ties
    near = ties.interacting(nplus.sized(radius))
    return nplus - near.minkowski_sum(disk(radius)).merged()


def farthest(area, ties, low, high, dbu):
    """Bisect the reach at which no part of the area is left out, between low and high."""
    while high - low > FAR_RESOLUTION / dbu:
        middle = (low + high) // 2
        if beyond(area, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def lu_b(regions, dbu):
    """LU.b on N+ Activ and substrate ties outside NWell, with N+ as the deck's nactiv."""
    activ = regions["activ_drw"] - regions["nwell_drw"]
    ties = activ & regions["psd_drw"]
    nplus = activ - (regions["psd_drw"] + regions["nsd_block"])

    # The deck flags only N+ shapes that touch no grown tie. We flag an area if any part of it is out of reach.
    reach = round(LU_B_REACH / dbu)
    far_parts = beyond(nplus, ties, reach)
    offenders = nplus.interacting(far_parts)

    if ties.is_empty() and not nplus.is_empty():
        return math.inf, offenders, far_parts

    # Area by area, so that each bisection sees only the ties near it and starts from the worst so far
    worst = 0
    limit = round((nplus + ties).bbox().perimeter() / 2)
    for polygon in nplus.each():
        area = db.Region(polygon)
        if not beyond(area, ties, worst).is_empty():
            worst = farthest(area, ties, worst, limit if area.interacting(offenders) else reach, dbu)
    return worst * dbu, offenders, far_parts


def wide_space(metal, rule, dbu):
    """Markers where metal comes closer than rule.space to a part wider than rule.width over a run above rule.run."""
    half = round(rule.width / 2 / dbu)
    wide = metal.sized(-half).sized(half)

    # No shielding, because the metal's own edges on the wide part hide the gap between two wide lines.
    # The kit's deck shields, and reports no M1.e between two 0.31 um lines at 0.21 um.
    pairs = metal.separation_check(wide, round(rule.space / dbu), False, db.Metrics.Projection, None,
                                   round(rule.run / dbu) + 1, None, False)
    return pairs.polygons().merged()


def place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def measure(path, cell_name=None):
    folder = deck_folder()
    check_table(folder)
    dbu, regions = load(path, kit_layers(folder), cell_name)

    figures = {}
    places = []

    farthest, offenders, far_parts = lu_b(regions, dbu)
    figures["lu_b_far_um"] = round(farthest, 2)
    figures["lu_b_violations"] = offenders.count()
    places += [f"LU.b N+ area {place(p.bbox(), dbu)}" for p in offenders.each()]
    places += [f"LU.b beyond {LU_B_REACH} um {place(p.bbox(), dbu)}" for p in far_parts.each()]

    for rule in WIDE_RULES:
        count = 0
        for layer in rule.layers:
            markers = wide_space(regions[layer], rule, dbu)
            count += markers.count()
            places += [f"{rule.rule} {layer} {place(p.bbox(), dbu)}" for p in markers.each()]
        figures[f"{rule.figure}_violations"] = count

    figures["kit_rule_violations"] = figures["lu_b_violations"] + sum(
        figures[f"{rule.figure}_violations"] for rule in WIDE_RULES)
    return figures, places


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", help="one or more drawn cells; the figures are over all of them")
    parser.add_argument("--cell", help="cell to measure where a file has several top cells")
    parser.add_argument("--report", action="store_true", help="list where each violation is")
    args = parser.parse_args(argv)

    totals = {}
    for path in args.gds:
        try:
            figures, places = measure(path, args.cell)
        except KitRuleError as error:
            print(f"kit_rules: {path}: {error}", file=sys.stderr)
            return 1
        name = Path(path).stem
        for key, value in figures.items():
            if len(args.gds) > 1:
                print(f"{name}_{key} = {value}")
            merge = max if key.endswith("_um") else (lambda a, b: a + b)
            totals[key] = merge(totals[key], value) if key in totals else value
        if args.report:
            for line in places:
                print(f"{name}: {line}")

    for name, value in totals.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
