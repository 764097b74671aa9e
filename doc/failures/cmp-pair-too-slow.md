# Minimum input pair too slow at the bottom tap

## Failure

With an lvt input pair of 0.42 um by 0.15 um the comparator on the bottom tap (0.74 V) did
not decide within 2 ns at slow_cold.

## Cause

The device's threshold is 0.70 V at ss and -40 C, so at 0.74 V the pair carries about 1 uA
and the latch starts late.

## Fix

The pair is 1.26 um by 0.35 um, whose threshold is 130 mV lower, giving 1.03 ns at
slow_cold and -40 C. This departs from the minimum-size design point, which stands open in
`signoff/pending`.
