import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "analog_wake"


def run(case, folder):
    """Figures printed by the wake measurement on a case deck, and ngspice's whole output."""
    shutil.copy(CASES / f"{case}.sp", folder)
    shutil.copy(ROOT / "benches" / "analog_wake.inc", folder)
    done = subprocess.run(["ngspice", "-b", f"{case}.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    figures = {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", output, re.MULTILINE)}
    return figures, output


def test_known_settling_times(tmp_path):
    figures, _ = run("settling", tmp_path)
    assert figures["wake_bias1_us"] == pytest.approx(0.09)
    assert figures["wake_bias2_us"] == 0
    assert figures["wake_cm1_us"] == pytest.approx(2.09)
    assert figures["wake_cm2_us"] == pytest.approx(4.09)
    assert figures["wake_control1_us"] == pytest.approx(3.09)
    assert figures["wake_control2_us"] == 0
    assert figures["analog_us"] == pytest.approx(4.09)


def test_slowest_node_in_either_order(tmp_path):
    figures, _ = run("settling_swapped", tmp_path)
    assert figures["wake_cm1_us"] == pytest.approx(4.09)
    assert figures["wake_cm2_us"] == pytest.approx(2.09)
    assert figures["analog_us"] == pytest.approx(4.09)


def test_missing_node_is_an_error(tmp_path):
    _, output = run("missing_vector", tmp_path)
    assert "Error: no such vector as control2" in output
