# Spare search too slow

## Failure

With eight empty windows whose spares lay three comparators away, calibration took 98
cycles from reset release, and with every trip at code 80 it never finished within the
testbench's 1,000-cycle time-out.

## Cause

The search for spares waited until W_15 closed, then served one empty code at a time and
one ring every two cycles.

## Fix

Every empty code searches outward from V_k at the same time, one ring a step, as a
frontier climbs through trip codes whose windows have closed. Two codes are served a rise.
The worst trip set found (every trip at code 80) takes 96 cycles. The larger search
lengthens the engine's longest path, which the flow has yet to time.

The 15 mV bound on a spare later made this search unnecessary (see the design failure note
on the engine's setup slack).
