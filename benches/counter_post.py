# ============================================================================
# counter_post.py           Gray errors and delay from the counter bench
# ============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from filca import counter_check  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = counter_check.load(folder / "counter_waves.txt")
    result = counter_check.analyse(waves, vdd)
    for edge in result.edges:
        if edge.error:
            print(f"error at {edge.time * 1e9:.3f} ns: {edge.error}")
    for name, value in counter_check.summary(result).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
