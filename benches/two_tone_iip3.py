"""Whole-LNA two-tone runs at the corner, and the model's IIP3 from its block runs at the same levels."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from finebias import model, model_bench  # noqa: E402
from finebias.noise_params import ExtractionError  # noqa: E402
from finebias.spice import SimulationError, finite, run  # noqa: E402

DECK = ROOT / "benches/two_tone.sp"


def whole_lna_deck(header, netlist, deck=DECK):
    """The two-tone deck with the corner's header and cells after its title line."""
    title, body = Path(deck).read_text().split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{body.replace('$ROOT', str(ROOT))}"


def whole_lna(header, netlist, folder):
    figures = run(whole_lna_deck(header, netlist), folder, "two_tone", timeout=model_bench.TWO_TONE_TIMEOUT)
    count = int(finite(figures, "two_tone_runs")[0])
    levels = finite(figures, *[f"two_tone_level_{index}" for index in range(count)])
    tones = [model_bench.two_tone_amplitudes(folder, index, input_node=None) for index in range(count)]
    fit = model.intercept_fit(levels, [tone[0] for tone in tones], [tone[1] for tone in tones])
    lowest = levels.index(min(levels))
    return levels, {"iip3_dbm": fit["iip3_dbm"], "im3_slope": fit["im3_slope"], "gain_slope": fit["gain_slope"],
                    "tone_gain_db": model_bench.tone_gain_db(tones[lowest][0], levels[lowest]),
                    "level_low_dbm": min(levels), "level_high_dbm": max(levels),
                    "trim_code": finite(figures, "trim_code")[0]}


def model_intercept(header, netlist, temperature, folder, levels):
    passives, loads = model_bench.top_level()
    code, _ = model_bench.trimmed_code(header, netlist, passives, loads, folder)
    core, pads, _ = model_bench.rf_blocks(header, netlist, passives, loads, code, folder)
    figures = model_bench.intercept(header, netlist, passives, loads, code, core, pads, temperature, folder,
                                    levels)
    return dict({f"model_{name}": value for name, value in figures.items()}, model_code=code)


def main():
    header, netlist, temperature = model_bench.corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/two_tone"))
    folder.mkdir(parents=True, exist_ok=True)

    # Whole LNA first, so that its figures stand in the log if the model fails
    levels, whole = whole_lna(header, netlist, folder)
    for name, value in whole.items():
        print(f"{name} = {value:.6g}", flush=True)

    # The model's block runs at the same levels, in a folder of their own
    figures = model_intercept(header, netlist, temperature, folder / "model", levels)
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
