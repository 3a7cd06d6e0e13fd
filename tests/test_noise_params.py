import json
import math
from pathlib import Path

import pytest

from finebias.noise_params import BOLTZMANN, T0, ExtractionError, NoiseParams, extract, noise_factor

CASES = json.loads((Path(__file__).parent / "cases/two_port.json").read_text())
ADMITTANCES = [complex(*pair) for pair in CASES["admittances"]]


def known(case, sign=1):
    return NoiseParams(case["fmin"], case["rn"], complex(case["gopt"], sign * case["bopt"]))


def points(params, admittances=ADMITTANCES):
    return [(ys, params.factor(ys)) for ys in admittances]


def agrees(found, expected, tolerance=1e-6):
    return (math.isclose(found.fmin, expected.fmin, rel_tol=tolerance)
            and math.isclose(found.rn, expected.rn, rel_tol=tolerance)
            and math.isclose(found.yopt.real, expected.yopt.real, rel_tol=tolerance)
            and math.isclose(found.yopt.imag, expected.yopt.imag, rel_tol=tolerance))


@pytest.mark.parametrize("case", CASES["cases"], ids=lambda case: case["name"])
@pytest.mark.parametrize("count", [4, 5])
def test_recovers_known_two_port(case, count):
    expected = known(case)
    found = extract(points(expected, ADMITTANCES[:count]))
    assert agrees(found, expected)


def test_both_signs_of_bopt_are_present():
    signs = {math.copysign(1, case["bopt"]) for case in CASES["cases"]}
    assert signs == {-1.0, 1.0}


@pytest.mark.parametrize("case", CASES["cases"], ids=lambda case: case["name"])
def test_swapped_bopt_is_caught(case):
    expected = known(case)
    swapped = extract(points(known(case, sign=-1)))
    assert not agrees(swapped, expected, tolerance=1e-3)
    assert math.copysign(1, swapped.yopt.imag) == -math.copysign(1, expected.yopt.imag)


@pytest.mark.parametrize("field", ["fmin", "rn", "gopt"])
def test_factor_of_two_is_caught(field):
    case = dict(CASES["cases"][0])
    expected = known(case)
    case[field] *= 2
    if field == "fmin":
        case["fmin"] = 1 + 2 * (expected.fmin - 1)
    assert not agrees(extract(points(known(case))), expected, tolerance=1e-3)


def test_missing_admittance_fails():
    with pytest.raises(ExtractionError, match="four or more"):
        extract(points(known(CASES["cases"][0]), ADMITTANCES[:3]))


def test_duplicate_admittance_fails():
    params = known(CASES["cases"][0])
    with pytest.raises(ExtractionError, match="twice"):
        extract(points(params, ADMITTANCES[:3] + [ADMITTANCES[0]]))


def test_singular_admittances_fail():
    # Points on one circle make |Ys|^2 a linear function of Gs and Bs
    circle = [0.01 + 0.009 * complex(math.cos(angle), math.sin(angle)) for angle in (0.3, 1.4, 2.2, 4.0, 5.5)]
    with pytest.raises(ExtractionError, match="singular"):
        extract(points(known(CASES["cases"][0]), circle))


def test_real_admittances_alone_fail():
    real = [complex(g, 0) for g in (0.005, 0.01, 0.02, 0.04)]
    with pytest.raises(ExtractionError):
        extract(points(known(CASES["cases"][0]), real))


@pytest.mark.parametrize("bad", [
    (complex(0.02, 0), float("nan")),
    (complex(float("nan"), 0), 1.2),
    ("0.02+0j?", 1.3),
    (complex(0.02, 0),),
    (complex(-0.01, 0.01), 1.5),
    (complex(0.02, 0.01), 0.7),
])
def test_garbled_input_fails(bad):
    good = points(known(CASES["cases"][1]))
    with pytest.raises(ExtractionError):
        extract(good[:4] + [bad])


def test_noise_factor_known_answer():
    rs = 50.0
    assert noise_factor(4 * BOLTZMANN * T0 * rs, rs) == pytest.approx(2.0, rel=1e-12)
    assert noise_factor(0.0, rs) == 1.0
    with pytest.raises(ExtractionError):
        noise_factor(-1e-20, rs)
    with pytest.raises(ExtractionError):
        noise_factor(1e-18, 0.0)


def test_figure_from_tuned_source():
    params = known(CASES["cases"][0])
    assert params.figure_db(params.yopt) == pytest.approx(params.nfmin_db, abs=1e-12)
    assert params.factor(params.yopt * 2) > params.fmin
