# Bisection pauses passed over by ngspice

## Failure

The first runs of the `cmp_memory` bench printed trip shifts of 30 and 60 mV at tt, and a
second version printed exactly zero. The decisions read at the pauses did not belong to
the test cycles.

## Cause

With a print step of 20 ps, ngspice 45 passed over most `stop when time = T` pauses
without stopping. A small RC deck with a 5 ns clock reproduces it: with 20 ps, 4 of 13
pauses at 8, 18, ... 128 ns were met, and 7 of 12 at 3, 8, ... 58 ns, while 25, 40 and
50 ps met every one. The control loop then resumed a finished run and read the last time
point again, so the bisection closed on a bracket edge or never moved. The `cmp_offset`
bench used the same 20 ps step and the same pause pattern, and a rerun of its earlier deck
at tt without mismatch stopped at only 7 of its 12 pauses (those at 3, 13, 18, 23 and
28 ns were passed over). The offset sigma of 11.4 to 14.3 mV that it printed therefore
does not stand.

## Fix

The `decide`, `cmp_offset` and `cmp_memory` benches run their transients with a 50 ps print
step, and check after each pause that the last time point lies within 1 ps of the pause.
A missed pause stops the run with an error, so a misread bisection can never print a
figure. The `trips` and `cost` benches also pause a transient run with a 20 ps print step
and need the same check.

## Later finding

The trips bench with its dump clock at 0.8 ns, whose pauses fell on a 50 ps grid (for
example 1,290.60 ns), stopped at CLK fall 621 of slow_cold seed 1 in the CI run of commit
dc45a52 on 2026-12-23, because ngspice passed over that pause even with a 50 ps print
step. The other five runs met all their pauses. With a 1 ns dump clock every pause of
the trips bench falls on a whole nanosecond, as those of the 5 ns clock always did, and
the two slow_cold runs of that version met every pause. The bench now uses 1 ns.
