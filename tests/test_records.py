from pathlib import Path

import pytest

from finebias import records


def test_run_conditions_from_folder_name():
    assert records.run_conditions("tt_temp_-40.0_vdd_2.4") == {"vdd": 2.4, "temp": -40.0}
    assert records.run_conditions("slow_hot") == {}


def test_failed_run_is_kept_with_its_reason(tmp_path):
    good = tmp_path / "spec/model_sweep/tt_temp_27.0_vdd_2.5"
    bad = tmp_path / "spec/model_sweep/tt_temp_105.0_vdd_2.5"
    good.mkdir(parents=True)
    bad.mkdir(parents=True)
    (good / "command.log").write_text("nf_model_db = 1.59\niip3_dbm = -12.07\ns21_db = 15.5\n")
    (bad / "command.log").write_text("model: core.sp failed: Error: no convergence\n")
    rows = records.sweep(tmp_path, tmp_path / "sweep.csv", None)
    by_temp = {row["temp"]: row for row in rows}
    assert by_temp[27.0]["status"] == "ok"
    assert by_temp[105.0]["status"].startswith("failed: model: core.sp failed")
    text = (tmp_path / "sweep.csv").read_text()
    assert "failed" in text and "1.59" in text


CASES = Path(__file__).resolve().parent / "cases"


def test_two_tone_record_holds_both_intercepts(tmp_path):
    run = tmp_path / "spec/two_tone/fast_cold"
    run.mkdir(parents=True)
    (run / "command.log").write_text((CASES / "two_tone_command.log").read_text())
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists/lna_core.spice").write_text("")
    rows = records.two_tone(tmp_path, tmp_path / "two_tone.csv")
    assert rows[0]["status"] == "ok" and rows[0]["core"] == "extracted"
    assert rows[0]["iip3_dbm"] == -13.87 and rows[0]["model_iip3_dbm"] == -13.84
    header, line = (tmp_path / "two_tone.csv").read_text().splitlines()
    assert header.split(",")[5] == "iip3_dbm" and line.split(",")[5] == "-13.87"
    assert "model_iip3_dbm" in header and "-13.84" in line


@pytest.mark.parametrize("names, core", [(["lna_core.schematic.spice", "lna_load.schematic.spice"], "schematic"),
                                         (["lna_core.spice", "lna_load.schematic.spice"], "extracted"),
                                         (["lna_load.schematic.spice"], "unknown")])
def test_core_netlist_of_a_run(tmp_path, names, core):
    (tmp_path / "netlists").mkdir()
    for name in names:
        (tmp_path / "netlists" / name).write_text("")
    assert records.core_netlist(tmp_path) == core


def test_two_tone_run_whose_model_failed_keeps_the_whole_lna(tmp_path):
    run = tmp_path / "spec/two_tone/fast_cold"
    run.mkdir(parents=True)
    whole = [line for line in (CASES / "two_tone_command.log").read_text().splitlines()
             if not line.startswith(("model_", "iip3_difference"))]
    (run / "command.log").write_text("\n".join(whole + ["two_tone: IM3 slope 2.412 and fundamental slope "
                                                           "0.981 over -40 to -35 dBm are not 3 and 1"]) + "\n")
    rows = records.two_tone(tmp_path, tmp_path / "two_tone.csv")
    assert rows[0]["iip3_dbm"] == -13.87
    assert rows[0]["status"].startswith("failed: no model_iip3_dbm, iip3_difference_db")
    assert "IM3 slope 2.412" in rows[0]["status"]


def test_two_tone_run_without_figures_fails(tmp_path):
    run = tmp_path / "spec/two_tone/fast_cold"
    run.mkdir(parents=True)
    (run / "command.log").write_text("two_tone: two_tone.sp failed: Error: no convergence\n")
    rows = records.two_tone(tmp_path, tmp_path / "two_tone.csv")
    assert rows[0]["status"] == "failed: two_tone: two_tone.sp failed: Error: no convergence"


def test_no_runs_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.runs(tmp_path, "model")


def test_post_script_figures_are_read(tmp_path):
    run = tmp_path / "spec/two_tone/tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("trim_code = 31\n")
    (run / "post.log").write_text((CASES / "two_tone_command.log").read_text().replace("trim_code = 30\n", ""))
    rows = records.two_tone(tmp_path, tmp_path / "two_tone.csv")
    assert rows[0]["status"] == "ok" and rows[0]["trim_code"] == 31.0 and rows[0]["iip3_dbm"] == -13.87


def route_run(root, corner, text):
    folder = root / "spec" / "route_inductance" / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def route_text(s21_by_percent):
    lines = []
    for percent, s21 in s21_by_percent.items():
        lines += [f"route_nh_{percent} = {0.085 * percent / 100:g}", f"s21_min_db_{percent} = {s21}",
                  f"s11_max_db_{percent} = -12", f"k_min_{percent} = 30", f"mu_min_{percent} = 1.06",
                  f"nf_db_{percent} = 2.36"]
    return "\n".join(lines) + "\n"


def test_route_rows_follow_their_percent(tmp_path):
    route_run(tmp_path, "slow_hot", route_text({50: 15.2, 100: 14.8, 150: 14.4}))
    rows = records.route(tmp_path, tmp_path / "route.csv")
    assert [(row["route_percent"], row["s21_min_db"], row["status"]) for row in rows] == [
        (50, 15.2, "ok"), (100, 14.8, "ok"), (150, 14.4, "ok")]
    assert rows[0]["route_nh"] == pytest.approx(0.0425)


def test_route_missing_a_percent_fails(tmp_path):
    route_run(tmp_path, "fast_cold", route_text({50: 17.2, 100: 16.4}))
    rows = records.route(tmp_path, tmp_path / "route.csv")
    assert [row["status"] for row in rows][:2] == ["ok", "ok"]
    assert rows[2]["status"].startswith("failed")
    assert records.main(["route", str(tmp_path), str(tmp_path / "route.csv")]) == 1


def test_power_order_record_names_each_order_and_keeps_failures(tmp_path):
    late_vcc = tmp_path / "vcc_late/spec/power_order/tt_vcc_up_2.1u"
    late_logic = tmp_path / "logic_late/spec/power_order/fast_cold_logic_up_2.1u"
    late_vcc.mkdir(parents=True)
    late_logic.mkdir(parents=True)
    (late_vcc / "run.log").write_text("final_code = 32\nsettle_us = 0.827\ncore_error_pct = 0.64\n"
                                      "core_peak_ma = 3.01\nvce_peak_v = 0.99\n")
    (late_logic / "run.log").write_text("final_code = 30\nError: timestep too small\n")
    rows = records.power_order(tmp_path, tmp_path / "power_order.csv")
    by_order = {row["order"]: row for row in rows}
    assert by_order["vdd_logic up 1 us before vcc"]["corner"] == "tt"
    assert by_order["vdd_logic up 1 us before vcc"]["status"] == "ok"
    assert by_order["vcc up 1 us before vdd_logic"]["corner"] == "fast_cold"
    assert by_order["vcc up 1 us before vdd_logic"]["status"].startswith("failed: no settle_us")
    assert records.main(["power_order", str(tmp_path), str(tmp_path / "again.csv")]) == 1


def test_power_order_without_runs_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.power_order(tmp_path, tmp_path / "power_order.csv")


def test_two_tone_record_reads_the_bench_it_is_given(tmp_path):
    run = tmp_path / "spec/two_tone_5g2/fast_cold"
    run.mkdir(parents=True)
    (run / "command.log").write_text((CASES / "two_tone_command.log").read_text())
    rows = records.two_tone(tmp_path, tmp_path / "two_tone_5g2.csv", bench="two_tone_5g2")
    assert rows[0]["status"] == "ok"
    with pytest.raises(records.RecordError):
        records.two_tone(tmp_path, tmp_path / "two_tone.csv")
