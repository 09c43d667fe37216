# ============================================================================
# startup.py                Seeded start-up cases of ring and counter
# ============================================================================
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from filca import nodes, raw, startup  # noqa: E402
from filca.deck import run as deck_run  # noqa: E402
from filca.ramp import crossings  # noqa: E402

INPUTS = (0.5, 1.1)
WAVEFRONTS = (1, 3, 5, 1, 3, 5, 3, 5)
PERIODS_AFTER_RELEASE = 12
PERIODS_FREE = 2
RESET_WIDTH = 1e-6
RAMP_TIME = 1e-6

# Three runs at once suit CI, and a shared machine can ask for fewer.
JOBS = int(os.environ.get("FILCA_STARTUP_JOBS", "3"))

DECK = """Filca start-up case {name}
.include {header}
.include {netlist}
.include {root}/spice/filca_ring.spice
.include {root}/spice/filca_counter.spice
.include {root}/benches/bench_drivers.spice

vdd    vdd    0 {supply}
vbench vbench 0 {supply}
vin    src    0 {vin}
xrsrc  src    vin 0 sky130_fd_pr__res_high_po_0p35 l=9.2
iref   vbench iref 10u
vrst   rstraw 0 pwl({reset})
xrst   rstraw rst_n vbench 0 bench_driver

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

{initial}

.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
.save v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7)
.save v(phi) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7)

.control
tran 0.2n {stop}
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
    for bit in nodes.BITS:
        master, slave = rng.integers(0, 2, 2)
        lines.append(nodes.seed(bit, master, slave, vdd))
    return lines


def simulate(folder, name, text):
    log = deck_run(folder, name, text)
    if not (folder / f"{name}.raw").exists():
        raise SystemExit(f"startup: {name} wrote no waveforms, see {log}")
    return raw.read(folder / f"{name}.raw")


def reset_pulse(assert_at, release, vdd):
    """RST_N points: high from the start, low from assert_at to release.

    With assert_at at zero, RST_N is low from the start.
    """
    edge = 0.2e-9
    if assert_at <= 0:
        points = [(0, 0), (release, 0), (release + edge, vdd)]
    else:
        points = [(0, vdd), (assert_at, vdd), (assert_at + edge, 0), (release, 0), (release + edge, vdd)]
    return " ".join(f"{t:.4e} {v}" for t, v in points)


def deck(name, vin, stop, reset, initial, supply):
    vdd = float(os.environ["SIGNOFF_VDD"])
    return DECK.format(
        name=name, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        root=ROOT, supply=supply, vin=vin, vdd=vdd, reset=reset, stop=f"{stop:.4e}",
        initial="\n".join(initial),
    )


def ring_frequency(folder, vin, vdd):
    """Ring frequency at an input, from a short run of a one-wavefront state."""
    name = f"probe_{vin:.2f}".replace(".", "p")
    data = simulate(folder, name, deck(name, vin, 1.2e-6, reset_pulse(0, 10e-9, vdd), [], vdd))
    edges = crossings(data["time"], data["phi"], vdd / 2, +1)
    edges = edges[edges > 0.2e-6]
    if edges.size < 2:
        raise SystemExit(f"startup: the ring does not run at {vin} V")
    return 1.0 / float(np.mean(np.diff(edges)))


def judge(folder, name, text, release, vdd, ring_only=False):
    data = simulate(folder, name, text)
    gray = None if ring_only else [data[f"g{k}"] for k in range(8)]
    try:
        periods, settled = startup.settle_periods(
            data["time"], [data[f"d{k}"] for k in range(8)], data["phi"], gray, release, vdd / 2,
        )
    except ValueError as error:
        print(f"case {name}: no measurement ({error})")
        return float("inf")
    print(f"case {name}: {periods:.2f} periods{'' if settled else ', not settled by the end of the run'}")
    return periods if settled else float("inf")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = {"settle_periods": [], "power_up_periods": [], "wave_decay_periods": []}
    jobs = []
    for vin in INPUTS:
        period = 1.0 / ring_frequency(folder, vin, vdd)
        tag = f"{vin:.2f}".replace(".", "p")

        # Seeded ring and counter, left to run, then reset for the minimum width
        for index in range(len(WAVEFRONTS)):
            count = WAVEFRONTS[index]
            rng = np.random.default_rng(1000 * index + int(vin * 10))
            initial = ring_initial(startup.seeded_state(count, rng), 0.6, 0.003) + counter_initial(rng, vdd)
            assert_at = (PERIODS_FREE + rng.uniform(0, 1)) * period
            release = assert_at + RESET_WIDTH
            stop = release + PERIODS_AFTER_RELEASE * period
            name = f"seed{index}_{tag}"
            jobs.append(("settle_periods", name, deck(name, vin, stop, reset_pulse(assert_at, release, vdd), initial, vdd), release, False))

        # Latch-up state held at full rail, then reset
        assert_at = PERIODS_FREE * period
        release = assert_at + RESET_WIDTH
        name = f"equal_{tag}"
        text = deck(name, vin, release + PERIODS_AFTER_RELEASE * period, reset_pulse(assert_at, release, vdd), equal_initial(0.6, 0.003), vdd)
        jobs.append(("power_up_periods", name, text, release, False))

        # Supply ramp from 0 V with RST_N low until the minimum width after it
        release = RAMP_TIME + RESET_WIDTH
        name = f"ramp_{tag}"
        supply = f"pwl(0 0 {RAMP_TIME:.3e} {vdd})"
        text = deck(name, vin, release + PERIODS_AFTER_RELEASE * period, reset_pulse(0, release, vdd), [".ic v(p0)=0.003"], supply)
        jobs.append(("power_up_periods", name, text, release, False))

        # Three and five wavefronts without any reset, judged on the ring alone
        for count in (3, 5):
            rng = np.random.default_rng(77 + count + int(vin * 10))
            name = f"waves{count}_{tag}"
            text = deck(name, vin, PERIODS_AFTER_RELEASE * period, f"0 {vdd}", ring_initial(startup.seeded_state(count, rng), 0.6, 0.003), vdd)
            jobs.append(("wave_decay_periods", name, text, 0.0, True))

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(lambda job: judge(folder, job[1], job[2], job[3], vdd, job[4]), jobs))
    for (figure, *_), periods in zip(jobs, results):
        figures[figure].append(periods)

    for figure, values in figures.items():
        worst = max(values)
        print(f"{figure} = {worst if np.isfinite(worst) else PERIODS_AFTER_RELEASE:.3f}")


if __name__ == "__main__":
    main()
