import csv

import pytest

from finebias.ground_sweep import corner_and_inductance, largest_stable, main, sweep_table
from finebias.records import RecordError


def write_run(root, name, **figures):
    folder = root / "spec" / "package" / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))


def stable_then_not(root, corner, k_values):
    for step, k_min in enumerate(k_values):
        inductance = 0.25 * step
        write_run(root, f"{corner}_lgnd_{inductance:g}n", ground_wire_nh=inductance, package_k_min=k_min,
                  package_mu_min=1.05)


def test_run_names():
    assert corner_and_inductance("fast_cold_lgnd_0.25n") == ("fast_cold", 0.25)
    assert corner_and_inductance("slow_hot_lgnd_0.0") == ("slow_hot", 0.0)
    with pytest.raises(RecordError):
        corner_and_inductance("fast_cold_vdd_2.7")


@pytest.mark.parametrize("points", [
    [(0.0, 3.0, 1.1), (0.5, 1.4, 1.06), (0.75, 1.07, 1.05), (1.0, 0.63, 0.69)],
    [(1.0, 0.63, 0.69), (0.75, 1.07, 1.05), (0.0, 3.0, 1.1), (0.5, 1.4, 1.06)],
])
def test_largest_stable_in_either_order(points):
    assert largest_stable(points) == 0.75


def test_mu_alone_ends_the_range():
    assert largest_stable([(0.0, 3.0, 1.1), (0.5, 2.0, 0.99), (1.0, 1.5, 1.2)]) == 0.0


def test_exactly_one_is_not_above_one():
    assert largest_stable([(0.0, 1.0, 1.1)]) is None


def test_unread_point_below_the_failure_is_undecided():
    with pytest.raises(RecordError):
        largest_stable([(0.0, 3.0, 1.1), (0.5, None, None), (1.0, 0.5, 0.6)])


def test_table_and_summary(tmp_path):
    stable_then_not(tmp_path, "fast_cold", [4.0, 1.4, 1.1, 0.9, 0.6])
    stable_then_not(tmp_path, "slow_hot", [4.0, 1.3, 0.8, 0.7, 0.5])
    summary, failures = sweep_table(tmp_path, tmp_path / "table.csv")
    assert summary == {"fast_cold": 0.5, "slow_hot": 0.25}
    assert failures == []
    rows = list(csv.DictReader((tmp_path / "table.csv").open()))
    assert len(rows) == 10
    assert {row["largest_stable_nh"] for row in rows if row["corner"] == "slow_hot"} == {"0.25"}
    assert main([str(tmp_path), str(tmp_path / "table.csv")]) == 0


def test_garbled_run_fails(tmp_path):
    stable_then_not(tmp_path, "fast_cold", [4.0, 1.4])
    write_run(tmp_path, "fast_cold_lgnd_0.5n", ground_wire_nh="nan", package_k_min=0.9, package_mu_min=0.9)
    summary, failures = sweep_table(tmp_path, tmp_path / "table.csv")
    assert failures == ["fast_cold_lgnd_0.5n"]
    assert main([str(tmp_path), str(tmp_path / "table.csv")]) == 1


def test_run_that_ignored_the_inductance_fails(tmp_path):
    write_run(tmp_path, "fast_cold_lgnd_1n", ground_wire_nh=0.5, package_k_min=1.4, package_mu_min=1.06)
    summary, failures = sweep_table(tmp_path, tmp_path / "table.csv")
    assert failures == ["fast_cold_lgnd_1n"]
    assert "0.5 nH" in (tmp_path / "table.csv").read_text()


def test_missing_sweep_fails(tmp_path):
    assert main([str(tmp_path), str(tmp_path / "table.csv")]) == 1
