"""Table of the input-limit record: the largest 5.9 GHz tone at which every HBT stays at 1.5 V or less,
found by the bisection in benches/input_limit.sp at each corner and supply."""

import argparse
import math
import re
import sys
from pathlib import Path

from .records import RecordError, core_netlist, write_table
from .spice import fatal_lines, figures_in

BENCH = "input_limit"
COLUMNS = ["corner", "vdd", "tone", "core", "trim_code", "input_limit_dbm", "vce_at_limit_v", "vce_above_limit_v",
           "core_quiet_ma", "core_limit_ma", "core_shift_pct", "trials"]
NEEDED = ["input_limit_dbm", "vce_at_limit_v", "core_quiet_ma", "core_limit_ma"]
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
LOWEST_DBM = -25.0
HIGHEST_DBM = -5.0
CONDITION = re.compile(r"_(vdd|temp|ramp_ns)_(-?\d+(?:\.\d*)?)")
OUTCOME = re.compile(r"^input_limit_(undecided|failed):\s*(.*)$", re.M)


def run_name(name):
    """Corner and --at conditions from a run folder's name such as slow_cold_ramp_ns_0.0_vdd_2.4."""
    match = CONDITION.search(name)
    corner = name[:match.start()] if match else name
    return corner, {key: float(value) for key, value in CONDITION.findall(name)}


def deck_parameter(run, name):
    """A .param of the run's own deck, where the folder's name does not give it."""
    deck = run / "run.sp"
    if deck.exists():
        match = re.search(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", deck.read_text(), re.M)
        if match:
            return float(match.group(1))
    return None


def tone_name(ramp_ns):
    if ramp_ns is None:
        return "unknown"
    return "stepped" if ramp_ns == 0 else f"ramped over {ramp_ns:g} ns"


def read_run(run, core):
    corner, conditions = run_name(run.name)
    vdd = conditions.get("vdd", deck_parameter(run, "vdd"))
    ramp_ns = conditions.get("ramp_ns", deck_parameter(run, "ramp_ns"))
    row = {"corner": corner, "vdd": vdd if vdd is not None else "", "tone": tone_name(ramp_ns), "core": core,
           "ramp_ns": ramp_ns}
    log = run / "run.log"
    if not log.exists():
        row["status"] = "failed: no log"
        return row
    text = log.read_text(errors="replace")
    values = figures_in(text)
    for name in COLUMNS:
        if name in values:
            row[name] = values[name]
    if "input_limit_trials" in values:
        row["trials"] = int(values["input_limit_trials"])
    if "trim_code" in values:
        row["trim_code"] = int(values["trim_code"])
    row["status"] = judge(text, values, vdd, ramp_ns)
    if row["status"] == "ok":
        row["core_shift_pct"] = 100 * (values["core_limit_ma"] / values["core_quiet_ma"] - 1)
    return row


def judge(text, values, vdd, ramp_ns):
    """ok, or the first reason the run cannot be recorded."""
    fatal = fatal_lines(text)
    if fatal:
        return "failed: " + fatal[0].strip()[:160]
    outcome = OUTCOME.search(text)
    if outcome:
        return f"{outcome.group(1)}: {outcome.group(2).strip()[:160]}"
    missing = [name for name in NEEDED if name not in values]
    if missing:
        return "failed: no " + ", ".join(missing)
    garbled = [name for name in NEEDED if not math.isfinite(values[name])]
    if garbled:
        return "failed: not a number: " + ", ".join(garbled)
    level = values["input_limit_dbm"]
    if not LOWEST_DBM <= level <= HIGHEST_DBM or level * 2 != round(level * 2):
        return f"failed: {level:g} dBm is not on the search's 0.5 dB grid from -25 to -5 dBm"
    if values["core_quiet_ma"] <= 0:
        return f"failed: no-tone core current of {values['core_quiet_ma']:g} mA"
    if vdd is None:
        return "failed: no supply for the run"
    if ramp_ns is None:
        return "failed: no ramp_ns for the run"
    return "ok"


def runs(out, bench=BENCH):
    """Every run of the bench in one signoff sim folder, read into table rows."""
    root = Path(out) / "spec" / bench
    if not root.is_dir():
        raise RecordError(f"no runs of {bench} in {out}")
    folders = sorted(path for path in root.iterdir() if path.is_dir())
    if not folders:
        raise RecordError(f"{root} holds no runs")
    core = core_netlist(out)
    return [read_run(folder, core) for folder in folders]


def worst(rows):
    """The decided stepped row with the lowest level; at equal levels, the one with the higher VCE peak there."""
    decided = [row for row in rows if row["status"] == "ok" and row["ramp_ns"] == 0]
    if not decided:
        raise RecordError("no stepped run decided a level")
    return min(decided, key=lambda row: (row["input_limit_dbm"], -row["vce_at_limit_v"]))


def ordered(rows):
    def key(row):
        corner = CORNERS.index(row["corner"]) if row["corner"] in CORNERS else len(CORNERS)
        vdd = row["vdd"] if isinstance(row["vdd"], float) else 0.0
        return (row["ramp_ns"] or 0, -vdd, corner)
    return sorted(rows, key=key)


def table(path, stepped, ramped):
    """Writes the stepped runs and the ramped run into one table; the rows come back with their status."""
    rows = []
    for out in stepped:
        try:
            rows += runs(out)
        except RecordError as error:
            rows.append({"corner": "", "vdd": "", "tone": "stepped", "ramp_ns": 0, "status": f"failed: {error}"})

    # The ramped run must repeat the worst stepped corner and supply
    try:
        target = worst(rows)
    except RecordError:
        target = None
    try:
        ramped_rows = runs(ramped)
    except RecordError as error:
        ramped_rows = [{"corner": target["corner"] if target else "", "vdd": target["vdd"] if target else "",
                        "tone": "ramped", "ramp_ns": None, "status": f"failed: {error}"}]
    for row in ramped_rows:
        if row["status"] == "ok" and not row["ramp_ns"]:
            row["status"] = "failed: the ramped run's tone is stepped"
        elif row["status"] == "ok" and target is None:
            row["status"] = "failed: no stepped run decided, so no worst corner to repeat"
        elif row["status"] == "ok" and (row["corner"], row["vdd"]) != (target["corner"], target["vdd"]):
            row["status"] = (f"failed: ramped at {row['corner']} and {row['vdd']:g} V, but the worst stepped run "
                             f"is {target['corner']} at {target['vdd']:g} V")
    rows = ordered(rows) + ramped_rows
    write_table(path, COLUMNS, rows)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    pick = commands.add_parser("worst", help="print the corner and supply of the lowest stepped level")
    pick.add_argument("folders", nargs="+", help="--out folders of the stepped signoff sim runs")
    write = commands.add_parser("table", help="write the record's CSV")
    write.add_argument("table", help="CSV to write")
    write.add_argument("--stepped", nargs="+", required=True, help="--out folders of the stepped runs")
    write.add_argument("--ramped", required=True, help="--out folder of the ramped run")
    package = commands.add_parser("package", help="write the CSV of the stepped runs in the package")
    package.add_argument("table", help="CSV to write")
    package.add_argument("folder", help="--out folder of the input_limit_package run")
    args = parser.parse_args(argv)

    if args.command == "worst":
        rows = [row for folder in args.folders for row in runs(folder)]
        row = worst(rows)
        print(f"{row['corner']} {row['vdd']:g}")
        return 0

    if args.command == "package":
        rows = ordered(runs(args.folder, "input_limit_package"))
        write_table(args.table, COLUMNS, rows)
    else:
        rows = table(args.table, args.stepped, args.ramped)
    failed = [row for row in rows if row["status"] != "ok"]
    for row in failed:
        print(f"input_limit: {row['corner']} {row['vdd']} V {row['tone']}: {row['status']}", file=sys.stderr)
    print(f"input_limit: {len(rows) - len(failed)} of {len(rows)} runs recorded in {args.table}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, OSError) as error:
        print(f"input_limit: {error}", file=sys.stderr)
        sys.exit(1)
