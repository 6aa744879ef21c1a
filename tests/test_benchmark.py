import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import benchmark  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "benchmark"


def test_stop_time_of_the_dc_deck(tmp_path):
    deck = tmp_path / "dc.sp"
    deck.write_text("Title\n.control\ntran 10n 145.6u uic\n.endc\n")
    assert benchmark.simulated_us(deck) == pytest.approx(145.6)


def test_deck_without_transient_fails(tmp_path):
    deck = tmp_path / "dc.sp"
    deck.write_text("Title\n.control\nop\n.endc\n")
    with pytest.raises(ValueError):
        benchmark.simulated_us(deck)


def test_counts_of_a_completed_run():
    found = benchmark.counts(CASES / "counts.log")
    assert found == {"iterations": 27352, "points": 6692, "rejected": 1812}


def test_stopped_run_fails():
    with pytest.raises(ValueError, match="stopped"):
        benchmark.counts(CASES / "stopped.log")


def test_missing_count_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "counts.log").read_text().replace("Rejected timepoints = 1812\n", ""))
    with pytest.raises(ValueError, match="rejected"):
        benchmark.counts(log)
