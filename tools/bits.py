#!/usr/bin/env python3
# ==============================================================================
# bits.py    Sent and received OOK bits from a reception log
# ==============================================================================

import pathlib
import re
import sys

LINE = re.compile(r"^period (\d+) run (\d+) sent (-?\d+) received (-?\d+) peak_mv (\S+)\s*$")


def read_bits(text, run=0):
    """Periods of one run as (period, sent, received, peak in mV), in order."""
    periods = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match and int(match[2]) == run:
            periods[int(match[1])] = (int(match[3]), int(match[4]), float(match[5]))
    if not periods:
        raise ValueError("no period lines in the log")
    numbers = sorted(periods)
    if numbers != list(range(1, len(numbers) + 1)):
        raise ValueError(f"periods missing from the log: {numbers}")
    for number in numbers:
        sent, received, _ = periods[number]
        if sent not in (0, 1) or received not in (0, 1):
            raise ValueError(f"period {number} has no valid bit")
    return [(number, *periods[number]) for number in numbers]


def main(folder):
    logs = sorted(pathlib.Path(folder).rglob("*.log"))
    if not logs:
        raise SystemExit(f"no log under {folder}")
    rows = read_bits(max(logs, key=lambda path: path.stat().st_mtime).read_text(errors="replace"))
    sent = "".join(str(row[1]) for row in rows)
    received = "".join(str(row[2]) for row in rows)
    errors = sum(a != b for a, b in zip(sent, received))
    print(f"sent     {sent}")
    print(f"received {received}")
    print(f"errors   {errors}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/gunquench.sim.demo")
