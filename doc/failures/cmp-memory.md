# Comparator memory through dp and dn

## Failure

The `decide` bench at tt and -40 C stopped because comparator 63 decided high at 5 mV
below its bisected trip. Its trip had been bisected after cycles in which the whole array
decided low, and the failing decision followed a cycle in which the whole array decided
high. The `cmp_memory` bench then put the trip of comparator 63 lower after a whole-array
high decision than after a low one by 6.9 mV at tt, 0.3 mV at slow_cold and 16.1 mV at
fast_hot, against the 0.5 mV allowed.

## Cause

Only lp and ln were precharged. dp and dn recovered through the latch nfets toward VDD less
a threshold, so at the next strobe they rested at levels that depended on the previous
decision. A single comparator on its own input moved by 0.2 to 0.9 mV from this alone. In
the array all 64 comparators share the held input, and there the shift was up to twenty
times larger. The charge that the input devices draw from the held input at the strobe
depends on where dp and dn start, so the previous decision of the whole array is thought
to move the input that every comparator compares.

## Fix

Two minimum pfets precharge dp and dn to VDD while the strobe is low. The whole-array
shift fell to 0.26 mV at tt, 0.15 mV at slow_cold and 0.38 mV at fast_hot. The `decide`
bench now times both signs of both end comparators, each after a decision of the other
sign, and checks every timed decision.
