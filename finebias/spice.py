"""Runs ngspice decks and reads the 'name = value' lines they print."""

import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.\[\]()]*)\s*=\s*([-+0-9.eEinfNa]+)\s*$")
KIT_SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


class SimulationError(RuntimeError):
    pass


def corner_header(process="tt", res="typ", temp=27.0):
    """Model lines of one corner, for runs outside the sign-off tool."""
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        return f".include {header}\n"
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = [f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerMOShv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{res}",
             f".lib {models}/cornerCAP.lib cap_{res}",
             f".lib {models}/cornerHBT.lib hbt_{res}",
             f".temp {temp}"]
    return "\n".join(lines) + "\n"


def fatal_lines(log):
    """Lines of an ngspice log that void the run.

    A singular matrix at the start of an operating point is mended by gmin stepping, so only
    singular-matrix warnings that outnumber the completed steppings count. ngspice tries dynamic
    gmin stepping, then true gmin stepping, then source stepping, and a rung that fails is mended
    when a later rung of the same ladder completes. A failed rung that no later rung of its ladder
    mends, and a failed source stepping, void the run.
    """
    fatal = [line for line in log.splitlines()
             if re.search(r"\berror\b|timestep too small|no convergence|aborted|is not available", line, re.I)
             and "osdi" not in line.lower()]
    fatal += unmended_steppings(log)
    singular = len(re.findall(r"singular matrix", log, re.I))
    mended = len(re.findall(r"(gmin|source) stepping completed", log, re.I))
    if singular > mended:
        fatal.append(f"{singular} singular-matrix warnings, {mended} completed steppings")
    return fatal


def unmended_steppings(log):
    """Failed stepping lines that no later rung of the same ladder completed."""
    unmended, failed = [], []
    for line in log.splitlines():
        if "osdi" in line.lower():
            continue
        if re.search(r"starting dynamic gmin stepping", line, re.I):
            unmended += failed
            failed = []
        elif re.search(r"stepping failed", line, re.I):
            failed.append(line)
            if re.search(r"source stepping failed", line, re.I):
                unmended += failed
                failed = []
        elif re.search(r"(true gmin|source) stepping completed", line, re.I):
            failed = []
    return unmended + failed


def run(deck, folder, name, timeout=600):
    """Writes deck to folder/name.sp, runs ngspice in batch mode and returns the figures it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = folder / ".spiceinit"
    if not spiceinit.exists() and KIT_SPICEINIT.exists():
        spiceinit.write_text(KIT_SPICEINIT.read_text())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout, env=environment)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path} did not finish in {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    fatal = fatal_lines(log)
    if result.returncode != 0 or fatal:
        raise SimulationError(f"{path} failed: " + ("; ".join(fatal[:3]) or f"exit {result.returncode}"))
    return figures_in(log)


def figures_in(text):
    """The 'name = number' lines of a log, as a dictionary."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def finite(figures, *names):
    """The named figures, each of which must be present and finite."""
    values = []
    for name in names:
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            raise SimulationError(f"figure {name} missing or not finite ({value})")
        values.append(value)
    return values
