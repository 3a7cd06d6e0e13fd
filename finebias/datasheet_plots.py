"""Draws the datasheet's S-parameter, noise figure and start-up plots from the benches' wrdata tables."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BAND_HZ = (5.85e9, 5.925e9)
CENTER_HZ = 5.9e9
LOW_BAND_HZ = (5.15e9, 5.25e9)
LOW_CENTER_HZ = 5.2e9
TARGET_CURRENT_MA = 2.5
CORNER_COLOURS = {"tt": "black", "slow_cold": "tab:purple", "slow_hot": "tab:red",
                  "fast_cold": "tab:blue", "fast_hot": "tab:orange"}
RUN_HEADER = re.compile(r"^\*\s*run at\s+\w+,\s*([-+0-9.eE]+)\s*V,\s*([-+0-9.eE]+)\s*C")
SOURCE = "extracted lna_core, transistor level, trimmed bias"


class PlotDataError(RuntimeError):
    pass


# Reading wrdata tables

def read_wrdata(path, required=()):
    """Columns of an ngspice wrdata table written with wr_singlescale and wr_vecnames.

    A complex vector fills two neighbouring columns of the same name, real then imaginary,
    and comes back as one complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise PlotDataError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise PlotDataError(f"{path}: empty")

    header = lines[0].split()
    if any(_is_number(name) for name in header):
        raise PlotDataError(f"{path}: no header line of vector names (set wr_vecnames)")
    names, spans = [], []
    index = 0
    while index < len(header):
        width = 2 if index + 1 < len(header) and header[index + 1] == header[index] else 1
        if header[index] in names:
            raise PlotDataError(f"{path}: column {header[index]} appears more than once")
        names.append(header[index])
        spans.append((index, width))
        index += width

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise PlotDataError(f"{path}, line {number}: {len(fields)} fields where the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotDataError(f"{path}, line {number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotDataError(f"{path}, line {number}: nan or inf in '{line.strip()}'")
        rows.append(values)
    if len(rows) < 2:
        raise PlotDataError(f"{path}: {len(rows)} data rows, too few to plot")

    table = np.array(rows)
    columns = {}
    for name, (start, width) in zip(names, spans):
        columns[name] = table[:, start] if width == 1 else table[:, start] + 1j * table[:, start + 1]
    missing = [name for name in required if name not in columns]
    if missing:
        raise PlotDataError(f"{path}: no column {', '.join(missing)} (has {', '.join(names)})")
    scale = columns[names[0]]
    if np.any(np.diff(scale) <= 0):
        raise PlotDataError(f"{path}: the scale {names[0]} does not rise from row to row")
    return columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def corner_label(run_folder, corner):
    """Corner name with its supply and temperature, read from the run's deck when it states them."""
    deck = Path(run_folder) / "run.sp"
    if deck.is_file():
        with deck.open() as handle:
            match = RUN_HEADER.match(handle.readline())
        if match:
            return f"{corner} ({float(match.group(1)):g} V, {float(match.group(2)):g} C)"
    return corner


def value_at(scale, values, point, log_scale=False):
    if not scale[0] <= point <= scale[-1]:
        raise PlotDataError(f"{point:g} lies outside the sweep from {scale[0]:g} to {scale[-1]:g}")
    if log_scale:
        return float(np.interp(math.log10(point), np.log10(scale), values))
    return float(np.interp(point, scale, values))


# Two-port figures

def rollett_k(s11, s12, s21, s22):
    s11, s12, s21, s22 = (np.asarray(value, dtype=complex) for value in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    numerator = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2

    # A unilateral two-port (S12 = 0) gets K = inf, and then |S11| and |S22| alone decide stability
    with np.errstate(divide="ignore", invalid="ignore"):
        k = numerator / (2 * abs(s12 * s21))
    return np.where(abs(s12 * s21) == 0, np.inf, k)


def db(values):
    return 20 * np.log10(np.abs(values))


# Plots

def shade_band(axis, scale=1e-9):
    axis.axvspan(LOW_BAND_HZ[0] * scale, LOW_BAND_HZ[1] * scale, color="tab:olive", alpha=0.3, linewidth=0)
    return axis.axvspan(BAND_HZ[0] * scale, BAND_HZ[1] * scale, color="tab:green", alpha=0.35, linewidth=0,
                        label="bands, 5.15 to 5.25 and 5.85 to 5.925 GHz")


def load_sparams(run_folders, name="sp_sweep.txt"):
    return {corner: read_wrdata(Path(folder) / name, ("s_1_1", "s_1_2", "s_2_1", "s_2_2"))
            for corner, folder in run_folders.items()}


def plot_sparams(run_folders, tables, output, high_tables=None):
    """The band pin low in solid lines, and high in dashed lines where high_tables are given."""
    figure, axes = plt.subplots(2, 2, figsize=(9, 6), dpi=100, sharex=True)
    panels = [(axes[0, 0], "s_2_1", "|S21| (dB)"), (axes[0, 1], "s_1_1", "|S11| (dB)"),
              (axes[1, 0], "s_2_2", "|S22| (dB)")]
    k_axis = axes[1, 1]
    summary = {}
    for corner, folder in run_folders.items():
        columns = tables[corner]
        frequency = columns[next(iter(columns))]
        ghz = frequency * 1e-9
        colour = CORNER_COLOURS.get(corner)
        label = corner_label(folder, corner)
        for axis, name, _ in panels:
            axis.plot(ghz, db(columns[name]), color=colour, linewidth=1.2, label=label)
        k = rollett_k(columns["s_1_1"], columns["s_1_2"], columns["s_2_1"], columns["s_2_2"])
        k_axis.plot(ghz, k, color=colour, linewidth=1.2, label=label)
        summary[corner] = {"s21_5g9_db": value_at(frequency, db(columns["s_2_1"]), CENTER_HZ, log_scale=True),
                           "s11_5g9_db": value_at(frequency, db(columns["s_1_1"]), CENTER_HZ, log_scale=True),
                           "k_min": float(np.min(k))}
        if high_tables:
            high = high_tables[corner]
            high_frequency = high[next(iter(high))]
            for axis, name, _ in panels:
                axis.plot(high_frequency * 1e-9, db(high[name]), color=colour, linewidth=1.0, linestyle="--")
            high_k = rollett_k(high["s_1_1"], high["s_1_2"], high["s_2_1"], high["s_2_2"])
            k_axis.plot(high_frequency * 1e-9, high_k, color=colour, linewidth=1.0, linestyle="--")
            summary[corner].update({
                "s21_5g2_db": value_at(high_frequency, db(high["s_2_1"]), LOW_CENTER_HZ, log_scale=True),
                "s11_5g2_db": value_at(high_frequency, db(high["s_1_1"]), LOW_CENTER_HZ, log_scale=True),
                "k_5g2_min": float(np.min(high_k))})

    for axis, _, ylabel in panels:
        axis.set_ylabel(ylabel)
    k_axis.set_yscale("log")
    k_axis.axhline(1, color="grey", linestyle="--", linewidth=0.8)
    k_axis.text(0.12, 1.15, "K = 1", fontsize=8, color="grey")
    k_axis.set_ylabel("Rollett K")
    bottom, top = k_axis.get_ylim()
    k_axis.set_ylim(min(bottom, 0.5), top)

    # The band is under 1 px wide on a log axis, so it is also drawn as a line
    for axis in axes.flat:
        axis.set_xscale("log")
        axis.set_xlim(0.1, 20)
        shade_band(axis)
        axis.axvline(CENTER_HZ * 1e-9, color="tab:green", linewidth=0.8)
        axis.grid(True, which="major", linewidth=0.4)
        axis.grid(True, which="minor", axis="x", linewidth=0.2)
        axis.xaxis.set_major_locator(matplotlib.ticker.FixedLocator([0.1, 0.2, 0.5, 1, 2, 5, 10, 20]))
        axis.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
        axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    for axis in axes[1]:
        axis.set_xlabel("frequency (GHz)")
    axes[0, 0].legend(fontsize=8, loc="upper left")
    modes = ", band pin low (solid) and high (dashed)" if high_tables else ""
    figure.suptitle(f"finebias_lna S-parameters, ngspice .sp at {', '.join(run_folders)}{modes}\n"
                    f"{SOURCE}", fontsize=10)
    save(figure, output)
    return summary


def load_nf(run_folders):
    return {corner: read_wrdata(Path(folder) / "nf_sweep.txt", ("nf_db",))
            for corner, folder in run_folders.items()}


def plot_nf(run_folders, tables, output, high_tables=None):
    """The band pin low in solid lines, and high in dashed lines where high_tables are given."""
    figure, axis = plt.subplots(figsize=(7.5, 4.5), dpi=100)
    summary = {}
    for corner, folder in run_folders.items():
        columns = tables[corner]
        frequency = columns[next(iter(columns))]
        axis.plot(frequency * 1e-9, columns["nf_db"], color=CORNER_COLOURS.get(corner), linewidth=1.4,
                  marker=".", markersize=4, label=corner_label(folder, corner))
        summary[corner] = {"nf_5g9_db": value_at(frequency, columns["nf_db"], CENTER_HZ)}
        if high_tables:
            high = high_tables[corner]
            high_frequency = high[next(iter(high))]
            axis.plot(high_frequency * 1e-9, high["nf_db"], color=CORNER_COLOURS.get(corner), linewidth=1.2,
                      linestyle="--", marker=".", markersize=3)
            summary[corner]["nf_5g2_db"] = value_at(high_frequency, high["nf_db"], LOW_CENTER_HZ)

    shade_band(axis)
    axis.set_xlim(4, 8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure from 50 ohm (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    modes = ", band pin low (solid) and high (dashed)" if high_tables else ""
    figure.suptitle(f"finebias_lna noise figure, a .noise estimate at {', '.join(run_folders)}{modes}\n"
                    f"{SOURCE}", fontsize=10)
    save(figure, output)
    return summary


def rising_edge(time, wave, threshold):
    above = np.flatnonzero((wave[:-1] < threshold) & (wave[1:] >= threshold))
    if above.size == 0:
        return None
    index = above[0]
    return float(np.interp(threshold, wave[index:index + 2], time[index:index + 2]))


def load_startup(run_folder):
    return read_wrdata(Path(run_folder) / "startup_wave.txt",
                       ("core", "code", "v(enable)", "v(done)", "v(vdd_logic)"))


def plot_startup(run_folder, columns, output, corner="tt", end_us=2.9):
    time_us = columns[next(iter(columns))] * 1e6
    end_us = min(end_us, time_us[-1])
    threshold = np.max(columns["v(enable)"]) / 2
    enable_us = rising_edge(time_us, columns["v(enable)"], threshold)
    done_us = rising_edge(time_us, columns["v(done)"], threshold)
    if enable_us is None or done_us is None or done_us > end_us:
        raise PlotDataError(f"{run_folder}: enable or done does not rise before {end_us:g} us, so the trim did not finish")
    final_code = int(round(value_at(time_us, columns["code"], end_us)))
    core_ma = columns["core"] * 1e3
    last = (time_us >= end_us - 0.1) & (time_us <= end_us)
    trimmed_ma = float(np.mean(core_ma[last]))

    # The code is read against half the logic rail, so it is noise until the rail is up
    rail = columns["v(vdd_logic)"]
    code = np.where(rail >= 0.9 * np.max(rail), columns["code"], np.nan)

    figure, (code_axis, current_axis) = plt.subplots(2, 1, figsize=(9, 6), dpi=100, sharex=True)
    label = corner_label(run_folder, corner)
    code_axis.step(time_us, code, where="post", color="tab:blue", linewidth=1.4,
                   label=f"SAR code, {label}, once vdd_logic is up")
    code_axis.set_ylim(-2, 66)
    code_axis.set_yticks(range(0, 65, 8))
    code_axis.set_ylabel("trim code")
    code_axis.annotate(f"code {final_code}", (end_us, final_code), xytext=(-4, 6), textcoords="offset points",
                       ha="right", fontsize=8)
    current_axis.plot(time_us, core_ma, color="black", linewidth=1.0, label=f"core current, {label}")
    current_axis.axhline(TARGET_CURRENT_MA, color="tab:green", linestyle="--", linewidth=0.8, label="2.5 mA target")
    current_axis.annotate(f"{trimmed_ma:.3f} mA", (end_us, trimmed_ma), xytext=(-4, 6), textcoords="offset points",
                          ha="right", fontsize=8)
    current_axis.set_ylim(0, 1.4 * TARGET_CURRENT_MA)
    current_axis.set_ylabel("core collector current (mA)")
    current_axis.set_xlabel("time (us)")
    for axis in (code_axis, current_axis):
        for edge in (enable_us, done_us):
            axis.axvline(edge, color="tab:red", linestyle=":", linewidth=1.0)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=8, loc="lower left")
    for edge, name in ((enable_us, "enable"), (done_us, "done")):
        code_axis.text(edge, 64, f" {name}", color="tab:red", fontsize=8, va="top")
    code_axis.set_xlim(0, end_us)
    figure.suptitle(f"finebias_lna power-up and bias trim at {corner}, transient with the SAR in d_cosim\n"
                    f"extracted lna_core, transistor level; {done_us - enable_us:.3f} us from enable to done, "
                    f"final code {final_code}", fontsize=10)
    save(figure, output)
    return {corner: {"settle_us": done_us - enable_us, "final_code": final_code, "core_trimmed_ma": trimmed_ma}}


def save(figure, output):
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    print(f"wrote {output}")


def corner_folders(parent, corners):
    return {corner: Path(parent) / corner for corner in corners}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,slow_hot,fast_cold", help="corners of the sp and noise runs")
    parser.add_argument("--sp-runs", default="build/records/sp/spec/sp", help="folder of the sp bench's corner runs")
    parser.add_argument("--noise-runs", default="build/records/noise_sweep/spec/noise_sweep",
                        help="folder of the noise_sweep bench's corner runs")
    parser.add_argument("--sp-5g2-runs", help="folder of the sp_5g2 bench's corner runs, drawn dashed")
    parser.add_argument("--noise-5g2-runs", help="folder of the noise_sweep_5g2 bench's corner runs, drawn dashed")
    parser.add_argument("--startup-run", default="build/records/startup_plot/spec/startup_plot/tt",
                        help="run folder of the startup_plot bench")
    parser.add_argument("--startup-corner", default="tt")
    parser.add_argument("--startup-end-us", type=float, default=2.9,
                        help="end of the start-up plot; the bench's RF tones begin at 2.95 us")
    parser.add_argument("--sparams-png", default="doc/datasheet_sparams.png")
    parser.add_argument("--nf-png", default="doc/datasheet_nf.png")
    parser.add_argument("--startup-png", default="doc/datasheet_startup.png")
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]

    # Every table is read before any plot is written, so a bad run leaves the old plots alone
    sp_folders = corner_folders(args.sp_runs, corners)
    noise_folders = corner_folders(args.noise_runs, corners)
    try:
        sp_tables = load_sparams(sp_folders)
        nf_tables = load_nf(noise_folders)
        sp_high = load_sparams(corner_folders(args.sp_5g2_runs, corners), "sp_5g2_sweep.txt") \
            if args.sp_5g2_runs else None
        nf_high = load_nf(corner_folders(args.noise_5g2_runs, corners)) if args.noise_5g2_runs else None
        startup_table = load_startup(args.startup_run)
        summary = {}
        for part in (plot_sparams(sp_folders, sp_tables, args.sparams_png, sp_high),
                     plot_nf(noise_folders, nf_tables, args.nf_png, nf_high),
                     plot_startup(args.startup_run, startup_table, args.startup_png, args.startup_corner,
                                  args.startup_end_us)):
            for corner, figures in part.items():
                summary.setdefault(corner, {}).update(figures)
    except PlotDataError as error:
        sys.exit(f"datasheet_plots: {error}")

    for corner, figures in summary.items():
        print(corner + ": " + ", ".join(f"{name} = {value:.4g}" for name, value in figures.items()))


if __name__ == "__main__":
    main()
