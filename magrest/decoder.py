"""Decimation of the Magrest bitstream and the DC figures of a whole-circuit run.

A deck logs every conversion as lines of this form:

    magrest conversion 2 input 0.15
    magrest decision 2 1 1
    ...
    magrest controller 2 code -1234

The first names the conversion and its differential input in volts, each decision line gives the conversion, k and
the bit (1 when the quantizer input was positive), and the controller line is the code the RTL presented with valid.
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

FULL_SCALE = 0.8
VREF = 0.5

# The error figures of the decks that several benches share, by deck: name and input volts. They follow the
# inputs that benches/dc.inc and benches/extremes.inc apply, so the benches that run those decks (in CI and
# outside it) name the deck instead of repeating its figures.
DECK_FIGURES = {
    "dc": {"error_m300_pct": -0.3, "error_p150_pct": 0.15, "error_p300_pct": 0.3},
    "extremes": {"error_p395_pct": 0.395, "error_m395_pct": -0.395},
}

LINE = re.compile(r"magrest (conversion|decision|controller)\b(.*)$")


class DecodeError(Exception):
    """The log does not hold a complete, consistent set of conversions."""


@dataclass
class Conversion:
    index: int
    input: float
    decisions: dict = field(default_factory=dict)
    controller_code: int = None

    def bits(self, length):
        missing = [k for k in range(1, length + 1) if k not in self.decisions]
        extra = sorted(k for k in self.decisions if not 1 <= k <= length)
        if missing or extra:
            raise DecodeError(f"conversion {self.index}: decisions missing {missing[:5]} or out of range {extra[:5]} for N = {length}")
        return [self.decisions[k] for k in range(1, length + 1)]


def weighted_sum(bits):
    """S = sum over k of (N + 1 - k) * (+1 or -1), with bits[0] the first decision after reset."""
    length = len(bits)
    return sum((length + 1 - k) * (1 if bit else -1) for k, bit in enumerate(bits, start=1))


def code_volts(code, length, vref=VREF):
    """D = 2 S Vref / (N (N + 1))."""
    return 2.0 * code * vref / (length * (length + 1))


def parse(text):
    """Conversions in order. The controller's lines come while the transient runs, so they may precede the rest."""
    conversions, codes = {}, {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = LINE.search(line.strip())
        if not match:
            continue
        kind, words = match[1], match[2].split()
        try:
            if kind == "conversion":
                if len(words) != 3 or words[1] != "input":
                    raise ValueError
                index = int(words[0])
                if index in conversions:
                    raise DecodeError(f"line {number}: conversion {index} is logged twice")
                conversions[index] = Conversion(index, float(words[2]))
            elif kind == "decision":
                index, k, bit = (int(word) for word in words)
                if bit not in (0, 1):
                    raise ValueError
                conversion = _known(conversions, index, number)
                if k in conversion.decisions:
                    raise DecodeError(f"line {number}: decision {k} of conversion {index} is logged twice")
                conversion.decisions[k] = bit
            else:
                if len(words) != 3 or words[1] != "code":
                    raise ValueError
                index = int(words[0])
                if index in codes:
                    raise DecodeError(f"line {number}: the controller presented conversion {index} twice")
                codes[index] = int(words[2])
        except ValueError:
            raise DecodeError(f"line {number}: cannot read {line.strip()!r}") from None
    if not conversions:
        raise DecodeError("the log holds no conversion")
    for index, code in codes.items():
        if index not in conversions:
            raise DecodeError(f"the controller presented conversion {index}, which the deck never logged")
        conversions[index].controller_code = code
    return [conversions[index] for index in sorted(conversions)]


def _known(conversions, index, number):
    if index not in conversions:
        raise DecodeError(f"line {number}: conversion {index} was never started")
    return conversions[index]


def decode(conversions, length):
    """{input volts: D volts}; fails where the controller's code differs from the sum of the logged bitstream."""
    results = {}
    for conversion in conversions:
        code = weighted_sum(conversion.bits(length))
        if conversion.controller_code is None:
            raise DecodeError(f"conversion {conversion.index}: the controller presented no code")
        if conversion.controller_code != code:
            raise DecodeError(f"conversion {conversion.index}: the controller's code {conversion.controller_code} differs from the bitstream's {code}")
        if conversion.input in results:
            raise DecodeError(f"conversion {conversion.index}: input {conversion.input} V is converted twice")
        results[conversion.input] = code_volts(code, length)
    return results


def errors_pct(results, wanted):
    """{figure: error in % FS} for {figure: input volts}, each with the zero-input code subtracted."""
    if 0.0 not in results:
        raise DecodeError("no zero-input conversion to subtract")
    figures = {}
    for name, volts in wanted.items():
        if volts not in results:
            raise DecodeError(f"{name}: no conversion at {volts} V")
        figures[name] = (results[volts] - results[0.0] - volts) / FULL_SCALE * 100.0
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Decode the bitstreams of a whole-circuit run and print its DC errors.")
    parser.add_argument("log", nargs="?", help="the run's log (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--length", type=int, default=64, help="decisions per conversion, N")
    parser.add_argument("--figure", action="append", default=[], metavar="NAME=VOLTS", help="an error figure and its input")
    parser.add_argument("--deck", choices=sorted(DECK_FIGURES), help="the error figures of a shared deck")
    options = parser.parse_args(argv)

    path = Path(options.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log")
    try:
        wanted = dict(DECK_FIGURES.get(options.deck, {}))
        for item in options.figure:
            name, _, volts = item.partition("=")
            wanted[name] = float(volts)
        results = decode(parse(path.read_text()), options.length)
        figures = errors_pct(results, wanted)
    except (OSError, ValueError, DecodeError) as error:
        print(f"decoder: {error}", file=sys.stderr)
        return 1

    for volts, decoded in sorted(results.items()):
        print(f"magrest decoded input {volts:+.4f} V code {decoded:+.6f} V")
    # The rows bound the size of the error, so its sign goes on the decoded lines above.
    for name, value in figures.items():
        print(f"{name} = {abs(value):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
