"""Accuracy of the whole-circuit decks' options against a tight reference (make accuracy).

signoff sim writes each run of a bench to OUT/spec/BENCH/CORNER. Every run of the dc and extremes benches
(the decks' own options, under the folder LANDED) is paired with the run of BENCH_tight at the same corner
under the folder TIGHT (the same sources and measurements under the tight reference options), and each
conversion's code is compared between the two: equal, one step apart (a weighted sum 2 apart, 0.0601 % FS at
N = 64) or more. A run that did not complete, on either side, counts as a miss. Exits non-zero on any miss or any code more than one
step apart.
"""

import argparse
import sys
from pathlib import Path

from magrest.decoder import FULL_SCALE, DecodeError, code_volts, decode, parse


def codes(log, length):
    """{input volts: D volts} of a run's log, by the decoder (which checks the controller's codes)."""
    return decode(parse(log.read_text(errors="replace")), length)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("landed", type=Path, help="signoff sim's --out for the runs with the decks' options")
    parser.add_argument("tight", type=Path, help="signoff sim's --out for the tight reference runs")
    parser.add_argument("--bench", action="append", default=[], help="a bench with a BENCH_tight twin (default: dc and extremes)")
    parser.add_argument("--length", type=int, default=64)
    options = parser.parse_args(argv)

    benches = options.bench or ["dc", "extremes"]
    folders = sorted(path.parent for bench in benches for path in (options.landed / "spec" / bench).glob("*/run.sp"))
    if not folders:
        sys.exit(f"no run folders of {', '.join(benches)} under {options.landed}/spec")
    counts = {"equal": 0, "one step": 0, "more": 0, "incomplete": 0}
    step_volts = code_volts(2, options.length)
    print(f"{'run':24} {'input V':>8} {'landed V':>10} {'tight V':>10} {'steps':>6}")
    for folder in folders:
        name = "/".join(folder.parts[-2:])
        try:
            landed = codes(folder / "run.log", options.length)
            tight = codes(options.tight / "spec" / f"{folder.parent.name}_tight" / folder.name / "run.log", options.length)
        except (DecodeError, OSError) as error:
            counts["incomplete"] += 1
            print(f"{name:24} incomplete: {error}")
            continue
        for volts in sorted(set(landed) | set(tight)):
            if volts not in landed or volts not in tight:
                counts["incomplete"] += 1
                print(f"{name:24} {volts:+8.4f} converted on one side only")
                continue
            steps = round(abs(landed[volts] - tight[volts]) / step_volts)
            counts["equal" if steps == 0 else "one step" if steps == 1 else "more"] += 1
            print(f"{name:24} {volts:+8.4f} {landed[volts]:+10.6f} {tight[volts]:+10.6f} {steps:6d}")
    print(f"one step = {step_volts / FULL_SCALE * 100.0:.4f} % FS at N = {options.length}")
    print(f"accuracy: {counts['equal']} equal, {counts['one step']} one step apart, {counts['more']} more, {counts['incomplete']} incomplete")
    if counts["more"] or counts["incomplete"]:
        sys.exit(1)


if __name__ == "__main__":
    main()
