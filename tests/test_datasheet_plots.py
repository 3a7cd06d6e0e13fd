import shutil
from pathlib import Path

import numpy as np
import pytest

from finebias.datasheet_plots import PlotDataError, main, read_wrdata, rollett_k

CASES = Path(__file__).parent / "cases"
SP_COLUMNS = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")


def test_complex_columns_are_paired():
    columns = read_wrdata(CASES / "sp_sweep_small.txt", SP_COLUMNS)
    assert list(columns) == ["frequency", "s_1_1", "s_2_1", "s_1_2", "s_2_2"]
    assert columns["frequency"] == pytest.approx([1e9, 5.9e9, 2e10])
    assert columns["s_2_1"][1] == -3 + 4j
    assert abs(columns["s_2_1"][1]) == pytest.approx(5.0)
    assert columns["s_1_1"][1] == pytest.approx(0.1 - 0.2j)


def test_missing_file_fails(tmp_path):
    with pytest.raises(PlotDataError, match="missing"):
        read_wrdata(tmp_path / "sp_sweep.txt")


def test_garbled_row_fails(tmp_path):
    lines = (CASES / "sp_sweep_small.txt").read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:2] + [lines[2].rsplit(None, 1)[0]] + lines[3:]) + "\n")
    with pytest.raises(PlotDataError, match="line 3: 8 fields"):
        read_wrdata(short)
    word = tmp_path / "word.txt"
    word.write_text("\n".join(lines[:3] + [lines[3].replace("5.0000000000e-01", "abc", 1)]) + "\n")
    with pytest.raises(PlotDataError, match="line 4: not a number"):
        read_wrdata(word)


def test_nan_fails(tmp_path):
    table = tmp_path / "nf_sweep.txt"
    table.write_text(" frequency nf_db\n 4e9 1.5\n 5e9 nan\n")
    with pytest.raises(PlotDataError, match="nan"):
        read_wrdata(table, ("nf_db",))


def test_missing_column_fails():
    with pytest.raises(PlotDataError, match="no column nf_db"):
        read_wrdata(CASES / "sp_sweep_small.txt", ("nf_db",))


def test_rollett_k_of_a_matched_attenuator():
    # 6 dB pad: S21 = S12 = 0.5, so K = (1 + 0.5^4) / (2 * 0.5^2)
    k = rollett_k(0, 0.5, 0.5, 0)
    assert k == pytest.approx(2.125)
    assert k > 1


def test_rollett_k_of_active_cases():
    columns = read_wrdata(CASES / "sp_sweep_small.txt", SP_COLUMNS)
    k = rollett_k(columns["s_1_1"], columns["s_1_2"], columns["s_2_1"], columns["s_2_2"])

    # S11 = S22 = 0.5, S21 = 4, S12 = 0.05: delta = 0.05, K = 0.5025 / 0.4
    assert k[0] == pytest.approx(1.25625)

    # The same with S12 = 0.2 is potentially unstable
    assert rollett_k(0.5, 0.2, 4, 0.5) == pytest.approx((0.5 + 0.55 ** 2) / 1.6)
    assert rollett_k(0.5, 0.2, 4, 0.5) < 1


def test_rollett_k_of_a_unilateral_amplifier_is_infinite():
    assert np.isinf(rollett_k(0.3, 0, 10, 0.2))


def test_command_line_fails_on_a_missing_run(tmp_path):
    corner = tmp_path / "sp" / "tt"
    corner.mkdir(parents=True)
    shutil.copy(CASES / "sp_sweep_small.txt", corner / "sp_sweep.txt")
    with pytest.raises(SystemExit) as exit_info:
        main(["--corners", "tt", "--sp-runs", str(tmp_path / "sp"), "--noise-runs", str(tmp_path / "noise"),
              "--startup-run", str(tmp_path / "startup"), "--sparams-png", str(tmp_path / "sparams.png"),
              "--nf-png", str(tmp_path / "nf.png"), "--startup-png", str(tmp_path / "startup.png")])
    assert "nf_sweep.txt: missing" in str(exit_info.value.code)
    assert not (tmp_path / "sparams.png").exists()


def test_command_line_fails_on_a_missing_high_band_run(tmp_path):
    for name, table in (("sp", "sp_sweep.txt"), ("sp_5g2", "other.txt")):
        corner = tmp_path / name / "tt"
        corner.mkdir(parents=True)
        shutil.copy(CASES / "sp_sweep_small.txt", corner / table)
    noise = tmp_path / "noise" / "tt"
    noise.mkdir(parents=True)
    (noise / "nf_sweep.txt").write_text(" frequency nf_db\n 4e9 1.5\n 5.9e9 1.6\n")
    with pytest.raises(SystemExit) as exit_info:
        main(["--corners", "tt", "--sp-runs", str(tmp_path / "sp"), "--noise-runs", str(tmp_path / "noise"),
              "--sp-5g2-runs", str(tmp_path / "sp_5g2"),
              "--startup-run", str(tmp_path / "startup"), "--sparams-png", str(tmp_path / "sparams.png"),
              "--nf-png", str(tmp_path / "nf.png"), "--startup-png", str(tmp_path / "startup.png")])
    assert "sp_5g2_sweep.txt: missing" in str(exit_info.value.code)
    assert not (tmp_path / "sparams.png").exists()
