"""CPU seconds of one whole-circuit N = 64 conversion at each corner, from the convert bench."""

import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import spice

ROOT = Path(__file__).resolve().parent.parent
CONVERSION_CYCLES = 67
CLOCK_NS = 500


def simulated_us(deck):
    """Stop time of the deck's transient, in microseconds."""
    match = re.search(r"^tran\s+\S+\s+(\S+)u\b", deck.read_text(), re.MULTILINE)
    if not match:
        raise ValueError(f"{deck}: no transient stop time in microseconds")
    return float(match[1])


def run(corner):
    """CPU seconds of ngspice and signoff for one convert run at one corner; a failed run raises."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    done = subprocess.run(["signoff", "sim", "signoff/magrest.toml", "convert", "--corner", corner],
                          cwd=ROOT, capture_output=True, text=True)
    wall = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0 or "error_pct=" not in done.stdout:
        sys.stdout.write(done.stdout + done.stderr)
        raise RuntimeError(f"the convert bench failed after {wall:.0f} s")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return cpu, wall


def main():
    span = simulated_us(ROOT / "benches" / "convert.sp")
    conversion_us = CONVERSION_CYCLES * CLOCK_NS / 1000
    print(f"convert bench: {span} us simulated; one N = 64 conversion is {conversion_us} us")
    print("corner  cpu_s  wall_s  s_per_us  s_per_conversion")
    failed = []
    for corner in spice.corners():
        try:
            cpu, wall = run(corner)
        except RuntimeError as error:
            print(f"{corner:6} {error}")
            failed.append(corner)
            continue
        print(f"{corner:6} {cpu:6.0f} {wall:7.0f} {cpu / span:9.2f} {cpu / span * conversion_us:17.0f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
