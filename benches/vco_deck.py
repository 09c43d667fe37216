# ============================================================================
# vco_deck.py               Writes the vco decks from one template
# ============================================================================
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Counting
# ----------------------------------------------------------------------------
# Settling and counting are set in ring periods, so every input and corner
# gets the same accuracy. The long deck doubles the one and quadruples the
# other over the window, to show that the short one has settled. The
# window-only deck serves the mismatch samples.
SETTLE_PERIODS = 12
COUNTED_PERIODS = 16
POINTS_PER_PERIOD = 150
MARGIN = 1.5                    # stop time over the estimated need

INPUTS = [("min", "0.5")] + [(f"w{k}", f"{0.65 + 0.0375 * k:g}") for k in range(9)] + [("max", "1.1"), ("vdd", None)]

HEADER = """vco: V-to-I, ring, level shifter and sampler loads
* ============================================================================
* {file:25s} Ring frequency against input voltage
* ============================================================================
* Written by benches/vco_deck.py, settling {settle} and counting {counted} periods.
.include "spice/filca_ring.spice"

* supplies and reference
vdd      vdd  0    {{vdd}}
iref     vdd  iref 10u

* input through a 10 kOhm poly source
vsrc     vs   0    0.5
xrsrc    vs   vin  0    sky130_fd_pr__res_high_po w=0.35 l=10.5

* V-to-I, ring and level shifter
xvtoi    vin  iref vr   pbias vdd 0 filca_vtoi
xring    p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vr 0 0 filca_ring
xshifter p0 n0 phi pbias vdd 0 filca_level_shifter

* loads, samplers idle with ckb high
""" + "".join(f"xdummy{k}  p{k} n{k} vdd 0 filca_shifter_dummy\n" for k in range(1, 8)) + "".join(
    f"xsampler{k} p{k} n{k} vdd q{k} qb{k} vdd 0 filca_sampler\n" for k in range(8)) + """
* one wavefront at the start
.ic v(p0)=0.7 v(p1)=0.7 v(p2)=0.7 v(p3)=0.7 v(p4)=0 v(p5)=0 v(p6)=0 v(p7)=0
.ic v(n0)=0 v(n1)=0 v(n2)=0 v(n3)=0 v(n4)=0.7 v(n5)=0.7 v(n6)=0.7 v(n7)=0.7

* The ring's period moves by about 0.4% with the step pattern at the
* default reltol, which is more than the window's curvature.
.options reltol=1e-4

.control
set num_threads=1
save phi vdd
set settle = {settle}
set counted = {counted}
set last = {last}

* Each input gets its own run and its own measure names, so a failed measure
* stops the run instead of leaving a stale value behind. Vectors die with
* their run, so the period is carried in a variable. A short probe gives
* the period at the lowest input. Every later input runs with the period of
* the one below it, which is longer while f rises.
alter vsrc dc = 0.5
tran 2n 1.6u 0 2n
let half = 0.5 * v(vdd)[0]
meas tran ta_probe when v(phi)=$&half rise=2 td=400n
meas tran tb_probe when v(phi)=$&half rise=3 td=400n
let period = tb_probe - ta_probe
set period = $&period
"""

BLOCK = """
* input {label}
{source}
let tdelay = $settle * $period
let tstop = tdelay + {margin} * ($counted + 2) * $period
let tmax = $period / {points}
tran $&tmax $&tstop 0 $&tmax
let half = 0.5 * v(vdd)[0]
let tdelay = $settle * $period
meas tran ta_{name} when v(phi)=$&half rise=1 td=$&tdelay
meas tran tb_{name} when v(phi)=$&half rise=$last td=$&tdelay
let period = (tb_{name} - ta_{name}) / $counted
let f_{name} = 1 / period / 1e6
echo f_{name}_mhz = $&f_{name}
set period = $&period
"""


def deck(path, settle, counted, window_only=False):
    text = HEADER.format(file=path.name, settle=settle, counted=counted, last=counted + 1)
    for name, value in INPUTS:
        if window_only and not name.startswith("w"):
            continue
        if value is None:
            source = "let vinput = v(vdd)[0]\nalter vsrc dc = $&vinput"
            label = "at the supply"
        else:
            source = f"alter vsrc dc = {value}"
            label = f"{value} V"
        if name == "w0":
            text += "\n* f at least doubles from 0.5 to 0.65 V at every corner\nlet period = 0.5 * $period\nset period = $&period\n"
        text += BLOCK.format(name=name, label=label, source=source, margin=MARGIN, points=POINTS_PER_PERIOD)
    return text + ".endc\n.end\n"


if __name__ == "__main__":
    decks = {
        "vco.sp":        (SETTLE_PERIODS, COUNTED_PERIODS),
        "vco_long.sp":   (2 * SETTLE_PERIODS, 4 * COUNTED_PERIODS, True),
        "vco_window.sp": (SETTLE_PERIODS, COUNTED_PERIODS, True),
    }
    for name in sys.argv[1:] or decks:
        path = ROOT / "benches" / name
        path.write_text(deck(path, *decks[name]))
