"""Reruns the RF benches' trim search on the start-up run's circuit and corner, and prints its code."""

import os
import re
import subprocess
import sys
from pathlib import Path

BENCH_LINES = [
    "xdut vcc vdd_logic 0 rf_in rf_out iref strobe code0 code1 code2 code3 code4 code5 comp band finebias_lna",
    ".include {root}/benches/fixture.inc",
    "rsource rf_in 0 50",
    "rload rf_out 0 50",
    ".end",
]


def main():
    run_folder = Path(os.environ["SIGNOFF_DIR"])
    deck = (run_folder / "run.sp").read_text().splitlines()

    # Corner header, cells and top level of the start-up run, then the fixture in place of its stimulus
    ends = [index for index, line in enumerate(deck) if line.lower().startswith(".ends finebias_lna")]
    if len(ends) != 1:
        sys.exit("fixture_code: the start-up deck has no single top level to reuse")
    root = Path.cwd()
    lines = ["* fixture trim search on the start-up circuit"] + deck[1:ends[0] + 1]
    lines += [line.format(root=root) for line in BENCH_LINES]
    search = run_folder / "fixture_search.sp"
    search.write_text("\n".join(lines) + "\n")

    result = subprocess.run(["ngspice", "-b", search.name], cwd=run_folder, capture_output=True, text=True)
    (run_folder / "fixture_search.log").write_text(result.stdout + result.stderr)
    found = re.findall(r"^trim_code = (\d+)\s*$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(found) != 1:
        sys.exit(f"fixture_code: the trim search failed (exit {result.returncode}); see {search.with_suffix('.log')}")
    print(f"fixture_code = {found[0]}")


if __name__ == "__main__":
    main()
