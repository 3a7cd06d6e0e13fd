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
Q_INDUCTOR = 10.0
TARGET_CURRENT = 2.5e-3
CODE_BITS = 6


class ModelError(ValueError):
    pass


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


def q10_impedance(f, inductance, q=Q_INDUCTOR, f_q=F_RF):
    """The project's lumped inductor: L in series with R = 2 pi f_q L / Q."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    return 2 * math.pi * f_q * inductance / q + 2j * math.pi * f * inductance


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

@dataclass
class CoreBlock:
    """Three-port of lna_core with lna_load: 1 the core's input, 2 rf_out, 3 across emit and degen."""
    f: np.ndarray              # sweep, Hz
    y: np.ndarray              # (n, 3, 3) S
    noise_f: float             # Hz
    noise_y: np.ndarray        # (3, 3) S at noise_f
    noise_cy: np.ndarray       # (3, 3) A^2/Hz at noise_f

    def __post_init__(self):
        self.f = checked("core sweep frequencies", self.f).real
        self.y = checked("core Y", self.y, (3, 3))
        if self.y.shape[0] != self.f.size:
            raise ModelError("core Y: one matrix per frequency is needed")
        self.noise_y = checked("core Y at the noise frequency", self.noise_y, (3,))
        self.noise_cy = checked("core Cy", self.noise_cy, (3,))
        if self.noise_y.shape != (3, 3) or self.noise_cy.shape != (3, 3):
            raise ModelError("core Y and Cy at the noise frequency must be 3 x 3")
        diagonal = np.diag(self.noise_cy)
        if np.any(diagonal.real <= 0) or np.any(abs(diagonal.imag) > 1e-6 * abs(diagonal)):
            raise ModelError("core Cy has a diagonal that is not positive")


def close_emitter(y, cy, y_lead, temperature):
    """Two-port left when the emitter admittance y_lead (Le and the routes) closes port 3.

    With V3 = -(Y31 V1 + Y32 V2 + i3 - iL) / (Y33 + YL), the admittance becomes
    Y' = Y[:2,:2] - Y[:2,2] Y[2,:2] / (Y33 + YL) and the noise currents
    i' = i[:2] - Y[:2,2] (i3 - iL) / (Y33 + YL), where iL is the 4kT Re(YL) noise of Le itself.
    """
    y = np.asarray(y, dtype=complex)
    if y.ndim == 2:
        y = y[None]
    y_lead = np.broadcast_to(np.asarray(y_lead, dtype=complex), (y.shape[0],))
    denominator = y[:, 2, 2] + y_lead
    reduced = y[:, :2, :2] - y[:, :2, 2:3] * y[:, 2:3, :2] / denominator[:, None, None]
    if cy is None:
        return reduced, None
    cy = np.asarray(cy, dtype=complex).reshape(-1, 3, 3)
    transform = np.zeros((y.shape[0], 2, 4), dtype=complex)
    transform[:, 0, 0] = 1
    transform[:, 1, 1] = 1
    transform[:, :, 2] = -y[:, :2, 2] / denominator[:, None]
    transform[:, :, 3] = y[:, :2, 2] / denominator[:, None]
    sources = np.zeros((y.shape[0], 4, 4), dtype=complex)
    sources[:, :3, :3] = cy
    sources[:, 3, 3] = 4 * BOLTZMANN * temperature * y_lead.real
    return reduced, transform @ sources @ np.conj(np.swapaxes(transform, 1, 2))


@dataclass
class Passives:
    """The lumped parts around the core, from the top level."""
    lb: float                  # H, Q 10
    le: float                  # H, Q 10
    emitter_route: float       # H, drawn, lossless
    rf_in_load: float          # F, wire load ahead of Lb
    parameter_line: str = ""   # .param line for the block decks
    instance_parameters: str = ""  # parameters given to the top level's instance

    def lead_admittance(self, f):
        return 1 / (q10_impedance(f, self.le) + 2j * math.pi * np.atleast_1d(f) * self.emitter_route)


def core_two_port(core, passives, temperature, f=None, noise=False):
    """The core with its load and Le closing its emitter; noisy at the noise frequency only."""
    if noise:
        f = np.array([core.noise_f])
        y, cy = close_emitter(core.noise_y[None], core.noise_cy[None], passives.lead_admittance(f),
                              temperature)
        return noisy_from_y(f, y, cy)
    f = core.f if f is None else np.atleast_1d(f)
    y, _ = close_emitter(core.y if f is core.f else interpolate_y(core, f), None,
                         passives.lead_admittance(f), temperature)
    return chain_network(f, skrf.network.s2a(skrf.network.y2s(y, Z0)))


def interpolate_y(core, f):
    """Core Y at other frequencies, linear in each entry, never beyond the sweep."""
    f = np.atleast_1d(f)
    if f.min() < core.f.min() or f.max() > core.f.max():
        raise ModelError(f"{f.min():g} to {f.max():g} Hz lies outside the core sweep")
    flat = core.y.reshape(core.f.size, 9)
    result = np.array([np.interp(f, core.f, flat[:, index].real) + 1j * np.interp(f, core.f, flat[:, index].imag)
                       for index in range(9)])
    return result.T.reshape(f.size, 3, 3)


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
            ** series(f, q10_impedance(f, passives.lb), temperature if noise else None))


def lna(core, passives, pads, temperature, f=None, noise=False):
    """The LNA as a skrf network: wire load and ESD at rf_in, Lb, the core with Le closing its
    emitter, then ESD at rf_out."""
    body = body_two_port(core, passives, pads, temperature, f, noise)
    return front_end(body.f, passives, pads.rf_in, temperature, noise) ** body


def body_two_port(core, passives, pads, temperature, f=None, noise=False):
    """The core with Le closing its emitter, and ESD at rf_out."""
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


def rf_figures(core, passives, pads, temperature, band=(5.85e9, 5.925e9)):
    """NF at the noise frequency; S21, S11, S22 and K there and over the band and sweep.

    The NF is also split by Friis into the front end (wire load, ESD and Lb) and the core with the
    output's ESD, which sees the impedance that Lb presents to it.
    """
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
    band_f = np.linspace(band[0], band[1], 16)
    in_band = lna(core, passives, pads, temperature, f=band_f).s
    sweep = lna(core, passives, pads, temperature).s
    return {"nf_db": 10 * math.log10(figure),
            "nf_core_db": 10 * math.log10(core_figure),
            "nf_front_share_db": 10 * math.log10(figure / core_figure),
            "s21_db": float(db20(point[1, 0])),
            "s11_db": float(db20(point[0, 0])),
            "s22_db": float(db20(point[1, 1])),
            "k_5g9": float(rollett_k(point[None])[0]),
            "s21_band_min_db": float(db20(in_band[:, 1, 0]).min()),
            "s11_band_max_db": float(db20(in_band[:, 0, 0]).max()),
            "k_min": float(rollett_k(sweep).min()),
            "mu_min": float(mu(sweep).min())}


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
        raise ModelError(f"IM3 slope {im3_slope:.3f} and fundamental slope {gain_slope:.3f} over "
                         f"{levels.min():g} to {levels.max():g} dBm are not 3 and 1")
    return {"iip3_dbm": float(np.mean(intercepts)), "im3_slope": float(im3_slope),
            "gain_slope": float(gain_slope)}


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
