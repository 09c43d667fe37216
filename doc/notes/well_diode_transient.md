# Deep n-well junction pumping current in the transient

## Failure
With the input device's p-well junction drawn as the kit's
sky130_fd_pr__model__parasitic__diode_pw2dn (233.5 um2, 68.2 um, from src to vdd), the vco testbench at tt
gave 18.96 MHz at 0.725 V against 23.63 MHz at 0.6875 V. A run of that input alone gave a period of 36 ns
with a maximum step of 0.2 ns and 53 ns with 0.282 ns, and src sat at 0.023 V and 0.104 V in the two runs.
Without the diode both steps gave 37 ns.

## Cause
Under the kit's scale of 1e-6 the diode's area charge is evaluated with a constant that is many orders larger
than the charge itself, so the transient current is left as rounding noise in steps of 2^-17 A. The diode
alone, reverse biased at 1.7 V with 20 mV at 28 MHz on its anode, carried an average of -1.6 to +6.0 uA
depending on the step, where a 74 fF junction carries none. Its AC capacitance is right (74.5 fF at tt,
91.4 fF at ss_cold and 58.3 fF at ff_hot), and its perimeter part alone is well behaved. The kit's
sky130_fd_pr__diode_pw2nd_05v5 does the same when its area is given in um2.

## Fix
The schematic carries the junction as a sky130_fd_pr__cap_mim_m3_1 of 5.9 x 5.9 um from src to vdd, which
gives 73.6 / 84.7 / 63.1 fF at tt / ss_cold / ff_hot against the diode's 74.5 / 91.4 / 58.3 fF and carries
no average current in the same test. The drawn well (the device's diffusion with 2 um on every side) is sized
in sizing/size_vtoi.py. The isolated p-well in a deep n-well is still required in the layout. The substitution
must be undone once the diode model can be simulated in a transient.

The figures come from single-device decks with the header of sizing/spice.py at each corner (commit 0bc7909).
