#!/usr/bin/env python3
# ==============================================================================
# trim.py    Trim search, then the counted run in test mode
# ==============================================================================

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)

# A fault in any of these voids the run, whatever the figures say.
FATAL = ("mismatched XSPICE", "Timestep too small", "simulation(s) aborted",
         "doAnalyses:", "Fatal error", "Could not find")

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""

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

.control
set tstep = 50p
.endc

.include bench/trim_count.spice

.end
"""


def figures(text):
    """Every figure printed as 'name = number', as floats."""
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise RuntimeError(f"unreadable figure {name} = {value}")
    return found


def simulate(folder, name, text, wanted):
    """Runs one deck in its own ngspice process and returns its figures."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {done.returncode}")
    for fault in FATAL:
        if fault in log:
            raise RuntimeError(f"{name}: ngspice reported '{fault}'")
    found = figures(done.stdout)
    missing = [key for key in wanted if key not in found]
    if missing:
        raise RuntimeError(f"{name}: no figure {', '.join(missing)}")
    return found


def main():
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    except KeyError as missing:
        sys.exit(f"trim: {missing.args[0]} is not set")
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    if not osdi.is_dir():
        sys.exit(f"trim: no OSDI models under {osdi}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))

    # Search
    try:
        found = simulate(folder, "search", SEARCH.format(header=header, netlist=netlist),
                         ["trim_code", "test_freq_mhz", "search_ok", "freq_error_pct"])
    except RuntimeError as error:
        sys.exit(f"trim: {error}")
    for name in ("trim_code", "test_freq_mhz", "freq_error_pct"):
        print(f"{name} = {found[name]:.6g}")

    # A mismatch sample judges freq_error_pct alone, so it leaves out the
    # counted run.
    if os.environ.get("SIGNOFF_SEED", ""):
        print("counted run left out in a mismatch sample")
        return

    # A search that ends on code 0 or 31 has already failed freq_error_pct. The
    # counted run still judges the counter and the start-up at that code.
    code = int(round(found["trim_code"]))
    try:
        counted = simulate(folder, "counted",
                           COUNTED.format(header=header, netlist=netlist, code=code),
                           ["gate_freq_mhz", "count", "count_error", "startup_ns", "leak_dbm"])
    except RuntimeError as error:
        sys.exit(f"trim: {error}")
    for name in ("gate_freq_mhz", "count", "count_error", "startup_ns", "leak_dbm"):
        print(f"{name} = {counted[name]:.6g}")


if __name__ == "__main__":
    main()
