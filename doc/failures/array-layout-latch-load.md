# Extracted array too slow at the bottom tap

## Failure

On the first extracted array the `decide` bench at slow_cold and -40 C stopped with a
bisection bound that never moved. Comparator 0 did not resolve within the strobe at the
0.74 V tap, and the trip of comparator 63 sat 37 mV above its schematic value.

## Cause

Every latch terminal rose on met1 across a ten-track channel to a met2 track, so lp and ln
each carried 7.9 fF of wiring against 0.5 fF estimated. The strobe track lay next to one
latch node only (1.56 fF against 0.60 fF), and the tail track next to one input-pair drain
only (0.40 fF against 0.09 fF). Each strobe segment line, 16 slices long, carried 70 fF
against 15 fF estimated.

## Fix

The output inverters moved beside the latch, the input gates and the tail go down to a
second channel under the n row, dp and dn share one height on either side of the axis,
lp and ln swap tracks at the axis, and the neutralisers moved to the other row pair, which
narrowed the slice from 17.9 um to 13.8 um. lp and ln fell to 4.6 fF each and agree within
0.05 fF. This is not enough: at tt and 85 C the extracted array decides in 1.61 ns against
0.68 ns on the schematic, and at slow_cold it still does not resolve. On the 17.9 um slice,
removing the wiring of the strobe path from the extracted netlist brought 1.62 ns down to
1.12 ns, and removing that of lp, ln, dp, dn and the tail brought it to 1.05 ns, so both
need a denser slice with the latch wired on li1.
