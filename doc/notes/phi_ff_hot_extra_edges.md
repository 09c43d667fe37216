# Extra PHI edges at ff_hot and 0.45 V in

## Failure
Once the row phi_lowest_input ran at every corner, the clean-clone CI run of commit 7df2f19 found one extra
pair of PHI edges in samples 1, 7 and 8 at ff_hot (edge_errors 2 in each, 18 to 20 judged half periods,
ring at 6.8 to 7.3 MHz). tt and ss_cold gave no error in any of their eight samples. The same bench had given
no error at any corner on the schematic front, before the V-to-I resizing and the drawn front were merged
(`signoff sim signoff/filca.toml phi --corner tt,ss_cold,ff_hot`, commit 37e881d).

## Cause
Not found yet. Three changes meet in these runs: the front's extracted netlist loads PHI more than its
schematic did, the resized mirror makes a unit at pbias carry about 0.43 of ITOP at 0.8 V instead of 0.31
(the frequency-plan note, section 4.3), which raises the boost's feed current, and the bench caps its step at
0.5 ns, which the note on counter bits toggling twice found too coarse for the counter at this input. The
waveforms of the failing samples were not read.

## Fix
None yet. The row stands in signoff/pending with these figures. The first step is to rerun sample 1 at ff_hot
with a 0.2 ns step cap and with the schematic front, to separate the three.
