# Bleed device at the kit's longest length

## Failure
With the bleed drawn as one nfet_01v8 of 0.42/20, counter_rate on the schematic (`signoff sim
signoff/filca.toml counter_rate --corner ss_cold --schematic`, commit 8f6cd53)
gave no value in 10 of its 18 runs. The rail deck's operating point failed ('Transient op failed, timestep too
small'), and a direct run of a failing deck stopped on a BSIM4 parameter check: Pclm = -0.0043 in the bleed's
model bin under that mismatch draw.

## Cause
L = 20 um is the end of the kit's nfet_01v8 length range. Its bin's mismatch terms can push Pclm below zero,
which the model rejects. The vco bench had no mismatch, so the single device passed there.

## Fix
The bleed is two 0.42/9 devices in series. In an operating point with a 10 uA reference and 0.8 V on the
drain they carry 54.5 nA at tt and 65.1 nA at ff, against 57.2 and 65.9 nA for the single 0.42/20. The rail
decks of all 18 counter_rate runs (the same mismatch draws) then reached their operating point, with the
rail at 0.888 to 0.893 V at -20 C and 0.799 to 0.803 V at 85 C.
