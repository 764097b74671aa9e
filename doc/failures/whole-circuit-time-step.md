# Decisions near a trip turned by long time steps

## Failure

In the trips runs of 2026-12-23 at slow_cold (`signoff sim` and CI, which gave the same
waveforms), comparator 63 was bisected at 1.109 V (seed 1) in reset, 56 mV above its tap
and 58 mV above the trip that the decide bench gives for the same draw (1.051 V). In the
calibration sweep of the same run its Q came out high and low in no order between held
levels of 1.01 and 1.10 V, so the sweep recorded it 16 DAC steps from its bisected trip.
Comparator 54 behaved the same way between 1.02 and 1.07 V.

## Cause

The whole-circuit decks ran the trapezoidal rule with the truncation tolerance at 7 and
a longest time step of 200 ps. Through a decision ngspice then took steps of 60 to 75 ps,
over which the tail falls and dp and dn discharge in one or two steps. For a comparator a
few millivolts from its trip, the outcome of the race between dp and dn then depends on
where the steps fall, not on the input. In a copy of the slow_cold seed 1 deck that saved
comparator 63's internal nodes at its first probe (held level 1.055 V), the latch resolved
high with 50 ps steps and low with the 200 ps limit, from the same node voltages at the
strobe.

The decide bench does not show the effect. Its input is driven through 50 ohm, and at
slow_cold and -40 C its trips agree within 0.25 mV between its own settings (the
trapezoidal rule with no step limit), a 50 ps limit (the same figures to the last digit),
gear with a 20 ps limit, a truncation tolerance of 1, and reltol 1e-4 with a 10 ps limit
(1051.1 to 1051.3 mV for comparator 63, 742.3 mV for comparator 0).

## Fix

Every whole-circuit deck (full, full250, trips and cost) now limits the time step to
50 ps. The first 172 cycles of the slow_cold seed 1 trips deck (the eight probe
bisections and the calibration sweep) were run with each setting below, in copies of
the deck outside `signoff`. The table gives the last level of the bisection of
comparator 63 (after eight or nine rounds, within 0.8 mV of its trip) and whether its Q
rose once in the sweep and stayed high. Runs stopped after the probes show no sweep.

| setting                                         | comparator 63, mV | sweep   |
|-------------------------------------------------|-------------------|---------|
| trapezoidal, trtol 7, 200 ps (the old decks)     | 1109.3            | erratic |
| trapezoidal, trtol 7, 100 ps (probes only)       | 1110.1            |         |
| trapezoidal, trtol 7, 200 ps, xmu 0.4            | 1029.6            | erratic |
| gear, trtol 7, 200 ps                            | 1046.0            | monotonic |
| trapezoidal, trtol 7, 50 ps                      | 1045.2            | monotonic |
| trapezoidal, trtol 7, 20 ps (probes only)        | 1044.8            |         |

With 50 ps and 20 ps every probe bisection took the same path through its first seven
rounds, and seven of the eight through all eight rounds that the 20 ps run reached, so
their last levels agree within 1.6 mV (comparator 54) and otherwise exactly. Gear at
200 ps differs from the 50 ps run by up to 2.3 mV (comparator 54) and costs about as
much. With 50 ps the sweep of comparator 63 first trips at a held level of 1.051 V and
comparator 54 at 1.011 V, and neither falls back. A 20 ps limit passed over a pause of the decide bench, so it was not
taken. The cost of a strobed cycle rises by a fifth (see the simulation cost record).
