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

## Second pass

The strobe segment lines now run on met4 over channel B, and each slice drops to its
strobe track through a via stack beside its two strobe gates. The in-slice strobe moved to
the top track of the comparator channel, next to the p row, so that the risers of the
precharge gates no longer cross the latch and input-pair drain tracks. The slice stays
13.8 um by 17.9 um, and the array stays 0.0248 mm2.

The wiring capacitances below come from the Magic extraction (capacitance only) of
`signoff run signoff/venrank_array.toml --only drc,lvs,pex`, summed over the coupling
capacitors of each net in the extracted netlist. The second-pass figures for lp, ln, dp,
dn and the strobe in a slice were taken with the strobe drivers doubled as well (see
below). The segment line's is from before that step, which added 2.3 fF to it.

| Net                     | First cut | Second pass |
|-------------------------|-----------|-------------|
| lp, ln (mean of 128)    | 4.56 fF   | 4.39 fF     |
| dp, dn (mean of 128)    | 1.97 fF   | 1.67 fF     |
| strobe in a slice       | 9.84 fF   | 8.93 fF     |
| strobe segment line     | 62.0 fF   | 56.1 fF     |

Most of the segment line's load is the risers and stubs inside each slice, which the move
to met4 does not touch. lp and ln still couple about 1.0 fF to each other through the
risers of neighbouring gates and contacts of the cross-coupled pair.

The decision times below come from `signoff sim signoff/venrank_array.toml decide` on the
extracted array. Doubling the segment drivers and the strobe input inverter was tried on a
branch as a third step. It was not taken, because the whole-circuit runs were not repeated
with it and it still left slow_cold unresolved.

| Layout                               | Corner    | Temperature | t_low_ns      | t_high_ns |
|--------------------------------------|-----------|-------------|---------------|-----------|
| first cut                            | tt        | 85 C        | 1.606         | 1.088     |
| segment lines on met4                | tt        | 85 C        | 1.590         | 1.070     |
| and strobe track moved               | tt        | 85 C        | 1.529         | 1.049     |
| and strobe drivers doubled (not taken) | tt      | 85 C        | 1.485         | 1.004     |
| segment lines on met4                | slow_cold | -40 C       | not resolved  |           |
| and strobe track moved               | slow_cold | -40 C       | not resolved  |           |
| and strobe drivers doubled (not taken) | slow_cold | -40 C     | not resolved  |           |
| and strobe drivers doubled (not taken) | tt      | -40 C       | 1.730         | 0.974     |
| and strobe drivers doubled (not taken) | fast_hot | 85 C       | 1.148         | 0.780     |
| and strobe drivers doubled (not taken) | fast_hot | -40 C      | 1.226         | 0.728     |

At slow_cold and -40 C comparator 0 still does not resolve within the strobe. An ngspice
run of the bench's extracted deck at that corner, with the drivers doubled and the input
held 60 mV above the tap, showed where the time goes. The slice's strobe rose 536 ps after
CLKC, the strobe's edge lifted lp to 1.93 V and dp to 1.98 V, above the 1.71 V supply, and
OUTP rose 1.89 ns after CLKC. The input pair then discharges lp, ln, dp and dn at a few
microamperes, so the decision time at this corner scales with their total capacitance.
Meeting 1.5 ns there still needs the latch wired on li1 with lp and ln near 1 fF.
