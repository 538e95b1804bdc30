#!/usr/bin/env python3
# ==============================================================================
# trim.py    Trim search, then the counted run in test mode
# ==============================================================================

import sys

from spicerun import Setup, simulate

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# The search runs at 25 ps, because trapezoidal integration lowers the
# simulated frequency by (w h)^2 / 12 and the figure is judged against
# 915.0 MHz. Its kept point is a free-running transient at the chosen code.
SEARCH = """\
gunquench trim search

.include {header}
.include {netlist}
.include bench/receiver.spice

.control
set tstep = 25p
.endc

.include bench/noise_port.spice
.include bench/search_trim.spice

.control
let freq_error_pct = 100*abs(trim_freq - target)/target
if search_ok = 0
  let freq_error_pct = 99
end
echo "freq_error_pct = $&freq_error_pct"
.endc

.end
"""

# The counted run compares the count with its own simulated frequency, so it
# runs at 50 ps and reltol 1e-3. The counter's DIVOUT events double the time
# points, and at reltol 1e-4 the run took more than 20 CPU minutes.
COUNTED = """\
gunquench trim counted run

.include {header}
.include {netlist}
.include bench/receiver.spice
.include bench/counter.spice

.options reltol=1e-3

.param trim    = {code}
.param test    = 1
.param stepped = 1
.param test_at = 20n
.param kick    = 0
.param noise   = 1
.param dbm     = -200
.param ook     = 0
.param nf_db   = {nf_db}

.control
set tstep = 50p
.endc

.include bench/trim_count.spice

.end
"""


def main():
    try:
        setup = Setup()
    except RuntimeError as error:
        sys.exit(f"trim: {error}")
    header, netlist, folder = setup.header, setup.netlist, setup.folder

    # Search
    try:
        found = simulate(folder, "search", SEARCH.format(header=header, netlist=netlist),
                         ["nf_db", "trim_code", "test_freq_mhz", "search_ok", "freq_error_pct"])
    except RuntimeError as error:
        sys.exit(f"trim: {error}")
    for name in ("nf_db", "trim_code", "test_freq_mhz", "freq_error_pct"):
        print(f"{name} = {found[name]:.6g}")

    # A mismatch sample judges freq_error_pct alone, so it leaves out the
    # counted run.
    if setup.seed:
        print("counted run left out in a mismatch sample")
        return

    # A search that ends on code 0 or 31 has already failed freq_error_pct. The
    # counted run still judges the counter and the start-up at that code.
    code = int(round(found["trim_code"]))
    try:
        counted = simulate(folder, "counted",
                           COUNTED.format(header=header, netlist=netlist, code=code,
                                          nf_db=found["nf_db"]),
                           ["gate_freq_mhz", "count", "count_error", "startup_ns", "leak_dbm"])
    except RuntimeError as error:
        sys.exit(f"trim: {error}")
    for name in ("gate_freq_mhz", "count", "count_error", "startup_ns", "leak_dbm"):
        print(f"{name} = {counted[name]:.6g}")


if __name__ == "__main__":
    main()
