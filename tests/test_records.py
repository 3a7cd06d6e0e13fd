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


def test_run_missing_a_figure_fails(tmp_path):
    run = tmp_path / "spec/two_tone/tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("iip3_dbm = -12.2\n")
    rows = records.two_tone(tmp_path, tmp_path / "two_tone.csv")
    assert rows[0]["status"] == "failed: no tone_gain_db"


def test_no_runs_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.runs(tmp_path, "model")


def test_post_script_figures_are_read(tmp_path):
    run = tmp_path / "spec/two_tone/tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("trim_code = 31\n")
    (run / "post.log").write_text("iip3_dbm = -12.2\ntone_gain_db = 15.07\n")
    rows = records.two_tone(tmp_path, tmp_path / "two_tone.csv")
    assert rows[0]["status"] == "ok" and rows[0]["iip3_dbm"] == -12.2
