# Mode-shift search bracket missed the trip at fast_hot

## Failure

The model bench's first runs at fast_hot (seeds 1 and 2) stopped with "a mode-shift
bisection bound never moved". The search of comparator 32 on the shared held node ran from
16 mV below to 32 mV above the trip that the offsets deck had bisected for the same
comparator, and with 64 strobed the trip lay 15.9 mV below it (0.8971 V against 0.9130 V).

## Cause

The offsets deck gives each comparator its own input behind 3.2 kohm, with no sampler. On
the shared held node behind the sampler, every trip seen from VIN lies 10 to 16 mV lower
(tt and slow_cold, seeds 1 and 2, and fast_hot), so the bracket was centred too high.

## Fix

Both searches now run from 40 mV below to 24 mV above the offsets deck's trip, 64 mV in 8
steps (0.25 mV). The bench still stops when a bound never moves, so a trip outside the new
bracket fails the run rather than giving a wrong shift.
