import csv
import math
from pathlib import Path

import pytest

from finebias import input_limit

CASES = Path(__file__).parent / "cases" / "input_limit"


def make_run(out, name, case, text=None, netlist="lna_core.schematic.spice"):
    """A signoff sim folder holding one run of the bench, its log taken from a case file."""
    run = Path(out) / "spec" / "input_limit" / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(text if text is not None else (CASES / case).read_text())
    (Path(out) / "netlists").mkdir(exist_ok=True)
    (Path(out) / "netlists" / netlist).write_text("* netlist\n")
    return run


def with_level(level_dbm, vce_v):
    text = (CASES / "decided.log").read_text()
    text = text.replace("input_limit_dbm = -17", f"input_limit_dbm = {level_dbm}")
    return text.replace("vce_at_limit_v = 1.49", f"vce_at_limit_v = {vce_v}")


def read_table(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def test_run_name_gives_corner_and_conditions():
    assert input_limit.run_name("slow_cold_ramp_ns_0.0_vdd_2.4") == ("slow_cold", {"ramp_ns": 0.0, "vdd": 2.4})
    assert input_limit.run_name("fast_hot_vdd_2.7_ramp_ns_20.0") == ("fast_hot", {"vdd": 2.7, "ramp_ns": 20.0})
    assert input_limit.run_name("tt") == ("tt", {})


def test_decided_run_and_its_current_shift(tmp_path):
    make_run(tmp_path, "fast_cold_ramp_ns_0.0_vdd_2.7", "decided.log")
    (row,) = input_limit.runs(tmp_path)
    assert row["status"] == "ok"
    assert (row["corner"], row["vdd"], row["tone"], row["core"]) == ("fast_cold", 2.7, "stepped", "schematic")
    assert row["input_limit_dbm"] == -17.0
    assert row["trim_code"] == 30 and row["trials"] == 6
    # 2.75 mA against 2.5 mA with no tone
    assert math.isclose(row["core_shift_pct"], 10.0, abs_tol=1e-9)


def test_shift_below_the_quiet_current_is_negative(tmp_path):
    text = (CASES / "decided.log").read_text().replace("core_limit_ma = 2.75", "core_limit_ma = 2.25")
    make_run(tmp_path, "tt_ramp_ns_0.0_vdd_2.7", None, text=text)
    (row,) = input_limit.runs(tmp_path)
    assert math.isclose(row["core_shift_pct"], -10.0, abs_tol=1e-9)


def test_extracted_core_is_named(tmp_path):
    make_run(tmp_path, "tt_ramp_ns_0.0_vdd_2.7", "decided.log", netlist="lna_core.spice")
    assert input_limit.runs(tmp_path)[0]["core"] == "extracted"


@pytest.mark.parametrize("first, second", [((-17.0, 1.49), (-15.5, 1.47)), ((-15.5, 1.47), (-17.0, 1.49))])
def test_worst_is_the_lowest_level_in_either_order(tmp_path, first, second):
    make_run(tmp_path, "fast_cold_ramp_ns_0.0_vdd_2.7", None, text=with_level(*first))
    make_run(tmp_path, "slow_hot_ramp_ns_0.0_vdd_2.4", None, text=with_level(*second))
    worst = input_limit.worst(input_limit.runs(tmp_path))
    expected = "fast_cold" if first[0] < second[0] else "slow_hot"
    assert worst["corner"] == expected and worst["input_limit_dbm"] == -17.0


@pytest.mark.parametrize("first, second", [(1.49, 1.46), (1.46, 1.49)])
def test_equal_levels_pick_the_higher_peak_in_either_order(tmp_path, first, second):
    make_run(tmp_path, "fast_cold_ramp_ns_0.0_vdd_2.7", None, text=with_level(-17, first))
    make_run(tmp_path, "fast_hot_ramp_ns_0.0_vdd_2.7", None, text=with_level(-17, second))
    worst = input_limit.worst(input_limit.runs(tmp_path))
    assert worst["vce_at_limit_v"] == 1.49
    assert worst["corner"] == ("fast_cold" if first > second else "fast_hot")


def test_failed_run_is_never_the_worst(tmp_path):
    make_run(tmp_path, "fast_cold_ramp_ns_0.0_vdd_2.7", "undecided.log")
    make_run(tmp_path, "tt_ramp_ns_0.0_vdd_2.7", None, text=with_level(-12, 1.4))
    assert input_limit.worst(input_limit.runs(tmp_path))["corner"] == "tt"


@pytest.mark.parametrize("case, reason", [
    ("undecided.log", "undecided: -25 dBm already"),
    ("crashed.log", "failed: doAnalyses: TRAN:  Timestep too small"),
    ("garbled.log", "failed: -17.3 dBm is not on the search's 0.5 dB grid"),
])
def test_run_that_cannot_be_recorded_fails(tmp_path, case, reason):
    make_run(tmp_path, "fast_cold_ramp_ns_0.0_vdd_2.7", case)
    (row,) = input_limit.runs(tmp_path)
    assert row["status"].startswith(reason)


def test_truncated_or_nan_log_fails(tmp_path):
    text = (CASES / "decided.log").read_text()
    make_run(tmp_path / "cut", "tt_ramp_ns_0.0_vdd_2.7", None, text=text[:text.index("vce_at_limit_v")])
    make_run(tmp_path / "nan", "tt_ramp_ns_0.0_vdd_2.7", None, text=text.replace("= 2.75", "= nan"))
    assert input_limit.runs(tmp_path / "cut")[0]["status"] == "failed: no vce_at_limit_v, core_limit_ma"
    assert input_limit.runs(tmp_path / "nan")[0]["status"] == "failed: not a number: core_limit_ma"


def test_missing_log_fails(tmp_path):
    run = make_run(tmp_path, "tt_ramp_ns_0.0_vdd_2.7", "decided.log")
    (run / "run.log").unlink()
    assert input_limit.runs(tmp_path)[0]["status"] == "failed: no log"


def test_table_with_the_ramped_worst_corner(tmp_path):
    high, low, ramped = tmp_path / "high", tmp_path / "low", tmp_path / "ramped"
    make_run(high, "fast_cold_ramp_ns_0.0_vdd_2.7", None, text=with_level(-17, 1.49))
    make_run(high, "tt_ramp_ns_0.0_vdd_2.7", None, text=with_level(-13.5, 1.45))
    make_run(low, "slow_hot_ramp_ns_0.0_vdd_2.4", None, text=with_level(-11, 1.3))
    make_run(ramped, "fast_cold_ramp_ns_20.0_vdd_2.7", None, text=with_level(-16, 1.48))
    table = tmp_path / "input_limit.csv"
    assert input_limit.main(["table", str(table), "--stepped", str(high), str(low), "--ramped", str(ramped)]) == 0
    rows = read_table(table)
    assert [(row["corner"], row["vdd"], row["tone"]) for row in rows] == [
        ("tt", "2.7", "stepped"), ("fast_cold", "2.7", "stepped"), ("slow_hot", "2.4", "stepped"),
        ("fast_cold", "2.7", "ramped over 20 ns")]
    assert rows[1]["input_limit_dbm"] == "-17" and rows[1]["core_shift_pct"] == "10"
    assert rows[3]["input_limit_dbm"] == "-16"
    assert all(row["status"] == "ok" for row in rows)


def test_missing_ramped_run_fails_the_table(tmp_path):
    high = tmp_path / "high"
    make_run(high, "fast_cold_ramp_ns_0.0_vdd_2.7", "decided.log")
    table = tmp_path / "input_limit.csv"
    status = input_limit.main(["table", str(table), "--stepped", str(high), "--ramped", str(tmp_path / "ramped")])
    assert status == 1
    rows = read_table(table)
    assert rows[-1]["corner"] == "fast_cold" and rows[-1]["status"].startswith("failed: no runs of input_limit")


def test_ramped_run_at_another_corner_fails(tmp_path):
    high, ramped = tmp_path / "high", tmp_path / "ramped"
    make_run(high, "fast_cold_ramp_ns_0.0_vdd_2.7", None, text=with_level(-17, 1.49))
    make_run(high, "tt_ramp_ns_0.0_vdd_2.7", None, text=with_level(-13.5, 1.45))
    make_run(ramped, "tt_ramp_ns_20.0_vdd_2.7", None, text=with_level(-13, 1.45))
    rows = input_limit.table(tmp_path / "input_limit.csv", [high], ramped)
    assert rows[-1]["status"].startswith("failed: ramped at tt")


def test_missing_stepped_folder_fails(tmp_path):
    ramped = tmp_path / "ramped"
    make_run(ramped, "fast_cold_ramp_ns_20.0_vdd_2.7", "decided.log")
    rows = input_limit.table(tmp_path / "input_limit.csv", [tmp_path / "high"], ramped)
    assert rows[0]["status"].startswith("failed: no runs of input_limit")
    assert rows[-1]["status"] == "failed: no stepped run decided, so no worst corner to repeat"
