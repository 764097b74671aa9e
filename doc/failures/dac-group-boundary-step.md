# Held DAC level stepped at every decoder group boundary

## Failure

In the trips run at fast_hot (`signoff sim signoff/venrank.toml trips --corner fast_hot`,
2026-12-23, schematic array, seeds 1 and 2) the dumped trip codes lay 1.35 and 1.46 DAC
steps from the bisected trips. The held level of each calibration cycle, read 150 ps
before the strobe, sat 0.4 to 1.4 mV below its tap at most codes, but 1.8 to 2.0 mV above
it at codes 9, 18, 27, 36, 45, 54, 63 and 72, the first code of each decoder group. Seed 2's
comparator 45 tripped at code 45 (held level 926.53 mV against 918.42 mV at code 44), so
its code put the trip 7.2 mV below the bisected 929.40 mV.

## Cause

Every group node is connected to tap 9g+f of its group through the shared fine select f.
On a step from code 9g-1 to 9g the fine select moved from 8 to 0 as the coarse select moved
to group g, so the new group node was connected to the DAC path while it still sat on tap
9g+8, 40 mV above the new code, and the DAC path did not settle from that charge within the
track phase. The dac_lag bench at fast_hot (`signoff sim`, 2026-12-23, the code sweeping from 30 to 40
across the boundary of groups 3 and 4) showed the step on its own.

| decoder                                 | tap less held level, code 36 | other codes 32 to 40 |
|-----------------------------------------|------------------------------|----------------------|
| fine taps in one order in every group   | -2.57 mV                     | 0.10 to 0.74 mV      |
| fine taps running down in odd groups    | 0.07 mV                      | 0.37 to 0.46 mV      |

## Fix

The fine taps of odd groups are wired in descending order (tap 9g+8-f), and the engine runs
its fine select down in odd groups. A step across a group boundary then moves only the
coarse select, and the new group node already sits on the new tap. The dac_lag bench was
also printing the largest signed lag, which hid the step because it was negative, and now
prints the largest magnitude. At slow_cold the largest magnitude fell from 3.60 to 0.71 mV,
the mean lag from -0.52 to -0.18 mV, and the taps' largest excursion while the comparators
decide from 2.75 to 1.80 mV (dac_lag, `signoff sim`, 2026-12-23).
