# CI over its time limit on a slower machine

## Failure

The landing check of commit f7145a2 stopped `.ci/run` at its limit of 7,200 s, in the
array's configuration, before either signoff run had ended. `.ci/run` on a clean clone of
the same commit with an empty HOME, on a machine here, took 9,077 s: the whole circuit's
spec part 7,522 s (trips runs 6,156 to 6,751 s each, then the model runs) and its faults
1,515 s, with the array's configuration beside them (spec part 4,391 s on its one core).
The tree of commit 33695aa, whose benches and circuits are the same, had taken 75.4 minutes
(4,521 s) on the same day.

## Cause

The machine changed, not the design. The machine of the clean-clone run reports an AMD
EPYC of family 23, model 1, at 2.0 GHz, with eight cores. On it, otherwise idle, `make cost`
gave 10.85 s of CPU a strobed cycle at slow_cold on 2026-12-24 (commit f7145a2's tree),
against 5.18 s on commit 1e4af33 (the same circuit and deck) earlier that day, with 133.2
time points a cycle in both runs. The landing check's machine was not read, but its array
configuration took 4,354 s for its spec part against 4,391 s here. Every simulation takes
about twice as long, and the check, which took about 28,000 CPU seconds before, takes about
60,000 (estimated from the run times of each part), more than eight cores give in 7,200 s.
The six trips runs took about 38,000 of them.

## Fix

The work of the check was cut, with no limit, row, corner, sample or planted fault
dropped (see the simulation cost record, section 3):

- The trips bench runs its ramp first and then bisects each transition level for two
  rounds inside the ramp step that crossed it (0.625 mV), in place of eight rounds over
  120 mV before the ramp (0.47 mV): 32 cycles of level tests in place of 120. Each level is
  placed over its own tests and the ramp's. Each round starts with a cycle 20 mV below level
  1, because in the first run without it (tt, seed 1) a test of level 1 just after one of
  level 15 was held 0.6 mV above its set level, and level 1's bracket came out at 1.18 mV.
- Its probes take seven rounds (1 mV) in place of eight, and run as a part of their own,
  in reset, on the same netlist and draw, beside the rest of the deck, which releases reset
  after eight cycles in place of 81. The probes' part and then the model's block
  simulations share the second process that the block simulations had alone.
- Its dump clock runs at 0.5 ns in place of 1 ns, from the dump's first bit to its last
  seven (in place of nine cycles after the end of calibration), with no pause inside it, and
  SDO is read at the CLK rise after each fall, where it has settled at either period.
- The decide bench bisects for eight steps in place of twelve (1.2 mV, an error of at most
  0.6 mV against the 5 mV overdrive) and disables the 49 comparators two cycles after the
  timed decisions in place of five: 121 ns in place of 176.
- The model bench takes the block simulations that the trips run of the same corner and
  seed filed under a digest of their inputs, in place of simulating them again.

An ngspice process of the whole circuit or of the array holds 1.7 to 1.9 GB, so memory, as
well as the eight cores, bounds the simulations that run at once (design failure note "CI
out of memory at its start"). The whole circuit's configuration keeps seven cores and the
array's one, although the array's core idles once its runs end.

`.ci/run` on a clean clone of commit d5d9a1b, with these changes, took 6,388 s on the same
kind of machine on 2026-12-25, with every row and fault passing or failing as before except
the calibrated DNL, which met its limit at every corner (0.37 to 0.77 LSB), since the
calibration's recorded trips moved between runs (design failure note "Calibrated DNL moved
by the scatter of recorded trips").
