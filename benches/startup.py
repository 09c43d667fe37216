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
from filca.ramp import bits_to_codes, crossings  # noqa: E402

INPUTS = (0.5, 1.1)
WAVEFRONTS = (1, 3, 5, 1, 3, 5, 3, 5)
PERIODS_AFTER_RELEASE = 12
PERIODS_FREE = 2
RESET_WIDTH = 1e-6
RAMP_TIME = 1e-6

# Three runs at once suit CI, and a shared machine can ask for fewer. The
# restart case can be run alone while working on it.
JOBS = int(os.environ.get("FILCA_STARTUP_JOBS", "3"))
RESTART_ONLY = os.environ.get("FILCA_STARTUP_CASES", "all") == "restart"

# Watchdog restart
# CLK rises at 0.1 us + k us. The decoder registers on the falling edges, so
# its release, two stalled codes, the restart and two codes of the running
# ring end with the falling edge of 8.6 us, read 50 ns later.
RESTART_INPUT = 0.5
SAMPLE_PERIOD = 1e-6
RESTART_STOP = 8.7e-6
DIP_FLOOR = 1.0
DIP_RECOVERY = 100e-9
READ_DELAY = 50e-9
STALL_HYSTERESIS = 0.05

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


RESTART_DECK = """Filca watchdog restart case {name}
.include {header}
.include {netlist}
.include {root}/spice/filca.spice
.include {root}/benches/bench_drivers.spice
.model filca_decoder_model d_cosim simulation="{root}/build/cosim/filca_decoder_cosim.so"

vdd    vdd    0 pwl(0 {floor} {recovery} {vdd})
vbench vbench 0 {vdd}
vin    src    0 {vin}
xrsrc  src    vin 0 sky130_fd_pr__res_high_po_0p35 l=9.2
iref   vbench iref 10u
vclk   clkraw 0 pulse(0 {vdd} 0.1u 0.2n 0.2n 0.5u 1u)
vrst   rstraw 0 {vdd}
xclk   clkraw clk   vbench 0 bench_driver
xrst   rstraw rst_n vbench 0 bench_driver

xdut vdd 0 vin iref clk rst_n dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 filca

{initial}

* Stall hold
* The ring leaves P = N by itself within 0.35 us, so every ring node is
* switched to its P = N level (VR or ground) until the decoder first asserts
* restart. held then charges past the switches' threshold and stays there.
bheld held 0 i = '(v(xdut.restart) > {half} && v(held) < 1) ? -1m : 0'
cheld held 0 1p
rheld held 0 1g
{hold}
.model filca_hold sw(vt=-0.5 vh=0.1 ron=100 roff=1e12)

.save v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7)
.save v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.n5) v(xdut.n6) v(xdut.n7)
.save v(xdut.phi) v(xdut.vr) v(xdut.restart) v(clk) v(xdut.xsample.ckb0)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10)

.control
tran 0.2n {stop}
let d0 = v(xdut.p0) - v(xdut.n0)
let d1 = v(xdut.p1) - v(xdut.n1)
let d2 = v(xdut.p2) - v(xdut.n2)
let d3 = v(xdut.p3) - v(xdut.n3)
let d4 = v(xdut.p4) - v(xdut.n4)
let d5 = v(xdut.p5) - v(xdut.n5)
let d6 = v(xdut.p6) - v(xdut.n6)
let d7 = v(xdut.p7) - v(xdut.n7)
let phi = v(xdut.phi)
let vr = v(xdut.vr)
let restart = v(xdut.restart)
let clk = v(clk)
let ckb = v(xdut.xsample.ckb0)
foreach bit 0 1 2 3 4 5 6 7 8 9 10
  let dout$bit = v(dout$bit)
end
set filetype=binary
write {name}.raw d0 d1 d2 d3 d4 d5 d6 d7 phi vr restart clk ckb dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10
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


def equal_initial(high, imbalance, prefix=""):
    """.ic lines for the latch-up state with P = N alternating by stage."""
    lines = []
    for k in range(8):
        level = high if k % 2 == 0 else 0.0
        lines.append(f".ic v({prefix}p{k})={level + (imbalance if k == 0 else 0.0):.4f} v({prefix}n{k})={level:.4f}")
    return lines


def counter_initial(rng, vdd, top=""):
    """.ic lines for master and slave of every flip-flop, drawn independently.

    top names the instance that holds the counter and its outputs, with its dot.
    """
    lines = []
    for bit in nodes.BITS:
        master, slave = rng.integers(0, 2, 2)
        lines.append(nodes.seed(bit, master, slave, vdd, top=top))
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


def stall_hold():
    """Switches that hold the ring at P = N, stage 0 at VR, until held rises."""
    lines = []
    for k in range(8):
        level = "xdut.vr" if k % 2 == 0 else "0"
        for side in "pn":
            lines.append(f"shold{side}{k} xdut.{side}{k} {level} 0 held filca_hold")
    return lines


def restart_case(folder, vdd):
    """Stalled ring at the end of a supply dip, restarted by the watchdog alone.

    No dip tried left the ring at P = N, and the ring leaves that state by
    itself (see the note on the watchdog restart case). The run therefore
    starts at the dip's end with VDD rising from DIP_FLOOR and the ring set to
    P = N by initial conditions, and the bench holds it there until the first
    restart. RST_N was released before the dip and stays high. The decoder's
    registers start at zero, its reset state, so the run also covers its
    release through two falling edges. Returns the figures of the case.
    """
    name = "restart"
    rng = np.random.default_rng(8)
    initial = equal_initial(0.6, 0.003, "xdut.") + counter_initial(rng, vdd, "xdut.")
    link = folder / "spice"
    if not link.exists():
        link.symlink_to(ROOT / "spice")
    text = RESTART_DECK.format(
        name=name, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
        vdd=vdd, floor=min(DIP_FLOOR, vdd), recovery=f"{DIP_RECOVERY:.3e}", vin=RESTART_INPUT,
        stop=f"{RESTART_STOP:.4e}", initial="\n".join(initial), half=vdd / 2, hold="\n".join(stall_hold()),
    )
    return restart_figures(name, simulate(folder, name, text), vdd)


def restart_figures(name, data, vdd):
    """Codes against the ring's own advance, restarts and PHI edges in the stall."""
    time = data["time"]
    threshold = vdd / 2

    # Ring phase and codes
    events = startup.stall_phase(time, [data[f"d{k}"] for k in range(8)], STALL_HYSTERESIS)
    samples = crossings(time, data["ckb"], threshold, -1)
    registers = crossings(time, data["clk"], threshold, -1)
    registers = registers[registers + READ_DELAY < time[-1]]
    code = bits_to_codes([data[f"dout{k}"] for k in range(11)], threshold)
    codes = code[np.searchsorted(time, registers + READ_DELAY)]
    # The first edges have fewer than two samples before them, and the
    # decoder is still in its release there.
    pairs = [samples[samples < edge][-2:] for edge in registers]
    judged = np.array([pair.size == 2 for pair in pairs])
    if not judged.any():
        raise SystemExit("startup: no register edge of the restart case has two samples before it")
    registers, codes = registers[judged], codes[judged]
    pairs = [pair for pair in pairs if pair.size == 2]
    true_codes = startup.phase_advance(events, [p[0] for p in pairs], [p[1] for p in pairs])
    periods, settled = startup.restart_samples(registers, codes, true_codes, 0.0, SAMPLE_PERIOD, time[-1])

    # Restart pulses and PHI edges in the stall
    restarts = crossings(time, data["restart"], threshold, +1)
    stall_end = restarts[0] if restarts.size else time[-1]
    stall = time <= stall_end
    phi_edges = crossings(time[stall], data["phi"][stall], threshold).size
    vr = float(np.median(data["vr"][stall]))

    print(f"case {name}: codes " + " ".join(str(c) for c in codes))
    print(f"case {name}: ring  " + " ".join(f"{t:.1f}" for t in true_codes))
    print(f"case {name}: restarts at " + (" ".join(f"{t * 1e6:.3f}" for t in restarts) or "none") + " us, "
          f"{phi_edges} PHI edges in the stall, VR {vr:.3f} V in the stall")
    print(f"case {name}: {periods:.2f} sample periods to the first right code"
          f"{'' if settled else ', no right code of a running ring by the end of the run'}")
    return {"restart_samples": periods, "stall_phi_edges": phi_edges, "restart_count": restarts.size}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    pool = ThreadPoolExecutor(max_workers=JOBS)

    # The whole-circuit restart case is the longest, so it starts first.
    restart = pool.submit(restart_case, folder, vdd)
    if RESTART_ONLY:
        figures = restart.result()
        pool.shutdown()
        print(f"restart_samples = {figures['restart_samples']:.3f}")
        print(f"stall_phi_edges = {figures['stall_phi_edges']}")
        return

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

    results = list(pool.map(lambda job: judge(folder, job[1], job[2], job[3], vdd, job[4]), jobs))
    watchdog = restart.result()
    pool.shutdown()
    for (figure, *_), periods in zip(jobs, results):
        figures[figure].append(periods)

    for figure, values in figures.items():
        worst = max(values)
        print(f"{figure} = {worst if np.isfinite(worst) else PERIODS_AFTER_RELEASE:.3f}")
    print(f"restart_samples = {watchdog['restart_samples']:.3f}")
    print(f"stall_phi_edges = {watchdog['stall_phi_edges']}")


if __name__ == "__main__":
    main()
