import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from finebias import model, model_bench
from finebias.noise_params import NoiseParams
from finebias.spice import SimulationError

F = np.array([5.9e9])
CASES = Path(__file__).resolve().parent / "cases"
KT4 = 4 * model.BOLTZMANN * model.T0


def device(params, y=None):
    """A noisy two-port with known noise parameters (a unilateral amplifier unless y is given)."""
    y = np.array([[0.004 + 0.012j, 0], [0.08 + 0.05j, 0.02]]) if y is None else y
    return model.noisy_from_y(F, y[None], model.cy_from_noise_params(y, params)[None])


# Friis

def test_friis_known_cascade():
    assert model.friis([(2.0, 10.0), (3.0, 5.0)]) == pytest.approx(2.2)


def test_friis_depends_on_order():
    assert model.friis([(3.0, 5.0), (2.0, 10.0)]) == pytest.approx(3.2)


def test_friis_rejects_unphysical_stage():
    with pytest.raises(model.ModelError):
        model.friis([(0.5, 10.0)])


def test_cascade_of_noisy_networks_follows_friis():
    first = device(NoiseParams(1.5, 20.0, complex(0.02, 0)), np.array([[0.02, 0], [-0.2, 0.02]]))
    second = device(NoiseParams(2.0, 30.0, complex(0.02, 0)), np.array([[0.02, 0], [-0.4, 0.02]]))
    gain = abs(first.s[0, 1, 0]) ** 2
    both = first ** second
    assert both.nf(50.0)[0].real == pytest.approx(model.friis([(1.5, gain), (2.0, 1.0)]), rel=1e-6)


# Noise parameters through the correlation algebra

@pytest.mark.parametrize("bopt", [-0.012, 0.009])
def test_noise_parameters_round_trip_with_sign_of_bopt(bopt):
    params = NoiseParams(1.26, 14.0, complex(0.011, bopt))
    found = model.noise_params(device(params))
    assert found.fmin == pytest.approx(1.26, rel=1e-6)
    assert found.rn == pytest.approx(14.0, rel=1e-6)
    assert found.yopt.real == pytest.approx(0.011, rel=1e-6)
    assert found.yopt.imag == pytest.approx(bopt, rel=1e-6)


def test_lossless_match_gives_back_fmin():
    params = NoiseParams(1.3, 12.0, 1 / complex(20.0, -15.0))
    # Shunt C then series L take 50 ohm to Zopt = 20 - j15 (the complex conjugate of the source the device wants)
    target = params.zopt
    rs, rl = 50.0, target.real
    q = math.sqrt(rs / rl - 1)
    shunt_b = q / rs
    series_x = q * rl + target.imag
    match = model.shunt(F, 1j * shunt_b) ** model.series(F, 1j * series_x)
    match.noise = np.zeros((1, 2, 2), dtype=complex)
    match.noise_freq = match.frequency
    seen = 1 / (1 / (1j * shunt_b + 1 / rs) + 1j * series_x)
    assert 1 / seen == pytest.approx(target, rel=1e-6)
    assert (match ** device(params)).nf(50.0)[0].real == pytest.approx(1.3, rel=1e-6)


def test_lossy_match_adds_noise():
    params = NoiseParams(1.3, 12.0, 1 / complex(50.0, 0.0))
    loss = model.series(F, 5.0, model.T0)
    assert (loss ** device(params)).nf(50.0)[0].real > 1.3 * 1.09


def test_matched_pad_at_temperature():
    # Pi pad of 6.02 dB in 50 ohm: shunt 150.48, series 37.35, shunt 150.48
    temperature = 378.15
    pad = (model.shunt(F, 1 / 150.48, temperature) ** model.series(F, 37.35, temperature)
           ** model.shunt(F, 1 / 150.48, temperature))
    loss = 1 / abs(pad.s[0, 1, 0]) ** 2
    assert abs(pad.s[0, 0, 0]) < 1e-3
    assert pad.nf(50.0)[0].real == pytest.approx(1 + (loss - 1) * temperature / model.T0, rel=1e-4)


# Le closing the emitter port of a three-port

def nodal_three_port(r1=20.0, r2=30.0, r3=10.0):
    """Y of the same network by nodal analysis, ports 1 and 2 to ground, port 3 between a and b."""
    g1, g2, g3 = 1 / r1, 1 / r2, 1 / r3
    # nodes p1 p2 a b
    full = np.array([[g1, 0, -g1, 0], [0, g2, -g2, 0], [-g1, -g2, g1 + g2, 0], [0, 0, 0, g3]])
    # change of variables a = V3 + b, then b is eliminated
    basis = np.array([[1, 0, 0, 0], [0, 1, 0, 0], [0, 0, 1, 1], [0, 0, 0, 1]], dtype=float)
    reduced = basis.T @ full @ basis
    keep, internal = [0, 1, 2], [3]
    y = reduced[np.ix_(keep, keep)] - reduced[np.ix_(keep, internal)] @ np.linalg.inv(
        reduced[np.ix_(internal, internal)]) @ reduced[np.ix_(internal, keep)]
    return y


def test_closing_port_three_gives_the_known_two_port():
    y = nodal_three_port()
    assert y[0, 0] == pytest.approx(1 / 27.5)
    closed, _ = model.close_port(y[None].astype(complex), None, np.array([1 / 5.0]), model.T0)
    # with 5 ohm across a and b, node a sees 15 ohm to ground
    assert closed[0, 0, 0].real == pytest.approx(1 / (20 + 1 / (1 / 30 + 1 / 15)))
    assert closed[0, 1, 0].real == pytest.approx(-(1 / 20) * (1 / 30) / (1 / 20 + 1 / 30 + 1 / 15))


def test_closing_keeps_thermal_equilibrium():
    temperature = 350.0
    y = nodal_three_port().astype(complex)
    cy = 4 * model.BOLTZMANN * temperature * y.real
    closed, closed_cy = model.close_port(y[None], cy[None], np.array([1 / complex(3.0, 8.0)]), temperature)
    assert closed_cy[0] == pytest.approx(4 * model.BOLTZMANN * temperature * closed[0].real, rel=1e-6)


# Lc closing the collector port of a four-port

def port_admittance(full, ports, size):
    """Port Y of a nodal admittance matrix; each port is (plus, minus) with minus None for ground.

    Node voltages are written as port voltages plus the internal nodes, so a = V + b for a port
    across a and b, and the internal nodes are then eliminated.
    """
    internal = [node for node in range(size) if node not in [plus for plus, _ in ports]]
    basis = np.zeros((size, len(ports) + len(internal)), dtype=complex)
    for index, (plus, _) in enumerate(ports):
        basis[plus, index] = 1
    for offset, node in enumerate(internal):
        column = len(ports) + offset
        basis[node, column] = 1
        for plus, minus in ports:
            if minus == node:
                basis[plus, column] = 1
    reduced = basis.T @ full @ basis
    keep = list(range(len(ports)))
    inner = list(range(len(ports), reduced.shape[0]))
    return reduced[np.ix_(keep, keep)] - reduced[np.ix_(keep, inner)] @ np.linalg.inv(
        reduced[np.ix_(inner, inner)]) @ reduced[np.ix_(inner, keep)]


def stamp(full, first, second, admittance):
    for node in (first, second):
        if node is not None:
            full[node, node] += admittance
    if first is not None and second is not None:
        full[first, second] -= admittance
        full[second, first] -= admittance


# nodes p1 p2 a b c d: the input and output to ground, Le's place across a and b, Lc's across c and d
FOUR_PORTS = [(0, None), (1, None), (2, 3), (4, 5)]
FOUR_ELEMENTS = [(0, 2, 1 / 20.0), (1, 4, 1 / complex(30.0, 12.0)), (2, 4, 1 / 45.0), (3, None, 1 / 10.0),
                 (5, None, 1 / complex(6.0, -25.0)), (4, None, 1 / 70.0), (1, None, complex(0, 0.004))]


def four_port_network(extra=()):
    full = np.zeros((6, 6), dtype=complex)
    for first, second, admittance in list(FOUR_ELEMENTS) + list(extra):
        stamp(full, first, second, admittance)
    return full


def test_closing_port_four_matches_nodal_analysis():
    y = port_admittance(four_port_network(), FOUR_PORTS, 6)
    y_lc = 1 / complex(8.0, 80.0)
    closed, _ = model.close_port(y[None], None, np.array([y_lc]), model.T0, port=3)
    expected = port_admittance(four_port_network([(4, 5, y_lc)]), FOUR_PORTS[:3], 6)
    assert closed[0] == pytest.approx(expected, rel=1e-9)
    # the closing part is across c and d, so leaving it out gives another answer
    assert not np.allclose(closed[0], port_admittance(four_port_network(), FOUR_PORTS[:3], 6), rtol=1e-3)


def test_closing_both_ports_matches_nodal_analysis():
    f = np.array([5.2e9])
    passives = model.Passives(lb=1e-15, le=0.1e-9, emitter_route=0.0, rf_in_load=0.0, lc=2.2e-9, q=12.0)
    y_le = passives.lead_admittance(f)[0]
    y_lc = passives.collector_admittance(f)[0]
    y = port_admittance(four_port_network(), FOUR_PORTS, 6)
    closed, _ = model.closed_core(y[None], None, passives, f, model.T0)
    expected = port_admittance(four_port_network([(4, 5, y_lc), (2, 3, y_le)]), FOUR_PORTS[:2], 6)
    assert closed[0] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("port", [2, 3])
def test_closing_port_four_keeps_thermal_equilibrium(port):
    temperature = 330.0
    y = port_admittance(four_port_network(), FOUR_PORTS, 6)
    cy = 4 * model.BOLTZMANN * temperature * y.real
    closed, closed_cy = model.close_port(y[None], cy[None], np.array([1 / complex(8.0, 80.0)]), temperature,
                                         port=port)
    assert closed_cy[0] == pytest.approx(4 * model.BOLTZMANN * temperature * closed[0].real, rel=1e-6)
    # the closing part's own noise is needed for equilibrium: at 0 K it would be missing
    _, without = model.close_port(y[None], cy[None], np.array([1 / complex(8.0, 80.0)]), 0.0, port=port)
    assert np.max(abs(closed_cy[0] - without[0])) > 1e-3 * np.max(abs(closed_cy[0]))


# Bands and the collector tank

def test_band_figure_names():
    assert model.BAND_5G9.figure("nf_error_db") == "nf_error_db"
    assert model.BAND_5G2.figure("nf_error_db") == "nf_5g2_error_db"
    assert model.BAND_5G2.figure("iip3_dbm") == "iip3_5g2_dbm"
    assert model.BAND_5G2.figure("s21_band_min_db") == "s21_5g2_band_min_db"


def test_q10_inductor_loss_at_5g2():
    inductance = 2.2e-9
    z = model.inductor_impedance(np.array([0.0, 5.2e9, 5.9e9]), inductance)
    # R = 2 pi 5.9 GHz L / 10 at every frequency, so Q is 10 x 5.2 / 5.9 at 5.2 GHz
    assert z.real == pytest.approx(np.full(3, 2 * math.pi * 5.9e9 * 2.2e-9 / 10))
    assert z[1].imag / z[1].real == pytest.approx(10 * 5.2 / 5.9, rel=1e-9)
    assert z[1].imag / z[1].real == pytest.approx(8.8136, rel=1e-4)
    assert z[2].imag / z[2].real == pytest.approx(10.0, rel=1e-9)
    at_q8 = model.inductor_impedance(5.2e9, inductance, q=8)[0]
    assert at_q8.imag / at_q8.real == pytest.approx(8 * 5.2 / 5.9, rel=1e-9)


def tank_core(capacitance, conductance=1e-4):
    """A four-port whose port 4 is a capacitance and conductance alone, the other ports 20 mS each."""
    f = np.geomspace(1e8, 2e10, 400)
    y = np.zeros((f.size, 4, 4), dtype=complex)
    y[:, 0, 0] = y[:, 1, 1] = y[:, 2, 2] = 0.02
    y[:, 3, 3] = conductance + 2j * math.pi * f * capacitance
    return model.CoreBlock(f=f, y=y, noise_f=5.9e9, noise_y=y[0], noise_cy=np.eye(4) * 1e-22)


def test_band_switch_moves_a_known_tank_by_the_expected_ratio():
    passives = model.Passives(lb=1e-15, le=0.1e-9, emitter_route=0.0, rf_in_load=0.0, lc=2.2e-9)
    pads = model.Pads(rf_in=clamp(), rf_out=clamp())
    inductance = passives.lc
    resistance = 2 * math.pi * 5.9e9 * inductance / 10
    c_low = 1 / ((2 * math.pi * 5.9e9) ** 2 * inductance)
    c_band = c_low * ((5.9 / 5.2) ** 2 - 1)
    found, lossless = {}, {}
    for name, capacitance in (("low", c_low), ("high", c_low + c_band)):
        found[name] = model.tank_resonance(tank_core(capacitance), passives, pads, model.T0, 5.5e9)
        lossless[name] = model.tank_resonance(tank_core(capacitance), dataclasses.replace(passives, q=1e9), pads,
                                              model.T0, 5.5e9)
        # the series loss of L pulls a parallel tank down: w^2 = 1 / (L C) - (R / L)^2
        exact = math.sqrt(1 / (inductance * capacitance) - (resistance / inductance) ** 2) / (2 * math.pi)
        assert found[name] == pytest.approx(exact, rel=2e-4)
    assert lossless["high"] / lossless["low"] == pytest.approx(5.2 / 5.9, rel=2e-4)
    assert lossless["low"] == pytest.approx(5.9e9, rel=2e-4)
    # at Q 10 the loss pulls the 5.9 GHz tank down by sqrt(1 - 1/Q^2) and the loaded one a little more
    assert found["low"] == pytest.approx(5.9e9 * math.sqrt(0.99), rel=2e-4)
    assert found["high"] / found["low"] == pytest.approx(math.sqrt(((5.2 / 5.9) ** 2 - 0.01) / 0.99), rel=2e-4)


@pytest.mark.parametrize("near, expected", [(2e9, 3e9), (6e9, 5e9), (4.2e9, 5e9)])
def test_resonance_takes_the_rising_crossing_nearest(near, expected):
    f = np.linspace(1e9, 7e9, 61)
    # rising through zero at 3 and 5 GHz, falling at 4 GHz
    susceptance = (f - 3e9) * (f - 4e9) * (f - 5e9) / 1e27
    assert model.resonance(f, susceptance, near) == pytest.approx(expected, rel=1e-6)


def test_resonance_without_a_crossing_fails():
    f = np.linspace(1e9, 7e9, 61)
    with pytest.raises(model.ModelError):
        model.resonance(f, -np.ones_like(f), 5e9)


@pytest.mark.parametrize("order", [1, -1])
def test_band_extremes_take_the_least_gain_and_the_greatest_reflection(order):
    s = np.zeros((3, 2, 2), dtype=complex)
    s[:, 1, 0] = np.array([10 ** (12 / 20), 10 ** (10 / 20), 10 ** (11 / 20)])[::order]
    s[:, 0, 0] = np.array([10 ** (-20 / 20), -(10 ** (-10 / 20)), 10 ** (-15 / 20)])[::order]
    least, greatest = model.band_extremes(s)
    assert least == pytest.approx(10.0)
    assert greatest == pytest.approx(-10.0)


def band_blocks(band, core=True, pads=True):
    arguments = core_arrays()
    arguments["noise_f"] = band.f_noise
    clamps = model.Pads(rf_in=clamp(noise_f=band.f_noise), rf_out=clamp(noise_f=band.f_noise))
    return model.BandBlocks(band, model.CoreBlock(**arguments) if core else None, clamps if pads else None)


@pytest.mark.parametrize("missing", ["5g9", "5g2"])
def test_a_band_without_block_results_fails(missing):
    results = {band.tag: band_blocks(band) for band in model.BANDS if band.tag != missing}
    with pytest.raises(model.ModelError, match=missing):
        model.every_band(results)
    results[missing] = None
    with pytest.raises(model.ModelError, match=missing):
        model.every_band(results)


def test_both_bands_are_returned_in_order():
    results = {band.tag: band_blocks(band) for band in reversed(model.BANDS)}
    assert [blocks.band for blocks in model.every_band(results)] == list(model.BANDS)


@pytest.mark.parametrize("band", model.BANDS)
@pytest.mark.parametrize("part", ["core", "pads"])
def test_band_blocks_without_a_core_or_clamps_fail(band, part):
    with pytest.raises(model.ModelError):
        band_blocks(band, **{part: False})


def test_band_blocks_with_the_other_band_noise_frequency_fail():
    arguments = core_arrays()
    arguments["noise_f"] = 5.9e9
    pads = model.Pads(rf_in=clamp(noise_f=5.2e9), rf_out=clamp(noise_f=5.2e9))
    with pytest.raises(model.ModelError):
        model.BandBlocks(model.BAND_5G2, model.CoreBlock(**arguments), pads)


def write_core_tables(folder, band, y, cy):
    """Core deck tables of one band as wrdata writes them, the same Y at every frequency."""
    names = [f"Y_{i}_{j}" for i in range(1, 5) for j in range(1, 5)]
    noise_names = names + [f"Cy_{i}_{j}" for i in range(1, 5) for j in range(1, 5)]
    parts = {"sweep": (np.geomspace(1e8, 2e10, 5), names), "band": (np.linspace(*band.edges, 3), names),
             "noise": (np.array([band.f_noise]), noise_names)}
    for part, (frequencies, columns) in parts.items():
        header = " frequency " + " ".join(f"{name} {name}" for name in columns)
        rows = []
        for f in frequencies:
            values = [(y if name[0] == "Y" else cy)[int(name[-3]) - 1, int(name[-1]) - 1] for name in columns]
            rows.append(f" {f:.9e} " + " ".join(f"{v.real:.9e} {v.imag:.9e}" for v in values))
        (folder / f"core_{band.tag}_{part}.txt").write_text(header + "\n" + "\n".join(rows) + "\n")


@pytest.mark.parametrize("written, wanted", [("5g9", "5g2"), ("5g2", "5g9")])
def test_core_tables_of_each_band_are_read_and_a_missing_band_fails(tmp_path, written, wanted):
    bands = {band.tag: band for band in model.BANDS}
    y = np.eye(4, dtype=complex) * 0.02 + 0.001j
    write_core_tables(tmp_path, bands[written], y, np.eye(4) * 1e-22)
    passives = model.Passives(lb=2e-9, le=0.1e-9, emitter_route=0.0, rf_in_load=0.0, lc=2.2e-9)
    core = model_bench.core_block(tmp_path, passives, bands[written])
    assert core.noise_f == pytest.approx(bands[written].f_noise)
    # the feed branches of ports 3 and 4 are taken out of their own diagonals alone
    f = bands[written].f_noise
    assert core.noise_y[3, 3] == pytest.approx(y[3, 3] - model_bench.feed_admittance(np.array([f]), 2.2e-9)[0])
    assert core.noise_y[2, 2] == pytest.approx(y[2, 2] - model_bench.feed_admittance(np.array([f]), 0.1e-9)[0])
    assert core.noise_y[0, 0] == pytest.approx(y[0, 0])
    with pytest.raises(SimulationError):
        model_bench.core_block(tmp_path, passives, bands[wanted])


@pytest.mark.parametrize("band", model.BANDS)
def test_block_decks_hold_the_band_pin_and_the_collector_port(band):
    passives, loads = model_bench.top_level(CASES / "top_level.spice")
    deck = model_bench.core_deck("header", "cells", passives, loads, 31, band)
    level = "{vdd_logic}" if band.band_high else "0"
    assert f"vband band 0 {level}\n" in deck
    assert f"sp lin 1 {band.f_noise:g} {band.f_noise:g} 1" in deck
    assert f"sp lin {band.points} {band.edges[0]:g} {band.edges[1]:g}" in deck
    # Lc's loss carries the DC current past port 4, which leaves Lc out of the deck
    assert "rfeed4 feed4 col 8.15557 noisy=0" in deck
    assert "xlc " not in deck
    extractor = model_bench.extractor_deck("header", "cells", passives, loads, 31, model_bench.EXTRACTOR_SOURCES, band)
    assert "vshortc feed col 0" in extractor and "xlc " not in extractor
    assert f"noise v(rf_out) vs lin 1 {band.f_noise:g}" in extractor
    assert f"vband band 0 {level}\n" in extractor
    esd = model_bench.esd_deck("header", "cells", passives, loads, 31, band)
    assert f"vband band 0 {level}\n" in esd and "xlc feed col" in esd


# Bypass pad from the top level

def test_parallel_ground_wires_with_coupling():
    inductance, coupling, resistance = 0.5e-9, 0.3, 0.1
    mutual = coupling * inductance
    package = model.Package(rf_in=(0.1, 0.5e-9), rf_out=(0.1, 0.5e-9), ground_resistance=np.full(2, resistance),
                            ground_inductance=np.array([[inductance, mutual], [mutual, inductance]]), lb_bond=0.5e-9)
    f = 5.9e9
    expected = (resistance + 2j * math.pi * f * inductance * (1 + coupling)) / 2
    assert package.ground_impedance(f)[0] == pytest.approx(expected, rel=1e-9)


def test_project_package_is_read():
    package = model_bench.package_parts()
    assert package.ground_resistance.size == 8
    assert package.lb_bond == pytest.approx(0.5e-9)
    assert package.rf_in == pytest.approx((0.1, 0.5e-9))
    assert package.rf_out == pytest.approx((0.1, 0.5e-9))
    assert package.ground_inductance[3, 4] == pytest.approx(0.15e-9)
    assert package.ground_inductance[3, 5] == 0
    # eight wires with neighbours coupled by 0.3 come to about 0.094 nH
    l_eff = package.ground_impedance(1e9)[0].imag / (2 * math.pi * 1e9)
    assert l_eff == pytest.approx(0.0941e-9, rel=2e-3)


@pytest.mark.parametrize("broken", ["rgnd3 gnd3 0 {rwire}", " lb_bond={lrf}", "rrf_out rf_out_w rf_out {rwire}"])
def test_package_with_a_part_missing_fails(tmp_path, broken):
    wires = model_bench.ROOT / "benches/package_wires.inc"
    text = model_bench.PACKAGE.read_text().replace(".include $ROOT/benches/package_wires.inc\n", wires.read_text())
    assert broken in text
    path = tmp_path / "package.inc"
    path.write_text(text.replace(broken, ""))
    with pytest.raises(model.ModelError):
        model_bench.package_parts(path)


def t_network(za, zb, zc):
    return np.array([[za + zc, zc], [zc, zb + zc]], dtype=complex)


def test_common_ground_of_a_resistive_tee_at_temperature():
    # a tee of resistors and a reactance at 350 K; the ground impedance adds to its shunt arm
    temperature = 350.0
    za, zb, zc, zg = complex(20, 5), complex(35, -10), complex(60, 0), complex(4, 30)
    z = t_network(za, zb, zc)
    y = np.linalg.inv(z)
    net = model.noisy_from_y(F, y[None], (4 * model.BOLTZMANN * temperature * y.real)[None])
    grounded = model.common_ground(net, np.array([zg]), temperature)
    y_expected = np.linalg.inv(t_network(za, zb, zc + zg))
    expected = model.noisy_from_y(F, y_expected[None], (4 * model.BOLTZMANN * temperature * y_expected.real)[None])
    assert grounded.s[0] == pytest.approx(expected.s[0], rel=1e-9)
    assert grounded.nf(50.0)[0].real == pytest.approx(expected.nf(50.0)[0].real, rel=1e-9)
    noiseless = model.common_ground(net, np.array([zg]))
    assert noiseless.s[0] == pytest.approx(expected.s[0], rel=1e-9)


# Levels of the two-tone runs

def cancelling_tones(depth):
    """Tones whose IM3 carries a fifth-order part of relative size depth at -40 dBm: IIP3 -10 dBm without it."""
    asked = []

    def measure(levels):
        asked.append(list(levels))
        return [(10 ** (level / 20), 10 * 10 ** (3 * level / 20) * (1 + depth * 10 ** ((level + 40) / 10)))
                for level in levels]

    return measure, asked


def test_stepped_intercept_moves_down_until_the_slope_is_three():
    measure, asked = cancelling_tones(0.5)
    fit = model.stepped_intercept(measure, (-45.0, -40.0))
    assert asked == [[-45.0, -40.0], [-50.0], [-55.0]]
    assert (fit["level_low_dbm"], fit["level_high_dbm"]) == (-55.0, -50.0)
    assert fit["im3_slope"] == pytest.approx(3.0, abs=0.1)
    factors = [1 + 0.5 * 10 ** ((level + 40) / 10) for level in (-55.0, -50.0)]
    assert fit["iip3_dbm"] == pytest.approx(-10 - np.mean([10 * math.log10(f) for f in factors]), abs=1e-6)


def test_stepped_intercept_keeps_levels_where_the_slope_is_three():
    measure, asked = cancelling_tones(0.0)
    fit = model.stepped_intercept(measure, (-40.0, -45.0))
    assert asked == [[-40.0, -45.0]]
    assert fit["iip3_dbm"] == pytest.approx(-10.0, abs=1e-9)
    assert (fit["level_low_dbm"], fit["level_high_dbm"]) == (-45.0, -40.0)


def test_stepped_intercept_fails_after_its_steps():
    measure, asked = cancelling_tones(5.0)
    with pytest.raises(model.ModelError, match="2 steps"):
        model.stepped_intercept(measure, (-45.0, -40.0))
    assert len(asked) == 3


def test_stepped_intercept_does_not_step_past_garbled_tones():
    asked = []

    def measure(levels):
        asked.append(levels)
        return [(1e-2, float("nan")) for _ in levels]

    with pytest.raises(model.ModelError):
        model.stepped_intercept(measure, (-45.0, -40.0))
    assert len(asked) == 1


# Linearity

def cubic_two_tone(a1, a3, amplitude, f1=1e9, f2=1.05e9, points=40000):
    span = 1 / (f2 - f1)
    t = np.linspace(0, span, points, endpoint=False)
    x = amplitude * (np.cos(2 * math.pi * f1 * t) + np.cos(2 * math.pi * f2 * t))
    return t, a1 * x + a3 * x ** 3


def test_iip3_of_known_cubic_from_its_tones():
    a1, a3, amplitude = 10.0, -2.0, 0.01
    f1, f2 = 1e9, 1.05e9
    t, y = cubic_two_tone(a1, a3, amplitude, f1, f2)
    tones = model.tone_amplitudes(np.append(t, t[-1] + t[1]), np.append(y, y[0]), (f1, f2, 2 * f1 - f2, 2 * f2 - f1))
    intercept = amplitude * math.sqrt(tones[0] / tones[2])
    # y = a1 x + a3 x^3 meets its IM3 at an amplitude of sqrt(4/3 |a1/a3|)
    assert intercept == pytest.approx(math.sqrt(4 / 3 * abs(a1 / a3)), rel=1e-3)
    assert intercept == pytest.approx(2.582, rel=1e-3)


def test_iip3_in_dbm_from_a_3_to_1_slope():
    assert model.iip3_from_tones(1.0, 0.01, -30.0) == pytest.approx(-10.0)
    assert model.iip3_from_tones(1.0, 0.001, -30.0) == pytest.approx(0.0)


def test_available_power_of_a_source():
    # 0.632 V amplitude behind 50 ohm makes 1 mW available
    assert model.amplitude_to_dbm(math.sqrt(8 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-9)


def cubic_tones(a1, a3, level):
    f1, f2 = 1e9, 1.05e9
    t, y = cubic_two_tone(a1, a3, model_bench.tone_amplitude(level), f1, f2)
    tones = model.tone_amplitudes(np.append(t, t[-1] + t[1]), np.append(y, y[0]), (f1, f2, 2 * f1 - f2, 2 * f2 - f1))
    return tones[0], tones[2]


@pytest.mark.parametrize("levels", [(-40.0, -35.0), (-35.0, -40.0)])
def test_intercept_fit_of_a_known_cubic_at_two_levels(levels):
    # The tone amplitude is taken as the source EMF, so the cubic meets its IM3 at the available
    # power of sqrt(4/3 |a1/a3|) = 2.582 V: 12.218 dBm
    tones = [cubic_tones(10.0, -2.0, level) for level in levels]
    fit = model.intercept_fit(levels, [tone[0] for tone in tones], [tone[1] for tone in tones])
    assert fit["iip3_dbm"] == pytest.approx(model.amplitude_to_dbm(math.sqrt(4 / 3 * 5.0)), abs=0.005)
    assert fit["iip3_dbm"] == pytest.approx(12.218, abs=0.005)
    assert fit["im3_slope"] == pytest.approx(3.0, abs=1e-3)
    assert fit["gain_slope"] == pytest.approx(1.0, abs=1e-3)


def test_intercept_fit_rejects_levels_in_compression():
    # 9.5 and 13.5 dBm of tones drive this cubic well into compression
    tones = [cubic_tones(10.0, -2.0, level) for level in (9.5, 13.5)]
    with pytest.raises(model.ModelError):
        model.intercept_fit([9.5, 13.5], [tone[0] for tone in tones], [tone[1] for tone in tones])


def test_intercept_fit_rejects_a_slope_other_than_three():
    # IM3 rising 2 dB per dB, as a numerical floor or a second-order mix would make it
    with pytest.raises(model.ModelError):
        model.intercept_fit([-40.0, -35.0], [1e-2, 1e-2 * 10 ** 0.25], [1e-5, 1e-5 * 10 ** 0.5])


@pytest.mark.parametrize("broken", ["one level", "same level", "nan", "zero", "length"])
def test_intercept_fit_rejects_missing_or_garbled_tones(broken):
    levels, fundamentals, intermods = [-40.0, -35.0], [1e-2, 1.778e-2], [1e-5, 5.62e-5]
    if broken == "one level":
        levels, fundamentals, intermods = levels[:1], fundamentals[:1], intermods[:1]
    elif broken == "same level":
        levels = [-40.0, -40.0]
    elif broken == "nan":
        intermods = [1e-5, float("nan")]
    elif broken == "zero":
        intermods = [0.0, 5.62e-5]
    else:
        fundamentals = fundamentals[:1]
    with pytest.raises(model.ModelError):
        model.intercept_fit(levels, fundamentals, intermods)


@pytest.mark.parametrize("lower, upper", [(3e-5, 1e-5), (1e-5, 3e-5)])
def test_two_tone_amplitudes_take_the_larger_intermod(tmp_path, lower, upper):
    f1, f2 = model.F_RF, model.F_RF + model_bench.TONE_SPACING
    t = np.linspace(0, 1 / model_bench.TONE_SPACING, 8001)
    out = (0.02 * np.cos(2 * math.pi * f1 * t) + 0.02 * np.cos(2 * math.pi * f2 * t)
           + lower * np.cos(2 * math.pi * (2 * f1 - f2) * t) + upper * np.cos(2 * math.pi * (2 * f2 - f1) * t))
    drive = 0.004 * np.cos(2 * math.pi * f1 * t)
    rows = "\n".join(f" {time:.12e} {value:.12e} {node:.12e}" for time, value, node in zip(t, out, drive))
    (tmp_path / "two_tone_0.txt").write_text(" time v(rf_out) v(base_in)\n" + rows + "\n")
    fundamental, intermod, at_input = model_bench.two_tone_amplitudes(tmp_path, 0)
    assert fundamental == pytest.approx(0.02, rel=1e-3)
    assert intermod == pytest.approx(3e-5, rel=1e-2)
    assert at_input == pytest.approx(0.004, rel=1e-3)


def test_two_tone_amplitudes_of_a_missing_run_fail(tmp_path):
    with pytest.raises(SimulationError):
        model_bench.two_tone_amplitudes(tmp_path, 1)


def test_whole_lna_two_tone_runs_at_the_model_levels():
    # make two-tone sets the whole LNA beside the model, so both must use the same tones
    deck = (model_bench.ROOT / "benches/two_tone.sp").read_text()
    loops = [line.split()[2:] for line in deck.splitlines() if line.strip().startswith("foreach level")]
    assert len(loops) == 1
    assert tuple(float(level) for level in loops[0]) == model_bench.TONE_LEVELS


def test_tone_amplitude_of_a_level():
    # 0 dBm available from 50 ohm is an EMF of 0.632 V
    assert model_bench.tone_amplitude(0.0) == pytest.approx(0.63246, rel=1e-4)
    assert model.amplitude_to_dbm(model_bench.tone_amplitude(-37.5)) == pytest.approx(-37.5)


def test_tone_amplitudes_need_whole_periods():
    t = np.linspace(0, 1.37e-9, 1000)
    with pytest.raises(model.ModelError):
        model.tone_amplitudes(t, np.sin(2 * math.pi * 1e9 * t), (1e9,))


@pytest.mark.parametrize("bad", ["nan", "short", "backwards"])
def test_tone_amplitudes_reject_bad_waveforms(bad):
    t = np.linspace(0, 1e-9, 1001)
    v = np.sin(2 * math.pi * 1e9 * t)
    if bad == "nan":
        v[5] = np.nan
    elif bad == "short":
        t, v = t[:5], v[:5]
    else:
        t = t[::-1]
    with pytest.raises(model.ModelError):
        model.tone_amplitudes(t, v, (1e9,))


# Trim

def linear_blocks(gain=(0.0,) * 6, offset=(0.0,) * 6, latch=(0.0,) * 6):
    codes = np.arange(64)
    core = 2.5e-3 * (0.65 + 0.8 * codes / 63)
    sense = core / 5 * 400 / 8 * 8
    ref = np.full(64, 2.5e-3 * 1.006 / 5 * 400)
    return model.TrimBlocks(core=core, sense=sense, ref=ref, gain=np.array(gain), offset=np.array(offset),
                            latch=np.array(latch))


def test_sar_search_finds_the_last_low_code():
    assert model.sar_search(lambda code: code <= 37) == 37
    assert model.sar_search(lambda code: False) == 0
    assert model.sar_search(lambda code: True) == 63


def test_trim_without_mismatch_lands_below_the_reference():
    blocks = linear_blocks()
    figures = model.trim_figures(blocks, draws=200)
    code = figures["trim_code"]
    assert blocks.ref[code] > blocks.sense[code] and blocks.ref[code + 1] <= blocks.sense[code + 1]
    assert figures["trim_3sigma_pct"] == pytest.approx(0.0, abs=1e-12)
    assert figures["trim_mean_pct"] == pytest.approx(figures["trim_nominal_error_pct"])


def test_trim_spread_follows_the_gain_sigma():
    gains = np.array([0.02, -0.02, 0.01, -0.01, 0.0, 0.015, -0.015])
    figures = model.trim_figures(linear_blocks(gain=gains, offset=np.zeros(7)), draws=20000)
    expected = 3 * 100 * np.std(gains, ddof=1)
    # the SAR step adds a uniform part of one LSB on top
    lsb = figures["trim_lsb_pct"]
    assert figures["trim_3sigma_pct"] == pytest.approx(3 * math.sqrt((expected / 3) ** 2 + lsb ** 2 / 12), rel=0.05)


def test_trim_draws_are_fixed_by_the_seed():
    blocks = linear_blocks(gain=[0.01, -0.01, 0.02, 0.0, -0.02], offset=[1e-3, -1e-3, 0, 2e-3, -2e-3],
                           latch=[1e-3, -1e-3, 0.5e-3, 0, -0.5e-3])
    assert np.array_equal(model.trim_monte_carlo(blocks, 500, seed=3), model.trim_monte_carlo(blocks, 500, seed=3))


@pytest.mark.parametrize("broken", ["short", "nan", "falling", "few"])
def test_trim_blocks_reject_missing_or_garbled_results(broken):
    codes = np.arange(64)
    core = 2.5e-3 * (0.65 + 0.8 * codes / 63)
    arguments = dict(core=core, sense=core * 80, ref=np.full(64, 0.2), gain=np.zeros(6), offset=np.zeros(6),
                     latch=np.zeros(6))
    if broken == "short":
        arguments["core"] = core[:63]
    elif broken == "nan":
        arguments["sense"] = np.where(codes == 9, np.nan, core * 80)
    elif broken == "falling":
        arguments["core"] = core[::-1]
    else:
        arguments["latch"] = np.zeros(3)
    with pytest.raises(model.ModelError):
        model.TrimBlocks(**arguments)


# Block results

def core_arrays():
    y = np.tile(np.eye(4, dtype=complex) * 0.02, (4, 1, 1))
    return dict(f=np.array([1e8, 1e9, 5.9e9, 2e10]), y=y, noise_f=5.9e9, noise_y=y[2],
                noise_cy=np.eye(4) * 1e-22)


@pytest.mark.parametrize("broken", ["nan", "shape", "cy", "length"])
def test_core_block_rejects_missing_or_garbled_results(broken):
    arguments = core_arrays()
    if broken == "nan":
        arguments["y"] = arguments["y"].copy()
        arguments["y"][1, 0, 0] = np.nan
    elif broken == "shape":
        arguments["y"] = arguments["y"][:, :2, :2]
    elif broken == "cy":
        arguments["noise_cy"] = -np.eye(4) * 1e-22
    else:
        arguments["f"] = arguments["f"][:3]
    with pytest.raises(model.ModelError):
        model.CoreBlock(**arguments)


def test_wrdata_table_is_read(tmp_path):
    path = tmp_path / "core_noise.txt"
    path.write_text(" frequency Y_1_1 Y_1_1 Cy_1_1 Cy_1_1\n 5.9e9 1e-3 2e-3 3e-22 0\n")
    table = model_bench.read_table(path, ["Y_1_1", "Cy_1_1"])
    assert table["Y_1_1"][0] == complex(1e-3, 2e-3)
    assert table["Cy_1_1"][0] == complex(3e-22, 0)


@pytest.mark.parametrize("text", [None, "", " frequency Y_1_1 Y_1_1\n 5.9e9 1e-3 zz\n",
                                  " frequency Y_1_1 Y_1_1\n 5.9e9 1e-3\n", " frequency Y_2_2 Y_2_2\n 5.9e9 1 2\n"])
def test_wrdata_table_fails_when_missing_or_garbled(tmp_path, text):
    path = tmp_path / "core_noise.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimulationError):
        model_bench.read_table(path, ["Y_1_1"])


def test_mismatch_header_switches_sections_and_seed():
    header = "\n".join([".lib /kit/cornerMOSlv.lib mos_ss", ".lib /kit/cornerMOShv.lib mos_ss",
                        ".lib /kit/cornerRES.lib res_wcs", ".lib /kit/cornerCAP.lib cap_wcs",
                        ".lib /kit/cornerHBT.lib hbt_wcs", ".lib /kit/cornerDIO.lib dio_ss",
                        ".option seed=1", ".temp 105"])
    text = model_bench.mismatch_header(header, 7)
    assert ".lib /kit/cornerHBT.lib hbt_wcs_mismatch" in text
    assert ".lib /kit/cornerMOSlv.lib mos_ss_mismatch" in text
    assert ".lib /kit/cornerDIO.lib dio_ss\n" in text
    assert ".option seed=7" in text and ".option seed=1" not in text


def test_mismatch_header_without_seed_fails():
    with pytest.raises(model.ModelError):
        model_bench.mismatch_header(".lib /kit/cornerHBT.lib hbt_typ\n", 3)


def test_top_level_passives_are_read():
    passives, loads = model_bench.top_level(CASES / "top_level.spice")
    assert passives.lb == pytest.approx(2.0e-9)
    assert passives.le == pytest.approx(0.15e-9)
    assert passives.emitter_route == pytest.approx(0.07e-9)
    assert passives.rf_in_load == pytest.approx(33e-15)
    assert loads["base_in"] == "15f"
    assert passives.lc == pytest.approx(2.2e-9)
    assert passives.parameter_line == ".param lb=2e-09 le=1.5e-10 lc=2.2e-09 lroute_emit=4e-11 lroute_degen=3e-11 rroute_ref=5"


def test_top_level_parameter_overrides_follow_the_expressions():
    passives, _ = model_bench.top_level(CASES / "top_level.spice", overrides={"lb_bond": "0"})
    assert passives.lb == pytest.approx(2.4e-9)
    assert passives.instance_parameters == "lb_bond=0"
    with pytest.raises(model.ModelError):
        model_bench.top_level(CASES / "top_level.spice", overrides={"lx": "1n"})


def test_project_top_level_is_read():
    passives, loads = model_bench.top_level()
    assert passives.lb > 0 and passives.le > 0 and passives.rf_in_load > 0
    assert {"rf_in", "rf_out", "base_in"} <= loads.keys()


@pytest.mark.parametrize("expression, expected", [("{lb - lb_bond}", 2.0e-9), ("0.5n", 0.5e-9), ("{2 * le + 1n}", 1.3e-9),
                                                  ("{-lb_bond / 2}", -0.2e-9), ("1e-9", 1e-9)])
def test_spice_expressions_are_evaluated(expression, expected):
    numbers = {"lb": 2.4e-9, "lb_bond": 0.4e-9, "le": 0.15e-9}
    assert model_bench.evaluate(expression, numbers) == pytest.approx(expected)


@pytest.mark.parametrize("expression", ["{lb ** 2}", "{lx + 1n}", "{lb / 0}", "{lb +}", "{sqrt(lb)}"])
def test_spice_expressions_that_cannot_be_read_fail(expression):
    with pytest.raises(model.ModelError):
        model_bench.evaluate(expression, {"lb": 2.4e-9})


def test_top_level_without_lb_fails(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text((CASES / "top_level.spice").read_text().replace("xlb rf_in", "* xlb rf_in"))
    with pytest.raises(model.ModelError):
        model_bench.top_level(path)


def test_top_level_reads_wire_loads_on_vss_only(tmp_path):
    # a wire load still on gnd would be joined to node 0 by ngspice, so it is not read
    path = tmp_path / "top.spice"
    path.write_text((CASES / "top_level.spice").read_text().replace("cw_rf_in rf_in vss", "cw_rf_in rf_in gnd"))
    with pytest.raises(model.ModelError):
        model_bench.top_level(path)


# ESD at the pads

def parallel_rc_probe(f, conductance, capacitance, feed, temperature):
    """Probe voltage and output noise of a conductance and capacitance fed through an ideal inductor."""
    total = conductance + 2j * math.pi * f * capacitance + 1 / (2j * math.pi * f * feed)
    noise = math.sqrt(4 * model.BOLTZMANN * temperature * conductance) / abs(total[-1])
    return 1 / total, noise


def test_esd_probe_gives_back_a_known_one_port():
    f = np.array([1e8, 1e9, 5.9e9])
    probe, noise = parallel_rc_probe(f, 2e-4, 100e-15, 1.0, 300.0)
    y, current = model.esd_from_probe(f, probe, 1.0, 5.9e9, noise)
    assert y.real == pytest.approx(np.full(3, 2e-4), rel=1e-6)
    assert y.imag == pytest.approx(2 * math.pi * f * 100e-15, rel=1e-6)
    assert current == pytest.approx(4 * model.BOLTZMANN * 300.0 * 2e-4, rel=1e-6)


def test_esd_probe_without_the_noise_frequency_fails():
    f = np.array([1e8, 1e9])
    probe, noise = parallel_rc_probe(f, 2e-4, 100e-15, 1.0, 300.0)
    with pytest.raises(model.ModelError):
        model.esd_from_probe(f, probe, 1.0, 5.9e9, noise)


def clamp(conductance=0.0, capacitance=0.0, current=0.0, noise_f=5.9e9):
    f = np.array([1e8, 1e9, noise_f, 2e10])
    y = conductance + 2j * math.pi * f * capacitance
    return model.EsdBlock(f=f, y=y, noise_f=noise_f, noise_y=complex(y[2]), noise_current=current)


def bare_passives():
    # Lb of 1 fH keeps skrf's noise parameters finite and adds 4 micro-ohm
    return model.Passives(lb=1e-15, le=0.1e-9, emitter_route=0.0, rf_in_load=0.0, lc=2.2e-9)


@pytest.mark.parametrize("resistance, factor", [(50.0, 2.0), (100.0, 1.5)])
def test_noisy_clamp_at_the_input_sets_a_known_noise_figure(resistance, factor):
    # A shunt R at 290 K across a 50 ohm source: F = 1 + 50 / R, S21 = 2 / (2 + 50 / R)
    pad = clamp(conductance=1 / resistance, current=4 * model.BOLTZMANN * model.T0 / resistance)
    front = model.front_end(F, bare_passives(), pad, model.T0, noise=True)
    assert front.nf(50.0)[0].real == pytest.approx(factor, rel=1e-6)
    assert abs(front.s[0, 1, 0]) == pytest.approx(2 / (2 + 50 / resistance), rel=1e-6)


def test_clamp_capacitance_moves_the_input():
    pad = clamp(capacitance=100e-15)
    front = model.front_end(F, bare_passives(), pad)
    expected = -1j * 2 * math.pi * 5.9e9 * 100e-15 * 50 / (2 + 1j * 2 * math.pi * 5.9e9 * 100e-15 * 50)
    assert front.s[0, 0, 0] == pytest.approx(expected, abs=1e-5)


def test_clamp_noise_is_known_at_its_own_frequency_only():
    with pytest.raises(model.ModelError):
        clamp(current=1e-24).network(np.array([5.8e9]), noise=True)
    with pytest.raises(model.ModelError):
        clamp().admittance(np.array([3e10]))


@pytest.mark.parametrize("broken", ["nan", "negative noise", "negative conductance", "length"])
def test_esd_block_rejects_garbled_results(broken):
    f = np.array([1e8, 1e9, 5.9e9, 2e10])
    arguments = dict(f=f, y=2j * math.pi * f * 1e-13, noise_f=5.9e9, noise_y=complex(0, 3.7e-3),
                     noise_current=2e-25)
    if broken == "nan":
        arguments["noise_current"] = float("nan")
    elif broken == "negative noise":
        arguments["noise_current"] = -2e-25
    elif broken == "negative conductance":
        arguments["y"] = arguments["y"] - 1e-3
    else:
        arguments["y"] = arguments["y"][:3]
    with pytest.raises(model.ModelError):
        model.EsdBlock(**arguments)


def test_missing_clamp_result_fails():
    with pytest.raises(model.ModelError):
        model.Pads(rf_in=clamp(), rf_out=None)
    with pytest.raises(model.ModelError):
        model.front_end(F, bare_passives(), None)


def test_esd_tables_missing_fail(tmp_path):
    with pytest.raises(SimulationError):
        model_bench.esd_blocks(tmp_path, {"esd_rf_in_noise_v": 1e-9, "esd_rf_out_noise_v": 1e-9})


def test_esd_tables_without_noise_figure_fail(tmp_path):
    header = " frequency v(probe_rf_in) v(probe_rf_in) v(probe_rf_out) v(probe_rf_out)\n"
    rows = {"sweep": [1e8, 1e9, 2e10], "band": [5.85e9, 5.925e9], "point": [5.9e9]}
    for part, frequencies in rows.items():
        lines = [f" {f:g} 0 {-1 / (2 * math.pi * f * 1e-13):g} 0 {-1 / (2 * math.pi * f * 1e-13):g}"
                 for f in frequencies]
        (tmp_path / f"esd_5g9_{part}.txt").write_text(header + "\n".join(lines) + "\n")
    pads = model_bench.esd_blocks(tmp_path, {"esd_rf_in_noise_v": 1e-9, "esd_rf_out_noise_v": 1e-9})
    assert pads.rf_out.noise_y.imag == pytest.approx(2 * math.pi * 5.9e9 * 1e-13, rel=1e-4)
    with pytest.raises(SimulationError):
        model_bench.esd_blocks(tmp_path, {"esd_rf_in_noise_v": 1e-9})


# Record of NF and S21 against inductor Q

def q_log(q_values, offset=0.0):
    lines = []
    for q in q_values:
        lines += [f"q{q}_nf_db = {1.5 + offset + 1 / q:.6g}", f"q{q}_s21_band_min_db = {16 - 1 / q:.6g}",
                  f"q{q}_nf_5g2_db = {1.4 + 1 / q:.6g}", f"q{q}_s21_5g2_band_min_db = {16.2 - 1 / q:.6g}"]
    return "\n".join(lines) + "\n"


def test_q_table_is_written_when_a_run_fails_and_then_fails(tmp_path):
    for corner_name, text in (("tt", q_log(model_bench.INDUCTOR_Q)),
                              ("slow_hot", "model: core_5g2 failed: timestep too small\n")):
        (tmp_path / "spec" / "inductor_q" / corner_name).mkdir(parents=True)
        (tmp_path / "spec" / "inductor_q" / corner_name / "command.log").write_text(text)
    table = tmp_path / "inductor_q.csv"
    assert model_bench.q_table(tmp_path, table) == 1
    rows = [line.split(",") for line in table.read_text().splitlines()]
    assert rows[0] == model_bench.Q_COLUMNS
    good = [row for row in rows[1:] if row[0] == "tt"]
    assert [row[1] for row in good] == [str(q) for q in model_bench.INDUCTOR_Q]
    assert all(row[-1] == "ok" for row in good)
    assert float(good[0][2]) == pytest.approx(1.5 + 1 / 8, abs=1e-3)
    assert float(good[-1][5]) == pytest.approx(16.2 - 1 / 15, abs=5e-3)
    bad = [row for row in rows[1:] if row[0] == "slow_hot"]
    assert len(bad) == len(model_bench.INDUCTOR_Q)
    assert all(row[-1].startswith("failed") for row in bad)


def test_q_table_with_a_missing_figure_fails(tmp_path):
    (tmp_path / "spec" / "inductor_q" / "tt").mkdir(parents=True)
    text = q_log(model_bench.INDUCTOR_Q).replace("q12_nf_5g2_db", "q12_nf_5g2_dbx")
    (tmp_path / "spec" / "inductor_q" / "tt" / "command.log").write_text(text)
    assert model_bench.q_table(tmp_path, tmp_path / "inductor_q.csv") == 1
    rows = (tmp_path / "inductor_q.csv").read_text().splitlines()
    assert sum(row.endswith("ok") for row in rows) == len(model_bench.INDUCTOR_Q) - 1


def test_q_table_without_runs_is_written_and_fails(tmp_path):
    table = tmp_path / "inductor_q.csv"
    assert model_bench.q_table(tmp_path / "nothing", table) == 1
    assert "failed" in table.read_text()
