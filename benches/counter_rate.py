# ============================================================================
# counter_rate.py           Counter at a fixed ring rate, decode errors
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from filca import ramp, raw, tau  # noqa: E402
from filca.deck import run  # noqa: E402

RELEASE = 50e-9
EDGES = 136
SAMPLE_EVERY = 5
END_STAGE_COUNTS = (64, 128)
CLOCK_HIGH = 10e-9
MIN_SPACING = 22e-9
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

DECK = """Filca counter rate at {fring_mhz} MHz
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
xcount  phi rst_n g0 g1 g2 g3 g4 g5 g6 g7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 vdd 0 filca_counter
xsample clk p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7
+ g0 g1 g2 g3 g4 g5 g6 g7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7
+ s0 s1 s2 s3 s4 s5 s6 s7 c0 c1 c2 c3 c4 c5 c6 c7
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vdd 0 filca_sampler_array

* Decoder
abridge [clk rst_n s0 s1 s2 s3 s4 s5 s6 s7 c0 c1 c2 c3 c4 c5 c6 c7]
+ [dclk drst ds0 ds1 ds2 ds3 ds4 ds5 ds6 ds7 dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7] logic_in
adecode [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0 drst dclk]
+ [do10 do9 do8 do7 do6 do5 do4 do3 do2 do1 do0] filca_decoder_model
aout [do0 do1 do2 do3 do4 do5 do6 do7 do8 do9 do10]
+ [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10] logic_out
.model logic_in  adc_bridge in_low={half} in_high={half}
.model logic_out dac_bridge out_low=0 out_high=1

* Clock and reset with real edges
vclk   clkraw 0 pwl({clock})
vrst   rstraw 0 pwl(0 0 {release} 0 {release_end} {vdd})
xclk   clkraw clk   vbench 0 bench_driver
xrst   rstraw rst_n vbench 0 bench_driver

.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
.save v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7)
.save v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(clk) v(xsample.ckb0)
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
write counter_rate.raw d0 d1 d2 d3 d4 d5 d6 d7 g0 g1 g2 g3 g4 g5 g6 g7 code ckb clk
.endc
.end
"""


def stage_edges(period):
    """Stage-0 crossing times, the first one rising a quarter period after the release."""
    first = RELEASE + period / 4
    return first + np.arange(EDGES) * period / 2


def ring_sources(period, swing):
    """Trapezoidal stage pairs with the ring's order, rise a sixth of a period."""
    rise = period / 6
    first = RELEASE + period / 4 - rise / 2
    lines = []
    for k in range(8):
        delay = first + k * period / 16
        width = period / 2 - rise
        for name, start in ((f"p{k}", delay), (f"n{k}", delay + period / 2)):
            start = start % period
            args = f"0 {swing:.4f} {start:.5e} {rise:.5e} {rise:.5e} {width:.5e} {period:.5e}"
            lines.append(f"v{name} {name} 0 pulse({args})")
    return "\n".join(lines)


def sample_instants(edges):
    """Instants just after chosen stage-0 crossings, offsets stepped 0 to 1 ns."""
    chosen = set(range(4, EDGES - 2, SAMPLE_EVERY))
    for count in END_STAGE_COUNTS:
        chosen.update({count - 1, count, count + 1})
    instants = []
    for index, n in enumerate(sorted(chosen)):
        if n >= EDGES - 2:
            continue
        offset = (index % 11) * 0.1e-9
        t = edges[n] + offset
        if not instants or t - instants[-1] >= MIN_SPACING:
            instants.append(t)
    return np.array(instants)


def clock_pwl(instants, vdd):
    points = ["0 0"]
    for t in instants:
        points.append(f"{t - 0.1e-9:.5e} 0 {t:.5e} {vdd}")
        points.append(f"{t + CLOCK_HIGH:.5e} {vdd} {t + CLOCK_HIGH + 0.1e-9:.5e} 0")
    return " ".join(points)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    fring = float(os.environ.get("SIGNOFF_FRING_MHZ", "120")) * 1e6
    period = 1.0 / fring
    edges = stage_edges(period)
    instants = sample_instants(edges)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # Ring rail at 1.1 V sets the swing of the stand-in sources
    log = run(folder, "rail", RAIL_DECK.format(header=header, netlist=netlist, root=ROOT, vdd=vdd))
    swing = [line.split()[1] for line in log.read_text().splitlines() if line.startswith("vr_swing_v")]
    if not swing:
        raise SystemExit("counter_rate: VR of the ring was not measured")
    swing = float(swing[0])

    stop = edges[-1] + period
    text = DECK.format(
        fring_mhz=fring / 1e6, header=header, netlist=netlist,
        root=ROOT, vdd=vdd, half=vdd / 2, sources=ring_sources(period, swing),
        clock=clock_pwl(instants, vdd), release=f"{RELEASE:.4e}", release_end=f"{RELEASE + 0.2e-9:.4e}",
        step=f"{min(period / 10, STEP_CAP):.4e}", stop=f"{stop:.5e}",
    )
    run(folder, "counter_rate", text)
    if not (folder / "counter_rate.raw").exists():
        raise SystemExit("counter_rate: no waveforms were written")

    data = raw.read(folder / "counter_rate.raw")
    time = data["time"]
    differentials = [data[f"d{k}"] for k in range(8)]
    gray = [data[f"g{k}"] for k in range(8)]

    # Counter delay at every reference edge
    edge_times, halves, taus, bits = tau.counter_delays(time, differentials[0], gray, vdd / 2, RELEASE)
    late = tau.window_errors(taus, halves, APERTURE[os.environ["SIGNOFF_CORNER"]], SKEW)

    # Sampled codes against the stand-in's phase
    events = ramp.ring_phase(time, differentials)
    _, codes, true_codes = ramp.registered_codes(
        time, data["code"], data["clk"], data["ckb"], events, vdd / 2, READ_DELAY
    )
    _, worst, coarse = ramp.code_errors(codes, true_codes)

    print(f"ring VR {swing:.3f} V, {taus.size} edges, {codes.size} codes, worst code error {worst:.2f} LSB")
    print(f"edges outside the window {late}, codes with coarse errors {coarse}")
    print(f"decode_errors = {late + coarse}")
    print(f"tau_ns = {np.nanmax(taus) * 1e9:.4f}")
    print(f"tau_min_ns = {np.nanmin(taus) * 1e9:.4f}")


if __name__ == "__main__":
    main()
