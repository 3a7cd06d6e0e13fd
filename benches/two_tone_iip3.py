"""Input intercept of the whole LNA from the two-tone run's output waveforms."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from finebias import model  # noqa: E402
from finebias.model_bench import read_table  # noqa: E402
from finebias.spice import SimulationError  # noqa: E402

F1 = 5.9e9
F2 = 5.95e9
LEVELS = {"m30": -30.0, "m25": -25.0}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    tones = (F1, F2, 2 * F1 - F2, 2 * F2 - F1)
    results = {}
    for name, level in LEVELS.items():
        wave = read_table(folder / f"two_tone_{name}.txt", ["v(rf_out)"])
        amplitudes = model.tone_amplitudes(wave["f"], wave["v(rf_out)"], tones)
        intermod = max(amplitudes[2], amplitudes[3])
        output_dbm = 10 * math.log10(amplitudes[0] ** 2 / (2 * model.Z0) / 1e-3)
        results[name] = (model.iip3_from_tones(amplitudes[0], intermod, level), output_dbm - level,
                         20 * math.log10(intermod))
    print(f"iip3_dbm = {results['m30'][0]:.4f}")
    print(f"iip3_m25_dbm = {results['m25'][0]:.4f}")
    print(f"tone_gain_db = {results['m30'][1]:.4f}")
    print(f"im3_slope = {(results['m25'][2] - results['m30'][2]) / 5:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, model.ModelError, OSError, KeyError) as error:
        print(f"two_tone: {error}", file=sys.stderr)
        sys.exit(1)
