"""Model bench: block simulations at the corner, the model built from them, and the transistors' NF beside it."""

import argparse
import ast
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import model
from .noise_params import ExtractionError, extract, noise_factor
from .spice import SimulationError, finite, run

ROOT = Path(__file__).resolve().parents[1]
TOP_LEVEL = ROOT / "spice/finebias_lna.spice"
PACKAGE = ROOT / "benches/package.inc"
MISMATCH_SAMPLES = 20
TONE_SPACING = 50e6
TONE_LEVELS = (-45.0, -40.0)
# A 1 ps step reads the same intercept as 0.5 ps within 0.01 dB at fast_cold and slow_hot, in half the time
TONE_STEP = 1e-12
# Each two-tone transient takes minutes, far longer than the other block decks
TWO_TONE_TIMEOUT = 3600
CODES = 2 ** model.CODE_BITS

# Source impedances for the extractor on the core two-port: real and inductive, spread around Zopt
EXTRACTOR_SOURCES = (50 + 0j, 150 + 0j, 50 + 150j, 100 + 300j)


# The lumped parts around the core, as the top level instantiates them
ELEMENTS = {"lb": r"^xlb \S+ \S+ ind_q10 l=(.+?)\s*$", "le": r"^xle \S+ \S+ ind_q10 l=(.+?)\s*$",
            "lc": r"^xlc \S+ \S+ ind_q10 l=(.+?)\s*$",
            "lroute_emit": r"^lroute_emit \S+ \S+ (.+?)\s*$", "lroute_degen": r"^lroute_degen \S+ \S+ (.+?)\s*$",
            "rroute_ref": r"^rroute_ref \S+ \S+ (.+?)\s*$"}
# Nodes of the block decks that take the top level's wire loads
LOADED_NODES = {"base_in", "emit", "degen", "col", "feed", "rf_out", "ibias", "sense", "ref"}


def top_body(path):
    text = Path(path).read_text()
    if ".subckt finebias_lna" not in text:
        raise model.ModelError(f"{path} holds no finebias_lna")
    return text.split(".subckt finebias_lna", 1)[1].split(".ends", 1)[0]


def top_ports(path=TOP_LEVEL):
    """The top level's pins in order."""
    head = top_body(path).split("\n\n", 1)[0].replace("\n+", " ")
    return [word for word in head.split() if "=" not in word]


def top_level(path=TOP_LEVEL, overrides=None):
    """Lb, Le, Lc, the emitter routes and the wire loads, read from the top level.

    Each part's value is its instance's expression in the top level's parameters, so a parameter
    such as lb_bond that takes a bond wire out of Lb is followed. overrides replaces some of the
    top level's parameters, for what-if records of the model.
    """
    body = top_body(path)
    parameters = dict(re.findall(r"(\w+)=([-+0-9.eE]+[a-zA-Z]*)", body.split("\n\n", 1)[0]))
    unknown = set(overrides or {}) - parameters.keys()
    if unknown:
        raise model.ModelError(f"the top level has no parameter {sorted(unknown)}")
    parameters.update(overrides or {})
    numbers = {key: spice_number(value) for key, value in parameters.items()}
    values = {}
    for name, pattern in ELEMENTS.items():
        found = re.findall(pattern, body, re.M)
        if len(found) != 1:
            raise model.ModelError(f"top level {path} has {len(found)} instances of {name} where one is needed")
        values[name] = evaluate(found[0], numbers)
    loads = dict(re.findall(r"^cw_(\w+) \w+ vss (\S+)$", body, re.M))
    if "rf_in" not in loads:
        raise model.ModelError(f"top level {path} has no wire load on rf_in to vss")
    # the block decks name each part by its value, so they follow the same expressions
    passives = model.Passives(
        lb=values["lb"], le=values["le"], lc=values["lc"],
        emitter_route=values["lroute_emit"] + values["lroute_degen"], rf_in_load=spice_number(loads["rf_in"]),
        parameter_line=".param " + " ".join(f"{key}={values[key]:.9g}" for key in ELEMENTS),
        instance_parameters=" ".join(f"{key}={text}" for key, text in sorted((overrides or {}).items())))
    return passives, loads


def evaluate(expression, numbers):
    """A SPICE value or brace expression of +, -, * and / over parameters and numbers."""
    text = expression.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    text = re.sub(r"(?<![\w.])[0-9.]+(?:e[-+]?[0-9]+)?(?:meg|[fpnumkg])(?![\w.])",
                  lambda match: repr(spice_number(match.group(0))), text, flags=re.I)
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError as error:
        raise model.ModelError(f"cannot read the value {expression!r}") from error

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in numbers:
            return numbers[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = value(node.left), value(node.right)
            return {ast.Add: left + right, ast.Sub: left - right, ast.Mult: left * right,
                    ast.Div: left / right if right else math.nan}[type(node.op)]
        raise model.ModelError(f"cannot read the value {expression!r}")

    result = value(tree)
    if not math.isfinite(result):
        raise model.ModelError(f"the value {expression!r} is not finite")
    return result


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise model.ModelError(f"cannot read the number {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch sections and a seed of our own."""
    text = re.sub(r"^(\.lib \S+ (?:mos|res|cap|hbt)_\w+?)(?<!_mismatch)$", r"\1_mismatch", header, flags=re.M)
    text, count = re.subn(r"^\.option seed=\d+\s*$", f".option seed={seed}", text, flags=re.M)
    if count != 1 or text.count("_mismatch") < 5:
        raise model.ModelError("the corner header has no seed line or too few model sections for mismatch")
    return text


# Circuit of the blocks, named as in the top level

def blocks(loads, passives, band=model.BAND_5G9, le_emitter=True, lc_collector=True):
    lines = ["xcore vcc 0 base_in emit degen col ibias sense ref ref_tap lna_core",
             "xload vcc vdd_logic band col feed rf_out 0 lna_load",
             f"vband band 0 {'{vdd_logic}' if band.band_high else 0}",
             "xdac vcc vdd_logic 0 code0 code1 code2 code3 code4 code5 iref ref_dac dac_out trim_dac",
             "rroute_ref ref_dac ref {rroute_ref}",
             "vdac dac_out ibias 0",
             "vcc vcc 0 {vdd}",
             "vlogic vdd_logic 0 {vdd_logic}",
             "iref 0 iref 100u",
             "riref iref 0 10meg"]
    lines += [f"vcode{bit} code{bit} 0 0" for bit in range(model.CODE_BITS)]
    if le_emitter:
        lines += ["lroute_emit emit emit_port {lroute_emit}",
                  "xle emit_port degen_port ind_q10 l={le}",
                  "lroute_degen degen_port degen {lroute_degen}"]
    if lc_collector:
        lines.append("xlc feed col ind_q10 l={lc}")
    lines += [f"cw_{node} {node} 0 {value}" for node, value in loads.items() if node in LOADED_NODES]
    return "\n".join(lines)


def parameters(passives):
    return passives.parameter_line


def set_code(variable):
    """Control lines that drive the code pins with the code in a ngspice variable.

    Vectors made by let belong to the plot of the last analysis, so the code and the logic level
    are kept in variables (set) across analyses.
    """
    lines = []
    for bit in range(model.CODE_BITS):
        lines.append(f"let level = $logic_high * (floor(${variable} / {2 ** bit}) - 2 * floor(${variable} / "
                     f"{2 ** (bit + 1)}))")
        lines.append(f"alter vcode{bit} dc = level")
    return "\n".join(lines)


LOGIC_HIGH = "\n".join(["op", "let high = v(vdd_logic)", 'set logic_high = "$&high"'])


def control_at_code(code, tables=False):
    """Opening of a block deck's control section that holds the DAC at one code.

    With tables, wrdata writes one frequency column with each vector's name.
    """
    lines = [".control", "set num_threads=1"]
    if tables:
        lines += ["set wr_singlescale", "set wr_vecnames"]
    lines += [LOGIC_HIGH, f"set code = {code}", set_code("code")]
    return "\n".join(lines)


def preamble(title, header, netlist, passives, loads, band=model.BAND_5G9, le_emitter=True, lc_collector=True):
    """Title, corner, cells, the top level's parameters and the blocks of every block deck."""
    pin = "band pin high" if band.band_high else "band pin low"
    return f"""model: {title}, {pin}
.include {header}
.include {netlist}
{parameters(passives)}
{blocks(loads, passives, band, le_emitter, lc_collector)}"""


# Input through Lb from 50 ohm and the output into 50 ohm, for the DC decks
TERMINATIONS = """xlb rf_in base_in ind_q10 l={lb}
rsource rf_in 0 50
rload rf_out 0 50"""


def code_transfer_deck(header, netlist, passives, loads):
    head = preamble("code transfer of the bias path", header, netlist, passives, loads)
    return f"""{head}
{TERMINATIONS}
.save @q.xcore.xq2.qnpn13g2[ie] v(sense) v(ref) v(vdd_logic)
.control
set num_threads=1
{LOGIC_HIGH}
set code = 0
repeat {CODES}
{set_code('code')}
  op
  let core = -@q.xcore.xq2.qnpn13g2[ie]
  let sense = v(sense)
  let ref = v(ref)
  echo "core_$code = $&core"
  echo "sense_$code = $&sense"
  echo "ref_$code = $&ref"
  let next = $code + 1
  set code = "$&next"
end
.endc
.end
"""


# The clamps at the pads, each probed alone through an ideal bias inductor from the level the pad
# sits at. The blocks' circuit with its terminations and both clamps gives that level.
PADS = ("rf_in", "rf_out")
ESD_FEED = 1.0


def esd_deck(header, netlist, passives, loads, code, band=model.BAND_5G9):
    head = preamble(f"rf_esd at the pads at code {code}", header, netlist, passives, loads, band)
    f = band.f_noise
    probes = []
    levels = []
    for pad in PADS:
        probes.append(f"""xesd_{pad} vcc 0 {pad} rf_esd
xprobe_{pad} vcc 0 probe_{pad} rf_esd
lfeed_{pad} probe_{pad} bias_{pad} {ESD_FEED:g}
vbias_{pad} bias_{pad} 0 dc 0
idrive_{pad} 0 probe_{pad} dc 0 ac 1""")
        levels.append(f"""let level = v({pad})
echo "esd_{pad}_dc_v = $&level"
alter vbias_{pad} dc = level""")
    vectors = " ".join(f"v(probe_{pad})" for pad in PADS)
    noise = []
    for pad in PADS:
        noise.append(f"""noise v(probe_{pad}) idrive_{pad} lin 1 {f:g} {f:g}
let density = onoise_spectrum
echo "esd_{pad}_noise_v = $&density"
""")
    return f"""{head}
{TERMINATIONS}
cw_rf_in rf_in 0 {passives.rf_in_load:g}
{chr(10).join(probes)}
{control_at_code(code, tables=True)}
op
{chr(10).join(levels)}
ac dec 60 1e8 2e10
wrdata esd_{band.tag}_sweep.txt {vectors}
ac lin {band.points} {band.edges[0]:g} {band.edges[1]:g}
wrdata esd_{band.tag}_band.txt {vectors}
ac lin 1 {f:g} {f:g}
wrdata esd_{band.tag}_point.txt {vectors}
{''.join(noise)}.endc
.end
"""


def esd_blocks(folder, figures, band=model.BAND_5G9):
    """The clamps at both pads from the ESD deck's tables and noise figures in one band."""
    names = [f"v(probe_{pad})" for pad in PADS]
    tables = [read_table(Path(folder) / f"esd_{band.tag}_{part}.txt", names) for part in ("sweep", "band", "point")]
    f = np.concatenate([table["f"] for table in tables])
    order = np.argsort(f, kind="stable")
    keep = np.concatenate([[True], np.diff(f[order]) > 0])
    blocks = {}
    for pad, name in zip(PADS, names):
        probe = np.concatenate([table[name] for table in tables])[order][keep]
        point = tables[2]
        noise_f = float(point["f"][0])
        y, current = model.esd_from_probe(point["f"], point[name], ESD_FEED, noise_f,
                                          finite(figures, f"esd_{pad}_noise_v")[0])
        blocks[pad] = model.EsdBlock(f=f[order][keep], y=model.esd_from_probe(f[order][keep], probe, ESD_FEED),
                                     noise_f=noise_f, noise_y=complex(y[0]), noise_current=current)
    return model.Pads(**blocks)


def dc_resistance(inductance):
    """The lumped inductor's loss at DC, at Q 10 whatever Q the model closes it with."""
    return model.inductor_impedance(0.0, inductance)[0].real


def drop_lines(sources):
    """Sets each short's source to its inductor's DC drop, which the short would otherwise lose.

    sources holds (source, resistance) pairs.
    """
    lines = ["op"]
    for index, (source, resistance) in enumerate(sources):
        lines.append(f"let drop{index} = i({source}) * {resistance:.6g}")
    for index, (source, _) in enumerate(sources):
        lines.append(f"alter {source} dc = drop{index}")
    lines.append("op")
    return "\n".join(lines)


# ngspice puts z0 in series with a port's source at DC too, so the emitter and collector ports are
# coupled through large capacitors and their DC currents flow through large inductors with Le's and
# Lc's loss. Each inductor's branch lies across its own port and is taken out of its Y afterwards.
PORT_BLOCK = 1.0
PORT_FEED = 1e-3


def y_names(prefix="Y"):
    return " ".join(f"{prefix}_{i}_{j}" for i in range(1, model.PORTS + 1) for j in range(1, model.PORTS + 1))


def core_deck(header, netlist, passives, loads, code, band=model.BAND_5G9):
    head = preamble(f"four-port of lna_core with lna_load at code {code}", header, netlist, passives, loads,
                    band, le_emitter=False, lc_collector=False)
    f = band.f_noise
    return f"""{head}
vport1 base_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
vport3 port3 degen dc 0 ac 0 portnum 3 z0 50
cport3 emit port3 {PORT_BLOCK:g}
lfeed3 emit feed3 {PORT_FEED:g}
rfeed3 feed3 degen {dc_resistance(passives.le):.6g} noisy=0
vport4 port4 col dc 0 ac 0 portnum 4 z0 50
cport4 feed port4 {PORT_BLOCK:g}
lfeed4 feed feed4 {PORT_FEED:g}
rfeed4 feed4 col {dc_resistance(passives.lc):.6g} noisy=0
{control_at_code(code, tables=True)}
sp dec 60 1e8 2e10
wrdata core_{band.tag}_sweep.txt {y_names()}
sp lin {band.points} {band.edges[0]:g} {band.edges[1]:g}
wrdata core_{band.tag}_band.txt {y_names()}
sp lin 1 {f:g} {f:g} 1
wrdata core_{band.tag}_noise.txt {y_names()} {y_names("Cy")}
echo "core_deck_done = 1"
.endc
.end
"""


def extractor_deck(header, netlist, passives, loads, code, sources, band=model.BAND_5G9):
    """The core two-port with its emitter and collector ports shorted, from four source impedances in .noise."""
    f = band.f_noise
    omega = 2 * math.pi * f
    steps = []
    for index, zs in enumerate(sources):
        steps.append(f"""alter rs = {zs.real:.6g}
alter ls = {max(zs.imag / omega, 1e-15):.6g}
noise v(rf_out) vs lin 1 {f:g} {f:g}
let in2 = inoise_spectrum^2
echo "inoise2_{index} = $&in2"
""")
    head = preamble(f"noise parameters of the core two-port at code {code}", header, netlist, passives, loads,
                    band, le_emitter=False, lc_collector=False)
    return f"""{head}
vshort emit degen 0
vshortc feed col 0
vs src 0 dc 0 ac 1
rs src s1 50 noisy=0
ls s1 base_in 1e-15
rload rf_out 0 50 noisy=0
{control_at_code(code)}
{drop_lines([('vshort', dc_resistance(passives.le)), ('vshortc', dc_resistance(passives.lc))])}
{''.join(steps)}
.endc
.end
"""


def tone_amplitude(level):
    """EMF amplitude of a tone of this available power (dBm) from 50 ohm."""
    return math.sqrt(8 * model.Z0 * 10 ** (level / 10) * 1e-3)


def two_tone_deck(header, netlist, passives, loads, code, levels=None, band=model.BAND_5G9, stem="two_tone",
                  first=0):
    """Two tones from 50 ohm through the rf_in wire load, its clamp and Lb into the core, the output
    with its clamp into 50 ohm; one run at each level, each a window of whole periods of both.
    The runs write stem_N.txt, N counting from first."""
    levels = TONE_LEVELS if levels is None else levels
    f1 = band.f_noise
    f2 = f1 + TONE_SPACING
    settle = 10e-9
    window = 1 / TONE_SPACING
    runs = []
    for index, level in enumerate(levels):
        amplitude = tone_amplitude(level)
        runs.append(f"""alter @vtone1[sin] = [ 0 {amplitude:.6g} {f1:g} ]
alter @vtone2[sin] = [ 0 {amplitude:.6g} {f2:g} ]
tran {TONE_STEP:g} {settle + window:g} {settle:g} {TONE_STEP:g}
linearize v(base_in) v(rf_out)
wrdata {stem}_{first + index}.txt v(base_in) v(rf_out)
""")
    clamps = "\n".join(f"xesd_{pad} vcc 0 {pad} rf_esd" for pad in PADS)
    head = preamble(f"two-tone runs of the core with its load at code {code}", header, netlist, passives, loads,
                    band)
    return f"""{head}
xlb rf_in base_in ind_q10 l={{lb}}
cw_rf_in rf_in 0 {passives.rf_in_load:g}
{clamps}
vtone1 tone1 0 dc 0 sin(0 1m {f1:g})
vtone2 tone2 tone1 dc 0 sin(0 1m {f2:g})
rsource tone2 rf_in 50
rload rf_out 0 50
.save v(base_in) v(rf_out) v(vdd_logic)
.option reltol=1e-5
{control_at_code(code, tables=True)}
op
{''.join(runs)}echo "two_tone_runs = {len(levels)}"
.endc
.end
"""


def mismatch_deck(header, netlist, passives, loads, code, latch_inputs):
    """Bias path at two codes around the trim, and one latch decision at each differential input."""
    latches = []
    for index, difference in enumerate(latch_inputs):
        latches.append(f"""xlatch{index} vdd_logic 0 clk inp{index} inn{index} comp{index} strongarm_latch
vinp{index} inp{index} 0 {0.2 + difference / 2:.9g}
vinn{index} inn{index} 0 {0.2 - difference / 2:.9g}
cload{index} comp{index} 0 10f""")
    saves = " ".join(f"v(xlatch{index}.fp) v(xlatch{index}.fn)" for index in range(len(latch_inputs)))
    measures = []
    for index in range(len(latch_inputs)):
        measures.append(f"""let common{index} = (v(xlatch{index}.fp) + v(xlatch{index}.fn)) / 2
meas tran when{index} when common{index} = {LATCH_LEVEL} rise=1
let difference{index} = v(xlatch{index}.fp) - v(xlatch{index}.fn)
set instant = "$&when{index}"
meas tran split{index} find difference{index} at=$instant
echo "latch_split_{index} = $&split{index}"
""")
    head = preamble("bias path and latch with mismatch", header, netlist, passives, loads)
    return f"""{head}
{TERMINATIONS}
vclk clk_src 0 pulse(0 {{vdd_logic}} 20n 0.2n 0.2n 40n 100n)
rclk clk_src clk 100
{chr(10).join(latches)}
.save @q.xcore.xq2.qnpn13g2[ie] v(sense) v(ref) v(vdd_logic) {saves}
.option method=gear reltol=1e-5 vntol=1e-7 abstol=1e-14
{control_at_code(code)}
op
let core = -@q.xcore.xq2.qnpn13g2[ie]
let margin = v(ref) - v(sense)
echo "core_at_0 = $&core"
echo "margin_at_0 = $&margin"
tran 20p 40n
{''.join(measures)}
.endc
.end
"""


LATCH_LEVEL = 0.45
LATCH_PROBE = 1e-3


def read_table(path, columns):
    """Columns of a wrdata file (frequency, then real and imaginary of each named vector)."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError(f"{path} holds no data")
    header = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: garbled number") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path}: rows do not match the header")
    result = {"f": data[:, 0]}
    for name in columns:
        positions = [index for index, word in enumerate(header) if word.lower() == name.lower()]
        if len(positions) == 2:
            result[name] = data[:, positions[0]] + 1j * data[:, positions[1]]
        elif len(positions) == 1:
            result[name] = data[:, positions[0]]
        else:
            raise SimulationError(f"{path} has no column {name}")
    return result


def matrix(table, prefix, size=model.PORTS):
    return np.stack([np.stack([table[f"{prefix}_{i}_{j}"] for j in range(1, size + 1)], axis=-1)
                     for i in range(1, size + 1)], axis=-2)


def core_block(folder, passives, band=model.BAND_5G9):
    """The core's four-port in one band from the core deck's tables, the feed branches taken out."""
    names = y_names().split()
    folder = Path(folder)
    sweep = read_table(folder / f"core_{band.tag}_sweep.txt", names)
    in_band = read_table(folder / f"core_{band.tag}_band.txt", names)
    point = read_table(folder / f"core_{band.tag}_noise.txt", names + y_names("Cy").split())
    f = np.concatenate([sweep["f"], in_band["f"], point["f"]])
    y = np.concatenate([matrix(sweep, "Y"), matrix(in_band, "Y"), matrix(point, "Y")])
    order = np.argsort(f, kind="stable")
    f, y = f[order], y[order]
    keep = np.concatenate([[True], np.diff(f) > 0])
    f, y = f[keep], y[keep].copy()
    noise_y = matrix(point, "Y")[0].copy()
    for port, inductance in ((2, passives.le), (3, passives.lc)):
        y[:, port, port] -= feed_admittance(f, inductance)
        noise_y[port, port] -= feed_admittance(point["f"], inductance)[0]
    return model.CoreBlock(f=f, y=y, noise_f=float(point["f"][0]), noise_y=noise_y,
                           noise_cy=matrix(point, "Cy")[0])


def feed_admittance(f, inductance):
    return 1 / (dc_resistance(inductance) + 2j * math.pi * np.asarray(f) * PORT_FEED)


def code_transfer(figures):
    arrays = {}
    for name in ("core", "sense", "ref"):
        arrays[name] = np.array(finite(figures, *[f"{name}_{code}" for code in range(CODES)]))
    return arrays


def mismatch_samples(header_path, header_text, netlist, passives, loads, code, transfer, folder, samples):
    """Latch preamp gain and offsets, and the bias path's shifts at the trimmed code, over seeded samples."""
    nominal = run(mismatch_deck(header_path, netlist, passives, loads, code, [0.0, LATCH_PROBE]),
                  folder, "mismatch_nominal")
    split_zero, split_probe = finite(nominal, "latch_split_0", "latch_split_1")
    latch_gain = (split_probe - split_zero) / LATCH_PROBE
    if not abs(latch_gain) > 1:
        raise SimulationError(f"latch preamp gain {latch_gain} is below one")
    core_nominal, margin_nominal = finite(nominal, "core_at_0", "margin_at_0")
    gains, offsets, latch = [], [], []
    for seed in range(1, samples + 1):
        sample_header = folder / f"header_seed{seed}.spice"
        sample_header.write_text(mismatch_header(header_text, seed))
        result = run(mismatch_deck(sample_header, netlist, passives, loads, code, [0.0]),
                     folder, f"mismatch_seed{seed}")
        core_sample, margin_sample, split = finite(result, "core_at_0", "margin_at_0", "latch_split_0")
        gains.append(core_sample / core_nominal - 1)
        offsets.append(margin_sample - margin_nominal)
        latch.append(-(split - split_zero) / latch_gain)
    print(f"latch_gain = {latch_gain:.6g}")
    return model.TrimBlocks(core=transfer["core"], sense=transfer["sense"], ref=transfer["ref"],
                            gain=np.array(gains), offset=np.array(offsets), latch=np.array(latch))


def two_tone_amplitudes(folder, index, input_node="base_in", stem="two_tone", f1=model.F_RF):
    """Fundamental and larger IM3 amplitude at rf_out, and the fundamental at the input node if one is named."""
    names = ["v(rf_out)"] + ([f"v({input_node})"] if input_node else [])
    wave = read_table(Path(folder) / f"{stem}_{index}.txt", names)
    f2 = f1 + TONE_SPACING
    at_output = model.tone_amplitudes(wave["f"], wave["v(rf_out)"], (f1, f2, 2 * f1 - f2, 2 * f2 - f1))
    drive = model.tone_amplitudes(wave["f"], wave[names[1]], (f1,))[0] if input_node else None
    return at_output[0], max(at_output[2], at_output[3]), drive


def tone_gain_db(fundamental, level):
    """Transducer gain of one tone: output power into 50 ohm over the available power."""
    return 20 * math.log10(2 * fundamental / tone_amplitude(level))


def intercept(header_path, netlist, passives, loads, code, core, pads, temperature, folder, levels=None,
              band=model.BAND_5G9):
    """IIP3 from the core's two-tone runs through the input network, referred to the source's
    available power by lines of slope 1 and 3 over the levels, moved down where the slopes are not.

    The drive that reaches the core's input at the lowest level is also set against the linear
    model's, as a check on the input network and the clamp.
    """
    levels = TONE_LEVELS if levels is None else levels
    stem = f"two_tone_{band.tag}"
    runs, fundamentals, drives = [], {}, {}

    def measure(new):
        first = len(runs)
        run(two_tone_deck(header_path, netlist, passives, loads, code, new, band, stem, first), folder,
            stem if first == 0 else f"{stem}_from_{first}", timeout=TWO_TONE_TIMEOUT)
        runs.extend(new)
        tones = []
        for index, level in enumerate(new, start=first):
            fundamental, intermod, drive = two_tone_amplitudes(folder, index, stem=stem, f1=band.f_noise)
            fundamentals[level] = fundamental
            drives[level] = drive / tone_amplitude(level)
            tones.append((fundamental, intermod))
        return tones

    fit = model.stepped_intercept(measure, levels)
    lowest = fit["level_low_dbm"]
    transfer = abs(model.input_transfer(core, passives, pads, temperature, band.f_noise))
    return {"iip3_dbm": fit["iip3_dbm"], "im3_slope": fit["im3_slope"], "gain_slope": fit["gain_slope"],
            "tone_gain_db": tone_gain_db(fundamentals[lowest], lowest),
            "input_transfer_error_db": 20 * math.log10(drives[lowest] / transfer),
            "level_low_dbm": lowest, "level_high_dbm": fit["level_high_dbm"]}


def corner():
    """The corner's header, cells and temperature (K) from the sign-off tool's environment."""
    header_path = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header_path or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    return header_path, netlist, float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15


def trimmed_code(header_path, netlist, passives, loads, folder):
    """The code transfer of the bias path and the code that the SAR settles to without mismatch."""
    figures = run(code_transfer_deck(header_path, netlist, passives, loads), folder, "code_transfer")
    transfer = code_transfer(figures)
    margin = transfer["ref"] - transfer["sense"]
    return model.sar_search(lambda trial: margin[trial] > 0), transfer


def rf_blocks(header_path, netlist, passives, loads, code, folder, band=model.BAND_5G9):
    """The core's four-port with its noise as ngspice's .sp gives it, and the clamps at both pads, in one band."""
    run(core_deck(header_path, netlist, passives, loads, code, band), folder, f"core_{band.tag}")
    measured = core_block(folder, passives, band)
    esd = run(esd_deck(header_path, netlist, passives, loads, code, band), folder, f"esd_{band.tag}")
    return measured, esd_blocks(folder, esd, band), esd


def noise_block(header_path, netlist, passives, loads, code, measured, folder, band=model.BAND_5G9):
    """The core with the two-port block of its noise (emitter and collector ports shorted) from the
    extractor in place of ngspice's .sp."""
    extracted = run(extractor_deck(header_path, netlist, passives, loads, code, EXTRACTOR_SOURCES, band),
                    folder, f"extractor_{band.tag}")
    points = [(1 / zs, noise_factor(finite(extracted, f"inoise2_{index}")[0], zs.real))
              for index, zs in enumerate(EXTRACTOR_SOURCES)]
    noise_cy = measured.noise_cy.copy()
    noise_cy[:2, :2] = model.cy_from_noise_params(measured.noise_y[:2, :2], extract(points))
    return dataclasses.replace(measured, noise_cy=noise_cy)


# Inductor Q swept by the inductor_q record, stated at 5.9 GHz
INDUCTOR_Q = (8, 9, 10, 11, 12, 13, 14, 15)
Q_FIGURES = ("nf_db", "s21_band_min_db")


def q_figures(blocks, passives, temperature, qualities=INDUCTOR_Q):
    """NF and least S21 in each band with Lb, Le and Lc all at each Q, from the same block results."""
    figures = {}
    for q in qualities:
        at_q = dataclasses.replace(passives, q=float(q))
        for band_blocks in blocks:
            rf = model.rf_figures(band_blocks.core, at_q, band_blocks.pads, temperature, band_blocks.band)
            for name in Q_FIGURES:
                figures[f"q{q:g}_{band_blocks.band.figure(name)}"] = rf[name]
    return figures


def band_report(band, rf, from_extractor, from_sp, nf_transistors):
    """A band's figures under its names; the 5.9 GHz band keeps the names it has always had."""
    figures = {
        "nf_model_db": rf["nf_db"],
        "nf_transistors_db": nf_transistors,
        "nf_difference_db": rf["nf_db"] - nf_transistors,
        "nf_error_db": abs(rf["nf_db"] - nf_transistors),
        "nf_core_db": rf["nf_core_db"], "nf_front_share_db": rf["nf_front_share_db"],
        "s21_db": rf["s21_db"], "s11_db": rf["s11_db"], "s22_db": rf["s22_db"],
        "s21_band_min_db": rf["s21_band_min_db"], "s11_band_max_db": rf["s11_band_max_db"],
        "k_min": rf["k_min"], "mu_min": rf["mu_min"],
        "core_nfmin_db": from_extractor.nfmin_db, "core_rn_ohm": from_extractor.rn,
        "core_ropt_ohm": from_extractor.ropt, "core_xopt_ohm": from_extractor.zopt.imag,
        "core_nfmin_sp_difference_db": from_sp.nfmin_db - from_extractor.nfmin_db,
        "tank_resonance_ghz": rf["tank_resonance_ghz"],
    }
    report = {band.figure(name): value for name, value in figures.items()}
    report[f"k_{band.tag}"] = rf["k_point"]
    return report


def package_report(band, figures):
    infix = f"{band.suffix}_" if band.suffix else ""
    return {f"package_model_{infix}{name}": value for name, value in figures.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/model"))
    parser.add_argument("--samples", type=int, default=MISMATCH_SAMPLES)
    parser.add_argument("--rf-only", action="store_true", help="leave out the mismatch samples and the trim")
    parser.add_argument("--no-linearity", action="store_true", help="leave out the two-tone runs and IIP3")
    parser.add_argument("--q-sweep", action="store_true",
                        help="also NF and S21 in both bands with every inductor at each Q of INDUCTOR_Q")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="a top-level parameter in place of its value (lb, le), for what-if records")
    parser.add_argument("--q-table", nargs=2, metavar=("FOLDER", "TABLE"),
                        help="no runs: write the inductor_q record's table from a signoff sim folder")
    parser.add_argument("--plot", help="PNG beside the --q-table table")
    args = parser.parse_args(argv)
    if args.q_table:
        return q_table(*args.q_table, plot=args.plot)

    header_path, netlist, temperature = corner()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    overrides = dict(item.split("=", 1) for item in args.set)
    passives, loads = top_level(overrides=overrides)
    header_text = Path(header_path).read_text()

    # Code transfer and nominal trim, band pin low; the bias does not depend on the band
    code, transfer = trimmed_code(header_path, netlist, passives, loads, folder)
    print(f"model_code = {code}")

    # Mismatch samples of the bias path and the latch
    trim = {}
    if not args.rf_only:
        trim_blocks = mismatch_samples(header_path, header_text, netlist, passives, loads, code, transfer,
                                       folder, args.samples)
        trim = model.trim_figures(trim_blocks)
        errors = model.trim_monte_carlo(trim_blocks)
        np.savetxt(folder / "trim_errors.csv", errors, fmt="%.5f", header="residual core-current error, %")

    # RF blocks in both bands: four-port of the core and its noise, and the clamps at the pads. The
    # two-port block of the core's noise comes from the extractor, its correlation with the emitter
    # and collector ports from ngspice's .sp.
    results, noise, esd = {}, {}, {}
    for band in model.BANDS:
        measured, pads, esd[band.tag] = rf_blocks(header_path, netlist, passives, loads, code, folder, band)
        core = noise_block(header_path, netlist, passives, loads, code, measured, folder, band)
        results[band.tag] = model.BandBlocks(band, core, pads)
        noise[band.tag] = (model.core_noise_params(core, passives, temperature),
                           model.core_noise_params(measured, passives, temperature))
    blocks = model.every_band(results)

    # Transistors: the whole LNA's .noise in both bands, trimmed by the RF benches' search
    whole = run(transistor_deck(header_path, netlist, passives.instance_parameters), folder, "transistors")
    nf_transistors = dict(zip((band.tag for band in model.BANDS), finite(whole, "nf_db", "nf_5g2_db")))
    trim_code_transistors = finite(whole, "trim_code")[0]

    # Package: the RF bond wires, lb_bond out of Lb, and the ground downbonds
    package = package_parts()
    in_package = top_level(overrides=dict(overrides, lb_bond=f"{package.lb_bond:.9g}"))[0]

    report = {}
    for band_blocks in blocks:
        band = band_blocks.band
        rf = model.rf_figures(band_blocks.core, passives, band_blocks.pads, temperature, band)
        report.update(band_report(band, rf, *noise[band.tag], nf_transistors[band.tag]))
        if band == model.BAND_5G9:
            report["transistor_trim_code"] = trim_code_transistors
            report.update(esd_figures(band_blocks.pads, esd[band.tag]))
    for band_blocks in blocks:
        report.update(package_report(band_blocks.band, model.package_figures(
            band_blocks.core, in_package, band_blocks.pads, package, temperature, band_blocks.band)))
    if args.q_sweep:
        report.update(q_figures(blocks, passives, temperature))
    for name, value in report.items():
        print(f"{name} = {value:.6g}", flush=True)

    # Linearity: two tones through the input network into the core, in each band
    if not args.no_linearity:
        for band_blocks in blocks:
            band = band_blocks.band
            figures = intercept(header_path, netlist, passives, loads, code, band_blocks.core, band_blocks.pads,
                                temperature, folder, band=band)
            figures["iip3_level_low_dbm"] = figures.pop("level_low_dbm")
            figures["iip3_level_high_dbm"] = figures.pop("level_high_dbm")
            for name, value in figures.items():
                print(f"{band.figure(name)} = {value:.6g}", flush=True)

    for name, value in trim.items():
        print(f"{name} = {value:.6g}")
    return 0


def esd_figures(pads, esd):
    """Each clamp's DC level, its capacitance and series resistance at 5.9 GHz and its noise current."""
    omega = 2 * math.pi * pads.rf_in.noise_f
    figures = {}
    for pad in PADS:
        clamp = getattr(pads, pad)
        figures[f"esd_{pad}_dc_v"] = finite(esd, f"esd_{pad}_dc_v")[0]
        figures[f"esd_{pad}_ff"] = clamp.noise_y.imag / omega * 1e15
        figures[f"esd_{pad}_ohm"] = (1 / clamp.noise_y).real
        figures[f"esd_{pad}_noise_pa"] = math.sqrt(clamp.noise_current) * 1e12
    return figures


def transistor_deck(header, netlist, parameters="", top=TOP_LEVEL):
    """The whole LNA's .noise at 5.9 GHz with the band pin low, then at 5.2 GHz with it high, as
    benches/noise.sp and benches/noise_5g2.sp run them."""
    pins = " ".join("0" if pin == "vss" else pin for pin in top_ports(top))
    f = model.BAND_5G2.f_noise
    return f"""model: the whole LNA's noise figure on transistors in both bands
.include {header}
.include {netlist}
.include {ROOT}/spice/finebias_lna.spice
xdut {pins} finebias_lna {parameters}
.include {ROOT}/benches/fixture.inc
.include {ROOT}/benches/nf_measure.inc

.control
alter vband dc = $logic_high
noise v(rf_out) vsource lin 1 {f:g} {f:g}
let nf_5g2_db = db(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)) / 2
echo "nf_5g2_db = $&nf_5g2_db"
.endc
.end
"""


# Package of benches/package.inc

def package_parts(path=PACKAGE, top=TOP_LEVEL):
    """The RF bond wires, the ground downbonds with their couplings, and lb_bond, read from the package."""
    text = re.sub(r"^\.include \$ROOT/(\S+)$", lambda match: (ROOT / match.group(1)).read_text(),
                  Path(path).read_text(), flags=re.M)
    text = re.sub(r"^\.control$.*?^\.endc$", "", text, flags=re.M | re.S)
    text = re.sub(r"\n\+", " ", text)
    numbers = {}
    for line in re.findall(r"^\.param (.+)$", text, re.M):
        for name, value in re.findall(r"(\w+)=(\S+)", line):
            numbers[name.lower()] = evaluate(value, numbers)
    dut = re.findall(r"^xdut (.+) finebias_lna(.*)$", text, re.M)
    if len(dut) != 1:
        raise model.ModelError(f"{path} must instantiate finebias_lna once as xdut")
    pins = dict(zip(top_ports(top), dut[0][0].split()))
    bond = re.findall(r"lb_bond=(\S+)", dut[0][1])
    if len(bond) != 1 or not {"vss", "rf_in", "rf_out"} <= pins.keys():
        raise model.ModelError(f"{path}: xdut must give lb_bond and reach vss, rf_in and rf_out")
    elements = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0][0].lower() in "rlk":
            elements[words[0].lower()] = (words[1].lower(), words[2].lower(), evaluate(words[3], numbers))
    ports = dict(re.findall(r"^vport(\d) (\S+) 0 .*portnum", text, re.M))
    if set(ports) != {"1", "2"}:
        raise model.ModelError(f"{path} must hold ports 1 and 2")

    # ground downbonds: an inductor from the IP's vss, then a resistor to board ground
    wires = [name for name, (first, second, _) in elements.items() if name[0] == "l" and pins["vss"] in (first, second)]
    resistances = []
    for name in wires:
        first, second, _ = elements[name]
        far = second if first == pins["vss"] else first
        ends = [value for other, (a, b, value) in elements.items()
                if other[0] == "r" and {a, b} == {far, "0"}]
        if len(ends) != 1:
            raise model.ModelError(f"{path}: ground wire {name} does not end in one resistor to node 0")
        resistances.append(ends[0])
    if not wires:
        raise model.ModelError(f"{path} holds no ground wire on {pins['vss']}")
    inductance = np.diag([elements[name][2] for name in wires])
    for name, (first, second, k) in elements.items():
        if name[0] == "k" and first in wires and second in wires:
            i, j = wires.index(first), wires.index(second)
            inductance[i, j] = inductance[j, i] = k * math.sqrt(inductance[i, i] * inductance[j, j])
    return model.Package(rf_in=series_wire(elements, pins["rf_in"], ports["1"].lower(), path),
                         rf_out=series_wire(elements, pins["rf_out"], ports["2"].lower(), path),
                         ground_resistance=np.array(resistances), ground_inductance=inductance,
                         lb_bond=evaluate(bond[0], numbers))


def series_wire(elements, start, end, path):
    """Resistance and inductance of the chain of resistors and inductors from the pad to the port."""
    resistance = inductance = 0.0
    node, used = start, set()
    while node != end:
        steps = [name for name, (a, b, _) in elements.items()
                 if name[0] in "rl" and name not in used and node in (a, b)]
        if len(steps) != 1:
            raise model.ModelError(f"{path}: no single wire from {start} to {end} at {node}")
        name = steps[0]
        used.add(name)
        a, b, value = elements[name]
        node = b if node == a else a
        if name[0] == "r":
            resistance += value
        else:
            inductance += value
    return resistance, inductance


# Record of NF and S21 against inductor Q

Q_COLUMNS = ["corner", "q", "nf_db", "s21_band_min_db", "nf_5g2_db", "s21_5g2_band_min_db", "status"]


def q_table(folder, table, plot=None):
    """The inductor_q record's table, one row per corner and Q; written whatever failed, then 1 if any did."""
    from .records import RecordError, runs

    try:
        found = runs(folder, "inductor_q")
    except RecordError as error:
        found = [("none", {}, str(error))]
    rows = []
    for corner_name, values, note in found:
        for q in INDUCTOR_Q:
            row = {"corner": corner_name, "q": q}
            for band in model.BANDS:
                for name in Q_FIGURES:
                    key = f"q{q:g}_{band.figure(name)}"
                    if key in values:
                        row[band.figure(name)] = values[key]
            missing = [column for column in Q_COLUMNS[2:-1] if column not in row]
            row["status"] = "ok" if not note and not missing else "failed: " + (note or "no " + ", ".join(missing))
            rows.append(row)
    table = Path(table)
    table.parent.mkdir(parents=True, exist_ok=True)
    with table.open("w") as handle:
        handle.write(",".join(Q_COLUMNS) + "\n")
        for row in rows:
            cells = [row.get(column, "") for column in Q_COLUMNS]
            handle.write(",".join(f"{cell:.4g}" if isinstance(cell, float) else str(cell) for cell in cells) + "\n")
    good = [row for row in rows if row["status"] == "ok"]
    if plot and good:
        q_plot(good, plot)
    failed = len({row["corner"] for row in rows if row["status"] != "ok"})
    print(f"inductor_q: {len(good)} of {len(rows)} rows recorded in {table}")
    if failed:
        print(f"inductor_q: {failed} corner runs failed", file=sys.stderr)
    return 1 if failed else 0


def q_plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    for index, corner_name in enumerate(dict.fromkeys(row["corner"] for row in rows)):
        mine = [row for row in rows if row["corner"] == corner_name]
        q = [row["q"] for row in mine]
        for band, style in zip(model.BANDS, ("-", "--")):
            label = f"{corner_name}, {band.f_noise / 1e9:g} GHz"
            for axis, name in zip(axes, ("nf_db", "s21_band_min_db")):
                axis.plot(q, [row[band.figure(name)] for row in mine], style, color=f"C{index}", marker="o",
                          markersize=4, label=label)
    axes[0].set(xlabel="inductor Q at 5.9 GHz", ylabel="NF (dB)", title="NF, model")
    axes[1].set(xlabel="inductor Q at 5.9 GHz", ylabel="least S21 in band (dB)", title="S21, model")
    for axis in axes:
        axis.grid(True, linewidth=0.4)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ExtractionError, model.ModelError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
