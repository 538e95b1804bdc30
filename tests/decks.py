# ==============================================================================
# decks.py    Runs a test deck in ngspice and reads its figures
# ==============================================================================

import pathlib
import re
import shutil
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")


def figures(text):
    """Every figure printed as 'name = number'."""
    return {name: float(value) for name, value in FIGURE.findall(text)}


def run_deck(text, failing=False, timeout=600):
    """Figures of a deck run from the project's root. A run that ngspice ends
    with an error raises, unless it is meant to fail, when the figures printed
    before the error are returned."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    with tempfile.TemporaryDirectory() as folder:
        deck = pathlib.Path(folder) / "deck.sp"
        deck.write_text(text)
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True,
                              text=True, timeout=timeout)
    if done.returncode != 0 and not failing:
        raise RuntimeError(f"ngspice failed: {done.stdout[-500:]} {done.stderr[-500:]}")
    return figures(done.stdout)
