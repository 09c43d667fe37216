# Short ring stalls at ff_hot

## Failure
A ring with nfet 2/0.15 um and pfet 4/0.35 um stopped oscillating at ff_hot below about 1.5 uA of rail
current in the ring sweep (sizing/sweep_ring.py).

## Cause
The leakage of the short devices took the whole rail current, so no stage could complete a transition.

## Fix
Every ring device is 0.5 um long, which cuts the leakage below the bleed current at ff_hot.
