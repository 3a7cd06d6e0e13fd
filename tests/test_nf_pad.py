"""The noise bench's NF measurement on a matched resistive pad, in ngspice."""

import math
from pathlib import Path

import pytest

from finebias.spice import run

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = (Path(__file__).parent / "cases/pad.sp").read_text()



def pad_deck(loss_db, temperature_k):
    ratio = 10 ** (loss_db / 20)
    shunt = 50 * (ratio + 1) / (ratio - 1)
    series = 50 * (ratio ** 2 - 1) / (2 * ratio)
    return TEMPLATE.format(temperature_c=f"{temperature_k - 273.15:.4f}", shunt=f"{shunt:.9g}",
                           series=f"{series:.9g}", root=ROOT)


@pytest.mark.parametrize("loss_db", [6.0, 10.0])
@pytest.mark.parametrize("temperature_k", [290.0, 378.15])
def test_pad_reads_its_known_noise_figure(loss_db, temperature_k, tmp_path):
    figures = run(pad_deck(loss_db, temperature_k), tmp_path, "pad")
    loss = 10 ** (loss_db / 10)
    expected = 1 + (loss - 1) * temperature_k / 290
    measured = 10 ** (figures["nf_db"] / 10)
    assert measured == pytest.approx(expected, rel=2e-4)


def test_pad_at_the_wrong_temperature_is_told_apart(tmp_path):
    figures = run(pad_deck(6.0, 378.15), tmp_path, "pad")
    at_290 = 1 + (10 ** 0.6 - 1)
    assert not math.isclose(10 ** (figures["nf_db"] / 10), at_290, rel_tol=0.05)
