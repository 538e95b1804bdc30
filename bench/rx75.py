#!/usr/bin/env python3
# ==============================================================================
# rx75.py    Reception at -75 dBm at a corner or in a sample
# ==============================================================================

import sys

from spicerun import ROOT, Setup, simulate

DECK = ROOT / "bench" / "rx75.sp"

# A mismatch sample judges the clean errors alone, so it leaves out the ripple
# run and the compression runs.
SAMPLE = (("let rx_ripple      = 1", "let rx_ripple      = 0"),
          ("let rx_compression = 1", "let rx_compression = 0"))


def deck(setup):
    """rx75.sp with signoff's header and netlist, trimmed in a sample."""
    title, body = DECK.read_text().split("\n", 1)
    if setup.seed:
        for line, replacement in SAMPLE:
            if line not in body:
                raise RuntimeError(f"no line '{line}' in {DECK.name}")
            body = body.replace(line, replacement)
    return f"{title}\n.include {setup.header}\n.include {setup.netlist}\n{body}"


def main():
    try:
        setup = Setup()
        wanted = ["nf_db", "trim_code", "gain_code", "search_ok", "errors"]
        if not setup.seed:
            wanted += ["ripple_errors", "ripple_shift_db", "compression_db"]
        found = simulate(setup.folder, "rx75", deck(setup), wanted)
    except RuntimeError as error:
        sys.exit(f"rx75: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
