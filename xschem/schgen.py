"""Writes xschem leaf schematics from device tables (used by the block scripts beside it)."""

import os
import re
import textwrap
from dataclasses import dataclass
from pathlib import Path

KIT_SYMBOLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem"
XSCHEM_DEVICES = Path("/usr/local/share/xschem/xschem_library/devices")

PORT_SYMBOL = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}

# Sheet geometry, in xschem units
LABEL_ROOM = 120
SYMBOL_ROOM = 130
SLOT_GAP = 30
NOTE_CHARS = 40
NOTE_CHAR_WIDTH = 6.5
NOTE_LINE = 17
NOTE_CLEARANCE = 65
HEADING_SIZE = 0.6
HEADING_HEIGHT = 60
ROW_DEPTH = 60
ROW_GAP = 50
GROUP_GAP = 80


def symbol_path(symbol):
    for root in (KIT_SYMBOLS, XSCHEM_DEVICES):
        path = root / symbol
        if path.exists():
            return path
    raise FileNotFoundError(f"no xschem symbol {symbol}")


def symbol_pins(symbol):
    """Pin name to centre, read from the symbol's pin boxes (layer 5)."""
    pins = {}
    for line in symbol_path(symbol).read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", line)
        if match:
            x1, y1, x2, y2 = (float(v) for v in match.groups()[:4])
            pins[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not pins:
        raise ValueError(f"symbol {symbol} has no pins")
    return pins


def number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text if text != "-0" else "0"


def wrap(note):
    """Breaks a note into lines of about equal length, no longer than NOTE_CHARS."""
    lines = textwrap.wrap(note, NOTE_CHARS)
    if len(lines) < 2:
        return lines
    width = -(-len(note) // len(lines))
    while len(textwrap.wrap(note, width)) > len(lines):
        width += 1
    return textwrap.wrap(note, width)


@dataclass
class Placement:
    symbol: str
    name: str
    pins: dict
    note: list
    attributes: str
    above: str = None
    x: float = 0
    y: float = 0

    def width(self):
        text = max((len(line) for line in self.note), default=0) * NOTE_CHAR_WIDTH
        return LABEL_ROOM + max(SYMBOL_ROOM, text) + SLOT_GAP


class Schematic:
    def __init__(self, name, ports, generator):
        self.name = name
        self.ports = ports
        self.generator = generator
        self.groups = []
        self.placed = {}

    def group(self, title):
        """Opens a row under the heading title; the devices that follow are placed in it left to right."""
        self.groups.append((title, [[]]))

    def row(self):
        """Continues the open group in a new row, without a heading (nothing happens while the row is empty)."""
        rows = self.groups[-1][1]
        if rows[-1]:
            rows.append([])

    def device(self, symbol, name, pins, note="", above=None, **params):
        """Places one instance; pins maps each symbol pin to a net, params are its attributes.

        With above naming another instance, this one takes that instance's column instead of the next
        slot of its row, so it can be drawn directly over it from a row higher up.
        """
        if not self.groups:
            raise ValueError(f"{self.name}/{name}: no group is open")
        if name in self.placed:
            raise ValueError(f"{self.name}/{name}: placed twice")
        known = symbol_pins(symbol)
        missing = set(known) - set(pins)
        extra = set(pins) - set(known)
        if missing or extra:
            raise ValueError(f"{self.name}/{name}: pins {sorted(missing)} not connected, {sorted(extra)} unknown")
        attributes = " ".join([f"name={name}"] + [f"{key}={value}" for key, value in params.items()])
        placement = Placement(symbol, name, {pin: (position, pins[pin]) for pin, position in known.items()},
                              wrap(note), attributes, above)
        self.groups[-1][1][-1].append(placement)
        self.placed[name] = placement

    def arrange(self):
        """Sets every instance's origin and returns the heading texts."""
        headings = []
        y = 0
        for title, rows in self.groups:
            headings.append(f"T {{{title}}} 0 {y} 0 0 {HEADING_SIZE} {HEADING_SIZE} {{}}")
            y += HEADING_HEIGHT
            for row in rows:
                lines = max((len(placement.note) for placement in row), default=0)
                origin = y + lines * NOTE_LINE + NOTE_CLEARANCE
                x = 0
                for placement in row:
                    placement.y = origin
                    if placement.above is None:
                        placement.x = x + LABEL_ROOM
                        x += placement.width()
                y = origin + ROW_DEPTH + ROW_GAP
            y += GROUP_GAP - ROW_GAP

        for placement in self.placed.values():
            if placement.above is not None:
                if placement.above not in self.placed:
                    raise ValueError(f"{self.name}/{placement.name}: no instance {placement.above} to sit above")
                placement.x = self.placed[placement.above].x
        return headings

    def write(self, folder):
        lines = ["v {xschem version=3.4.5 file_version=1.2}",
                 "G {}", "K {}", "V {}", "S {}", "E {}",
                 f"T {{{self.name}: written by {self.generator}, do not edit by hand}} 0 -120 0 0 0.4 0.4 {{}}"]
        for index, (net, direction) in enumerate(self.ports):
            y = index * 40
            lines.append(f"C {{{PORT_SYMBOL[direction]}}} -200 {y} 0 0 {{name=p{index + 1} lab={net}}}")
        lines += self.arrange()

        notes = []
        items = []
        labels = 0
        for placement in self.placed.values():
            x, y = placement.x, placement.y
            items.append(f"C {{{placement.symbol}}} {number(x)} {number(y)} 0 0 {{{placement.attributes}}}")
            for (px, py), net in placement.pins.values():
                labels += 1
                # A side pin on the right (body or substrate) reads outward, clear of the gate or base label
                flip = 1 if px > 0 and py == 0 else 0
                items.append(f"C {{lab_pin.sym}} {number(x + px)} {number(y + py)} 0 {flip} {{name=l{labels} lab={net}}}")
            if placement.note:
                top = y - NOTE_CLEARANCE - len(placement.note) * NOTE_LINE
                text = "\n".join(placement.note)
                notes.append(f"T {{{text}}} {number(x - 20)} {number(top)} 0 0 0.25 0.25 {{}}")

        path = Path(folder) / f"{self.name}.sch"
        path.write_text("\n".join(lines + notes + items) + "\n")
        return path
