"""Whole-LNA two-tone runs at the corner, and the model's IIP3 from its block runs at the same levels."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from finebias import model, model_bench  # noqa: E402
from finebias.noise_params import ExtractionError  # noqa: E402
from finebias.spice import SimulationError, finite, run  # noqa: E402

DECK = ROOT / "benches/two_tone.sp"


def whole_lna_deck(header, netlist, deck=DECK, band=model.BAND_5G9):
    """The two-tone deck with the corner's header and cells after its title line. In the 5.2 GHz
    band the band pin is raised after the trim search and the tones move to 5.2 and 5.25 GHz."""
    title, body = Path(deck).read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    if band.band_high:
        if body.count("5.95g") != 2 or body.count("5.9g") != 2 or body.count("\n.control\n") != 1:
            raise model.ModelError(f"{deck}: the tones or the control section are not where the 5.2 GHz run expects")
        body = body.replace("5.95g", "5.25g").replace("5.9g", "5.2g")
        body = body.replace("\n.control\n", "\n.control\nalter vband dc = $logic_high\n")
        title = title.replace("5.9 and 5.95 GHz", "5.2 and 5.25 GHz, band pin high")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def whole_lna(header, netlist, folder, band=model.BAND_5G9):
    figures = run(whole_lna_deck(header, netlist, band=band), folder, "two_tone", timeout=model_bench.TWO_TONE_TIMEOUT)
    count = int(finite(figures, "two_tone_runs")[0])
    levels = finite(figures, *[f"two_tone_level_{index}" for index in range(count)])
    tones = [model_bench.two_tone_amplitudes(folder, index, input_node=None, f1=band.f_noise)
             for index in range(count)]
    fit = model.intercept_fit(levels, [tone[0] for tone in tones], [tone[1] for tone in tones])
    lowest = levels.index(min(levels))
    return levels, {"iip3_dbm": fit["iip3_dbm"], "im3_slope": fit["im3_slope"], "gain_slope": fit["gain_slope"],
                    "tone_gain_db": model_bench.tone_gain_db(tones[lowest][0], levels[lowest]),
                    "level_low_dbm": min(levels), "level_high_dbm": max(levels),
                    "trim_code": finite(figures, "trim_code")[0]}


def model_intercept(header, netlist, temperature, folder, levels, band=model.BAND_5G9):
    passives, loads = model_bench.top_level()
    code, _ = model_bench.trimmed_code(header, netlist, passives, loads, folder)
    core, pads, _ = model_bench.rf_blocks(header, netlist, passives, loads, code, folder, band)
    figures = model_bench.intercept(header, netlist, passives, loads, code, core, pads, temperature, folder,
                                    levels, band)
    return dict({f"model_{name}": value for name, value in figures.items()}, model_code=code)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", choices=[band.tag for band in model.BANDS], default=model.BAND_5G9.tag)
    band = {band.tag: band for band in model.BANDS}[parser.parse_args(argv).band]
    header, netlist, temperature = model_bench.corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/two_tone"))
    folder.mkdir(parents=True, exist_ok=True)

    # Whole LNA first, so that its figures stand in the log if the model fails
    levels, whole = whole_lna(header, netlist, folder, band)
    for name, value in whole.items():
        print(f"{name} = {value:.6g}", flush=True)

    # The model's block runs at the same levels, in a folder of their own
    figures = model_intercept(header, netlist, temperature, folder / "model", levels, band)
    figures["iip3_difference_db"] = figures["model_iip3_dbm"] - whole["iip3_dbm"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ExtractionError, model.ModelError, OSError, ValueError) as error:
        print(f"two_tone: {error}", file=sys.stderr)
        sys.exit(1)
