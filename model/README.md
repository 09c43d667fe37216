# Filca behavioural model

The model is a real-number SystemVerilog description of the analog core (filca_model.sv). It integrates the
ring phase from a V-to-f table, derives the eight sampled phase bits and the Gray count from that phase, and
drives the decoder RTL (rtl/filca_decoder.sv), which is instantiated as it is. Verilator builds it with
`make model` into build/model/filca_model, and filca/model.py runs it from Python.

## 1. Operation

The phase is kept in fine steps (1/16 of a ring period) and advances by 16 x f(VIN) x h in each sub-step h of
10 ns, so a sample period holds 100 sub-steps. f is read from the table by linear interpolation and is held
at the end values outside it. Stage k changes sign at phase 8m + k, so stage k crosses one fine step after
stage k-1, and phase bit k is floor((phase - k) / 8) mod 2. Bit 0 is the reference phase s0.

Every stage-0 crossing raises the count by one, and the Gray bit that toggles changes tau[b] later, where b is
that bit. The count parity therefore equals s0 except while an edge is in flight, which is the case that the
decoder's parity correction resolves.

At each rising CLK edge the phase bits and the Gray bits are sampled. A phase bit whose stage crossing lies
within aperture_phase / 2 of the edge takes a seeded random value, and so does a Gray bit whose transition lies
within aperture_count / 2 of it.

With input_lag set, VIN passes through a first-order lag of that time constant before the table, and each
sub-step uses the mean of the lagged input over it. The lag is solved exactly with VIN linear between the
sub-step's ends and the PWL corners inside it, and it runs through resets and stalls too. A lag of zero (the
default) reads VIN at the middle of each sub-step.

While RST_N is low or the decoder's restart is high, the phase is held at 3.5 fine steps (between the crossings
of stages 3 and 4, so the count of zero agrees with s0) and the count is held at zero. The ring starts from
that state when both are released.

## 2. Noise estimates

Both noise sources are estimates, as the specification requires of noise taken from .noise, and their seeds
come from the run's seed. They are listed below.

| Source | Parameter | Model |
|---|---|---|
| ring jitter | jitter_kappa (s/sqrt(s)) | random walk of the ring's timing, sigma kappa x sqrt(dt) after dt |
| V-to-I noise | noise_density (V/sqrt(Hz), one-sided) | white noise on VIN, variance density^2 / (2 h) in a sub-step h |

## 3. Files

The binary reads two text files, named by plusargs, that filca/model.py writes. The parameter file
(+model=) holds the lines given below, one parameter a line.

| Line | Meaning |
|---|---|
| `table N` and N lines `v f` | V-to-f table, VIN at the pin in V (increasing) and ring frequency in Hz |
| `tau t0 ... t7` | counter delay in s for each toggling Gray bit, bit 0 first |
| `aperture_count a`, `aperture_phase a` | sampler apertures, s |
| `jitter_kappa k`, `noise_density n` | estimates, as in section 2 |
| `input_lag t` | time constant of the lag on VIN, s, 0 for none |
| `seed n` | seed of the three random streams (jitter, noise, sampled bits) |
| `stall_time t` | the ring stops at t (s), or at the release if t falls in a reset, until the next clear, with the count frozen |
| `stall_phi_rate r` | PHI edges per second counted during the stall (the shifter oscillation of design review finding DR-14) |

The stimulus file (+stimulus=) is either `sine offset amplitude frequency` or `pwl N` followed by N lines
`time volts`. The top level (filca_model_top.sv) runs CLK and RST_N on the timeline of the ramp bench (CLK
rising at 0.1 us + k us, RST_N released at +release=) and writes, after each falling CLK edge, the line
`sample k phase dout restart`, where phase is the true phase at the rising edge before it. The last line is
`end N`.

## 4. Run time

The 16384-sample run on a -6 dBFS 2 kHz sine with a two-point table, jitter, noise and both apertures took
0.4 to 0.7 s through filca/model.py with the binary already built, and `make model` took about 6 s (commit
4228d54). Both were timed on a machine shared with other simulations (load about 3), not an idle one.
