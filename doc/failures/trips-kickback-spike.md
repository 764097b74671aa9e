# Trips and transition levels moved by the strobe's spike on VS

## Failure

The first trips runs at every corner (`signoff sim signoff/venrank.toml trips --corner
tt,slow_cold,fast_hot`, seeds 1 and 2, schematic array, 2026-12-23) missed trip_dump,
dnl and missing_codes. At slow_cold comparator 63 was bisected at 1.108 V (seed 1) and
1.078 V (seed 2) on the input path in reset, but the calibration sweep recorded it at DAC
codes 62 and 60 (about 1.00 V), 16 and 21 DAC steps away. At fast_hot the dump lay 3.0 and
3.5 steps from the bisected trips. Several level searches in normal mode and one probe
search at tt ended with brackets of 1.0 to 2.7 mV, where nine rounds over 120 mV should
leave 0.23 mV, so the decisions that they read were not monotonic in the input.

## Cause

The saved VS of the same runs shows a positive spike on the hold node in the first
150 to 250 ps after the strobe, while the comparators decide. The table below gives its
peak above the held level before the strobe.

| run, seed 1 | 64 strobed, input near 1.0 to 1.1 V | 64 strobed, DAC at 0.77 V | 15 strobed, normal mode |
|-------------|-------------------------------------|---------------------------|-------------------------|
| tt          | 25 to 37 mV                         | 25 mV                     | 7 to 9 mV               |
| slow_cold   | 35 mV                               | 16 mV                     | 6 to 8 mV               |
| fast_hot    | 42 mV                               | 32 mV                     | 8 to 10 mV              |

The spike is most likely the kickback neutralisers. The strobe's edge lifts VS through
them at once, while the input devices draw their channel charge only as the tail falls, so
the two cancel after the decision (0.13 to 0.22 fC net on the kickback bench) but not during
it. No run has yet taken the neutralisers out to confirm this. A comparator near
its trip decides on VS during the spike, so its trip depends on the input level and on how
many comparators are strobed, which differs between the probes, the calibration sweep and
normal mode. The 5 mV mode-shift budget and the 1 mV held-level budget assume a settled
hold node and do not bound this spike.

The same spike also upsets the trips measurement. It reads each test's held level on VS
at the mid-supply crossing of CLKC, where VS has already moved by millivolts. On the ramp of
fast_hot seed 1, 11 of the 135 held levels read there fall below the one before, so no
code width could be taken. Read 60 ps before that crossing, or at the CLK rise, every one of
them rises (a script over the run's saved waveform). The open brackets of the level and
probe searches are likely the same effect.

## Fix

The measurement now reads the held level 60 ps before CLKC's mid-supply crossing. Taken
again that way from the waveforms of the CI run of 2026-12-23, every run gives all of its
figures. No code is missing at any corner or seed, but the calibrated DNL is 0.44 and
0.84 LSB at tt, 0.78 and 3.0 LSB at slow_cold and 1.39 and 0.96 LSB at fast_hot, and the
dumped trips lie 1.8 to 21 steps from the bisected ones.

The spike itself is not fixed yet. It must shrink to about a millivolt during the
decision window at every corner, for example by a neutraliser whose charge follows the
tail rather than the strobe's edge, or by more hold capacitance, which costs sampler
bandwidth. Until then dnl and trip_dump stand in the pending list with their figures.

## Later finding

The runs above limited the time step to 200 ps, under which decisions near a trip came
out wrong in the whole circuit (see the note on decisions turned by long time steps). The
16 to 21 steps of comparator 63 at slow_cold, and the open brackets of the searches, are
mostly that effect rather than the spike. The spike is still there with the 50 ps limit
(25 to 31 mV above the held level in the sweep of slow_cold seed 1 between 1.0 and 1.1 V,
in a copy of the deck run outside `signoff`).
