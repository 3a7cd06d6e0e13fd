"""Writes the datasheet's result tables from a sign-off run's folder and the records' CSV files."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from .records import figures_of

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
CONFIGS = ["signoff/finebias_lna.limits.toml", "signoff/finebias_lna.toml"]

# Rows of the results table: row name, words, source, digits
RESULT_ROWS = [
    ("s21_band", "S21 in band, least", "extracted", 2),
    ("nf_5g9", "NF at 5.9 GHz, .noise estimate", "extracted", 2),
    ("s11_band", "S11 in band, greatest", "extracted", 1),
    ("rollett_k", "Rollett K, 0.1 to 20 GHz, least", "extracted", 1),
    ("stability_mu", "mu, 0.1 to 20 GHz, least", "extracted", 3),
    ("package_s21", "S21 in band in the package, least", "extracted", 2),
    ("package_nf", "NF at 5.9 GHz in the package, .noise estimate", "extracted", 2),
    ("package_s11", "S11 in band in the package, greatest", "extracted", 1),
    ("package_k", "Rollett K in the package, 0.1 to 20 GHz, least", "extracted", 2),
    ("package_mu", "mu in the package, 0.1 to 20 GHz, least", "extracted", 3),
    ("s21_5g2", "S21 in the 5.2 GHz band, least", "extracted", 2),
    ("band_switch_gain", "S21 in the 5.2 GHz band bought by the switch", "extracted", 2),
    ("nf_5g2", "NF at 5.2 GHz, .noise estimate", "extracted", 2),
    ("s11_5g2", "S11 in the 5.2 GHz band, greatest", "extracted", 1),
    ("rollett_k_5g2", "Rollett K with the band pin high, least", "extracted", 1),
    ("stability_mu_5g2", "mu with the band pin high, least", "extracted", 3),
    ("package_s21_5g2", "S21 in the 5.2 GHz band in the package, least", "extracted", 2),
    ("package_nf_5g2", "NF at 5.2 GHz in the package, .noise estimate", "extracted", 2),
    ("package_s11_5g2", "S11 in the 5.2 GHz band in the package, greatest", "extracted", 1),
    ("package_k_5g2", "Rollett K in the package, band pin high, least", "extracted", 2),
    ("package_mu_5g2", "mu in the package, band pin high, least", "extracted", 3),
    ("ground_return", "DC drop across each ground downbond (uV)", "extracted", 1),
    ("vce_op", "VCE at the operating point, worst of codes and 2.4 and 2.7 V", "extracted", 2),
    ("vce_startup", "VCE through power-up, trim and tones", "extracted", 2),
    ("vce_startup_high_supply", "the same at 2.7 V", "extracted", 2),
    ("core_current_trimmed", "core current after trim (%)", "extracted", 2),
    ("untrimmed_corners", "core current before trim, mid-scale (%)", "extracted", 2),
    ("core_current_drift", "core current held after trim, supply and temperature moved (%)", "extracted", 2),
    ("trim_settle", "enable to final code (us)", "extracted", 2),
    ("function_corners", "tone gain in transient after trim (dB)", "extracted", 2),
    ("power_typical", "total power after trim (mW)", "extracted", 2),
    ("band_core_current", "core current after a flip to 5.2 GHz, code held (%)", "extracted", 2),
    ("band_vce", "VCE through both band flips with a -20 dBm 5.2 GHz tone", "extracted", 2),
    ("band_switch_voltage", "band switch, greatest terminal voltage (V)", "extracted", 2),
    ("band_drain_body", "band switch, greatest drain-body voltage (V)", "extracted", 2),
    ("second_enable", "codes between the first search and a second enable's", "extracted", 0),
    ("model_nf_agreement", "model NF less transistor NF, absolute (dB)", "model", 4),
    ("model_nf_agreement_5g2", "the same at 5.2 GHz, band pin high (dB)", "model", 4),
    ("model_gain", "S21 in band, least (dB)", "model", 2),
    ("iip3_model", "IIP3 at 5.9 GHz (dBm)", "model", 2),
    ("iip3_model_5g2", "IIP3 at 5.2 GHz, band pin high (dBm)", "model", 2),
    ("model_trim_low", "trimmed current, mean less 3 sigma (%)", "model", 2),
    ("model_trim_high", "trimmed current, mean plus 3 sigma (%)", "model", 2),
]

MODEL_FIGURES = [
    ("nf_model_db", "NF, model (dB)", 3),
    ("nf_transistors_db", "NF, transistors (dB)", 3),
    ("s21_db", "S21 at 5.9 GHz (dB)", 2),
    ("s11_db", "S11 at 5.9 GHz (dB)", 1),
    ("s22_db", "S22 at 5.9 GHz (dB)", 1),
    ("k_min", "K, 0.1 to 20 GHz, least", 1),
    ("nf_core_db", "NF of the core from the impedance Lb presents (dB)", 2),
    ("nf_front_share_db", "NF taken by the wire load and Lb, by Friis (dB)", 2),
    ("core_nfmin_db", "core two-port NFmin (dB)", 2),
    ("core_ropt_ohm", "core two-port Ropt (ohm)", 1),
    ("iip3_dbm", "IIP3, model (dBm)", 2),
    ("nf_5g2_model_db", "NF at 5.2 GHz, model (dB)", 3),
    ("nf_5g2_transistors_db", "NF at 5.2 GHz, transistors (dB)", 3),
    ("s21_5g2_band_min_db", "S21 from 5.15 to 5.25 GHz, least, model (dB)", 2),
    ("iip3_5g2_dbm", "IIP3 at 5.2 GHz, model (dBm)", 2),
    ("input_transfer_error_db", "drive at the core input, transient less linear model (dB)", 3),
    ("trim_code", "trimmed code", 0),
    ("trim_nominal_error_pct", "trimmed current without mismatch (%)", 2),
    ("trim_mean_pct", "trimmed current, mean of 10,000 draws (%)", 2),
    ("trim_3sigma_pct", "3 sigma of the trimmed current (%)", 2),
    ("gain_sigma_pct", "core current sigma at a held code, from the samples (%)", 2),
    ("latch_sigma_mv", "latch preamplifier offset sigma (mV)", 2),
]


class TableError(RuntimeError):
    pass


def generated_header(generator_input):
    return (f".. Generated by finebias/datasheet_tables.py from {generator_input}.\n"
            ".. Do not edit; run make datasheet-tables after the sign-off run.\n\n")


def limits():
    bounds = {}
    for config in CONFIGS:
        data = tomllib.loads(Path(config).read_text())
        for row in data.get("spec", []):
            bounds[row["name"]] = (row.get("min"), row.get("max"), row.get("stretch", False))
    return bounds


def limit_text(bound):
    low, high, stretch = bound
    text = []
    if low is not None and high is not None:
        text.append(f"{low:g} to {high:g}")
    elif low is not None:
        text.append(f"{low:g} or more")
    elif high is not None:
        text.append(f"{high:g} or less")
    else:
        text.append("printed")
    if stretch and (low is not None or high is not None):
        text.append("(stretch)")
    return " ".join(text)


def read_values(path):
    """Per row and corner, the values of values.csv; mismatch statistics are left out."""
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path} is missing: run the sign-off first")
    plain = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for record in reader:
            where = record["where"]
            if "sample" in where:
                continue
            try:
                value = float(record["value"])
            except ValueError:
                continue
            plain.setdefault(record["row"], {}).setdefault(where.split()[0], []).append(value)
    return plain


def worst(values, bound):
    """The value nearest its limit where a row is judged at several conditions of one corner."""
    if values is None:
        return None
    low, high, _ = bound
    if high is not None and low is None:
        return max(values)
    if low is not None and high is None:
        return min(values)
    if low is not None and high is not None:
        return max(values, key=lambda value: min(value - low, high - value) * -1)
    if len(values) != 1:
        raise TableError(f"{len(values)} values of an unbounded row at one corner")
    return values[0]


def cell(value, digits):
    if value is None:
        return ""
    return f"{value:.{digits}f}"


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for index, row in enumerate([header] + rows):
        for position, entry in enumerate(row):
            lines.append(f"   {'* -' if position == 0 else '  -'} {entry}")
    return "\n".join(lines) + "\n"


def results_table(values_path):
    plain = read_values(values_path)
    bounds = limits()
    rows = []
    for name, words, source, digits in RESULT_ROWS:
        if name not in plain:
            raise TableError(f"row {name} has no value in {values_path}")
        rows.append([words, limit_text(bounds[name]), source]
                    + [cell(worst(plain[name].get(corner), bounds[name]), digits) for corner in CORNERS])
    return list_table("Results at the five corners", ["Figure", "Limit", "Source"] + CORNERS, rows)


def sample_figures(run_folder, bench="startup"):
    """Per corner, the figures of each mismatch sample's run log."""
    found = {}
    root = Path(run_folder) / "spec" / bench
    for run in sorted(root.glob("*_sample_*")):
        match = re.fullmatch(r"(\w+?)_sample_(\d+)", run.name)
        log = run / "run.log"
        if not match or not log.exists():
            continue
        found.setdefault(match.group(1), []).append(figures_of(log))
    if not found:
        raise TableError(f"no mismatch samples of {bench} in {run_folder}")
    return found


def mismatch_table(run_folder):
    """The samples of the start-up bench, and those at fast_hot of the bench that ends after the search."""
    samples = sample_figures(run_folder)
    shorter = Path(run_folder) / "spec" / "startup_search"
    if shorter.is_dir():
        for corner, runs in sample_figures(run_folder, "startup_search").items():
            if corner in samples:
                raise TableError(f"mismatch samples at {corner} in both start-up benches")
            samples[corner] = runs
    rows = []
    for corner, runs in samples.items():
        for name, words in (("untrimmed_error_pct", "before trim (mid-scale code)"),
                            ("core_error_pct", "after trim")):
            values = np.array([figures[name] for figures in runs if name in figures])
            if values.size != len(runs) or values.size < 2:
                raise TableError(f"{name} is missing from some samples at {corner}")
            rows.append([words, corner, str(values.size), f"{values.min():.2f}", f"{values.max():.2f}",
                         f"{values.mean():.2f}", f"{values.std(ddof=1):.2f}"])
    order = {corner: index for index, corner in enumerate(CORNERS)}
    rows.sort(key=lambda row: (order.get(row[1], len(order)), row[0] != "before trim (mid-scale code)"))
    return list_table("Core current against 2.5 mA over the mismatch samples of the bias path (%)",
                      ["Bias", "Corner", "Samples", "Least", "Greatest", "Mean", "Sigma"], rows)


def model_table(run_folder):
    columns = {}
    for corner in CORNERS:
        log = Path(run_folder) / "spec" / "model" / corner / "command.log"
        if not log.exists():
            raise TableError(f"{log} is missing")
        columns[corner] = figures_of(log)
    rows = []
    for name, words, digits in MODEL_FIGURES:
        rows.append([words] + [cell(columns[corner].get(name), digits) for corner in CORNERS])
    return list_table("The model at the five corners", ["Figure"] + CORNERS, rows)


def flow_table(run_folder):
    log = Path(run_folder) / "spec" / "flow" / "tt" / "command.log"
    if not log.exists():
        raise TableError(f"{log} is missing")
    figures = figures_of(log)
    needed = ["setup_slack_ns", "hold_slack_ns", "route_violations"]
    if any(name not in figures for name in needed):
        raise TableError(f"{log} lacks one of {needed}")
    return list_table("trim_sar after routing, worst of the slow and fast corners with 5% derate",
                      ["Figure", "Value", "Limit"],
                      [["setup slack (ns)", f"{figures['setup_slack_ns']:.3f}", "0 or more"],
                       ["hold slack (ns)", f"{figures['hold_slack_ns']:.3f}", "0 or more"],
                       ["routing and antenna violations", f"{figures['route_violations']:.0f}", "0"]])


def read_csv(path):
    path = Path(path)
    if not path.exists():
        raise TableError(f"{path} is missing: run its make target first")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def records_tables(folder):
    sweep = read_csv(Path(folder) / "model_sweep.csv")
    rows = [[row["vdd"], row["temp"], row["nf_model_db"], row["nf_transistors_db"], row["s21_db"],
             row["iip3_dbm"], row["status"]] for row in sweep]
    text = list_table("The model over supply and temperature at tt (make model-sweep)",
                      ["vcc (V)", "Temperature (C)", "NF, model (dB)", "NF, transistors (dB)",
                       "S21, model (dB)", "IIP3, model (dBm)", "Status"], rows)
    tone = read_csv(Path(folder) / "two_tone.csv")
    rows = [[row["run"], row["core"], row["iip3_dbm"], row["model_iip3_dbm"], row["iip3_difference_db"],
             row["im3_slope"], row["status"]] for row in tone]
    text += "\n" + list_table("Two-tone IIP3 of the whole LNA beside the model's, tones at -45 and -40 dBm (make two-tone)",
                              ["Corner", "Core", "IIP3, whole LNA (dBm)", "IIP3, model (dBm)",
                               "Model less whole LNA (dB)", "IM3 slope (dB/dB)", "Status"], rows)
    return text


def input_limit_table(folder):
    limit = read_csv(Path(folder) / "input_limit.csv")
    rows = [[row["corner"], row["vdd"], row["tone"], row["trim_code"], row["input_limit_dbm"],
             row["vce_at_limit_v"], row["vce_above_limit_v"], row["core_shift_pct"], row["status"]]
            for row in limit]
    return list_table("Largest 5.9 GHz tone with every HBT at 1.5 V or less (make input-limit)",
                      ["Corner", "vcc (V)", "Tone", "Code", "Level (dBm)", "VCE peak there (V)",
                       "VCE peak 0.5 dB above (V)", "Core current shift there (%)", "Status"], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of the sign-off run, such as build/signoff/finebias_lna")
    parser.add_argument("--records", default="doc/records")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--name", default="the sign-off run of CI", help="how the tables name the run")
    args = parser.parse_args(argv)
    values = Path(args.run) / "spec" / "values.csv"
    out = Path(args.out)
    outputs = {
        "datasheet_results.inc": results_table(values) + "\n" + mismatch_table(args.run),
        "datasheet_model.inc": model_table(args.run),
        "datasheet_flow.inc": flow_table(args.run),
        "datasheet_records.inc": records_tables(args.records),
        "datasheet_input_limit.inc": input_limit_table(args.records),
    }
    records = ("datasheet_records.inc", "datasheet_input_limit.inc")
    for name, text in outputs.items():
        source = args.name if name not in records else f"the CSV files in {args.records}"
        (out / name).write_text(generated_header(source) + text)
        print(f"wrote {out / name}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        sys.exit(1)
