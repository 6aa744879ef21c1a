import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import benchmark  # noqa: E402


def test_stop_time_of_the_convert_deck(tmp_path):
    deck = tmp_path / "convert.sp"
    deck.write_text("Title\n.control\ntran 10n 78.6u uic\n.endc\n")
    assert benchmark.simulated_us(deck) == pytest.approx(78.6)


def test_deck_without_transient_fails(tmp_path):
    deck = tmp_path / "convert.sp"
    deck.write_text("Title\n.control\nop\n.endc\n")
    with pytest.raises(ValueError):
        benchmark.simulated_us(deck)
