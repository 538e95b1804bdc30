#!/usr/bin/env python3
# ==============================================================================
# devices.py    Flattened MOS and rppd count of each block
# ==============================================================================

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
BLOCKS = ("bias", "lna", "osc_core", "quench", "envdet", "slicer", "divider")


def subcircuits(paths):
    """The instances of every subcircuit in the files, by the name they call."""
    found = {}
    for path in paths:
        current = None
        for raw in pathlib.Path(path).read_text().splitlines():
            words = raw.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                found[current] = []
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                names = [word for word in words[1:] if "=" not in word]
                found[current].append(names[-1])
    return found


def count(found, name):
    """MOS devices and rppd below one subcircuit, flattened."""
    if name not in found:
        raise KeyError(f"no subcircuit {name}")
    mos = rppd = 0
    for called in found[name]:
        if called.startswith(("sg13_lv_", "sg13_hv_")):
            mos += 1
        elif called == "rppd":
            rppd += 1
        elif called in found:
            inner = count(found, called)
            mos, rppd = mos + inner[0], rppd + inner[1]
    return mos, rppd


def main():
    paths = sys.argv[1:] or sorted((ROOT / "circuit").glob("*.spice"))
    found = subcircuits(paths)
    total = [0, 0]
    for block in BLOCKS:
        mos, rppd = count(found, block)
        total = [total[0] + mos, total[1] + rppd]
        print(f"{block:10s} {mos:4d} MOS {rppd:3d} rppd")
    print(f"{'receiver':10s} {total[0]:4d} MOS {total[1]:3d} rppd")


if __name__ == "__main__":
    main()
