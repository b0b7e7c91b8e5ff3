# ------------------------------------------------------------------------------
# seq.py    counts of the sequencer bench and reset test
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

BENCH_END = re.compile(r"seq_tb done: (\d+) checks, (\d+) failed, (\d+) captures, "
                       r"(\d+) reads checked, (\d+) reads not checked, (\d+) resets")
RESET_END = re.compile(r"seq_reset_tb done: (\d+) samples, (\d+) unknown, (\d+) failed, (\d+) resets")
SHOWN     = 20


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def closing(text, pattern, name):
    """The numbers of the closing line, which must be the log's last line and occur once."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for line in lines:
        if line.startswith(("ERROR", "FATAL")):
            raise ValueError(f"{name}: the simulator reported '{line}'")
    prefix = pattern.pattern.split(":")[0] + ":"
    ends = [line for line in lines if line.startswith(prefix)]
    if not ends:
        raise ValueError(f"{name}: no closing line, so the run did not finish")
    if len(ends) > 1:
        raise ValueError(f"{name}: {len(ends)} closing lines")
    found = pattern.fullmatch(ends[0])
    if not found:
        raise ValueError(f"{name}: can't read the closing line '{ends[0]}'")
    if lines[-1] != ends[0]:
        raise ValueError(f"{name}: output follows the closing line")
    return [int(value) for value in found.groups()], lines


def marked(lines, mark):
    return [line for line in lines if line.startswith(mark + " ")]


def bench_counts(text, name="seq_tb"):
    """Checks, failed checks and reads checked by the bench, with its failure lines."""
    (checks, failed, captures, reads, _, _), lines = closing(text, BENCH_END, name)
    failing = marked(lines, "FAIL")
    if len(failing) != failed:
        raise ValueError(f"{name}: {failed} failed checks counted, {len(failing)} printed")
    if checks == 0 or failed > checks:
        raise ValueError(f"{name}: {failed} failed of {checks} checks")
    if captures == 0 or reads == 0:
        raise ValueError(f"{name}: {captures} captures and {reads} reads checked, so it judged no access")
    return checks, failed, reads, failing


def reset_counts(text, name="seq_reset_tb"):
    """Samples, unknown samples and failed checks of the reset test, with their lines."""
    (samples, unknown, failed, resets), lines = closing(text, RESET_END, name)
    unknown_lines = marked(lines, "UNKNOWN")
    failing = marked(lines, "FAIL")
    if len(unknown_lines) != unknown:
        raise ValueError(f"{name}: {unknown} unknown samples counted, {len(unknown_lines)} printed")
    if len(failing) != failed:
        raise ValueError(f"{name}: {failed} failed checks counted, {len(failing)} printed")
    if samples == 0 or unknown > samples or resets == 0:
        raise ValueError(f"{name}: {unknown} unknown of {samples} samples over {resets} resets")
    return samples, unknown, failed, unknown_lines + failing


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(bench_log, reset_log):
    checks, bench_failed, reads, bench_lines = bench_counts(Path(bench_log).read_text(errors="replace"))
    samples, unknown, reset_failed, reset_lines = reset_counts(Path(reset_log).read_text(errors="replace"))
    lines = [f"bench: {checks} checks, {reads} reads, {bench_failed} failed",
             f"reset test: {samples} samples, {unknown} unknown, {reset_failed} failed"]
    lines += bench_lines[:SHOWN] + reset_lines[:SHOWN]
    return bench_failed + reset_failed, unknown, lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Counts of the sequencer bench and reset test.")
    parser.add_argument("--bench", required=True, help="log of seq_tb")
    parser.add_argument("--reset", required=True, help="log of seq_reset_tb")
    options = parser.parse_args(arguments)
    try:
        failures, unknown, lines = report(options.bench, options.reset)
    except (OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
