"""Plots Fmin, NF from 50 ohm and Ropt against Nx from a fresh Nx sweep at the typical corner."""

import argparse
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .nx_sweep import NX_GRID, TARGET_CURRENT, evaluate, input_device_nx, sweep  # noqa: E402
from .spice import corner_header  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/xschem/lna_core.spice")
    parser.add_argument("--folder", default="build/nx_plot")
    parser.add_argument("--output", default="doc/nx_sweep.png")
    args = parser.parse_args(argv)

    chosen = input_device_nx(args.netlist)
    density = TARGET_CURRENT / chosen
    rows = sweep(density, args.folder, corner_header(), sorted(set(NX_GRID) | {chosen}))
    result = evaluate(rows, chosen)

    nx = [row["nx"] for row in rows]
    figure, noise_axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    noise_axis.plot(nx, [row["params"].nfmin_db for row in rows], "o-", label="NFmin")
    noise_axis.plot(nx, [row["nf50_db"] for row in rows], "s-", label="NF from 50 ohm, X tuned out")
    noise_axis.set_xscale("log")
    noise_axis.set_xlabel("Nx of Q1 (emitters), %.1f uA per emitter" % (density * 1e6))
    noise_axis.set_ylabel("noise figure at 5.9 GHz (dB)")
    resistance_axis = noise_axis.twinx()
    resistance_axis.plot(nx, [row["params"].ropt for row in rows], "^--", color="tab:green", label="Ropt")
    resistance_axis.set_yscale("log")
    resistance_axis.set_ylabel("Ropt (ohm)")
    resistance_axis.axhline(50, color="tab:green", linewidth=0.6)
    for value, text in ((result["nx50"], "Nx50 = %.1f" % result["nx50"]), (chosen, "chosen Nx = %d" % chosen)):
        noise_axis.axvline(value, color="grey", linewidth=0.6)
        noise_axis.text(value, noise_axis.get_ylim()[1] * 0.95, text, rotation=90, va="top", fontsize=8)
    lines = noise_axis.get_legend_handles_labels()
    more = resistance_axis.get_legend_handles_labels()
    noise_axis.legend(lines[0] + more[0], lines[1] + more[1], fontsize=8, loc="upper center")
    figure.suptitle("npn13G2 Nx sweep, .noise at tt and 27 C, VCE 1 V (schematic, make nx-plot)", fontsize=9)
    noise_axis.set_title("current saved against Nx50 %.1f%%, NF penalty %.3f dB"
                         % (result["current_saving_pct"], result["nf_penalty_db"]), fontsize=8)
    for axis in (noise_axis.xaxis, resistance_axis.yaxis):
        axis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
        axis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    noise_axis.set_xticks([4, 6, 10, 20, 40, 60, 80])
    resistance_axis.set_yticks([50, 100, 200, 400, 800])
    figure.tight_layout()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
