"""Emitter sizing of the input npn13G2: noise parameters against Nx at a fixed collector current density."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .noise_params import ExtractionError, extract, noise_factor
from .spice import SimulationError, corner_header, finite, run

FREQUENCY = 5.9e9
VCE = 1.0
MAX_NX_PER_DEVICE = 10
TARGET_CURRENT = 2.5e-3
TARGET_RATIO = 0.7

# Source impedances for Nx = 1, scaled by 1/Nx; all inductive or real, spread for a well-posed fit
BASE_SOURCES = (400 + 0j, 1200 + 0j, 400 + 800j, 800 + 1600j)

NX_GRID = (4, 6, 8, 10, 12, 16, 20, 24, 30, 40, 50, 60, 80)


def split(nx_total):
    """Parallel instances of equal Nx that make up nx_total, at most ten emitters each."""
    for count in range(1, nx_total + 1):
        if nx_total % count == 0 and nx_total // count <= MAX_NX_PER_DEVICE:
            return count, nx_total // count
    raise ValueError(f"Nx = {nx_total} cannot be split")


def device_deck(header, nx_total, current, sources):
    count, each = split(nx_total)
    devices = "\n".join(f"xq{index} c b 0 0 npn13G2 Nx={each}" for index in range(count))
    omega = 2 * math.pi * FREQUENCY
    steps = []
    for index, zs in enumerate(sources):
        inductance = max(zs.imag / omega, 1e-15)
        steps.append(f"""alter rs = {zs.real:.6g}
alter ls = {inductance:.6g}
noise v(c) vs lin 1 {FREQUENCY:g} {FREQUENCY:g}
let in2 = inoise_spectrum^2
echo "inoise2_{index} = $&in2"
""")
    return f"""nx sweep device Nx={nx_total} ({count} x {each})
{header}
vs src 0 dc 0 ac 1
rs src s1 50 noisy=0
ls s1 b 1e-15
lbias b bb 10
vbb bb 0 0.85
{devices}
rl c cc 10 noisy=0
vcc cc 0 {VCE}
.control
set num_threads=1
let vb = 0.85
let target = {current:.6g}
let vcc_set = {VCE}
repeat 12
  alter vbb dc = vb
  alter vcc dc = vcc_set
  op
  let ic = -i(vcc)
  let vb = vb + 0.026 * ln(target / ic)
  let vcc_set = {VCE} + 10 * ic
end
op
let ic = -i(vcc)
let vce = v(c)
echo "ic = $&ic"
echo "vce = $&vce"
{''.join(steps)}
.endc
.end
"""


def measure(nx_total, density, folder, header):
    """Noise parameters of Nx emitters at collector current density x Nx."""
    current = density * nx_total
    sources = [zs / nx_total for zs in BASE_SOURCES]
    figures = run(device_deck(header, nx_total, current, sources), folder, f"nx{nx_total}")
    (ic, vce) = finite(figures, "ic", "vce")
    if abs(ic / current - 1) > 0.002 or abs(vce - VCE) > 0.005:
        raise SimulationError(f"Nx = {nx_total}: bias settled at {ic} A and {vce} V")
    points = []
    for index, zs in enumerate(sources):
        (inoise2,) = finite(figures, f"inoise2_{index}")
        points.append((1 / zs, noise_factor(inoise2, zs.real)))
    return current, extract(points)


def nx50(rows):
    """Nx at which Ropt = 50 ohm, interpolated in log Nx against log Ropt."""
    nx = np.array([row["nx"] for row in rows], dtype=float)
    ropt = np.array([row["params"].ropt for row in rows])
    order = np.argsort(nx)
    nx, ropt = nx[order], ropt[order]
    if not (ropt[0] > 50 > ropt[-1]):
        raise ExtractionError(f"Ropt runs from {ropt[0]:.1f} to {ropt[-1]:.1f} ohm and does not cross 50 ohm")
    if np.any(np.diff(ropt) >= 0):
        raise ExtractionError("Ropt does not fall steadily with Nx")
    return float(np.exp(np.interp(-math.log(50), -np.log(ropt), np.log(nx))))


def tuned_50(params):
    """Source of 50 ohm with the reactance tuned out in series, Zs = 50 + j*Xopt, as Lb does."""
    return 1 / complex(50, params.zopt.imag)


def sweep(density, folder, header, grid=NX_GRID):
    rows = []
    for nx_total in grid:
        current, params = measure(nx_total, density, folder, header)
        rows.append({"nx": nx_total, "current": current, "params": params,
                     "nf50_db": params.figure_db(tuned_50(params))})
    return rows


def evaluate(rows, chosen_nx):
    reference = nx50(rows)
    chosen = next(row for row in rows if row["nx"] == chosen_nx)
    # NFmin at Nx50, interpolated like Ropt
    nx = np.array([row["nx"] for row in rows], dtype=float)
    nfmin = np.array([row["params"].nfmin_db for row in rows])
    nfmin50 = float(np.interp(math.log(reference), np.log(nx), nfmin))
    return {"nx50": reference,
            "chosen_nx": chosen_nx,
            "current_saving_pct": 100 * (1 - chosen_nx / reference),
            "nf_penalty_db": chosen["nf50_db"] - nfmin50,
            "nfmin50_db": nfmin50,
            "chosen_nf50_db": chosen["nf50_db"],
            "chosen_ropt": chosen["params"].ropt}


def input_device_nx(netlist, emitter="emit"):
    """Total Nx of the input device Q1: the npn13G2 instances of lna_core whose emitter is its emit port.

    The terminals, not the names, identify Q1, because the extracted core renames its slices.
    """
    total = 0
    inside = False
    for line in Path(netlist).read_text().lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "lna_core"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and "npn13g2" in words and len(words) > 3 and words[3] == emitter:
            nx = [word for word in words if word.startswith("nx=")]
            if len(nx) != 1:
                raise ValueError(f"{words[0]} gives no single Nx")
            total += int(float(nx[0][3:]))
    if total == 0:
        raise ValueError(f"no Q1 instances (npn13G2 with its emitter on {emitter}) in lna_core of {netlist}")
    return total


def write_table(rows, path):
    lines = ["nx,current_ma,nfmin_db,rn_ohm,ropt_ohm,xopt_ohm,nf50_db"]
    for row in rows:
        params = row["params"]
        lines.append(f"{row['nx']},{row['current'] * 1e3:.4f},{params.nfmin_db:.4f},{params.rn:.3f},"
                     f"{params.ropt:.3f},{params.zopt.imag:.3f},{row['nf50_db']:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", "build/xschem/lna_core.spice"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/nx_sweep"))
    parser.add_argument("--table", help="CSV of the sweep, for the plot")
    args = parser.parse_args(argv)

    chosen = input_device_nx(args.netlist)
    density = TARGET_CURRENT / chosen
    grid = sorted(set(NX_GRID) | {chosen})
    header = corner_header()
    rows = sweep(density, args.folder, header, grid)
    result = evaluate(rows, chosen)
    write_table(rows, args.table or Path(args.folder) / "nx_sweep.csv")

    print(f"density_ma_per_nx = {density * 1e3:.5f}")
    for key in ("nx50", "chosen_nx", "chosen_ropt", "nfmin50_db", "chosen_nf50_db",
                "current_saving_pct", "nf_penalty_db"):
        print(f"{key} = {result[key]:.4f}")
    if result["chosen_nx"] > TARGET_RATIO * result["nx50"]:
        print(f"chosen Nx {chosen} is above {TARGET_RATIO} x Nx50", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ExtractionError, ValueError, OSError) as error:
        print(f"nx_sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
