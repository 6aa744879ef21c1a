"""CPU seconds and Newton iterations of one whole-circuit N = 64 conversion at each corner, from the dc deck."""

import os
import re
import subprocess
import sys
from pathlib import Path

import spice

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "benchmark"
CONVERSION_US = 67 * 0.5
COUNTS = {
    "iterations": r"Transient iterations = (\d+)",
    "points": r"Transient timepoints = (\d+)",
    "rejected": r"Rejected timepoints = (\d+)",
}


def simulated_us(deck):
    """Stop time of the deck's transient, in microseconds."""
    match = re.search(r"^tran\s+\S+\s+(\S+)u\b", deck.read_text(), re.MULTILINE)
    if not match:
        raise ValueError(f"{deck}: no transient stop time in microseconds")
    return float(match[1])


def counts(log):
    """ngspice's own counts from the rusage lines of a run log; a missing count or a stopped run raises."""
    text = log.read_text()
    if "Timestep too small" in text or "simulation(s) aborted" in text:
        raise ValueError(f"{log}: the transient stopped")
    found = {}
    for name, pattern in COUNTS.items():
        match = re.search(pattern, text)
        if not match:
            raise ValueError(f"{log}: no {name} in the log")
        found[name] = int(match[1])
    return found


def main():
    corners = list(spice.corners())
    span = simulated_us(ROOT / "benches" / "dc.inc")
    share = CONVERSION_US / span
    print(f"dc deck: {span} us simulated at each corner, nominal devices; one N = 64 conversion is {CONVERSION_US} us")

    # One signoff process a corner, all at once. ngspice's own analysis times are elapsed seconds, so
    # the CPU time comes from wait4, which gives each process its own, ngspice's included.
    runs = {}
    for corner in corners:
        command = ["signoff", "sim", "signoff/magrest.toml", "dc", "--corner", corner, "--samples", "0",
                   "--out", str(OUT / corner)]
        runs[corner] = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    cpu = {}
    for corner, process in runs.items():
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        cpu[corner] = usage.ru_utime + usage.ru_stime

    print("corner  cpu_s  iterations  points  rejected  cpu_s/conversion  iterations/conversion")
    failed = False
    for corner in corners:
        try:
            found = counts(OUT / corner / "spec" / "dc" / corner / "run.log")
        except (OSError, ValueError) as error:
            print(f"{corner:6}  {error}")
            failed = True
            continue
        print(f"{corner:6} {cpu[corner]:6.0f} {found['iterations']:11d} {found['points']:7d} {found['rejected']:9d}"
              f" {cpu[corner] * share:17.0f} {found['iterations'] * share:22.0f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
