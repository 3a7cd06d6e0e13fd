from pathlib import Path

import pytest

from finebias import datasheet_tables

CASE = Path(__file__).parent / "cases/signoff_values.csv"


def test_sample_statistics_in_both_orders(tmp_path):
    table = datasheet_tables.mismatch_table(CASE)
    assert "* - before trim (mid-scale code)\n     - tt\n     - 3\n     - -1.00\n     - 1.50\n     - 0.33\n     - 1.26" in table
    reversed_case = tmp_path / "values.csv"
    lines = CASE.read_text().splitlines()
    reversed_case.write_text("\n".join([lines[0]] + lines[1:][::-1]) + "\n")
    assert datasheet_tables.mismatch_table(reversed_case) == table


def test_corner_values_are_kept_apart():
    plain, samples = datasheet_tables.read_values(CASE)
    assert plain["s21_band"] == {"tt": 15.49, "slow_hot": 14.24}
    assert samples["core_current_mismatch"] == {"tt": [-0.2, 0.4]}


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
