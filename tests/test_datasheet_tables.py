from pathlib import Path

import pytest

from finebias import datasheet_tables

CASE = Path(__file__).parent / "cases/signoff_values.csv"


def sample_run(folder, values, bench="startup", corner="tt"):
    for index, (trimmed, untrimmed) in enumerate(values, start=1):
        run = folder / "spec" / bench / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"core_error_pct = {trimmed}\nuntrimmed_error_pct = {untrimmed}\n")


def test_sample_statistics_in_both_orders(tmp_path):
    values = [(-0.2, 0.5), (0.4, -1.0), (0.1, 1.5)]
    sample_run(tmp_path / "a", values)
    sample_run(tmp_path / "b", values[::-1])
    table = datasheet_tables.mismatch_table(tmp_path / "a")
    assert "* - before trim (mid-scale code)\n     - tt\n     - 3\n     - -1.00\n     - 1.50\n     - 0.33\n     - 1.26" in table
    assert "* - after trim\n     - tt\n     - 3\n     - -0.20\n     - 0.40\n     - 0.10\n     - 0.30" in table
    assert datasheet_tables.mismatch_table(tmp_path / "b") == table


def test_samples_of_the_search_bench_join_the_table(tmp_path):
    sample_run(tmp_path, [(-0.2, 0.5), (0.4, -1.0)])
    sample_run(tmp_path, [(0.6, 1.0), (0.8, 2.0)], bench="startup_search", corner="fast_hot")
    table = datasheet_tables.mismatch_table(tmp_path)
    assert "* - after trim\n     - fast_hot\n     - 2\n     - 0.60\n     - 0.80\n     - 0.70" in table


def test_samples_at_one_corner_on_both_benches_fail(tmp_path):
    sample_run(tmp_path, [(-0.2, 0.5), (0.4, -1.0)])
    sample_run(tmp_path, [(0.6, 1.0), (0.8, 2.0)], bench="startup_search")
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.mismatch_table(tmp_path)


def test_sample_missing_a_figure_fails(tmp_path):
    sample_run(tmp_path, [(-0.2, 0.5), (0.4, -1.0)])
    (tmp_path / "spec/startup/tt_sample_2/run.log").write_text("core_error_pct = 0.4\n")
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.mismatch_table(tmp_path)


def test_corner_values_are_kept_apart():
    plain = datasheet_tables.read_values(CASE)
    assert plain["s21_band"] == {"tt": [15.49], "slow_hot": [14.24]}
    assert "core_current_mismatch" not in plain
    assert plain["vce_op"] == {"tt": [1.02, 1.19]}


def test_missing_row_fails():
    with pytest.raises(datasheet_tables.TableError, match="nf_5g9"):
        datasheet_tables.results_table(CASE)


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.read_values(tmp_path / "values.csv")


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\ns21_band,15\n")
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.read_values(path)


def test_limit_words():
    assert datasheet_tables.limit_text((12, None, False)) == "12 or more"
    assert datasheet_tables.limit_text((None, 3.8, False)) == "3.8 or less"
    assert datasheet_tables.limit_text((-5, 5, False)) == "-5 to 5"
    assert datasheet_tables.limit_text((-12, None, True)) == "-12 or more (stretch)"


def test_worst_of_several_conditions_in_both_orders():
    assert datasheet_tables.worst([1.02, 1.19], (None, 1.5, False)) == 1.19
    assert datasheet_tables.worst([1.19, 1.02], (None, 1.5, False)) == 1.19
    assert datasheet_tables.worst([14.2, 15.5], (12, None, False)) == 14.2
    assert datasheet_tables.worst([15.5, 14.2], (12, None, False)) == 14.2
    assert datasheet_tables.worst([-0.8, 0.4], (-5, 5, False)) == -0.8
    assert datasheet_tables.worst([0.4, -4.9], (-5, 5, False)) == -4.9


def test_input_limit_table_keeps_each_run(tmp_path):
    (tmp_path / "input_limit.csv").write_text(
        "corner,vdd,tone,core,trim_code,input_limit_dbm,vce_at_limit_v,vce_above_limit_v,core_quiet_ma,"
        "core_limit_ma,core_shift_pct,trials,status\n"
        "tt,2.7,stepped,extracted,31,-18.5,1.472,1.501,2.489,2.713,9.002,6,ok\n"
        "slow_cold,2.4,stepped,extracted,32,,,,2.489,,,5,undecided: -5 dBm still passes\n")
    text = datasheet_tables.input_limit_table(tmp_path)
    assert "-18.5" in text and "undecided: -5 dBm still passes" in text


def test_input_limit_table_without_its_record_fails(tmp_path):
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.input_limit_table(tmp_path)
