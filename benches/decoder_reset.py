# ============================================================================
# decoder_reset.py          Decoder reset test in Icarus
# ============================================================================
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "decoder_reset.sv", ROOT / "rtl" / "filca_decoder.sv"]

# 1 + 3 x 2 + 3 x 2 + 10 x 2 + 1 + 3 x 2 + 2 x 2 + 10 x 2
CHECK_POINTS = 64

FIGURE = re.compile(r"^(check_points|unknown_outputs) = (\d+)$")


def parse(text):
    """Figures of the run, which must end with the end line."""
    lines = text.splitlines()
    if "end" not in lines:
        raise RuntimeError("the reset test printed no end line")
    figures = {}
    for line in lines[:lines.index("end")]:
        found = FIGURE.match(line.strip())
        if found:
            figures[found.group(1)] = int(found.group(2))
        elif not line.startswith("unknown: ") and not line.startswith("VCD "):
            raise RuntimeError(f"unparsed line {line!r}")
    if figures.get("check_points") != CHECK_POINTS or "unknown_outputs" not in figures:
        raise RuntimeError(f"expected {CHECK_POINTS} check points, read {figures}")
    return figures


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="decoder_reset_"))
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "decoder_reset.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise RuntimeError("iverilog failed:\n" + done.stdout + done.stderr)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (workdir / "reset.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"vvp exited with {done.returncode}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    for line in done.stdout.splitlines():
        if line.startswith("unknown: "):
            print(line)
    figures = parse(done.stdout)
    print(f"check_points = {figures['check_points']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError) as error:
        print(f"decoder_reset: {error}", file=sys.stderr)
        sys.exit(1)
