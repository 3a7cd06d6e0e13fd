"""Noise parameters of a linear two-port from its noise figure at several source admittances."""

import math
from dataclasses import dataclass

import numpy as np

T0 = 290.0
BOLTZMANN = 1.380649e-23


class ExtractionError(ValueError):
    pass


@dataclass(frozen=True)
class NoiseParams:
    fmin: float          # linear noise factor
    rn: float            # ohm
    yopt: complex        # siemens

    @property
    def nfmin_db(self):
        return 10 * math.log10(self.fmin)

    @property
    def zopt(self):
        return 1 / self.yopt

    @property
    def ropt(self):
        return self.zopt.real

    def factor(self, ys):
        """F = Fmin + (Rn/Gs)|Ys - Yopt|^2."""
        ys = complex(ys)
        if ys.real <= 0:
            raise ExtractionError(f"source conductance {ys.real} S is not positive")
        return self.fmin + self.rn / ys.real * abs(ys - self.yopt) ** 2

    def figure_db(self, ys):
        return 10 * math.log10(self.factor(ys))


def noise_factor(inoise_v2, rs, temperature=T0):
    """Noise factor from the input-referred noise (V^2/Hz) of a noiseless source of real part rs."""
    if not (inoise_v2 >= 0 and rs > 0):
        raise ExtractionError(f"bad noise {inoise_v2} V^2/Hz or source resistance {rs} ohm")
    return 1 + inoise_v2 / (4 * BOLTZMANN * temperature * rs)


def _checked(points):
    rows = []
    for point in points:
        try:
            ys, factor = point
            ys = complex(ys)
            factor = float(factor)
        except (TypeError, ValueError) as error:
            raise ExtractionError(f"garbled point {point!r}") from error
        if not (math.isfinite(ys.real) and math.isfinite(ys.imag) and math.isfinite(factor)):
            raise ExtractionError(f"point {point!r} is not finite")
        if ys.real <= 0:
            raise ExtractionError(f"source admittance {ys} has no positive conductance")
        if factor < 1:
            raise ExtractionError(f"noise factor {factor} is below 1")
        rows.append((ys, factor))
    if len(rows) < 4:
        raise ExtractionError(f"{len(rows)} source admittances given, four or more are needed")
    seen = set()
    for ys, _ in rows:
        key = (round(ys.real, 12), round(ys.imag, 12))
        if key in seen:
            raise ExtractionError(f"source admittance {ys} is given twice")
        seen.add(key)
    return rows


def extract(points, rcond=1e-9):
    """Fits F*Gs = a + b*Gs + c*|Ys|^2 + d*Bs to (Ys, F) pairs and returns Fmin, Rn and Yopt.

    Expanding F = Fmin + (Rn/Gs)|Ys - Yopt|^2 gives c = Rn, d = -2*Rn*Bopt,
    b = Fmin - 2*Rn*Gopt and a = Rn*|Yopt|^2.
    """
    rows = _checked(points)
    matrix = np.array([[1.0, ys.real, abs(ys) ** 2, ys.imag] for ys, _ in rows])
    target = np.array([factor * ys.real for ys, factor in rows])

    # Columns are scaled to unit norm so that the rank test sees the geometry, not the units
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0):
        raise ExtractionError("the source admittances leave a term of the fit undetermined")
    singular = np.linalg.svd(matrix / scale, compute_uv=False)
    if singular[-1] < rcond * singular[0] or singular[-1] < 1e-6:
        raise ExtractionError("the source admittances are singular for the fit; choose other ones")
    solution, *_ = np.linalg.lstsq(matrix / scale, target, rcond=None)
    a, b, c, d = solution / scale

    if c <= 0:
        raise ExtractionError(f"fitted Rn = {c} ohm is not positive")
    bopt = -d / (2 * c)
    gopt_squared = a / c - bopt ** 2
    if gopt_squared <= 0:
        raise ExtractionError(f"fitted Gopt^2 = {gopt_squared} S^2 is not positive")
    gopt = math.sqrt(gopt_squared)
    fmin = b + 2 * c * gopt
    if fmin < 1:
        raise ExtractionError(f"fitted Fmin = {fmin} is below 1")
    return NoiseParams(fmin=fmin, rn=c, yopt=complex(gopt, bopt))
