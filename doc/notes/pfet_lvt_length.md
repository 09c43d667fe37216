# pfet_01v8_lvt below 0.35 um

## Failure
A ring stage and a counter load drawn with pfet_01v8_lvt at L = 0.15 um stopped ngspice with "could not find
a valid modelname".

## Cause
The kit bins pfet_01v8_lvt from L = 0.35 um only.

## Fix
Every pfet_01v8_lvt in the project is 0.35 um long or longer, and bench loads use filca_sampler itself.
