"""Writes xschem leaf schematics from device tables (used by the block scripts beside it)."""

import os
import re
from pathlib import Path

KIT_SYMBOLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem"
XSCHEM_DEVICES = Path("/usr/local/share/xschem/xschem_library/devices")

PORT_SYMBOL = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
CELL_WIDTH = 520
CELL_HEIGHT = 260
COLUMNS = 4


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


class Schematic:
    def __init__(self, name, ports, generator):
        self.name = name
        self.ports = ports
        self.generator = generator
        self.items = []
        self.texts = []
        self.count = 0
        self.labels = 0

    def label(self, x, y, net):
        self.labels += 1
        self.items.append(f"C {{lab_pin.sym}} {number(x)} {number(y)} 0 0 {{name=l{self.labels} lab={net}}}")

    def device(self, symbol, name, pins, note="", **params):
        """Places one instance; pins maps each symbol pin to a net, params are its attributes."""
        column = self.count % COLUMNS
        row = self.count // COLUMNS
        self.count += 1
        x = 200 + column * CELL_WIDTH
        y = 200 + row * CELL_HEIGHT
        known = symbol_pins(symbol)
        missing = set(known) - set(pins)
        extra = set(pins) - set(known)
        if missing or extra:
            raise ValueError(f"{self.name}/{name}: pins {sorted(missing)} not connected, {sorted(extra)} unknown")
        attributes = " ".join([f"name={name}"] + [f"{key}={value}" for key, value in params.items()])
        self.items.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, (px, py) in known.items():
            self.label(x + px, y + py, pins[pin])
        if note:
            self.texts.append(f"T {{{note}}} {x + 60} {y - 40} 0 0 0.25 0.25 {{}}")

    def write(self, folder):
        lines = ["v {xschem version=3.4.5 file_version=1.2}",
                 "G {}", "K {}", "V {}", "S {}", "E {}",
                 f"T {{{self.name}: written by {self.generator}, do not edit by hand}} 0 -120 0 0 0.4 0.4 {{}}"]
        for index, (net, direction) in enumerate(self.ports):
            y = index * 40
            lines.append(f"C {{{PORT_SYMBOL[direction]}}} -200 {y} 0 0 {{name=p{index + 1} lab={net}}}")
        lines += self.texts + self.items
        path = Path(folder) / f"{self.name}.sch"
        path.write_text("\n".join(lines) + "\n")
        return path
