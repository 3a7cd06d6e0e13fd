"""Behavioural model of finebias_lna at one corner, built from the blocks' own simulations."""

import math
from dataclasses import dataclass

import numpy as np
import skrf

from .noise_params import NoiseParams

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0
F_RF = 5.9e9
# Q of the lumped inductors is stated at 5.9 GHz and their loss resistor is constant in frequency
Q_INDUCTOR = 10.0
F_Q = F_RF
TARGET_CURRENT = 2.5e-3
CODE_BITS = 6


class ModelError(ValueError):
    pass


class SlopeError(ModelError):
    """Two-tone runs whose slopes are not 1 and 3, which lower levels may cure."""


@dataclass(frozen=True)
class Band:
    """One band of the LNA: the band pin's level, the frequency of its NF and tones, and its edges."""
    tag: str                   # in file names
    suffix: str                # in figure names, empty for the 5.9 GHz band
    band_high: bool
    f_noise: float             # Hz
    edges: tuple               # Hz
    points: int

    def figure(self, name):
        """A figure's name in this band: 5.2 GHz figures carry 5g2 after their first word."""
        if not self.suffix:
            return name
        head, _, rest = name.partition("_")
        return f"{head}_{self.suffix}_{rest}" if rest else f"{head}_{self.suffix}"


BAND_5G9 = Band("5g9", "", False, 5.9e9, (5.85e9, 5.925e9), 16)
BAND_5G2 = Band("5g2", "5g2", True, 5.2e9, (5.15e9, 5.25e9), 21)
BANDS = (BAND_5G9, BAND_5G2)


def checked(name, values, shape=None):
    """values as a finite complex array, or ModelError naming the block result."""
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name}: garbled values") from error
    if array.size == 0:
        raise ModelError(f"{name}: no values")
    if shape is not None and array.shape[1:] != shape:
        raise ModelError(f"{name}: shape {array.shape} where (n,) + {shape} is needed")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name}: values that are not finite")
    return array


# Lumped networks

def frequency(f):
    return skrf.Frequency.from_f(np.atleast_1d(np.asarray(f, dtype=float)), unit="hz")


def chain_network(f, abcd, noise=None):
    """A two-port from its chain matrix, with its noise as a chain correlation matrix (skrf's form)."""
    net = skrf.Network(frequency=frequency(f), s=skrf.network.a2s(abcd, Z0), z0=Z0)
    if noise is not None:
        net.noise = noise
        net.noise_freq = frequency(f)
    return net


def element(f, value, row, column, temperature=None, density=None):
    """A one-element two-port: a series impedance at (0, 1) or a shunt admittance at (1, 0) of the
    chain matrix. If a temperature is given the element makes 4kT Re(value) of noise, a voltage in
    series or a current in shunt; density gives that noise (V^2/Hz or A^2/Hz) directly instead."""
    f = np.atleast_1d(f)
    value = np.broadcast_to(np.asarray(value, dtype=complex), f.shape)
    abcd = np.zeros((f.size, 2, 2), dtype=complex)
    abcd[:, 0, 0] = 1
    abcd[:, 1, 1] = 1
    abcd[:, row, column] = value
    noise = None
    if temperature is not None:
        density = 4 * BOLTZMANN * temperature * value.real
    if density is not None:
        noise = np.zeros_like(abcd)
        noise[:, row, row] = np.broadcast_to(np.asarray(density, dtype=float), f.shape)
    return chain_network(f, abcd, noise)


def series(f, z, temperature=None):
    return element(f, z, 0, 1, temperature)


def shunt(f, y, temperature=None, density=None):
    return element(f, y, 1, 0, temperature, density)


def inductor_impedance(f, inductance, q=Q_INDUCTOR, f_q=F_Q):
    """The project's lumped inductor: L in series with R = 2 pi f_q L / Q, R the same at every frequency."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    return 2 * math.pi * f_q * inductance / q + 2j * math.pi * f * inductance


def resonance(f, susceptance, near):
    """Frequency nearest to near where a parallel tank's susceptance rises through zero, interpolated
    linearly between the sweep's points."""
    f = np.asarray(f, dtype=float)
    b = np.asarray(susceptance, dtype=float)
    rising = np.flatnonzero((b[:-1] < 0) & (b[1:] >= 0))
    if rising.size == 0:
        raise ModelError(f"no resonance from {f.min():g} to {f.max():g} Hz")
    crossings = f[rising] - b[rising] * (f[rising + 1] - f[rising]) / (b[rising + 1] - b[rising])
    return float(crossings[np.argmin(abs(crossings - near))])


def noisy_from_y(f, y, cy):
    """A noisy two-port from its admittance matrix and noise-current correlation Cy (A^2/Hz).

    The chain correlation is C_A = T Cy T^H with T = [[0, A12], [1, A22]].
    """
    abcd = skrf.network.s2a(skrf.network.y2s(y, Z0))
    transform = np.zeros_like(abcd)
    transform[:, 0, 1] = abcd[:, 0, 1]
    transform[:, 1, 0] = 1
    transform[:, 1, 1] = abcd[:, 1, 1]
    noise = transform @ cy @ np.conj(np.swapaxes(transform, 1, 2))
    return chain_network(f, abcd, noise)


def noise_params(net, index=0):
    """Fmin, Rn and Yopt of a noisy skrf network at one of its noise frequencies."""
    return NoiseParams(fmin=float(net.nfmin[index].real), rn=float(net.rn[index].real),
                       yopt=complex(net.y_opt[index]))


def cy_from_noise_params(y, params):
    """Cy of a two-port with admittance y from its noise parameters (the inverse of noisy_from_y)."""
    y = np.asarray(y, dtype=complex).reshape(2, 2)
    fmin, rn, yopt = params.fmin, params.rn, params.yopt
    chain = 4 * BOLTZMANN * T0 * np.array([[rn, (fmin - 1) / 2 - rn * np.conj(yopt)],
                                           [(fmin - 1) / 2 - rn * yopt, abs(yopt) ** 2 * rn]])
    abcd = skrf.network.s2a(skrf.network.y2s(y[None], Z0))[0]
    transform = np.array([[0, abcd[0, 1]], [1, abcd[1, 1]]])
    inverse = np.linalg.inv(transform)
    return inverse @ chain @ np.conj(inverse.T)


# Core with its load

PORTS = 4


@dataclass
class CoreBlock:
    """Four-port of lna_core with lna_load in one band: 1 the core's input, 2 rf_out, 3 across emit and
    degen (Le's place), 4 across feed and col (Lc's place)."""
    f: np.ndarray              # sweep, Hz
    y: np.ndarray              # (n, 4, 4) S
    noise_f: float             # Hz
    noise_y: np.ndarray        # (4, 4) S at noise_f
    noise_cy: np.ndarray       # (4, 4) A^2/Hz at noise_f

    def __post_init__(self):
        ports = (PORTS, PORTS)
        self.f = checked("core sweep frequencies", self.f).real
        self.y = checked("core Y", self.y, ports)
        if self.y.shape[0] != self.f.size:
            raise ModelError("core Y: one matrix per frequency is needed")
        self.noise_y = checked("core Y at the noise frequency", self.noise_y, (PORTS,))
        self.noise_cy = checked("core Cy", self.noise_cy, (PORTS,))
        if self.noise_y.shape != ports or self.noise_cy.shape != ports:
            raise ModelError(f"core Y and Cy at the noise frequency must be {PORTS} x {PORTS}")
        diagonal = np.diag(self.noise_cy)
        if np.any(diagonal.real <= 0) or np.any(abs(diagonal.imag) > 1e-6 * abs(diagonal)):
            raise ModelError("core Cy has a diagonal that is not positive")


def close_port(y, cy, y_closing, temperature, port=-1):
    """Network left when the admittance y_closing, at the temperature, closes one port of y.

    With Vp = -(sum Ypk Vk + ip - iL) / (Ypp + YL) over the other ports k, the admittance becomes
    Y' = Y[k,k] - Y[k,p] Y[p,k] / (Ypp + YL) and the noise currents i' = i[k] - Y[k,p] (ip - iL) / (Ypp + YL),
    where iL is the 4kT Re(YL) noise of the closing part itself.
    """
    y = np.asarray(y, dtype=complex)
    if y.ndim == 2:
        y = y[None]
    size = y.shape[-1]
    port = port % size
    keep = [index for index in range(size) if index != port]
    y_closing = np.broadcast_to(np.asarray(y_closing, dtype=complex), (y.shape[0],))
    denominator = y[:, port, port] + y_closing
    column = y[:, keep, port]
    reduced = y[:, keep][:, :, keep] - column[:, :, None] * y[:, port, keep][:, None, :] / denominator[:, None, None]
    if cy is None:
        return reduced, None
    cy = np.asarray(cy, dtype=complex).reshape(-1, size, size)
    transform = np.zeros((y.shape[0], size - 1, size + 1), dtype=complex)
    transform[:, np.arange(size - 1), keep] = 1
    transform[:, :, port] = -column / denominator[:, None]
    transform[:, :, size] = column / denominator[:, None]
    sources = np.zeros((y.shape[0], size + 1, size + 1), dtype=complex)
    sources[:, :size, :size] = cy
    sources[:, size, size] = 4 * BOLTZMANN * temperature * y_closing.real
    return reduced, transform @ sources @ np.conj(np.swapaxes(transform, 1, 2))


@dataclass
class Passives:
    """The lumped parts around the core, from the top level, and the Q of Lb, Le and Lc at 5.9 GHz."""
    lb: float                  # H
    le: float                  # H
    emitter_route: float       # H, drawn, lossless
    rf_in_load: float          # F, wire load ahead of Lb
    lc: float                  # H
    q: float = Q_INDUCTOR
    parameter_line: str = ""   # .param line for the block decks
    instance_parameters: str = ""  # parameters given to the top level's instance

    def inductor(self, f, inductance):
        return inductor_impedance(f, inductance, self.q)

    def lead_admittance(self, f):
        return 1 / (self.inductor(f, self.le) + 2j * math.pi * np.atleast_1d(f) * self.emitter_route)

    def collector_admittance(self, f):
        return 1 / self.inductor(f, self.lc)


def closed_core(y, cy, passives, f, temperature):
    """The core's input and rf_out left when Lc closes port 4 and Le port 3."""
    y, cy = close_port(y, cy, passives.collector_admittance(f), temperature, port=3)
    return close_port(y, cy, passives.lead_admittance(f), temperature, port=2)


def core_two_port(core, passives, temperature, f=None, noise=False):
    """The core with its load, Lc on its tank and Le closing its emitter; noisy at the noise frequency only."""
    if noise:
        f = np.array([core.noise_f])
        y, cy = closed_core(core.noise_y[None], core.noise_cy[None], passives, f, temperature)
        return noisy_from_y(f, y, cy)
    f = core.f if f is None else np.atleast_1d(f)
    y, _ = closed_core(core.y if f is core.f else interpolate_y(core, f), None, passives, f, temperature)
    return chain_network(f, skrf.network.s2a(skrf.network.y2s(y, Z0)))


def core_noise_params(core, passives, temperature):
    """Fmin, Rn and Yopt of the core two-port with Lc on its tank and the emitter port shorted."""
    f = np.array([core.noise_f])
    y, cy = close_port(core.noise_y[None], core.noise_cy[None], passives.collector_admittance(f), temperature,
                       port=3)
    return noise_params(noisy_from_y(f, y[:, :2, :2], cy[:, :2, :2]))


def interpolate_y(core, f):
    """Core Y at other frequencies, linear in each entry, never beyond the sweep."""
    f = np.atleast_1d(f)
    if f.min() < core.f.min() or f.max() > core.f.max():
        raise ModelError(f"{f.min():g} to {f.max():g} Hz lies outside the core sweep")
    size = core.y.shape[-1]
    flat = core.y.reshape(core.f.size, size * size)
    result = np.array([np.interp(f, core.f, flat[:, index].real) + 1j * np.interp(f, core.f, flat[:, index].imag)
                       for index in range(size * size)])
    return result.T.reshape(f.size, size, size)


# ESD at the pads

@dataclass
class EsdBlock:
    """rf_esd at one pad as a one-port to ground, vcc held by the supply."""
    f: np.ndarray              # sweep, Hz
    y: np.ndarray              # (n,) S
    noise_f: float             # Hz
    noise_y: complex           # S at noise_f
    noise_current: float       # A^2/Hz at noise_f, the Norton source across the pad

    def __post_init__(self):
        self.f = checked("ESD sweep frequencies", self.f).real
        self.y = checked("ESD Y", self.y)
        if self.y.shape != self.f.shape or self.f.ndim != 1:
            raise ModelError("ESD Y: one value per frequency is needed")
        if np.any(np.diff(self.f) <= 0):
            raise ModelError("ESD sweep frequencies do not rise")
        self.noise_y = complex(checked("ESD Y at the noise frequency", [self.noise_y])[0])
        current = checked("ESD noise current", [self.noise_current])[0]
        if current.real < 0 or abs(current.imag) > 0:
            raise ModelError(f"ESD noise current {current} A^2/Hz is not a positive density")
        self.noise_current = float(current.real)
        if np.any(self.y.real < -1e-9 * abs(self.y)) or self.noise_y.real < 0:
            raise ModelError("ESD Y has a negative conductance, which a clamp at rest cannot have")

    def admittance(self, f):
        """Y at other frequencies, linear in each part, never beyond the sweep."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        if f.min() < self.f.min() * (1 - 1e-9) or f.max() > self.f.max() * (1 + 1e-9):
            raise ModelError(f"{f.min():g} to {f.max():g} Hz lies outside the ESD sweep")
        return np.interp(f, self.f, self.y.real) + 1j * np.interp(f, self.f, self.y.imag)

    def network(self, f, noise=False):
        """The clamp as a shunt two-port; noisy only at its noise frequency."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        if not noise:
            return shunt(f, self.admittance(f))
        if f.size != 1 or abs(f[0] / self.noise_f - 1) > 1e-9:
            raise ModelError(f"the ESD noise is known at {self.noise_f:g} Hz, not at {f}")
        return shunt(f, self.noise_y, density=self.noise_current)


@dataclass
class Pads:
    """The clamps at rf_in and rf_out."""
    rf_in: EsdBlock
    rf_out: EsdBlock

    def __post_init__(self):
        for name in ("rf_in", "rf_out"):
            if not isinstance(getattr(self, name), EsdBlock):
                raise ModelError(f"no rf_esd block result at {name}")


def esd_from_probe(f, v_probe, feed_inductance, noise_f=None, v_noise=None):
    """Y of a one-port driven by 1 A AC through its probe node, and its noise current.

    The probe node also holds the ideal bias inductor, whose admittance is taken out. The noise
    current follows from the probe's output noise voltage (V/sqrt(Hz)) and the node's whole admittance.
    """
    f = np.atleast_1d(np.asarray(f, dtype=float))
    v_probe = checked("ESD probe voltage", v_probe)
    feed = 1 / (2j * math.pi * f * feed_inductance)
    y = 1 / v_probe - feed
    if noise_f is None:
        return y
    v_noise = float(checked("ESD probe noise", [v_noise])[0].real)
    point = np.argmin(abs(f - noise_f))
    if abs(f[point] / noise_f - 1) > 1e-9:
        raise ModelError(f"no probe voltage at the noise frequency {noise_f:g} Hz")
    return y, v_noise ** 2 * abs(1 / v_probe[point]) ** 2


def front_end(f, passives, pad, temperature=None, noise=False):
    """Wire load and ESD at rf_in, then Lb."""
    f = np.atleast_1d(f)
    if not isinstance(pad, EsdBlock):
        raise ModelError("no rf_esd block result at rf_in")
    return (shunt(f, 2j * math.pi * f * passives.rf_in_load) ** pad.network(f, noise)
            ** series(f, passives.inductor(f, passives.lb), temperature if noise else None))


def lna(core, passives, pads, temperature, f=None, noise=False):
    """The LNA as a skrf network: wire load and ESD at rf_in, Lb, the core with Lc on its tank and Le
    closing its emitter, then ESD at rf_out."""
    body = body_two_port(core, passives, pads, temperature, f, noise)
    return front_end(body.f, passives, pads.rf_in, temperature, noise) ** body


def body_two_port(core, passives, pads, temperature, f=None, noise=False):
    """The core with Lc and Le closing its ports, and ESD at rf_out."""
    if not isinstance(pads, Pads):
        raise ModelError("no rf_esd block results at the pads")
    body = core_two_port(core, passives, temperature, f, noise)
    return body ** pads.rf_out.network(body.f, noise)


def rollett_k(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def mu(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def db20(value):
    return 20 * np.log10(np.abs(value))


def available_gain_and_output(net):
    """Available gain from a Z0 source, and the impedance the output then presents."""
    s = net.s[0]
    gain = abs(s[1, 0]) ** 2 / (1 - abs(s[1, 1]) ** 2)
    return gain, Z0 * (1 + s[1, 1]) / (1 - s[1, 1])


def band_extremes(s):
    """Least S21 and greatest S11 (dB) over a band's S-parameters."""
    return float(db20(s[:, 1, 0]).min()), float(db20(s[:, 0, 0]).max())


def rf_figures(core, passives, pads, temperature, band=BAND_5G9):
    """NF at the band's noise frequency; S21, S11, S22 and K there, S21 and S11 over the band, and K
    and mu over the sweep.

    The NF is also split by Friis into the front end (wire load, ESD and Lb) and the core with the
    output's ESD, which sees the impedance that Lb presents to it.
    """
    if abs(core.noise_f / band.f_noise - 1) > 1e-9:
        raise ModelError(f"the core's noise is known at {core.noise_f:g} Hz, not at the band's {band.f_noise:g} Hz")
    noisy = lna(core, passives, pads, temperature, noise=True)
    figure = float(noisy.nf(Z0)[0].real)
    front = front_end(np.array([core.noise_f]), passives, pads.rf_in, temperature, noise=True)
    front_gain, front_output = available_gain_and_output(front)
    body = body_two_port(core, passives, pads, temperature, noise=True)
    core_figure = float(body.nf(front_output)[0].real)
    by_friis = friis([(float(front.nf(Z0)[0].real), front_gain), (core_figure, 1.0)])
    if abs(by_friis / figure - 1) > 1e-6:
        raise ModelError(f"Friis gives a noise factor of {by_friis:.6f} where the cascade gives {figure:.6f}")
    point = lna(core, passives, pads, temperature, f=np.array([core.noise_f])).s[0]
    band_f = np.linspace(band.edges[0], band.edges[1], band.points)
    s21_least, s11_greatest = band_extremes(lna(core, passives, pads, temperature, f=band_f).s)
    sweep = lna(core, passives, pads, temperature).s
    return {"nf_db": 10 * math.log10(figure),
            "nf_core_db": 10 * math.log10(core_figure),
            "nf_front_share_db": 10 * math.log10(figure / core_figure),
            "s21_db": float(db20(point[1, 0])),
            "s11_db": float(db20(point[0, 0])),
            "s22_db": float(db20(point[1, 1])),
            "k_point": float(rollett_k(point[None])[0]),
            "s21_band_min_db": s21_least,
            "s11_band_max_db": s11_greatest,
            "k_min": float(rollett_k(sweep).min()),
            "mu_min": float(mu(sweep).min()),
            "tank_resonance_ghz": tank_resonance(core, passives, pads, temperature, band.f_noise) / 1e9}


def tank_resonance(core, passives, pads, temperature, near):
    """Resonance of the collector tank nearest to near (Hz): where the susceptance across Lc's port,
    with Lc in it, Le on the emitter, the input driven from 50 ohm through the front end and rf_out
    loaded by its clamp and 50 ohm, rises through zero."""
    f = core.f
    y, _ = close_port(core.y, None, passives.lead_admittance(f), temperature, port=2)
    a = front_end(f, passives, pads.rf_in).a
    z_source = (a[:, 1, 1] * Z0 + a[:, 0, 1]) / (a[:, 1, 0] * Z0 + a[:, 0, 0])
    y, _ = close_port(y, None, 1 / z_source, temperature, port=0)
    y, _ = close_port(y, None, pads.rf_out.admittance(f) + 1 / Z0, temperature, port=0)
    return resonance(f, (y[:, 0, 0] + passives.collector_admittance(f)).imag, near)


@dataclass
class BandBlocks:
    """The core and the clamps at the pads, simulated with the band pin at the band's level."""
    band: Band
    core: CoreBlock
    pads: Pads

    def __post_init__(self):
        if not isinstance(self.core, CoreBlock):
            raise ModelError(f"no core block result in the {self.band.tag} band")
        if not isinstance(self.pads, Pads):
            raise ModelError(f"no rf_esd block results in the {self.band.tag} band")
        for name, noise_f in (("core", self.core.noise_f), ("rf_in clamp", self.pads.rf_in.noise_f),
                              ("rf_out clamp", self.pads.rf_out.noise_f)):
            if abs(noise_f / self.band.f_noise - 1) > 1e-9:
                raise ModelError(f"{name} noise at {noise_f:g} Hz in the {self.band.tag} band, "
                                 f"which needs {self.band.f_noise:g} Hz")


def every_band(results):
    """The block results of both bands in BANDS order; a band without its results fails."""
    missing = [band.tag for band in BANDS
               if not isinstance(results.get(band.tag), BandBlocks) or results[band.tag].band != band]
    if missing:
        raise ModelError(f"no block results in the {', '.join(missing)} band")
    return [results[band.tag] for band in BANDS]


# Package

@dataclass
class Package:
    """Bond wires of the package testbench: one at each RF port and the coupled ground downbonds."""
    rf_in: tuple                   # (ohm, H) of the input wire
    rf_out: tuple                  # (ohm, H) of the output wire
    ground_resistance: np.ndarray  # (n,) ohm
    ground_inductance: np.ndarray  # (n, n) H, couplings off the diagonal
    lb_bond: float                 # H of the input wire taken out of Lb

    def __post_init__(self):
        self.ground_resistance = checked("ground wire resistances", self.ground_resistance).real
        self.ground_inductance = checked("ground wire inductances", self.ground_inductance).real
        wires = self.ground_resistance.size
        if self.ground_resistance.ndim != 1 or self.ground_inductance.shape != (wires, wires):
            raise ModelError("one resistance and one row of inductances per ground wire are needed")

    def ground_impedance(self, f):
        """The downbonds in parallel, 1 / (1^T Z^-1 1) with Z = R + j w L of the coupled wires."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        z = np.diag(self.ground_resistance)[None] + 2j * math.pi * f[:, None, None] * self.ground_inductance[None]
        ones = np.ones(self.ground_resistance.size)
        return 1 / np.einsum("i,fij,j->f", ones, np.linalg.inv(z), ones)

    def wire(self, f, side):
        resistance, inductance = getattr(self, side)
        return resistance + 2j * math.pi * np.atleast_1d(f) * inductance


def common_ground(net, z_ground, temperature=None):
    """The two-port with its common terminal returned through z_ground.

    In Z form Z' = Z + z_ground [[1, 1], [1, 1]], and the ground's 4kT Re(z_ground) joins every entry
    of the open-circuit noise voltages' correlation Cz, which the chain form gives as
    Cz = T C_A T^H with T = [[1, -A11 / A21], [0, -1 / A21]].
    """
    f = net.f
    z_ground = np.broadcast_to(np.asarray(z_ground, dtype=complex), f.shape)
    z = skrf.network.s2z(net.s, Z0) + z_ground[:, None, None] * np.ones((1, 2, 2))
    abcd = skrf.network.s2a(skrf.network.z2s(z, Z0))
    if temperature is None:
        return chain_network(f, abcd)

    def to_z(a):
        transform = np.zeros_like(a)
        transform[:, 0, 0] = 1
        transform[:, 0, 1] = -a[:, 0, 0] / a[:, 1, 0]
        transform[:, 1, 1] = -1 / a[:, 1, 0]
        return transform

    before = to_z(net.a)
    cz = before @ net.noise @ np.conj(np.swapaxes(before, 1, 2))
    cz = cz + 4 * BOLTZMANN * temperature * z_ground.real[:, None, None] * np.ones((1, 2, 2))
    back = np.linalg.inv(to_z(abcd))
    return chain_network(f, abcd, back @ cz @ np.conj(np.swapaxes(back, 1, 2)))


def packaged(core, passives, pads, package, temperature, f=None, noise=False):
    """The LNA between the board ends of the RF wires, its ground through the downbonds. passives
    must already hold Lb less the input wire."""
    dut = lna(core, passives, pads, temperature, f, noise)
    f = dut.f
    heat = temperature if noise else None
    return (series(f, package.wire(f, "rf_in"), heat) ** common_ground(dut, package.ground_impedance(f), heat)
            ** series(f, package.wire(f, "rf_out"), heat))


def package_figures(core, passives, pads, package, temperature, band=BAND_5G9):
    """S21 and S11 over the band, NF at its noise frequency, and K and mu over the sweep, in the package.

    The model leaves out the supply and logic wires with the rail clamp, so the supply loop near
    1 GHz is not in its K, and the share of the RF return that the vcc wire carries is not in its NF
    and S11 (at slow_hot the package testbench reads 0.24 dB more NF and 3 dB more S11). It also
    leaves out any coupling between the RF wires and the downbonds.
    """
    noisy = packaged(core, passives, pads, package, temperature, noise=True)
    band_f = np.linspace(band.edges[0], band.edges[1], band.points)
    s21_least, s11_greatest = band_extremes(packaged(core, passives, pads, package, temperature, f=band_f).s)
    sweep = packaged(core, passives, pads, package, temperature).s
    return {"s21_min_db": s21_least, "s11_max_db": s11_greatest,
            "nf_db": 10 * math.log10(float(noisy.nf(Z0)[0].real)),
            "k_min": float(rollett_k(sweep).min()), "mu_min": float(mu(sweep).min())}


def friis(stages):
    """Noise factor of a cascade from (noise factor, available gain) of each stage."""
    total = 0.0
    gain = 1.0
    for index, (factor, stage_gain) in enumerate(stages):
        if factor < 1 or stage_gain <= 0:
            raise ModelError(f"stage {index}: noise factor {factor} or gain {stage_gain} is not physical")
        total += factor if index == 0 else (factor - 1) / gain
        gain *= stage_gain
    return total


# Linearity

def tone_amplitudes(t, v, frequencies):
    """Amplitudes of the given tones in a waveform that spans whole periods of each, by direct DFT."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 16 or t.shape != v.shape or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise ModelError("waveform is missing, short, not finite or not increasing in time")
    span = t[-1] - t[0]
    # trapezoid weights, so a window that ends on its first sample counts it once
    weights = np.gradient(t)
    weights[0] /= 2
    weights[-1] /= 2
    result = []
    for f in frequencies:
        cycles = f * span
        if abs(cycles - round(cycles)) > 1e-3 * max(cycles, 1):
            raise ModelError(f"window of {span:g} s holds {cycles:.4f} cycles of {f:g} Hz, not a whole number")
        phasor = np.sum(v * np.exp(-2j * math.pi * f * t) * weights) * 2 / span
        result.append(abs(phasor))
    return np.array(result)


def iip3_from_tones(fundamental, intermod, input_level):
    """Intercept by the 3:1 slope: IIP3 = Pin + (P1 - P3) / 2, all in dB of the same reference."""
    if not (fundamental > 0 and intermod > 0):
        raise ModelError("tone amplitudes must be positive")
    return input_level + (20 * math.log10(fundamental) - 20 * math.log10(intermod)) / 2


# A run whose tones bend these slopes by more is too near compression, or too near the numerical floor
IM3_SLOPE_TOLERANCE = 0.1
GAIN_SLOPE_TOLERANCE = 0.02


def intercept_fit(levels, fundamentals, intermods):
    """IIP3 from two-tone runs at two or more source levels (dBm), by lines of slope 1 and 3.

    With both slopes held, the least-squares intercept is the mean of each level's Pin + (P1 - P3) / 2.
    The slopes that the runs show must be 1 and 3 within the tolerances, so the levels lie where
    the intercept means something.
    """
    levels = checked("two-tone levels", levels).real
    fundamentals = checked("fundamental amplitudes", fundamentals).real
    intermods = checked("intermodulation amplitudes", intermods).real
    if not levels.shape == fundamentals.shape == intermods.shape or levels.ndim != 1:
        raise ModelError("one fundamental and one intermodulation amplitude per level are needed")
    if np.unique(levels).size < 2:
        raise ModelError("two or more distinct levels are needed for the slopes")
    intercepts = [iip3_from_tones(fundamental, intermod, level)
                  for level, fundamental, intermod in zip(levels, fundamentals, intermods)]
    gain_slope = np.polyfit(levels, 20 * np.log10(fundamentals), 1)[0]
    im3_slope = np.polyfit(levels, 20 * np.log10(intermods), 1)[0]
    if abs(im3_slope - 3) > IM3_SLOPE_TOLERANCE or abs(gain_slope - 1) > GAIN_SLOPE_TOLERANCE:
        raise SlopeError(f"IM3 slope {im3_slope:.3f} and fundamental slope {gain_slope:.3f} over "
                         f"{levels.min():g} to {levels.max():g} dBm are not 3 and 1")
    return {"iip3_dbm": float(np.mean(intercepts)), "im3_slope": float(im3_slope),
            "gain_slope": float(gain_slope)}


# Near an IM3 cancellation the slope over -45 and -40 dBm reads 3.1 to 3.2, so the levels move down
LEVEL_STEP = 5.0
LEVEL_STEPS = 2


def stepped_intercept(measure, levels, step=LEVEL_STEP, steps=LEVEL_STEPS):
    """intercept_fit over the levels, all moved down by step while the slopes are not 1 and 3, at most
    steps times. measure(levels) gives (fundamental, intermod) at each level it is given, and is
    asked only for levels not yet run."""
    levels = [float(level) for level in levels]
    tones = dict(zip(levels, measure(levels)))
    for attempt in range(steps + 1):
        try:
            fit = intercept_fit(levels, [tones[level][0] for level in levels], [tones[level][1] for level in levels])
        except SlopeError as error:
            if attempt == steps:
                raise ModelError(f"{error}, after {steps} steps of {step:g} dB down") from error
            levels = [level - step for level in levels]
            new = [level for level in levels if level not in tones]
            tones.update(zip(new, measure(new)))
            continue
        return dict(fit, level_low_dbm=min(levels), level_high_dbm=max(levels))


def amplitude_to_dbm(amplitude, resistance=Z0):
    """Available power of a source of this EMF amplitude behind the resistance, in dBm."""
    return 10 * math.log10(amplitude ** 2 / (8 * resistance) / 1e-3)


def input_transfer(core, passives, pads, temperature, f):
    """v(core input) over the source EMF behind Z0, from the linear model, at frequency f."""
    body = body_two_port(core, passives, pads, temperature, f=np.array([f]))
    gamma = body.s[0, 0, 0]
    z_core = Z0 * (1 + gamma) / (1 - gamma)
    a = front_end(np.array([f]), passives, pads.rf_in).a[0]
    v_in, i_in = a @ np.array([1.0, 1.0 / z_core])
    return 1.0 / (v_in + Z0 * i_in)


# Trim

@dataclass
class TrimBlocks:
    """Bias-path block results at one corner.

    core, sense and ref hold the nominal core current (A) and the two comparator inputs (V) at
    every code. gain and offset hold each mismatch sample's relative core-current error and the
    shift of V(ref) - V(sense) (V) at the nominal trimmed code. latch holds each sample's
    input-referred latch offset (V).
    """
    core: np.ndarray
    sense: np.ndarray
    ref: np.ndarray
    gain: np.ndarray
    offset: np.ndarray
    latch: np.ndarray

    def __post_init__(self):
        codes = 2 ** CODE_BITS
        for name in ("core", "sense", "ref"):
            values = checked(f"code transfer {name}", getattr(self, name)).real
            if values.shape != (codes,):
                raise ModelError(f"code transfer {name}: {values.size} codes where {codes} are needed")
            setattr(self, name, values)
        if np.any(np.diff(self.core) <= 0):
            raise ModelError("the core current does not rise with every code")
        for name in ("gain", "offset", "latch"):
            values = checked(f"mismatch {name}", getattr(self, name)).real
            if values.ndim != 1 or values.size < 5:
                raise ModelError(f"mismatch {name}: five or more samples are needed")
            setattr(self, name, values)
        if self.gain.size != self.offset.size:
            raise ModelError("mismatch gain and offset come from different sample counts")


def sar_search(keep):
    """Six-step binary search from the MSB: a trial bit stays when keep(trial) is true."""
    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        if keep(trial):
            code = trial
    return code


def nominal_code(blocks):
    """The code that the loop settles to at the corner without mismatch."""
    return sar_search(lambda code: blocks.ref[code] > blocks.sense[code])


def trim_monte_carlo(blocks, draws=10000, seed=1):
    """Residual core-current error after trim, in %, over fixed-seed draws.

    Each draw takes a core-current gain error and a comparator-input shift from a normal
    distribution with the samples' covariance (zero mean, as mismatch is), and a latch offset
    with the latch samples' sigma. The SAR then searches the nominal code transfer so moved.
    """
    generator = np.random.default_rng(seed)
    covariance = np.cov(np.vstack([blocks.gain, blocks.offset]))
    shifts = generator.multivariate_normal([0.0, 0.0], covariance, size=draws)
    latch = generator.normal(0.0, np.std(blocks.latch, ddof=1), size=draws)
    margin = blocks.ref - blocks.sense
    errors = np.empty(draws)
    for index in range(draws):
        gain, offset = shifts[index]
        code = sar_search(lambda trial: margin[trial] + offset > latch[index])
        errors[index] = 100 * (blocks.core[code] * (1 + gain) / TARGET_CURRENT - 1)
    return errors


def trim_figures(blocks, draws=10000, seed=1):
    errors = trim_monte_carlo(blocks, draws, seed)
    code = nominal_code(blocks)
    lsb = np.diff(blocks.core).mean() / TARGET_CURRENT * 100
    return {"trim_code": code,
            "trim_nominal_error_pct": 100 * (blocks.core[code] / TARGET_CURRENT - 1),
            "trim_lsb_pct": lsb,
            "trim_mean_pct": float(errors.mean()),
            "trim_3sigma_pct": float(3 * errors.std()),
            "trim_low_pct": float(errors.mean() - 3 * errors.std()),
            "trim_high_pct": float(errors.mean() + 3 * errors.std()),
            "trim_worst_pct": float(errors[np.argmax(abs(errors))]),
            "untrimmed_error_pct": 100 * (blocks.core[2 ** (CODE_BITS - 1)] / TARGET_CURRENT - 1),
            "gain_sigma_pct": float(100 * np.std(blocks.gain, ddof=1)),
            "offset_sigma_mv": float(1e3 * np.std(blocks.offset, ddof=1)),
            "latch_sigma_mv": float(1e3 * np.std(blocks.latch, ddof=1))}
