# ============================================================================
# sampler_post.py           Sampler bench figures from its waveforms
# ============================================================================
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from filca.sampler_check import clock_skew, decision_delays, hold_failures, read_wrdata, signal  # noqa: E402


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "sampler_waves.txt")
    time = signal(waves, "time")
    clock = signal(waves, "clk")

    # samplers by input group
    pairs = {}
    for k in range(8):
        pairs[f"s{k}"] = (signal(waves, f"dp{k}"), signal(waves, f"s{k}"), signal(waves, f"sb{k}"))
        pairs[f"c{k}"] = (signal(waves, f"dg{k}"), signal(waves, f"c{k}"), signal(waves, f"cb{k}"))

    failures = hold_failures(time, clock, pairs, vdd)
    delays = decision_delays(time, clock, pairs, vdd)
    missed = sum(math.isnan(d) for d in delays)
    if not delays:
        raise SystemExit("no decision was timed")
    taps = [signal(waves, f"ckb{n}") for n in range(4)]

    print(f"failures = {failures + missed}")
    print(f"delay_ps = {max(d for d in delays if not math.isnan(d)) * 1e12:.1f}" if missed < len(delays) else "delay_ps = nan")
    print(f"skew_ps = {clock_skew(time, clock, taps, vdd) * 1e12:.2f}")


if __name__ == "__main__":
    main()
