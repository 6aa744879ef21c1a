from pathlib import Path

import pytest

from magrest import decoder

CASES = "tests/cases/decoder/"


def ideal_loop(volts, length):
    """Bits and final U2 of the ideal loop: a1 = a2 = 1/4, b1 = 4, b2 = 16, Vref = 0.5 V."""
    first, second, bits = 0.0, 0.0, []
    for _ in range(length):
        bit = volts + 4 * first + 16 * second > 0
        bits.append(bit)
        first += (volts - (0.5 if bit else -0.5)) / 4
        second += first / 4
    return bits, second


def read(name):
    with open(CASES + name) as file:
        return file.read()


def test_hand_computed_codes():
    assert decoder.weighted_sum([1, 0, 0, 1]) == 0
    assert decoder.weighted_sum([1, 1, 0, 1]) == 6
    assert decoder.weighted_sum([0, 1, 0, 1]) == -2
    assert decoder.code_volts(6, 4) == pytest.approx(0.3)
    assert decoder.code_volts(-2, 4) == pytest.approx(-0.1)


def test_full_scale_codes():
    assert decoder.weighted_sum([1] * 64) == 2080
    assert decoder.code_volts(2080, 64) == pytest.approx(0.5)
    assert decoder.code_volts(-32896, 256) == pytest.approx(-0.5)


def test_first_decision_weighs_most():
    early = decoder.weighted_sum([1, 0, 0, 0])
    late = decoder.weighted_sum([0, 0, 0, 1])
    assert (early, late) == (-2, -8)


@pytest.mark.parametrize("volts", [-0.3, 0.15, 0.3])
@pytest.mark.parametrize("length", [64, 256])
def test_residue_of_ideal_loop(volts, length):
    bits, second = ideal_loop(volts, length)
    decoded = decoder.code_volts(decoder.weighted_sum(bits), length)
    assert volts - decoded == pytest.approx(32 * second / (length * (length + 1)), abs=1e-12)


def test_errors_from_log():
    results = decoder.decode(decoder.parse(read("four_decisions.log")), 4)
    assert results == pytest.approx({0.0: 0.0, 0.3: 0.3, -0.15: -0.1})
    figures = decoder.errors_pct(results, {"error_p300_pct": 0.3, "error_m150_pct": -0.15})
    assert figures["error_p300_pct"] == pytest.approx(0.0, abs=1e-12)
    assert figures["error_m150_pct"] == pytest.approx(6.25)


def test_zero_code_is_subtracted():
    text = read("four_decisions.log").replace("magrest decision 1 4 1", "magrest decision 1 4 0")
    text = text.replace("controller 1 code 0", "controller 1 code -2")
    results = decoder.decode(decoder.parse(text), 4)
    figures = decoder.errors_pct(results, {"error_p300_pct": 0.3})
    assert figures["error_p300_pct"] == pytest.approx(0.1 / 0.8 * 100)


def test_main_prints_size_of_error(capsys):
    assert decoder.main([CASES + "four_decisions.log", "--length", "4", "--figure", "error_m150_pct=-0.15"]) == 0
    printed = capsys.readouterr().out
    assert "error_m150_pct = 6.25000" in printed
    assert "code -0.100000 V" in printed


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("magrest decision 3 4 1\n", "", "decisions missing [4]"),
        ("magrest decision 2 3 0", "magrest decision 2 3 O", "cannot read"),
        ("magrest decision 2 3 0", "magrest decision 2 3 2", "cannot read"),
        ("magrest decision 2 3 0", "magrest decision 2 3 0 1", "cannot read"),
        ("magrest conversion 2 input 0.3", "magrest conversion 2 was never started", "cannot read"),
        ("controller 2 code 6", "controller 2 code 4", "differs from the bitstream's 6"),
        ("magrest controller 3 code -2\n", "", "presented no code"),
        ("conversion 1 input 0\n", "conversion 1 input 0.05\n", "no zero-input conversion"),
        ("magrest conversion 3 input -0.15", "magrest conversion 3 input 0.3", "converted twice"),
        ("magrest decision 1 1 1", "magrest decision 1 5 1", "out of range [5]"),
        ("magrest controller 3 code -2", "magrest controller 4 code -2", "conversion 4, which the deck never logged"),
        ("magrest controller 2 code 6", "magrest controller 1 code 6", "presented conversion 1 twice"),
    ],
)
def test_broken_logs_fail(old, new, message):
    text = read("four_decisions.log")
    assert old in text
    with pytest.raises(decoder.DecodeError, match=message.replace("[", r"\[").replace("]", r"\]")):
        results = decoder.decode(decoder.parse(text.replace(old, new)), 4)
        decoder.errors_pct(results, {"error_m150_pct": -0.15})


def test_missing_and_empty_logs_fail(tmp_path):
    assert decoder.main([str(tmp_path / "absent.log")]) == 1
    empty = tmp_path / "empty.log"
    empty.write_text("ngspice ran, but logged no conversion\n")
    assert decoder.main([str(empty)]) == 1


def test_missing_figure_input_fails():
    assert decoder.main([CASES + "four_decisions.log", "--length", "4", "--figure", "error_p200_pct=0.2"]) == 1


@pytest.mark.parametrize("deck", sorted(decoder.DECK_FIGURES))
def test_deck_figures_follow_the_decks_inputs(deck):
    # benches/DECK.inc lists its inputs on its compose line; every figure's input must be one of them
    text = (Path(__file__).resolve().parent.parent / "benches" / f"{deck}.inc").read_text()
    line = next(line for line in text.splitlines() if line.startswith("compose inputs values"))
    inputs = {float(value.strip("()")) for value in line.split()[3:]}
    assert set(decoder.DECK_FIGURES[deck].values()) <= inputs
    assert 0.0 in inputs


def test_main_takes_a_decks_figures(capsys):
    # the four-decision case has no conversion at -0.3 V, so the dc deck's figures cannot all be made
    assert decoder.main([CASES + "four_decisions.log", "--length", "4", "--deck", "dc"]) == 1
    assert "no conversion at -0.3 V" in capsys.readouterr().err
