# ==============================================================================
# spicerun.py    Runs a command bench's decks in ngspice
# ==============================================================================

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)

# A fault in any of these voids the run, whatever the figures say. A pause
# that a search asked for with 'stop when' is no fault. On the receiver the
# first pause of a transient is reported as non-convergence, and the run then
# resumes from it, so that line right after a met stop condition is a pause.
FATAL = ("mismatched XSPICE", "Timestep too small", "simulation(s) aborted",
         "doAnalyses:", "Fatal error", "Could not find")
PAUSE = re.compile(r"(condition met: stop[^\n]*\n)doAnalyses: (pause requested|"
                   r"Too many iterations without convergence)")

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""


class Setup:
    """Header, netlist and run folder of a command bench, from signoff's
    environment, with the kit's OSDI models loaded by the folder's .spiceinit."""

    def __init__(self):
        try:
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
            kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
        except KeyError as missing:
            raise RuntimeError(f"{missing.args[0]} is not set")
        osdi = kit / "libs.tech" / "ngspice" / "osdi"
        if not osdi.is_dir():
            raise RuntimeError(f"no OSDI models under {osdi}")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))
        self.seed = os.environ.get("SIGNOFF_SEED", "")


def figures(text):
    """Every figure printed as 'name = number', as floats."""
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise RuntimeError(f"unreadable figure {name} = {value}")
    return found


def faults(log):
    """The fatal messages in an ngspice log, requested pauses left out."""
    checked = PAUSE.sub(r"\1", log)
    return [fault for fault in FATAL if fault in checked]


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
    found_faults = faults(log)
    if found_faults:
        raise RuntimeError(f"{name}: ngspice reported '{found_faults[0]}'")
    found = figures(done.stdout)
    missing = [key for key in wanted if key not in found]
    if missing:
        raise RuntimeError(f"{name}: no figure {', '.join(missing)}")
    return found
