# ============================================================================
# model_runs.py             Block runs that set the model at a corner
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from filca import corner, ramp, raw, tau  # noqa: E402
from filca.deck import run  # noqa: E402
from counter_rate import APERTURE, seed_lines  # noqa: E402
from vco_deck import BLOCK, COUNTED_PERIODS, MARGIN, POINTS_PER_PERIOD, SETTLE_PERIODS  # noqa: E402

# ----------------------------------------------------------------------------
# V-to-f table
# ----------------------------------------------------------------------------
# The -6 dBFS window (0.65 to 0.95 V) is sampled at the vco bench's nine
# points. The sine never leaves it, so its table adds only the ends of the
# range, and the ramp's table adds a point near each end. The model
# interpolates linearly.
WINDOW = [round(0.65 + 0.0375 * k, 4) for k in range(9)]
SINE_INPUTS = [0.5] + WINDOW + [1.1]
RAMP_INPUTS = [0.5, 0.575] + WINDOW + [1.025, 1.1]
CLOCKED_INPUTS = [0.5, 0.65, 0.8, 0.95, 1.1]
MIDDLE = 0.8
BAND = 10e3
RECORD_BIN = 1e6 / 16384       # lowest frequency that the SNDR record resolves

# Dummies, idle samplers and one wavefront, shared by the table and lag decks
IDLE_LOADS = """* loads, samplers idle with ckb high
""" + "".join(f"xdummy{k}  p{k} n{k} vdd 0 filca_shifter_dummy\n" for k in range(1, 8)) + "".join(
    f"xsampler{k} p{k} n{k} vdd q{k} qb{k} vdd 0 filca_sampler\n" for k in range(8)) + """
.ic v(p0)=0.7 v(p1)=0.7 v(p2)=0.7 v(p3)=0.7 v(p4)=0 v(p5)=0 v(p6)=0 v(p7)=0
.ic v(n0)=0 v(n1)=0 v(n2)=0 v(n3)=0 v(n4)=0.7 v(n5)=0.7 v(n6)=0.7 v(n7)=0.7
.options reltol=1e-4
"""

TABLE_HEADER = """Filca V-to-f table, V-to-I, ring, level shifter and sampler loads
.include {header}
.include {netlist}
.include {root}/spice/filca_ring.spice

vdd      vdd  0    {vdd}
iref     vdd  iref 10u
vsrc     vs   0    0.5
xrsrc    vs   vin  0 sky130_fd_pr__res_high_po_0p35 l=9.2

* V-to-I through a probe, ring and level shifter
xvtoi    vin  iref top  pbias vdd 0 filca_vtoi
vitop    top  vr   0
xring    p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vr 0 0 filca_ring
xshifter p0 n0 phi pbias vdd 0 filca_level_shifter

""" + IDLE_LOADS + """
.control
set num_threads=1
save phi vdd vr i(vitop)
set settle = {settle}
set counted = {counted}
set last = {last}

* probe of the period at the lowest input
alter vsrc dc = {first}
tran 2n 1.6u 0 2n
let half = 0.5 * v(vdd)[0]
meas tran ta_probe when v(phi)=$&half rise=2 td=400n
meas tran tb_probe when v(phi)=$&half rise=3 td=400n
let period = tb_probe - ta_probe
set period = $&period
"""

# The rail and its current at mid-scale set the bias of the noise decks.
MIDDLE_LINES = """meas tran vr_{name} avg v(vr) from=ta_{name} to=tb_{name}
meas tran itop_{name} avg i(vitop) from=ta_{name} to=tb_{name}
echo vr_mid_v = $&vr_{name}
echo itop_mid_a = $&itop_{name}
"""


def table_name(index):
    return f"t{index:02d}"


def period_scale(previous, value):
    """Factor on the period carried to the next input, which keeps it above the true one.

    f at least doubles from 0.5 to 0.65 V at every corner (vco bench), and
    rises by at least a third from 0.95 to 1.1 V.
    """
    if previous <= 0.5 and value >= 0.65:
        return 0.5
    if previous <= 0.95 and value >= 1.1:
        return 0.75
    return 1.0


def table_deck(header, netlist, vdd, inputs, settle=SETTLE_PERIODS, points=POINTS_PER_PERIOD):
    """Deck of every table input, each in its own run as the vco bench does it."""
    if not any(abs(value - MIDDLE) < 1e-9 for value in inputs) or inputs != sorted(inputs):
        raise ValueError("table inputs must rise and hold mid-scale")
    text = TABLE_HEADER.format(header=header, netlist=netlist, root=ROOT, vdd=vdd, settle=settle,
                               counted=COUNTED_PERIODS, last=COUNTED_PERIODS + 1, first=inputs[0])
    for index, value in enumerate(inputs):
        name = table_name(index)
        scale = period_scale(inputs[index - 1], value) if index else 1.0
        if scale != 1.0:
            text += f"\nlet period = {scale} * $period\nset period = $&period\n"
        text += BLOCK.format(name=name, label=f"{value:g} V", source=f"alter vsrc dc = {value:g}",
                             margin=MARGIN, points=points)
        if abs(value - MIDDLE) < 1e-9:
            text += MIDDLE_LINES.format(name=name)
    return text + ".endc\n.end\n"


def vto_f(folder, header, netlist, vdd, inputs, name="table", **options):
    """Table inputs (V), frequencies (Hz), and the rail and its current at mid-scale."""
    log = run(folder, name, table_deck(header, netlist, vdd, inputs, **options)).read_text(errors="replace")
    names = [f"f_{table_name(k)}_mhz" for k in range(len(inputs))]
    volts, frequencies = corner.table(inputs, np.array(corner.figures(log, names)) * 1e6)
    rail, current = corner.figures(log, ["vr_mid_v", "itop_mid_a"])
    return volts, frequencies, rail, current


# ----------------------------------------------------------------------------
# Sampler clock load
# ----------------------------------------------------------------------------
# The ring runs slower while the samplers evaluate (CLK high) than while they
# are idle, as in the table, and its rail recovers through the idle half.
# These runs clock the sampler array at 1 MS/s and take the phase advance
# between two sampling instants, which is what a code measures, at five
# inputs, the window's ends and middle and the range's ends. A quartic
# through their ratios to the table scales every table point.
CLOCKED_DECK = """Filca ring phase per sample with clocked samplers
.include {header}
.include {netlist}
.include {root}/spice/filca_ring.spice
.include {root}/spice/filca_sampler_array.spice
.include {root}/benches/bench_drivers.spice

vdd     vdd    0    {vdd}
vbench  vbench 0    {vdd}
iref    vbench iref 10u
vsrc    vs     0    {first}
xrsrc   vs     vin  0 sky130_fd_pr__res_high_po_0p35 l=9.2
vclk    clkraw 0    pulse(0 {vdd} 0.1u 0.2n 0.2n 0.5u 1u)
xclk    clkraw clk  vbench 0 bench_driver

xvtoi   vin iref vr pbias vdd 0 filca_vtoi
xring   p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vr 0 0 filca_ring
xshift  p0 n0 phi pbias vdd 0 filca_level_shifter
""" + "".join(f"xdummy{k} p{k} n{k} vdd 0 filca_shifter_dummy\n" for k in range(1, 8)) + """
* count samplers see a static count
xsample clk p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7
+ 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd
+ s0 s1 s2 s3 s4 s5 s6 s7 c0 c1 c2 c3 c4 c5 c6 c7
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vdd 0 filca_sampler_array

.ic v(p0)=0.7 v(p1)=0.7 v(p2)=0.7 v(p3)=0.7 v(p4)=0 v(p5)=0 v(p6)=0 v(p7)=0
.ic v(n0)=0 v(n1)=0 v(n2)=0 v(n3)=0 v(n4)=0.7 v(n5)=0.7 v(n6)=0.7 v(n7)=0.7
.options reltol=1e-4

.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
.save v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(xsample.ckb0)
.control
set num_threads=1
{runs}
.endc
.end
"""

CLOCKED_RUN = """
* input {value} V
alter vsrc dc = {value}
tran {step} {stop} 0 {step}
foreach k 0 1 2 3 4 5 6 7
  let d$k = v(p$k) - v(n$k)
end
let ckb = v(xsample.ckb0)
set filetype=binary
write clocked_{index}.raw d0 d1 d2 d3 d4 d5 d6 d7 ckb
"""
FIRST_SAMPLE = 1.1e-6       # one sample period after the first CLK edge
SAMPLE_PERIOD = 1e-6
STEPS_PER_PERIOD = 150


def clocked_frequencies(folder, header, netlist, vdd, frequencies, inputs=CLOCKED_INPUTS):
    """Mean ring frequency (Hz) over one sample period with the samplers clocked.

    frequencies are the table's at the same inputs, which set each run's
    time step.
    """
    stop = FIRST_SAMPLE + SAMPLE_PERIOD + 0.05e-6
    runs = "".join(CLOCKED_RUN.format(value=value, index=index, stop=f"{stop:.4e}",
                                      step=f"{1 / (STEPS_PER_PERIOD * frequency):.4e}")
                   for index, (value, frequency) in enumerate(zip(inputs, frequencies)))
    run(folder, "clocked", CLOCKED_DECK.format(header=header, netlist=netlist, root=ROOT, vdd=vdd,
                                               first=inputs[0], runs=runs))
    result = []
    for index in range(len(inputs)):
        data = raw.read(folder / f"clocked_{index}.raw")
        result.append(corner.sample_advance(data["time"], [data[f"d{k}"] for k in range(8)], data["ckb"],
                                            vdd / 2, FIRST_SAMPLE, SAMPLE_PERIOD) / (16 * SAMPLE_PERIOD))
    return result


# ----------------------------------------------------------------------------
# Input lag
# ----------------------------------------------------------------------------
# The source resistor into the V-to-I's gate, the mirror and the ring's rail
# each delay the frequency behind the input. A step of 60 mV around mid-scale,
# through the same source, on the table's circuit, is fitted for a first-order
# lag of the ring phase. The ring settles from its initial state before the step.
LAG_LOW = 0.77
LAG_HIGH = 0.83
LAG_STEP = 800e-9
LAG_RISE = 1e-9
LAG_BEFORE = 400e-9
LAG_AFTER = 1000e-9

LAG_DECK = """Filca input lag, V-to-I, ring, level shifter and sampler loads
.include {header}
.include {netlist}
.include {root}/spice/filca_ring.spice

vdd      vdd  0    {vdd}
iref     vdd  iref 10u
vsrc     vs   0    pwl(0 {low} {step} {low} {edge} {high})
xrsrc    vs   vin  0 sky130_fd_pr__res_high_po_0p35 l=9.2

xvtoi    vin  iref vr  pbias vdd 0 filca_vtoi
xring    p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vr 0 0 filca_ring
xshifter p0 n0 phi pbias vdd 0 filca_level_shifter

""" + IDLE_LOADS + """
.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
.save v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7)
.control
set num_threads=1
tran {tstep} {stop} 0 {tstep}
foreach k 0 1 2 3 4 5 6 7
  let d$k = v(p$k) - v(n$k)
end
set filetype=binary
write lag.raw d0 d1 d2 d3 d4 d5 d6 d7
.endc
.end
"""


def input_lag(folder, header, netlist, vdd, frequency):
    """Lag (s) of the ring behind a 60 mV input step at mid-scale, f before and after (Hz), rms residual.

    frequency, the table's at mid-scale, sets the time step.
    """
    text = LAG_DECK.format(header=header, netlist=netlist, root=ROOT, vdd=vdd, low=LAG_LOW, high=LAG_HIGH,
                           step=f"{LAG_STEP:.4e}", edge=f"{LAG_STEP + LAG_RISE:.4e}",
                           tstep=f"{1 / (STEPS_PER_PERIOD * frequency):.4e}", stop=f"{LAG_STEP + LAG_AFTER:.4e}")
    run(folder, "lag", text)
    data = raw.read(folder / "lag.raw")
    events = ramp.ring_phase(data["time"], [data[f"d{k}"] for k in range(8)])
    return corner.step_lag(events, LAG_STEP + 0.5 * LAG_RISE, LAG_BEFORE)


# ----------------------------------------------------------------------------
# Counter delay per Gray bit
# ----------------------------------------------------------------------------
# The count is seeded four below the step to 64, which toggles G6, and the
# run goes on past the step to 128, so every bit toggles at least once. The
# first edge, half a period from the ring's seeded state, is left out.
SEED_COUNT = 60
LAST_COUNT = 130
START_PERIODS = 0.5

COUNTER_DECK = """Filca counter delay per Gray bit, mid-scale input
.include {header}
.include {netlist}
.include {root}/spice/filca_ring.spice
.include {root}/spice/filca_counter.spice
.include {root}/spice/filca_sampler_array.spice

vdd     vdd  0    {vdd}
iref    vdd  iref 10u
vsrc    vs   0    {vin}
xrsrc   vs   vin  0 sky130_fd_pr__res_high_po_0p35 l=9.2
vclk    clk  0    0

xvtoi   vin iref vr pbias vdd 0 filca_vtoi
xring   p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vr 0 0 filca_ring
xshift  p0 n0 phi pbias vdd 0 filca_level_shifter
""" + "".join(f"xdummy{k} p{k} n{k} vdd 0 filca_shifter_dummy\n" for k in range(1, 8)) + """
xcount  phi vdd g0 g1 g2 g3 g4 g5 g6 g7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 vdd 0 filca_counter
xsample clk p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7
+ g0 g1 g2 g3 g4 g5 g6 g7 gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7
+ s0 s1 s2 s3 s4 s5 s6 s7 c0 c1 c2 c3 c4 c5 c6 c7
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 vdd 0 filca_sampler_array

* Stage 0 starts low to agree with the even seeded count, as PHI would.
.ic v(p0)=0 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)=0.7 v(p5)=0.7 v(p6)=0.7 v(p7)=0.7
.ic v(n0)=0.7 v(n1)=0.7 v(n2)=0.7 v(n3)=0.7 v(n4)=0 v(n5)=0 v(n6)=0 v(n7)=0
{seed}

.save v(p0) v(n0) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7)
.control
set num_threads=1
tran {step} {stop} 0 {step}
let d0 = v(p0) - v(n0)
foreach k 0 1 2 3 4 5 6 7
  let g$k = v(g$k)
end
set filetype=binary
write counter.raw d0 g0 g1 g2 g3 g4 g5 g6 g7
.endc
.end
"""


def counter_delays(folder, header, netlist, vdd, frequency, vin=MIDDLE):
    """Delay per Gray bit (s), worst count-bit transition (s) and stage-0 slope (V/s).

    The transition runs from 10 to 90% of VDD. The slope is that of the
    stage-0 differential at its crossings, for the jitter estimate.
    """
    period = 1.0 / frequency
    counts = LAST_COUNT - SEED_COUNT
    stop = (START_PERIODS + counts / 2 + 2) * period
    text = COUNTER_DECK.format(header=header, netlist=netlist, root=ROOT, vdd=vdd, vin=vin,
                               seed=seed_lines(SEED_COUNT, vdd), step="0.1n", stop=f"{stop:.5e}")
    run(folder, "counter", text)
    data = raw.read(folder / "counter.raw")
    time = data["time"]
    gray = [data[f"g{k}"] for k in range(8)]

    start = START_PERIODS * period
    _, _, taus, bits = tau.counter_delays(time, data["d0"], gray, vdd / 2, start, skip=0)
    delays = corner.delays_per_bit(bits, taus)
    late = [corner.transition_times(time[time > start], g[time > start], 0.1 * vdd, 0.9 * vdd) for g in gray]
    transition = float(max(np.max(t) for t in late if t.size))
    slope = float(np.mean(corner.crossing_slopes(time, data["d0"], start)))
    return delays, transition, slope


# ----------------------------------------------------------------------------
# Noise estimates
# ----------------------------------------------------------------------------
# ngspice runs these with Sparse 1.3, because KLU breaks .noise. The ring's
# rail is a stiff source at its mean at mid-scale, and the current into it
# is turned into the output voltage by a noiseless CCVS.
SOURCE_NOISE = "onoise_total_r.xrsrc.x0.rbody"
DEGENERATION_NOISE = "onoise_total_r.xvtoi.xrdeg.rbody"

VTOI_NOISE_DECK = """Filca V-to-I input-referred noise, mid-scale input
.include {header}
.include {netlist}
.options sparse

vdd    vdd  0    {vdd}
iref   vdd  iref 10u
vsrc   vs   0    dc {vin} ac 1
xrsrc  vs   vin  0 sky130_fd_pr__res_high_po_0p35 l=9.2
xvtoi  vin  iref vr pbias vdd 0 filca_vtoi
vrail  vr   0    {rail}
hsense out  0    vrail 1

.control
set num_threads=1
noise v(out) vsrc dec 50 10 100k 1
setplot noise1
wrdata vtoi_noise.txt inoise_spectrum
setplot noise2
print onoise_total_r.xrsrc.x0.rbody onoise_total_r.xvtoi.xrdeg.rbody
.endc
.end
"""

STAGE_NOISE_DECK = """Filca ring stage noise at its switching point, mid-scale rail
.include {header}
.include {netlist}
.options sparse

vdd    vdd  0  {vdd}
vrail  vr   0  {rail}
vin    in   0  dc {half} ac 1
vclk   clk  0  0

* one stage, loaded by the next stage, a dummy and a sampler
xstage in   in   outp outn vr 0 0 filca_ring_stage
xnext  outp outn np   nn   vr 0 0 filca_ring_stage
xdummy outp outn vdd 0 filca_shifter_dummy
xsamp  outp outn vdd q qb vdd 0 filca_sampler

.control
set num_threads=1
dc vin 0 {rail} 1m
let gap = v(outp) - v(in)
meas dc switch when gap=0
echo switch_v = $&switch
alter vin dc = $&switch
noise v(outp,outn) vin dec 50 1k 100g
setplot noise1
wrdata stage_noise.txt onoise_spectrum
.endc
.end
"""


def vtoi_noise(folder, header, netlist, vdd, rail, vin=MIDDLE):
    """Input-referred rms (V) over the SNDR band, and the poly resistors' output noise.

    Raises when either poly resistor is silent, since the kit's resistors
    can lose their noise in ngspice.
    """
    log = run(folder, "vtoi_noise", VTOI_NOISE_DECK.format(
        header=header, netlist=netlist, vdd=vdd, vin=vin, rail=rail)).read_text(errors="replace")
    source, degeneration = corner.figures(log, [SOURCE_NOISE, DEGENERATION_NOISE])
    if source <= 0 or degeneration <= 0:
        raise SystemExit("vtoi_noise: a poly resistor makes no noise, see vtoi_noise.log")
    frequency, density = corner.spectrum((folder / "vtoi_noise.txt").read_text())
    return corner.band_rms(frequency, density, RECORD_BIN, BAND), source, degeneration


def stage_noise(folder, header, netlist, vdd, rail, frequency):
    """Differential output rms (V) of a stage at its switching point.

    The spectrum is integrated up to 1 / (2 Td), Td the stage delay at the
    ring's frequency, because the kit's series resistances leave a flat
    floor up to the highest frequency that would otherwise dominate.
    """
    log = run(folder, "stage_noise", STAGE_NOISE_DECK.format(
        header=header, netlist=netlist, vdd=vdd, rail=rail, half=rail / 2)).read_text(errors="replace")
    (switch,) = corner.figures(log, ["switch_v"])
    spectrum_f, density = corner.spectrum((folder / "stage_noise.txt").read_text())
    stage_delay = 1.0 / (16 * frequency)
    return corner.band_rms(spectrum_f, density, spectrum_f[0], 1.0 / (2 * stage_delay)), switch


# ----------------------------------------------------------------------------
# Model at a corner
# ----------------------------------------------------------------------------
def corner_model(folder, inputs, say=print):
    """Every block run at the signoff corner, and the model that they set."""
    from filca.model import CornerModel

    folder = Path(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    aperture = APERTURE[os.environ["SIGNOFF_CORNER"]]

    volts, frequencies, rail, current = vto_f(folder, header, netlist, vdd, inputs)
    idle_table = frequencies
    idle = [float(np.interp(value, volts, frequencies)) for value in CLOCKED_INPUTS]
    clocked = clocked_frequencies(folder, header, netlist, vdd, idle)
    ratio = np.polynomial.polynomial.polyfit(CLOCKED_INPUTS, np.array(clocked) / idle, len(CLOCKED_INPUTS) - 1)
    frequencies = corner.table(volts, frequencies * np.polynomial.polynomial.polyval(volts, ratio))[1]
    middle = float(np.interp(MIDDLE, volts, frequencies))
    lag, lag_before, lag_after, lag_residual = input_lag(folder, header, netlist, vdd,
                                                         float(np.interp(MIDDLE, volts, idle_table)))
    delays, transition, slope = counter_delays(folder, header, netlist, vdd, middle)
    input_rms, source, degeneration = vtoi_noise(folder, header, netlist, vdd, rail)
    stage_rms, switch = stage_noise(folder, header, netlist, vdd, rail, middle)
    kappa = corner.jitter_kappa(stage_rms, slope, middle)
    density = input_rms / np.sqrt(BAND - RECORD_BIN)

    model = CornerModel(
        table_v=list(volts),
        table_f=list(frequencies),
        tau=delays,
        aperture_count=max(transition, aperture),
        aperture_phase=aperture,
        jitter_kappa=kappa,
        noise_density=density,
        input_lag=lag,
    )
    say("V-to-f table (schematic blocks at the corner), samplers idle and the model's, clocked")
    factors = np.polynomial.polynomial.polyval(volts, ratio)
    for value, frequency, factor in zip(volts, frequencies, factors):
        say(f"  {value:.4f} V  {frequency / factor / 1e6:9.4f} MHz  {frequency / 1e6:9.4f} MHz")
    say("clocked against idle at " + ", ".join(
        f"{v:g} V {c / 1e6:.4f} / {i / 1e6:.4f} MHz" for v, c, i in zip(CLOCKED_INPUTS, clocked, idle)))
    say(f"mid-scale rail {rail:.4f} V, ring current {current * 1e6:.3f} uA")
    say(f"input lag {lag * 1e9:.2f} ns, {LAG_LOW:g} to {LAG_HIGH:g} V step, samplers idle, "
        f"{lag_before / 1e6:.4f} to {lag_after / 1e6:.4f} MHz, fit residual {lag_residual:.3f} fine steps rms")
    say("counter delay per toggling Gray bit, G0 first: " + " ".join(f"{d * 1e9:.3f}" for d in delays) + " ns")
    say(f"count bits 10-90% transition, worst {transition * 1e9:.3f} ns; sampler aperture {aperture * 1e9:.2f} ns")
    say(f"poly resistor output noise, source {source:.3e} and degeneration {degeneration:.3e} V rms")
    say(f"stage switching point {switch:.4f} V, stage-0 slope {slope / 1e9:.4f} V/ns")
    return model, {
        "rail": rail, "current": current, "transition": transition, "slope": slope,
        "input_rms": input_rms, "stage_rms": stage_rms, "middle": middle,
        "idle": idle, "clocked": clocked, "volts": volts, "idle_table": idle_table,
        "lag_residual": lag_residual,
    }
