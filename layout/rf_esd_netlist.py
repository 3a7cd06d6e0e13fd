"""Writes rf_esd's extracted netlist from its drawn GDS: the kit's ESD diodes, which Magic cannot
extract, on the port nets that their pins are drawn on, and Magic's capacitance of the drawn metal."""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

# Metal and via layers of SG13G2, bottom to top (drawing datatype 0)
STACK = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0),
         (125, 0), (126, 0), (133, 0), (134, 0)]
LABELS = [(layer, 25) for layer in (8, 10, 30, 50, 67, 126, 134)]
PINS = [(layer, 2) for layer in (8, 10, 30, 50, 67, 126, 134)]
TEXT = (63, 0)

# Diode pins as the kit's ESD cells label them, and the netlist's order (VDD PAD VSS)
DIODES = {"diodevdd_2kv": "XDVDD", "diodevss_2kv": "XDVSS"}
DIODE_PINS = ("VDD", "PAD", "VSS")


def subckt_ports(schematic):
    for line in Path(schematic).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[1], words[2:]
    raise SystemExit(f"no .subckt in {schematic}")


def metal_regions(layout, top):
    """Each metal and via layer of the drawn cell, flattened and merged."""
    regions = []
    for spec in STACK:
        index = layout.find_layer(*spec)
        regions.append(db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged())
    return regions


def net_of(regions, level, point):
    """Every shape joined to the one under a point on one layer, through the vias above and below."""
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    found = [db.Region() for _ in regions]
    found[level] = regions[level].interacting(probe)
    grown = True
    while grown:
        grown = False
        for index, region in enumerate(regions):
            reach = db.Region()
            if index > 0:
                reach += found[index - 1]
            if index + 1 < len(regions):
                reach += found[index + 1]
            joined = region.interacting(reach) + found[index]
            joined.merge()
            if joined.area() != found[index].area():
                found[index] = joined
                grown = True
    return found


def port_nets(layout, top, regions, ports):
    """The shapes of each port's net, from the top cell's labels."""
    nets = {}
    for spec, level in zip(LABELS, (0, 2, 4, 6, 8, 10, 12)):
        index = layout.find_layer(*spec)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text.string in ports:
                nets[shape.text.string] = net_of(regions, level, shape.text.trans.disp)
    missing = set(ports) - set(nets)
    if missing:
        raise SystemExit(f"no label for port {', '.join(sorted(missing))}")
    return nets


def diode_nets(layout, top, regions, ports):
    nets = port_nets(layout, top, regions, ports)
    names = list(nets)
    for first in names:
        for second in names[names.index(first) + 1:]:
            if any(not (a & b).is_empty() for a, b in zip(nets[first], nets[second])):
                raise SystemExit(f"ports {first} and {second} are shorted")
    found = {}
    text_layer = layout.find_layer(*TEXT)
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index)
        if cell.name not in DIODES:
            continue
        pins = {}
        for shape in cell.shapes(text_layer).each():
            if not (shape.is_text() and shape.text.string in DIODE_PINS):
                continue
            # The pin's own shape says which metal the label names
            local = db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
            spot = db.Region(db.Box(local.x - 1, local.y - 1, local.x + 1, local.y + 1))
            levels = [level for spec, level in (((8, 2), 0), ((10, 2), 2))
                      if layout.find_layer(*spec) is not None
                      and not db.Region(cell.shapes(layout.find_layer(*spec))).interacting(spot).is_empty()]
            point = instance.trans * local
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            reached = [name for name, net in nets.items()
                       if any(not net[level].interacting(probe).is_empty() for level in levels)]
            if len(reached) != 1:
                raise SystemExit(f"{DIODES[cell.name]} pin {shape.text.string} reaches {reached or 'no port'}")
            pins[shape.text.string] = reached[0]
        if set(pins) != set(DIODE_PINS):
            raise SystemExit(f"{cell.name} has pins {sorted(pins)}")
        found[DIODES[cell.name]] = (cell.name, [pins[pin] for pin in DIODE_PINS])
    if set(found) != set(DIODES.values()):
        raise SystemExit(f"drawn diodes {sorted(found)}, expected {sorted(DIODES.values())}")
    return found


def metal_only(layout, top, path):
    """A flat copy with the metal, vias and top labels alone, for Magic's capacitance."""
    copy = db.Layout()
    copy.dbu = layout.dbu
    flat = copy.create_cell(top.name)
    for spec in STACK + LABELS + PINS:
        index = layout.find_layer(*spec)
        if index is None:
            continue
        target = copy.layer(*spec)
        if spec in LABELS:
            flat.shapes(target).insert(top.shapes(index))
        else:
            flat.shapes(target).insert(db.Region(top.begin_shapes_rec(index)).merged())
    copy.write(str(path))


def magic_capacitance(gds, cell, folder, magicrc):
    script = folder / "extract.tcl"
    script.write_text(f"""gds read {gds}
load {cell}
select top cell
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {folder / (cell + '.spice')}
quit -noprompt
""")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc, str(script)],
                         cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    netlist = folder / f"{cell}.spice"
    if run.returncode or not netlist.exists():
        sys.stderr.write(run.stdout[-2000:] + run.stderr[-2000:])
        raise SystemExit("Magic did not extract the metal")
    capacitors = []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) >= 4:
            capacitors.append((words[1], words[2], words[3]))
    return capacitors


def farads(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    scale = {"": 1, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}
    return float(match.group(1)) * scale[match.group(2).lower()[:1]]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("schematic")
    parser.add_argument("output")
    parser.add_argument("--magicrc", required=True)
    args = parser.parse_args()

    name, ports = subckt_ports(args.schematic)
    layout = db.Layout()
    layout.read(args.gds)
    top = layout.cell(name)
    if top is None:
        raise SystemExit(f"no cell {name} in {args.gds}")

    diodes = diode_nets(layout, top, metal_regions(layout, top), ports)

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        metal_only(layout, top, folder / "metal.gds")
        capacitors = magic_capacitance(folder / "metal.gds", name, folder, args.magicrc)

    # Magic's substrate is vss here: the clamps tie it there through their own rings
    lines = [f"* {name}: written by layout/rf_esd_netlist.py from {args.gds}",
             f".subckt {name} {' '.join(ports)}"]
    for instance, (model, nets) in sorted(diodes.items()):
        lines.append(f"{instance} {' '.join(nets)} {model} m=1")
    total = 0.0
    for index, (node_a, node_b, value) in enumerate(capacitors):
        nets = ["vss" if node.lower() in ("sub", "vsubs", "sub!", "0", "gnd!") else node for node in (node_a, node_b)]
        if nets[0] == nets[1]:
            continue
        lines.append(f"C{index} {nets[0]} {nets[1]} {value}")
        total += farads(value)
    lines += [".ends", ""]
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text("\n".join(lines))
    print(f"{args.output}: {len(diodes)} diodes, {len(capacitors)} capacitors, {total * 1e15:.2f} fF")


if __name__ == "__main__":
    main()
