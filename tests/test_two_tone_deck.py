import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import two_tone_iip3  # noqa: E402
from finebias import model  # noqa: E402


def test_low_band_deck_keeps_the_bench_tones():
    deck = two_tone_iip3.whole_lna_deck("header.spice", "cells.spice")
    assert "sin(0 1m 5.9g)" in deck and "sin(0 1m 5.95g)" in deck
    assert "alter vband" not in deck
    assert deck.splitlines()[1] == ".include header.spice"


def test_high_band_deck_raises_the_pin_and_moves_both_tones():
    deck = two_tone_iip3.whole_lna_deck("header.spice", "cells.spice", band=model.BAND_5G2)
    assert "sin(0 1m 5.2g)" in deck and "sin(0 1m 5.25g)" in deck
    assert "5.9g" not in deck and "5.95g" not in deck
    assert ".control\nalter vband dc = $logic_high\n" in deck
    assert "5.2 and 5.25 GHz" in deck.splitlines()[0]


def test_high_band_deck_from_a_deck_without_its_tones_fails(tmp_path):
    deck = tmp_path / "two_tone.sp"
    deck.write_text((ROOT / "benches/two_tone.sp").read_text().replace("5.95g", "6g"))
    with pytest.raises(model.ModelError):
        two_tone_iip3.whole_lna_deck("header.spice", "cells.spice", deck=deck, band=model.BAND_5G2)
