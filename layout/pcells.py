"""Writes the kit PCells that a drawn cell uses, one GDS per device size, from the schematic netlist.

A device with m > 1 is written once; the cell's Magic script places each of its m units.
"""

import argparse
import os
import shutil
import sys
import tempfile
from pathlib import Path

GRID = 0.005
TAP_SIZE = 1.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def micron(text):
    """A SPICE length such as 2.816e-6 or 65u, in um on the drawing grid (lna_core.tcl does the same)."""
    text = text.lower()
    value = float(text[:-1]) if text.endswith("u") else float(text) * 1e6
    return snap(value)


def tag(value):
    return f"{value:g}".replace(".", "p")


# The kit's MOS models and the SG13_dev PCell that draws each
MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
ESD = ("diodevdd_2kv", "diodevss_2kv")


def cell_name(model, params):
    """The GDS cell of one device; draw.tcl's cellof builds the same names."""
    if model == "npn13G2":
        return f"npn13G2_nx{int(params['nx'])}"
    if model in ESD:
        return model
    w, l = micron(params["w"]), micron(params["l"])
    if model in MOS:
        return f"{MOS[model]}_w{tag(w)}_l{tag(l)}_ng{int(params.get('ng', 1))}"
    prefix = "cmim" if model == "cap_cmim" else model
    return f"{prefix}_w{tag(w)}_l{tag(l)}"


def devices(netlist):
    """(model, params) of every device card in the subcircuit."""
    found = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        found.append((nodes[-1], params))
    return found


def pcell_request(model, params):
    if model == "npn13G2":
        return "npn13G2", {"Nx": int(params["nx"])}
    if model in ESD:
        return "esd", {"model": model}
    w, l = micron(params["w"]), micron(params["l"])
    if model in MOS:
        return MOS[model], {"w": f"{w:g}u", "l": f"{l:g}u", "ng": int(params.get("ng", 1))}
    if model == "cap_cmim":
        return "cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}
    if model in ("rppd", "rsil"):
        request = {"w": f"{w:g}u", "l": f"{l:g}u"}
        if model == "rppd":
            request["b"] = int(params.get("b", 0))
        return model, request
    raise SystemExit(f"no PCell for model {model}")


def extra_cell(text):
    """NAME=PCELL:key=value,... for a kit cell that the script draws beside the netlist's devices."""
    name, _, rest = text.partition("=")
    pcell, _, pairs = rest.partition(":")
    params = dict(pair.split("=", 1) for pair in pairs.split(",") if pair)
    if not name or not pcell:
        raise argparse.ArgumentTypeError(f"expected NAME=PCELL:key=value,..., got {text}")
    return name, (pcell, params)


def write_cell(db, name, pcell, params, folder):
    # One PCell a run of the library, flattened into a cell of our own name
    layout = db.Layout()
    layout.dbu = 0.001
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        raise SystemExit(f"SG13_dev has no PCell {pcell}")
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.flatten(True)
    for index in list(layout.each_cell_top_down()):
        cell = layout.cell(index)
        if cell.cell_index() != top.cell_index():
            cell.delete()
    layout.write(str(folder / f"{name}.gds"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("folder")
    parser.add_argument("--cell", action="append", type=extra_cell, default=[],
                        help="one more kit cell, NAME=PCELL:key=value,... (a pad, a dummy)")
    args = parser.parse_args()

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
    if not kit.is_dir():
        raise SystemExit(f"no SG13G2 KLayout library in {kit}")
    sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api/source/python")]
    import klayout.db as db

    # The kit's library writes its preprocessed modules under one fixed name in the temporary
    # folder and deletes them, so builds running side by side need folders of their own
    tempfile.tempdir = tempfile.mkdtemp(prefix="pcells_")
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)

    wanted = {}
    for model, params in devices(args.netlist):
        wanted.setdefault(cell_name(model, params), pcell_request(model, params))
    wanted["ptap1_tile"] = ("ptap1", {"w": f"{TAP_SIZE:g}u", "l": f"{TAP_SIZE:g}u"})
    wanted["ntap1_tile"] = ("ntap1", {"w": f"{TAP_SIZE:g}u", "l": f"{TAP_SIZE:g}u"})
    wanted.update(args.cell)

    for name, (pcell, params) in sorted(wanted.items()):
        write_cell(db, name, pcell, params, folder)
        print(f"{name}: {pcell} {params}")
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)


if __name__ == "__main__":
    main()
