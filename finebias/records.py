"""Tables and plots of the records run outside CI: the model over supply and temperature, the model at
the corners with its trim distribution, the whole LNA's two-tone run, the route-inductance spread and
the start-up with one supply late."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from .spice import figures_in

SWEEP_COLUMNS = ["vdd", "temp", "model_code", "nf_model_db", "nf_transistors_db", "nf_error_db", "s21_db",
                 "s11_db", "k_min", "iip3_dbm", "im3_slope"]
CORNER_COLUMNS = ["corner", "model_code", "nf_model_db", "nf_transistors_db", "nf_error_db", "s21_db", "s11_db",
                  "s22_db", "k_min", "mu_min", "iip3_dbm", "im3_slope", "untrimmed_error_pct",
                  "trim_nominal_error_pct", "trim_mean_pct", "trim_3sigma_pct", "trim_low_pct", "trim_high_pct",
                  "trim_worst_pct", "gain_sigma_pct", "offset_sigma_mv", "latch_sigma_mv"]
TWO_TONE_COLUMNS = ["run", "core", "level_low_dbm", "level_high_dbm", "trim_code", "iip3_dbm", "im3_slope", "gain_slope",
                    "tone_gain_db", "model_code", "model_iip3_dbm", "model_im3_slope", "model_tone_gain_db",
                    "iip3_difference_db"]
TWO_TONE_NEEDED = ["iip3_dbm", "im3_slope", "tone_gain_db", "model_iip3_dbm", "iip3_difference_db"]
POWER_ORDER_FIGURES = ["final_code", "settle_us", "core_error_pct", "core_peak_ma", "vce_peak_v"]
POWER_ORDER_COLUMNS = ["order", "corner"] + POWER_ORDER_FIGURES
POWER_ORDERS = {"vcc_late": "vdd_logic up 1 us before vcc", "logic_late": "vcc up 1 us before vdd_logic"}


class RecordError(RuntimeError):
    pass


def figures_of(log):
    return figures_in(Path(log).read_text())


def runs(folder, bench):
    """Each run folder of a bench with the figures its log printed; a run that printed none is kept as failed."""
    root = Path(folder) / "spec" / bench
    if not root.is_dir():
        raise RecordError(f"no runs of {bench} in {folder}")
    result = []
    for run in sorted(path for path in root.iterdir() if path.is_dir()):
        # a command prints to command.log, a deck to run.log and its post script to post.log
        logs = [path for path in (run / "command.log", run / "run.log", run / "post.log") if path.exists()]
        values = {}
        for log in logs:
            values.update(figures_of(log))
        note = ""
        if not logs:
            note = "no log"
        elif not values:
            tail = [line for line in logs[0].read_text().splitlines() if line.strip()]
            note = tail[-1][:160] if tail else "empty log"
        result.append((run.name, values, note))
    if not result:
        raise RecordError(f"{root} holds no runs")
    return result


def run_conditions(name):
    """vdd and temp from a run folder's name such as tt_temp_-40.0_vdd_2.4."""
    words = name.split("_")
    conditions = {}
    for key in ("vdd", "temp"):
        if key in words and words.index(key) + 1 < len(words):
            conditions[key] = float(words[words.index(key) + 1])
    return conditions


def write_table(path, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns + ["status"])
        for row in rows:
            writer.writerow([format_value(row.get(column, "")) for column in columns] + [row.get("status", "")])


def format_value(value):
    if isinstance(value, float):
        return f"{value:.4g}"
    return value


def status(values, needed, note):
    missing = [name for name in needed if name not in values]
    if note or missing:
        return "failed: " + (note or "no " + ", ".join(missing))
    return "ok"


def sweep(folder, table, plot):
    rows = []
    for name, values, note in runs(folder, "model_sweep"):
        row = dict(values, **run_conditions(name))
        row["status"] = status(values, ["nf_model_db", "iip3_dbm", "s21_db"], note)
        rows.append(row)
    rows.sort(key=lambda row: (row.get("vdd", 0), row.get("temp", 0)))
    write_table(table, SWEEP_COLUMNS, rows)
    good = [row for row in rows if row["status"] == "ok"]
    if good and plot:
        import matplotlib.pyplot as plt
        figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)
        for vdd in sorted({row["vdd"] for row in good}):
            points = sorted((row["temp"], row["iip3_dbm"], row["s21_db"]) for row in good if row["vdd"] == vdd)
            temps, iip3, gain = zip(*points)
            axes[0].plot(temps, iip3, marker="o", label=f"{vdd:g} V")
            axes[1].plot(temps, gain, marker="o", label=f"{vdd:g} V")
        axes[0].axhline(-12, color="grey", linestyle="--", linewidth=0.8)
        axes[0].set(xlabel="temperature (C)", ylabel="IIP3 (dBm)", title="IIP3 at 5.9 GHz, model, tt process")
        axes[1].axhline(12, color="grey", linestyle="--", linewidth=0.8)
        axes[1].set(xlabel="temperature (C)", ylabel="S21 (dB)", title="S21 at 5.9 GHz, model, tt process")
        for axis in axes:
            axis.grid(True, linewidth=0.4)
            axis.legend(title="vcc", fontsize=8)
        figure.tight_layout()
        figure.savefig(plot)
    return rows


def corners(folder, table, plot):
    rows = []
    distributions = {}
    for name, values, note in runs(folder, "model"):
        row = dict(values, corner=name)
        row["status"] = status(values, ["nf_error_db", "iip3_dbm", "trim_3sigma_pct"], note)
        rows.append(row)
        errors = Path(folder) / "spec" / "model" / name / "trim_errors.csv"
        if errors.exists():
            distributions[name] = np.loadtxt(errors)
    order = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
    rows.sort(key=lambda row: order.index(row["corner"]) if row["corner"] in order else len(order))
    write_table(table, CORNER_COLUMNS, rows)
    if distributions and plot:
        import matplotlib.pyplot as plt
        figure, axis = plt.subplots(figsize=(7, 3.8), dpi=100)
        bins = np.linspace(-5, 5, 81)
        for name in [corner for corner in order if corner in distributions]:
            axis.hist(distributions[name], bins=bins, histtype="step", label=name)
        for limit in (-5, 5):
            axis.axvline(limit, color="grey", linestyle="--", linewidth=0.8)
        axis.set(xlabel="core current after trim against 2.5 mA (%)", ylabel="draws of 10,000",
                 title="Residual trim error from the model, 10,000 draws at each corner")
        axis.legend(fontsize=8)
        axis.grid(True, linewidth=0.4)
        figure.tight_layout()
        figure.savefig(plot)
    return rows


def two_tone(folder, table, bench="two_tone"):
    """The whole LNA's two-tone intercept beside the model's at each corner run.

    The whole LNA's figures print first, so a run whose model failed keeps them, and its status
    gives the last line of the log.
    """
    rows = []
    core = core_netlist(folder)
    for name, values, note in runs(folder, bench):
        row = dict(values, run=name, core=core)
        row["status"] = status(values, TWO_TONE_NEEDED, note)
        if row["status"] != "ok" and not note:
            row["status"] += f" ({last_line(Path(folder) / 'spec' / bench / name)})"
        rows.append(row)
    order = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
    rows.sort(key=lambda row: order.index(row["run"]) if row["run"] in order else len(order))
    write_table(table, TWO_TONE_COLUMNS, rows)
    return rows


def power_order(folder, table):
    """The start-up with one rail late, each way: the code, the trimmed error and the VCE peak."""
    rows = []
    for order, label in POWER_ORDERS.items():
        for name, values, note in runs(Path(folder) / order, "power_order"):
            row = dict(values, order=label, corner=name.split("_vcc_up")[0].split("_logic_up")[0])
            row["status"] = status(values, POWER_ORDER_FIGURES, note)
            rows.append(row)
    write_table(table, POWER_ORDER_COLUMNS, rows)
    return rows


STARTUP_PACKAGE_FIGURES = ["final_code", "core_error_pct", "settle_us", "supply_bounce_mv", "logic_bounce_mv",
                           "ground_bounce_mv"]
STARTUP_PACKAGE_COLUMNS = ["corner", "core"] + STARTUP_PACKAGE_FIGURES


def startup_package(folder, table):
    """Power-up and trim in the package: the code, the trimmed error and the bounce during the search."""
    rows = []
    core = core_netlist(folder)
    for name, values, note in runs(folder, "startup_package"):
        row = dict(values, corner=name, core=core)
        row["status"] = status(values, STARTUP_PACKAGE_FIGURES, note)
        rows.append(row)
    write_table(table, STARTUP_PACKAGE_COLUMNS, rows)
    return rows


ROUTE_PERCENTS = [50, 100, 150]
ROUTE_FIGURES = ["route_nh", "s21_min_db", "s11_max_db", "k_min", "mu_min", "nf_db"]
ROUTE_COLUMNS = ["corner", "core", "route_percent"] + ROUTE_FIGURES


def route(folder, table):
    """The RF rows with the drawn routes at half, one and one and a half times their estimate."""
    rows = []
    core = core_netlist(folder)
    for name, values, note in runs(folder, "route_inductance"):
        for percent in ROUTE_PERCENTS:
            row = {"corner": name, "core": core, "route_percent": percent}
            row.update({figure: values[f"{figure}_{percent}"] for figure in ROUTE_FIGURES
                        if f"{figure}_{percent}" in values})
            row["status"] = status(row, ROUTE_FIGURES, note)
            rows.append(row)
    write_table(table, ROUTE_COLUMNS, rows)
    return rows


def core_netlist(folder):
    """Whether a signoff sim folder simulated the extracted core or its schematic."""
    netlists = [path.name for path in (Path(folder) / "netlists").glob("lna_core.*")]
    if not netlists:
        return "unknown"
    return "schematic" if netlists == ["lna_core.schematic.spice"] else "extracted"


def last_line(run):
    for log in (run / "command.log", run / "post.log", run / "run.log"):
        if log.exists():
            lines = [line for line in log.read_text().splitlines() if line.strip()]
            return lines[-1][:160] if lines else "empty log"
    return "no log"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["sweep", "corners", "two_tone", "route", "power_order",
                                                     "startup_package"])
    parser.add_argument("folder", help="the --out folder of the signoff sim run")
    parser.add_argument("table", help="CSV to write")
    parser.add_argument("--plot", help="PNG to write")
    parser.add_argument("--bench", default="two_tone", help="the two-tone bench whose runs are read")
    args = parser.parse_args(argv)
    if args.record == "sweep":
        rows = sweep(args.folder, args.table, args.plot)
    elif args.record == "corners":
        rows = corners(args.folder, args.table, args.plot)
    elif args.record == "route":
        rows = route(args.folder, args.table)
    elif args.record == "power_order":
        rows = power_order(args.folder, args.table)
    elif args.record == "startup_package":
        rows = startup_package(args.folder, args.table)
    else:
        rows = two_tone(args.folder, args.table, args.bench)
    failed = [row for row in rows if row["status"] != "ok"]
    for row in failed:
        print(f"{args.record}: {row.get('corner') or row.get('run') or row.get('vdd')}: {row['status']}",
              file=sys.stderr)
    print(f"{args.record}: {len(rows) - len(failed)} of {len(rows)} runs recorded in {args.table}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
