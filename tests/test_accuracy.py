"""scripts/accuracy.py: codes of the decks' options against the tight reference."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import accuracy  # noqa: E402

LENGTH = 4


def log(conversions, stopped_after=None):
    """A run log of N = 4 conversions, {input volts: bits}; the controller's code is the bitstream's."""
    lines = []
    for index, (volts, bits) in enumerate(conversions.items(), start=1):
        if stopped_after is not None and index > stopped_after:
            lines.append("doAnalyses: TRAN:  Timestep too small; time = 1.2e-05, timestep = 1.25e-19: trouble with node")
            break
        lines.append(f"magrest conversion {index} input {volts}")
        lines += [f"magrest decision {index} {k} {bit}" for k, bit in enumerate(bits, start=1)]
        code = sum((LENGTH + 1 - k) * (1 if bit else -1) for k, bit in enumerate(bits, start=1))
        lines.append(f"magrest controller {index} code {code}")
    return "\n".join(lines) + "\n"


def write(out, bench, corner, text):
    """A run under the folder of its side: OUT/tight for the reference runs, OUT/landed for the others."""
    folder = out / ("tight" if bench.endswith("_tight") else "landed") / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck\n")
    (folder / "run.log").write_text(text)


def run(out):
    return accuracy.main([str(out / "landed"), str(out / "tight"), "--length", str(LENGTH)])


def test_equal_and_one_step_pass(tmp_path, capsys):
    # the last decision (weight 1) flips: weighted sums 2 apart, one step
    write(tmp_path, "dc", "tt", log({0.0: [1, 0, 1, 0], 0.3: [1, 1, 0, 1]}))
    write(tmp_path, "dc_tight", "tt", log({0.0: [1, 0, 1, 0], 0.3: [1, 1, 0, 0]}))
    run(tmp_path)
    assert "1 equal, 1 one step apart, 0 more, 0 incomplete" in capsys.readouterr().out


def test_two_steps_fail(tmp_path, capsys):
    # the third decision (weight 2) flips: weighted sums 4 apart
    write(tmp_path, "dc", "tt", log({0.0: [1, 0, 1, 0]}))
    write(tmp_path, "dc_tight", "tt", log({0.0: [1, 0, 0, 0]}))
    with pytest.raises(SystemExit) as stop:
        run(tmp_path)
    assert stop.value.code == 1
    assert "0 equal, 0 one step apart, 1 more" in capsys.readouterr().out


def test_stopped_reference_fails(tmp_path, capsys):
    write(tmp_path, "extremes", "slow", log({0.0: [1, 0, 1, 0], 0.395: [1, 1, 1, 0]}))
    write(tmp_path, "extremes_tight", "slow", log({0.0: [1, 0, 1, 0], 0.395: [1, 1, 1, 0]}, stopped_after=1))
    with pytest.raises(SystemExit) as stop:
        run(tmp_path)
    assert stop.value.code == 1
    assert "1 incomplete" in capsys.readouterr().out


def test_missing_reference_fails(tmp_path, capsys):
    write(tmp_path, "dc", "fast", log({0.0: [1, 0, 1, 0]}))
    with pytest.raises(SystemExit) as stop:
        run(tmp_path)
    assert stop.value.code == 1
    assert "1 incomplete" in capsys.readouterr().out


def test_no_runs_fail(tmp_path):
    with pytest.raises(SystemExit, match="no run folders"):
        run(tmp_path)
