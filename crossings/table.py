"""Write the crossings tables of doc/crossings.rst from the last signoff run."""

import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

START = ".. crossings table start"
END = ".. crossings table end"
COMMAND = "make crossings"


def bound_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return ", ".join(parts)


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + rows:
        lines.append("   * - " + (cells[0] or r"\ "))
        lines.extend("     - " + (cell or r"\ ") for cell in cells[1:])
    return lines


def corner_table(corners):
    header = ["Crossing", "MOS", "Resistors", "Capacitors", "HBT", "vcc (V)", "vdd_logic (V)", "Temperature (C)"]
    rows = []
    for corner in corners:
        rows.append([
            f"``{corner['name']}``",
            corner["process"],
            corner.get("res", "typ"),
            corner.get("cap", "typ"),
            corner.get("hbt", "typ"),
            f"{corner['vdd']:g}",
            f"{corner.get('params', {}).get('vdd_logic', '')}",
            f"{corner['temp']:g}",
        ])
    return list_table(header, rows)


def result_table(specs, corners, values, items):
    header = ["Row", "Bench", "Limit", "Unit"] + [f"``{corner['name']}``" for corner in corners] + ["Status"]
    rows = []
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        cells = [f"``{spec['name']}``", f"``{bench}``", bound_text(spec), spec.get("unit", "")]
        for corner in corners:
            value = values.get((spec["name"], corner["name"]))
            cells.append(f"{value:.4g}" if value is not None else "no figure")
        item = items.get(spec["name"])
        if item is None:
            cells.append("not judged")
        elif item["status"] == "pass":
            cells.append("met")
        else:
            cells.append(f"**{item['status']}**")
        rows.append(cells)
    return list_table(header, rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="crossings/crossings.toml")
    parser.add_argument("--run", default="build/signoff/finebias_lna_crossings")
    parser.add_argument("--doc", default="doc/crossings.rst")
    args = parser.parse_args()

    config = tomllib.loads(Path(args.config).read_text())
    run = Path(args.run)
    report = json.loads((run / "report.json").read_text())
    with open(run / "spec" / "values.csv", newline="") as handle:
        records = list(csv.DictReader(handle))
    if not records:
        sys.exit(f"{run}/spec/values.csv holds no figure")

    corners = config["corner"]
    specs = config["spec"]
    values = {}
    for record in records:
        values[(record["row"], record["where"])] = float(record["value"])
    items = {item["name"]: item for item in report["checks"].get("spec", {}).get("items", [])}

    # Rows that signoff did not pass, in its own words
    misses = [item for item in items.values() if item["status"] != "pass"]
    holes = [
        f"``{spec['name']}`` at ``{corner['name']}``"
        for spec in specs
        for corner in corners
        if (spec["name"], corner["name"]) not in values
    ]

    # Drawn cells are simulated extracted, the rest from their schematics
    drawn = sorted(cell["name"] for cell in config.get("cell", []) if cell.get("layout"))
    if drawn:
        source = (f"{', '.join(drawn)} simulated from the extracted layout (capacitance only) "
                  "and every other block from its schematic")
    else:
        source = "the schematic netlists"
    block = [
        START,
        "",
        f"Made by ``{COMMAND}`` (``signoff run {args.config} -j 2``, signoff {report.get('version', '?')}),",
        f"which ended with SIGNOFF {report['verdict']}. Every figure comes from {source}.",
        "",
    ]
    block += corner_table(corners)
    block += [""]
    block += result_table(specs, corners, values, items)
    block += [""]
    if misses:
        block += ["The rows that missed, as signoff printed them:", ""]
        block += [f"- ``{item['name']}``: {item['text']}" for item in misses]
    else:
        block += ["Every row was met at every crossing."]
    if holes:
        block += ["", "No figure was printed for:", ""]
        block += [f"- {hole}" for hole in holes]
    block += ["", END]

    doc = Path(args.doc)
    text = doc.read_text()
    if START not in text or END not in text:
        sys.exit(f"{doc} has no '{START}' and '{END}' lines")
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    doc.write_text(head + "\n".join(block) + tail)

    if holes:
        sys.exit(f"{run}/spec/values.csv lacks {len(holes)} of the figures")


if __name__ == "__main__":
    main()
