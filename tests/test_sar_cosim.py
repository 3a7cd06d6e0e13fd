"""The SAR through ngspice's d_cosim, against a stand-in loop with known answers."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_sar_in_d_cosim_finds_the_known_codes():
    # The deck names the compiled model relative to the project's root
    result = subprocess.run(["ngspice", "-b", "benches/sar_cosim.sp"], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.e]+)\s*$", result.stdout, re.M))
    assert result.returncode == 0
    assert "Unable to open" not in result.stdout + result.stderr
    assert float(figures["code_reset"]) == 32
    assert float(figures["code_2600ua"]) == 37
    assert float(figures["code_2200ua"]) == 12
    assert float(figures["code_3100ua"]) == 63
    assert 0.5 < float(figures["settle_us"]) < 2
    assert float(figures["cosim_failures"]) == 0
