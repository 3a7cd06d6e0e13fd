import math
from pathlib import Path

import pytest

from finebias.noise_params import ExtractionError, NoiseParams
from finebias.nx_sweep import evaluate, input_device_nx, nx50, split, tuned_50

CASES = Path(__file__).parent / "cases"


def rows_for(ropt_times_nx, grid, rn_times_nx=400.0, fmin=1.08):
    """Rows of a device whose noise parameters scale as 1/Nx, with Xopt = 1.7 Ropt."""
    rows = []
    for nx in grid:
        zopt = complex(ropt_times_nx / nx, 1.7 * ropt_times_nx / nx)
        params = NoiseParams(fmin, rn_times_nx / nx, 1 / zopt)
        rows.append({"nx": nx, "current": 62.5e-6 * nx, "params": params,
                     "nf50_db": params.figure_db(tuned_50(params))})
    return rows


def test_nx50_of_a_power_law_is_exact():
    rows = rows_for(3500.0, (4, 8, 16, 40, 80))
    assert nx50(rows) == pytest.approx(70.0, rel=1e-9)


def test_nx50_ignores_row_order():
    rows = rows_for(2600.0, (4, 8, 16, 40, 80))
    assert nx50(rows[::-1]) == pytest.approx(nx50(rows), rel=1e-12) == pytest.approx(52.0, rel=1e-9)


def test_nx50_without_a_crossing_fails():
    with pytest.raises(ExtractionError, match="does not cross"):
        nx50(rows_for(3500.0, (4, 8, 16)))


def test_saving_and_penalty():
    rows = rows_for(3500.0, (4, 8, 16, 40, 80))
    result = evaluate(rows, 40)
    assert result["current_saving_pct"] == pytest.approx(100 * (1 - 40 / 70), rel=1e-9)
    chosen = rows[3]["params"]
    # Zs = 50 + jXopt against Ropt = 87.5: F - Fmin = (Rn/Gs)|Ys - Yopt|^2
    ys = 1 / complex(50, chosen.zopt.imag)
    expected = 10 * math.log10(chosen.fmin + chosen.rn / ys.real * abs(ys - chosen.yopt) ** 2) - chosen.nfmin_db
    assert result["nf_penalty_db"] == pytest.approx(expected, rel=1e-9)
    assert 0 < result["nf_penalty_db"] < 0.25


def test_split_keeps_ten_emitters_or_fewer():
    assert split(8) == (1, 8)
    assert split(24) == (3, 8)
    assert split(80) == (8, 10)
    assert split(11) == (11, 1)


def test_input_device_is_read_from_lna_core_alone():
    assert input_device_nx(CASES / "lna_core_q1.spice") == 13


def test_input_device_is_found_by_its_emitter_in_the_extracted_core():
    assert input_device_nx(CASES / "lna_core_extracted_q1.spice") == 10


def test_missing_input_device_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt lna_core a b\nXQ2 a b casc 0 npn13G2 Nx=4\n.ends\n")
    with pytest.raises(ValueError, match="no Q1"):
        input_device_nx(netlist)


def test_garbled_nx_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt lna_core a b\nXQ1_0 a b emit 0 npn13G2 Nx=five\n.ends\n")
    with pytest.raises(ValueError):
        input_device_nx(netlist)
