"""Largest ground-wire inductance that keeps K and mu above 1, from the package bench's sweep."""

import argparse
import math
import re
import sys

from .records import RecordError, runs, write_table

COLUMNS = ["corner", "ground_wire_nh", "package_k_min", "package_mu_min", "stable", "largest_stable_nh"]
NEEDED = ["ground_wire_nh", "package_k_min", "package_mu_min"]


def corner_and_inductance(name):
    """fast_cold and 0.25 from a run folder such as fast_cold_lgnd_0.25n."""
    match = re.fullmatch(r"(\w+?)_lgnd_([0-9.eE+-]+)(n?)", name)
    if not match:
        raise RecordError(f"run folder {name} names no ground inductance")
    value = float(match.group(2))
    return match.group(1), value if match.group(3) else value * 1e9


def largest_stable(points):
    """The largest inductance up to which every swept point keeps K and mu above 1.

    points holds (inductance in nH, K, mu) in any order. None means the sweep never passed at its
    lowest point, and a point that could not be read below the first failure leaves it undecided.
    """
    largest = None
    for inductance, k_min, mu_min in sorted(points, key=lambda point: point[0]):
        if k_min is None or mu_min is None:
            raise RecordError(f"the point at {inductance:g} nH was not read, so the sweep is undecided")
        if not (k_min > 1 and mu_min > 1):
            break
        largest = inductance
    return largest


def sweep_table(folder, table):
    by_corner = {}
    rows = []
    failures = []
    for name, values, note in runs(folder, "package"):
        corner, requested = corner_and_inductance(name)
        row = {"corner": corner, "ground_wire_nh": requested}
        point = (requested, None, None)
        missing = [figure for figure in NEEDED if figure not in values or not math.isfinite(values[figure])]
        if note or missing:
            row["status"] = "failed: " + (note or "no " + ", ".join(missing))
        elif abs(values["ground_wire_nh"] - requested) > 1e-6 + 1e-3 * requested:
            row["status"] = f"failed: the run used {values['ground_wire_nh']:g} nH"
        else:
            point = (requested, values["package_k_min"], values["package_mu_min"])
            row.update(package_k_min=point[1], package_mu_min=point[2], status="ok")
            row["stable"] = "yes" if point[1] > 1 and point[2] > 1 else "no"
        if row["status"] != "ok":
            failures.append(name)
        by_corner.setdefault(corner, []).append(point)
        rows.append(row)

    summary = {}
    for corner, points in by_corner.items():
        try:
            summary[corner] = largest_stable(points)
        except RecordError as error:
            summary[corner] = error
    for row in rows:
        largest = summary[row["corner"]]
        row["largest_stable_nh"] = largest if isinstance(largest, float) else ("none" if largest is None else "undecided")
    rows.sort(key=lambda row: (row["corner"], row["ground_wire_nh"]))
    write_table(table, COLUMNS, rows)
    return summary, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the signoff sim output folder of the sweep")
    parser.add_argument("table", help="CSV to write")
    arguments = parser.parse_args(argv)
    try:
        summary, failures = sweep_table(arguments.folder, arguments.table)
    except RecordError as error:
        print(f"ground sweep: {error}", file=sys.stderr)
        return 1
    status = 0
    for corner, largest in sorted(summary.items()):
        if isinstance(largest, RecordError) or largest is None:
            print(f"{corner}: no stable inductance found ({largest or 'K or mu below 1 at the lowest point'})")
            status = 1
        else:
            print(f"{corner}: K and mu stay above 1 up to {largest:g} nH on every ground wire")
    if failures:
        print("failed runs: " + ", ".join(failures), file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
