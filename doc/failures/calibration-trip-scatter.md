# Calibrated DNL moved by the scatter of recorded trips

## Failure

The CI run of commit 273ffdf on 2026-12-23 (the descending fine taps and the bounded spare
search) gave a calibrated DNL of 0.96 LSB at fast_hot with seed 1, against 0.9. The same
draw gave 0.70 LSB in the `signoff sim` run of the trips bench at fast_hot earlier that day,
on the engine before the bounded spare search and with the fine taps in one order. In the CI
run code 14 had a single candidate, comparator 60 with trip code 66 (estimate 1.0275 V),
whose transition in normal mode lay at 1.0465 V, 1.3 mV below that of code 15, so code 14
was 1.3 mV wide. In the earlier run comparator 60 had recorded code 65, and code 14 had
four candidates.

## Cause

Between the two runs of the same draw, 14 of the 63 comparators with a trip inside the DAC
range (seed 1) and 13 of 64 (seed 2) recorded a trip code one step different (one of
them two steps), in both directions and not only at the group boundaries that the decoder
change moved. The dumped codes also lie up to 1.95 steps from the bisected trips in the
CI run (trip_err_steps 1.10 and 0.69 at tt, 0.73 and 1.44 at slow_cold, 0.93 and 1.95 at
fast_hot). The recorded trip of a comparator therefore scatters by about one DAC step
between runs that differ only in the DAC's code timing, and the calibrated DNL depends on
which comparators that scatter selects. Earlier findings point at two sources that were not
separated: the comparators' references move by up to 1.8 mV while the decoder switches
(dac_lag tap_glitch_mv), and the 50 ps step of the whole-circuit decks, which the decide
bench showed to be too long with ff devices at -40 C.

## Fix

None yet. The row of the calibrated DNL stands in signoff/pending with these figures until
the recorded trips agree with the bisected ones within the one step that the specification
allows for the trip dump.
