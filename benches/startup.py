# ============================================================================
# startup.py                Seeded start-up cases of ring and counter
# ============================================================================
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from filca import raw, startup  # noqa: E402
from filca.ramp import crossings  # noqa: E402

INPUTS = (0.5, 1.1)
WAVEFRONTS = (1, 3, 5, 1, 3, 5, 3, 5)
PERIODS_AFTER_RELEASE = 24
RAMP_TIME = 1e-6

FLIP_FLOPS = {
    "g0": "xcount.xfront.xg0", "g1": "xcount.xfront.xg1",
    "g2": "xcount.xg2", "g3": "xcount.xg3", "g4": "xcount.xg4", "g5": "xcount.xg5",
    "g6": "xcount.xfront.xg6", "g7": "xcount.xfront.xg7",
}

DECK = """Filca start-up case {name}
.include {header}
.include {netlist}
.include {root}/spice/filca_ring.spice
.include {root}/spice/filca_counter.spice
.include {root}/spice/filca_sampler_array.spice
.include {root}/benches/bench_drivers.spice

vdd    vdd    0 {supply}
vbench vbench 0 {supply}
vin    src    0 {vin}
xrsrc  src    vin 0 sky130_fd_pr__res_high_po_0p35 l=9.2
iref   vbench iref 10u
vrst   rstraw 0 pwl(0 0 {release} 0 {release_end} {vdd})
xrst   rstraw rst_n vbench 0 bench_driver
vclk   clk 0 0

xvtoi   vin iref vr pbias vdd 0 filca_vtoi
xclear  rst_n clear vdd 0 filca_reset_buffer
xring   p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vr clear 0 filca_ring
xshift  p0 n0 phi pbias vdd 0 filca_level_shifter
xdummy1 p1 n1 vdd 0 filca_shifter_dummy
xdummy2 p2 n2 vdd 0 filca_shifter_dummy
xdummy3 p3 n3 vdd 0 filca_shifter_dummy
xdummy4 p4 n4 vdd 0 filca_shifter_dummy
xdummy5 p5 n5 vdd 0 filca_shifter_dummy
xdummy6 p6 n6 vdd 0 filca_shifter_dummy
xdummy7 p7 n7 vdd 0 filca_shifter_dummy
xcount  phi rst_n g0 g1 g2 g3 g4 g5 g6 g7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 vdd 0 filca_counter
xsample clk p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7
+ g0 g1 g2 g3 g4 g5 g6 g7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7
+ s0 s1 s2 s3 s4 s5 s6 s7 c0 c1 c2 c3 c4 c5 c6 c7
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vdd 0 filca_sampler_array

{initial}

.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
.save v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7)
.save v(phi) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7)

.control
tran 0.05n {stop}
let d0 = v(p0) - v(n0)
let d1 = v(p1) - v(n1)
let d2 = v(p2) - v(n2)
let d3 = v(p3) - v(n3)
let d4 = v(p4) - v(n4)
let d5 = v(p5) - v(n5)
let d6 = v(p6) - v(n6)
let d7 = v(p7) - v(n7)
let phi = v(phi)
set filetype=binary
write {name}.raw d0 d1 d2 d3 d4 d5 d6 d7 phi g0 g1 g2 g3 g4 g5 g6 g7
.endc
.end
"""


def ring_initial(bits, high, imbalance=0.0):
    """.ic lines for a ring state, each stage pair complementary."""
    lines = []
    for k, bit in enumerate(bits):
        p, n = (high, 0.0) if bit else (0.0, high)
        lines.append(f".ic v(p{k})={p + (imbalance if k == 0 else 0.0):.4f} v(n{k})={n:.4f}")
    return lines


def equal_initial(high, imbalance):
    """.ic lines for the latch-up state with P = N alternating by stage."""
    lines = []
    for k in range(8):
        level = high if k % 2 == 0 else 0.0
        lines.append(f".ic v(p{k})={level + (imbalance if k == 0 else 0.0):.4f} v(n{k})={level:.4f}")
    return lines


def counter_initial(rng, vdd):
    """.ic lines for master and slave of every flip-flop, drawn independently."""
    lines = []
    for path in FLIP_FLOPS.values():
        master, slave = rng.integers(0, 2, 2)
        lines.append(
            f".ic v({path}.master)={master * vdd} v({path}.master_bar)={(1 - master) * vdd}"
            f" v({path}.q)={slave * vdd} v({path}.qb)={(1 - slave) * vdd}"
        )
    return lines


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not (folder / f"{name}.raw").exists():
        raise SystemExit(f"startup: ngspice failed on {name}, see {log}")
    return raw.read(folder / f"{name}.raw")


def deck(name, vin, stop, release, initial, supply):
    vdd = float(os.environ["SIGNOFF_VDD"])
    return DECK.format(
        name=name, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        root=ROOT, supply=supply, vin=vin, vdd=vdd, release=f"{release:.4e}",
        release_end=f"{release + 0.2e-9:.4e}", stop=f"{stop:.4e}", initial="\n".join(initial),
    )


def ring_frequency(folder, vin, vdd):
    """Ring frequency at an input, from a short run of a one-wavefront state."""
    name = f"probe_{vin:.2f}".replace(".", "p")
    data = simulate(folder, name, deck(name, vin, 1.5e-6, 10e-9, ring_initial([1, 1, 1, 1, 0, 0, 0, 0], 0.6), vdd))
    edges = crossings(data["time"], data["phi"], vdd / 2, +1)
    edges = edges[edges > 0.3e-6]
    if edges.size < 2:
        raise SystemExit(f"startup: the ring does not run at {vin} V")
    return 1.0 / float(np.mean(np.diff(edges)))


def judge(folder, name, text, release, vdd):
    data = simulate(folder, name, text)
    try:
        periods, settled = startup.settle_periods(
            data["time"], [data[f"d{k}"] for k in range(8)], data["phi"],
            [data[f"g{k}"] for k in range(8)], release, vdd / 2,
        )
    except ValueError as error:
        print(f"case {name}: no measurement ({error})")
        return float("inf")
    print(f"case {name}: {periods:.2f} periods{'' if settled else ', not settled by the end of the run'}")
    return periods if settled else float("inf")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    seeded = []
    power_up = []
    jobs = []
    for vin in INPUTS:
        frequency = ring_frequency(folder, vin, vdd)
        period = 1.0 / frequency
        tag = f"{vin:.2f}".replace(".", "p")
        for index, count in enumerate(WAVEFRONTS):
            rng = np.random.default_rng(1000 * index + int(vin * 10))
            bits = startup.seeded_state(count, rng)
            release = 20e-9 + rng.uniform(0, period)
            initial = ring_initial(bits, 0.6, 0.003) + counter_initial(rng, vdd)
            stop = release + PERIODS_AFTER_RELEASE * period
            name = f"seed{index}_{tag}"
            jobs.append((seeded, name, deck(name, vin, stop, release, initial, vdd), release))

        # Latch-up state and a supply ramp from 0 V
        release = 20e-9 + 0.37 * period
        name = f"equal_{tag}"
        initial = equal_initial(0.6, 0.003)
        jobs.append((power_up, name, deck(name, vin, release + PERIODS_AFTER_RELEASE * period, release, initial, vdd), release))
        release = RAMP_TIME + 50e-9
        name = f"ramp_{tag}"
        supply = f"pwl(0 0 {RAMP_TIME:.3e} {vdd})"
        initial = [".ic v(p0)=0.003"]
        jobs.append((power_up, name, deck(name, vin, release + PERIODS_AFTER_RELEASE * period, release, initial, supply), release))

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: judge(folder, job[1], job[2], job[3], vdd), jobs))
    for (target, *_), periods in zip(jobs, results):
        target.append(periods)

    worst = max(seeded)
    worst_power_up = max(power_up)
    print(f"settle_periods = {worst if np.isfinite(worst) else PERIODS_AFTER_RELEASE:.3f}")
    print(f"power_up_periods = {worst_power_up if np.isfinite(worst_power_up) else PERIODS_AFTER_RELEASE:.3f}")


if __name__ == "__main__":
    main()
