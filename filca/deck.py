# ============================================================================
# deck.py                   ngspice runs for the command benches
# ============================================================================
import subprocess
from pathlib import Path


def run(folder, name, text):
    """Write a deck into the bench's folder, run it in batch and return its log.

    A non-zero exit stops the bench, because a command bench must fail when a
    simulation fails.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed on {name}, see {log}")
    return log
