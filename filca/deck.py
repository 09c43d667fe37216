# ============================================================================
# deck.py                   ngspice runs for the command benches
# ============================================================================
import subprocess
from pathlib import Path


def missing_seeds(text):
    """Nodes of .ic lines that ngspice reported as non-existent."""
    return sorted({line.split(" - ", 1)[1].split(",")[0].strip()
                   for line in text.splitlines() if "IC on non-existent node" in line})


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

    # ngspice only warns when a seed names a missing node, and runs on unseeded.
    missing = missing_seeds(log.read_text(errors="replace"))
    if missing:
        raise SystemExit(f"{name} seeds nodes that do not exist: {', '.join(missing)}, see {log}")
    return log
