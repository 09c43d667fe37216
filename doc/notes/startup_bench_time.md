# Start-up bench too slow for CI

## Failure
In the CI run of commit c23c167 the start-up bench had finished 8 of its 24 cases at tt and 4 at ss_cold after
about 25 minutes, although every finished case settled within 0.74 ring periods. At that rate ss_cold alone
would have taken over two hours, beyond CI's limit.

## Cause
Each case at 0.5 V in runs two free periods, a 1 us reset and then 18 ring periods at a 0.2 ns step cap, and
the ring runs at 3.5 MHz at ss_cold, so a case simulates about 7 us. The bench ran two cases at a time.

## Fix
A case now runs 12 ring periods after the release, and the bench runs three cases at a time. The cut was not
enough at ss_cold (3 of 24 cases in 10 minutes), so the eight seeded states are now split, four at 0.5 V and
four at 1.1 V, where the plan ran all eight at each input. The P = N, supply-ramp and wavefront cases still run
at both inputs. The settled
verdict needs three good periods after the last fault instead of eight, so a case that settles within the
row's eight periods still shows it inside the run. The row's limit of eight periods is unchanged, and a case
that has not settled by the end of its run still reports the whole run, which fails it.
