# ============================================================================
# counter_rate.py           Counter at a fixed ring rate, decode errors
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from filca import nodes, ramp, raw, tau  # noqa: E402
from filca.ramp import crossings  # noqa: E402
from filca.deck import run  # noqa: E402

# Seeded windows
# Each run seeds the count a few edges before one end-stage event and runs
# through it, so every kind of edge (G0 to G5, both Johnson bits rising and
# falling, and the wrap) is met in 4 short runs instead of 256 edges from zero.
END_STAGE_COUNTS = (64, 128, 192, 256)
SYNC_CLOCKS = ((0.5e-9, 3e-9), (6e-9, 3e-9))
FIRST_SAMPLE = 10e-9     # the reference sample, after both release clocks
MIN_SPACING = 16e-9      # DOUT is read before the next falling CLK edge
CLOCK_HIGH = 10e-9
READ_DELAY = 8e-9        # the bridges and d_cosim add about 1 ns each

# Sampler aperture and clock skew bound the window in which the counter may
# toggle. The apertures are the worst of the sampler's scratch bisection runs
# at each corner (a 20 mV step at VDD/2), the skew the clock buffer's bound.
APERTURE = {"tt": 0.35e-9, "ss_cold": 0.80e-9, "ff_hot": 0.25e-9}
SKEW = 0.05e-9
STEP_CAP = 0.2e-9

RAIL_DECK = """Filca ring rail at 1.1 V
.include {header}
.include {netlist}
.include {root}/spice/filca_ring.spice
.include {root}/benches/bench_drivers.spice
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}
vin    src    0 1.1
xrsrc  src    vin 0 sky130_fd_pr__res_high_po_0p35 l=9.2
iref   vbench iref 10u
vrst   rstraw 0 pwl(0 0 20n 0 20.2n {vdd})
xrst   rstraw rst_n vbench 0 bench_driver
xvtoi  vin iref vr pbias vdd 0 filca_vtoi
xclear rst_n clear vdd 0 filca_reset_buffer
xring  r0 r1 r2 r3 r4 r5 r6 r7 m0 m1 m2 m3 m4 m5 m6 m7 vr clear 0 filca_ring
xrload0 r0 m0 vdd 0 filca_shifter_dummy
xrload1 r1 m1 vdd 0 filca_shifter_dummy
xrload2 r2 m2 vdd 0 filca_shifter_dummy
xrload3 r3 m3 vdd 0 filca_shifter_dummy
xrload4 r4 m4 vdd 0 filca_shifter_dummy
xrload5 r5 m5 vdd 0 filca_shifter_dummy
xrload6 r6 m6 vdd 0 filca_shifter_dummy
xrload7 r7 m7 vdd 0 filca_shifter_dummy
.save v(vr)
.control
tran 1n 400n
meas tran vr_mean avg v(vr) from=200n to=400n
echo "vr_swing_v $&vr_mean"
.endc
.end
"""

DECK = """Filca counter rate at {fring_mhz} MHz, window at count {event}
.include {header}
.include {netlist}
.include {root}/spice/filca_counter.spice
.include {root}/spice/filca_sampler_array.spice
.include {root}/benches/bench_drivers.spice
.model filca_decoder_model d_cosim simulation="{root}/build/cosim/filca_decoder_cosim.so"

* Supplies and bias
* The V-to-I at 1.1 V starves the level shifter through pbias as in the
* whole circuit. A diode stands in for the ring on VR.
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}
vin    src    0 1.1
xrsrc  src    vin 0 sky130_fd_pr__res_high_po_0p35 l=9.2
iref   vbench iref 10u
xvtoi  vin iref vr pbias vdd 0 filca_vtoi
xrail  vr vr 0 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Ring stand-in
* Each phase node is driven through the output resistance of a ring stage at
* the stand-in's rail and rate, so the samplers' kickback moves it as it
* moves the ring.
{sources}

* Reference phase, counter and sampling register
xshift  p0 n0 phi pbias vdd 0 filca_level_shifter
xdummy1 p1 n1 vdd 0 filca_shifter_dummy
xdummy2 p2 n2 vdd 0 filca_shifter_dummy
xdummy3 p3 n3 vdd 0 filca_shifter_dummy
xdummy4 p4 n4 vdd 0 filca_shifter_dummy
xdummy5 p5 n5 vdd 0 filca_shifter_dummy
xdummy6 p6 n6 vdd 0 filca_shifter_dummy
xdummy7 p7 n7 vdd 0 filca_shifter_dummy
xcount  phi vdd g0 g1 g2 g3 g4 g5 g6 g7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 vdd 0 filca_counter
xsample clk p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7
+ g0 g1 g2 g3 g4 g5 g6 g7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7
+ s0 s1 s2 s3 s4 s5 s6 s7 c0 c1 c2 c3 c4 c5 c6 c7
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vdd 0 filca_sampler_array

* Decoder
abridge [clk drst_n s0 s1 s2 s3 s4 s5 s6 s7 c0 c1 c2 c3 c4 c5 c6 c7]
+ [dclk drst ds0 ds1 ds2 ds3 ds4 ds5 ds6 ds7 dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7] logic_in
adecode [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0 drst dclk]
+ [drestart do10 do9 do8 do7 do6 do5 do4 do3 do2 do1 do0] filca_decoder_model
aout [do0 do1 do2 do3 do4 do5 do6 do7 do8 do9 do10 drestart]
+ [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 restart] logic_out
.model logic_in  adc_bridge in_low={half} in_high={half}
.model logic_out dac_bridge out_low=0 out_high=1

* Clock with real edges, decoder reset
* The counter's reset is held off and its state seeded below. The decoder
* leaves reset at once and takes the first two clocks to release.
vclk   clkraw 0 pwl({clock})
xclk   clkraw clk vbench 0 bench_driver
vdrst  drst_n 0 pwl(0 0 0.3n 0 0.5n {vdd})

* Seeded count
{seed}

.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
.save v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7)
.save v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(clk) v(xsample.ckb0) v(phi)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10)

.control
tran {step} {stop}
let d0 = v(p0) - v(n0)
let d1 = v(p1) - v(n1)
let d2 = v(p2) - v(n2)
let d3 = v(p3) - v(n3)
let d4 = v(p4) - v(n4)
let d5 = v(p5) - v(n5)
let d6 = v(p6) - v(n6)
let d7 = v(p7) - v(n7)
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10
  let code = code + weight * (v(dout$bit) gt 0.5)
  let weight = 2 * weight
end
let ckb = v(xsample.ckb0)
let clk = v(clk)
set filetype=binary
let phi = v(phi)
write {name}.raw d0 d1 d2 d3 d4 d5 d6 d7 g0 g1 g2 g3 g4 g5 g6 g7 code ckb clk phi
.endc
.end
"""


def stage_level(time, crossing, rise, swing, rising):
    """Trapezoid value of one node at a time, from its nearest crossing."""
    ramp = np.clip((time - crossing) / rise + 0.5, 0.0, 1.0)
    return swing * (ramp if rising else 1.0 - ramp)


def ring_sources(period, swing, stop, resistance):
    """Stage pairs with the ring's order behind a stage's output resistance.

    Stage 0 rises first a quarter period after the start, so it sits settled
    low at the start, and every edge takes a sixth of a period.
    """
    rise = period / 6
    first = period / 4
    lines = []
    for k in range(8):
        delay = first + k * period / 16
        for name, offset in ((f"p{k}", 0.0), (f"n{k}", period / 2)):
            rises = delay + offset + period * np.arange(-2, int(stop / period) + 2)
            edges = sorted([(t, True) for t in rises] + [(t + period / 2, False) for t in rises])
            times = {0.0, stop}
            for t, _ in edges:
                times.update(x for x in (t - rise / 2, t + rise / 2) if 0 < x < stop)
            points = []
            for t in sorted(times):
                previous = [(c, r) for c, r in edges if c - rise / 2 <= t]
                crossing, rising = previous[-1]
                points.append(f"{t:.5e} {stage_level(t, crossing, rise, swing, rising):.4f}")
            lines.append(f"v{name} {name}_src 0 pwl({' '.join(points)})")
            lines.append(f"r{name} {name}_src {name} {resistance:.1f}")
    return "\n".join(lines)


def seed_lines(count, vdd):
    """.ic lines for every flip-flop at a Gray count.

    The master equals q, the state after a clock edge. Where the clock is high
    the master then follows its open input without moving q.
    """
    gray = tau.gray_code(count)
    return "\n".join(nodes.seed(bit, (gray >> bit) & 1, (gray >> bit) & 1, vdd) for bit in nodes.BITS)


def window_plan(period, index):
    """Edges up to the event, stage-0 edge times, clock instants (rise, width) and stop.

    The reference sample follows the first edge after FIRST_SAMPLE, and the
    second the event, the first edge MIN_SPACING later, while the top bits
    are still in flight. The event is an even edge, so the seed count is even
    and stage 0 starts low. The run goes on until the second code is read,
    which judges the edges just after the event as well. Sample offsets step
    by 0.1 ns from window to window and sample to sample.
    """
    half = period / 2
    edges = period / 4 + np.arange(int((FIRST_SAMPLE + 3 * MIN_SPACING) / half) + 4) * half
    reference = int(np.argmax(edges >= FIRST_SAMPLE))
    event = int(np.argmax(edges >= edges[reference] + MIN_SPACING))
    event += event % 2 == 0
    before = event + 1
    clocks = list(SYNC_CLOCKS)
    for sample, edge in enumerate((reference, event)):
        offset = ((3 * index + sample) % 11) * 0.1e-9
        clocks.append((edges[edge] + offset, CLOCK_HIGH))
    stop = clocks[-1][0] + CLOCK_HIGH + READ_DELAY + 1e-9
    edges = edges[edges < stop]
    return before, edges, clocks, stop


def clock_pwl(clocks, vdd):
    points = ["0 0"]
    for t, width in clocks:
        points.append(f"{t - 0.1e-9:.5e} 0 {t:.5e} {vdd}")
        points.append(f"{t + width:.5e} {vdd} {t + width + 0.1e-9:.5e} 0")
    return " ".join(points)


def window(folder, name, text, count, vdd, aperture):
    """Run one seeded window and judge it.

    Returns late edges, wrong bits, coarse codes, worst code error, tau and
    the shifter's delay to PHI at every edge.
    """
    run(folder, name, text)
    if not (folder / f"{name}.raw").exists():
        raise SystemExit(f"counter_rate: {name} wrote no waveforms")
    data = raw.read(folder / f"{name}.raw")
    time = data["time"]
    differentials = [data[f"d{k}"] for k in range(8)]
    gray = [data[f"g{k}"] for k in range(8)]

    # Counter delay and the bit that moved at every edge
    edge_times, halves, taus, bits = tau.counter_delays(time, differentials[0], gray, vdd / 2, 0.0, skip=0)
    late = tau.window_errors(taus, halves, aperture, SKEW)
    expected = np.array([tau.gray_bit(count + n) for n in range(1, bits.size + 1)])
    wrong = int(np.count_nonzero((bits != expected) & (bits >= 0)))

    # Shifter delay, stage 0 to PHI
    phi = crossings(time, data["phi"], vdd / 2)
    shifter = np.array([phi[phi > t][0] - t if np.any(phi > t) else np.nan for t in edge_times])

    # Sampled codes against the stand-in's phase
    events = ramp.ring_phase(time, differentials)
    _, codes, true_codes = ramp.registered_codes(
        time, data["code"], data["clk"], data["ckb"], events, vdd / 2, READ_DELAY
    )
    _, worst, coarse = ramp.code_errors(codes, true_codes)
    return late, wrong, coarse, worst, codes.size, taus, shifter


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    fring = float(os.environ.get("SIGNOFF_FRING_MHZ", "120")) * 1e6
    period = 1.0 / fring
    aperture = APERTURE[os.environ["SIGNOFF_CORNER"]]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # Ring rail at 1.1 V sets the swing of the stand-in sources
    log = run(folder, "rail", RAIL_DECK.format(header=header, netlist=netlist, root=ROOT, vdd=vdd))
    swing = [line.split()[1] for line in log.read_text().splitlines() if line.startswith("vr_swing_v")]
    if not swing:
        raise SystemExit("counter_rate: VR of the ring was not measured")
    swing = float(swing[0])

    # A stage with the ring's node load at that rail, switching at the stand-in's rate
    capacitance = tau.node_capacitance(ROOT / "sizing" / "tables" / f"ring_{os.environ['SIGNOFF_CORNER']}.csv", swing)
    resistance = tau.stage_resistance(capacitance, fring)

    totals = {"late": 0, "wrong": 0, "coarse": 0, "codes": 0}
    worst, taus, shifts = 0.0, [], []
    for index, event in enumerate(END_STAGE_COUNTS):
        before, edges, clocks, stop = window_plan(period, index)
        count = event - before
        name = f"window_{event}"
        text = DECK.format(
            fring_mhz=fring / 1e6, event=event, name=name, header=header, netlist=netlist,
            root=ROOT, vdd=vdd, half=vdd / 2, sources=ring_sources(period, swing, stop, resistance),
            clock=clock_pwl(clocks, vdd), seed=seed_lines(count, vdd),
            step=f"{min(period / 10, STEP_CAP):.4e}", stop=f"{stop:.5e}",
        )
        late, wrong, coarse, error, size, delays, shifter = window(folder, name, text, count, vdd, aperture)
        print(f"window at count {event}: {delays.size} edges, {late} outside the window, {wrong} wrong bits, "
              f"{coarse} coarse codes of {size}, tau {np.nanmin(delays) * 1e9:.3f} to {np.nanmax(delays) * 1e9:.3f} ns, "
              f"shifter {np.nanmin(shifter) * 1e9:.3f} to {np.nanmax(shifter) * 1e9:.3f} ns")
        totals["late"] += late
        totals["wrong"] += wrong
        totals["coarse"] += coarse
        totals["codes"] += size
        worst = max(worst, error)
        taus.append(delays)
        shifts.append(shifter)
    taus = np.concatenate(taus)
    shifts = np.concatenate(shifts)

    print(f"ring VR {swing:.3f} V, node {capacitance * 1e15:.1f} fF, stage resistance {resistance / 1e3:.1f} kOhm")
    print(f"{taus.size} edges, {totals['codes']} codes, worst code error {worst:.2f} LSB")
    print(f"edges outside the window {totals['late']}, wrong bits {totals['wrong']}, "
          f"codes with coarse errors {totals['coarse']}")
    print(f"decode_errors = {totals['late'] + totals['wrong'] + totals['coarse']}")
    print(f"tau_ns = {np.nanmax(taus) * 1e9:.4f}")
    print(f"tau_min_ns = {np.nanmin(taus) * 1e9:.4f}")
    print(f"shifter_delay_ns = {np.nanmax(shifts) * 1e9:.4f}")


if __name__ == "__main__":
    main()
