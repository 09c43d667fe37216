# Sampler decisions wrong at default tolerances

## Failure
The first sampler bench gave 1024 failures at tt. Every sampler with a 0.2 V common mode decided the wrong
way on +-20 mV.

## Cause
With ngspice's default tolerances the step control stepped across the first part of the regeneration, which
sets the decision at 20 mV.

## Fix
The sampler bench runs with reltol = 1e-4 and trtol = 1, and a run at reltol = 1e-5 gave the same delay
(941 ps against 940 ps). The whole-circuit decks keep the default tolerance, because a ring node near its
own crossing is the only small input there and it can move a code by one fine step at most.
