"""Sequencer testbench in Icarus: failures against the line table and unknown outputs after reset.

Run by signoff as a command bench; prints its figures as 'name = value'.
"""

import os
import re
import subprocess

from .command import run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("rtl/sequencer_tb.sv", "rtl/sequencer.sv")
END_LINE = "end of sequencer testbench"
TIMEOUT = 600            # s, for a run that takes a few seconds

# COUNTS THE TESTBENCH PRINTS
FAILURE_COUNTS = ("mismatches", "order_errors")
COVERAGE_COUNTS = ("cycles_checked", "reset_checks", "cold_checks", "resets_in_line", "long_reset_checks",
                   "ref_lines", "frame_restarts", "blind_wraps", "order_checks_ordinary", "order_checks_ref")
MIN_LINES = 70           # blind_sel must wrap at 64
COUNT = re.compile(r"^(\w+) = (.*)$")


class SequencerError(Exception):
    pass


def parse(text):
    """Counts of a finished testbench run, keyed by name."""
    lines = text.splitlines()
    if END_LINE not in (line.strip() for line in lines):
        raise SequencerError("the testbench did not run to its end")
    counts = {}
    for line in lines:
        match = COUNT.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if not re.fullmatch(r"\d+", value):
            raise SequencerError(f"garbled count: {line.strip()!r}")
        if name in counts:
            raise SequencerError(f"{name} printed twice")
        counts[name] = int(value)
    for name in FAILURE_COUNTS + COVERAGE_COUNTS + ("lines", "unknown_outputs"):
        if name not in counts:
            raise SequencerError(f"no count of {name}")
    return counts


def figures(counts):
    """The bench's figures from the testbench's counts; an empty run is an error."""
    if counts["lines"] < MIN_LINES:
        raise SequencerError(f"only {counts['lines']} lines ran, fewer than {MIN_LINES}")
    for name in COVERAGE_COUNTS:
        if counts[name] == 0:
            raise SequencerError(f"nothing was covered under {name}")
    return {
        "failures": sum(counts[name] for name in FAILURE_COUNTS),
        "unknown_outputs": counts["unknown_outputs"],
        "lines": counts["lines"],
        "cycles_checked": counts["cycles_checked"],
    }


def simulate(folder):
    """Compile and run the testbench in folder; returns its output."""
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "sequencer_tb.vvp")
    sources = [os.path.join(ROOT, source) for source in SOURCES]
    steps = (["iverilog", "-g2012", "-o", image] + sources, ["vvp", "-n", image])
    for step in steps:
        try:
            done = subprocess.run(step, capture_output=True, text=True, timeout=TIMEOUT)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise SequencerError(f"{step[0]}: {error}")
        with open(os.path.join(folder, f"{step[0]}.log"), "w") as log:
            log.write(done.stdout + done.stderr)
        if done.returncode != 0:
            raise SequencerError(f"{step[0]} exited with {done.returncode}: {done.stderr.strip()[-500:]}")
    return done.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "sequencer")
    output = simulate(folder)
    for line in output.splitlines():
        if line.startswith(("mismatch at", "unknown at", "edge order")):
            print(line)
    for name, value in figures(parse(output)).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    run(main, "sequencer bench", SequencerError)
