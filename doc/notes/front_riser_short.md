# Riser shorted to the VSS strap

## Failure
LVS of the stacked front reported 83 nets in the layout against 84 in the schematic, with phib merged into
vss (`signoff run signoff/counter_front.toml --only lvs`).

## Cause
The riser search may place a riser left of the devices, where nothing blocks it. The phib riser landed at
x = -0.9 um, on the met2 strap that joins the VSS rails of the three strips.

## Fix
The supply straps are placed after the risers, 0.6 um left of the leftmost one, and the rails are extended in
met1 to reach them. LVS is clean.
