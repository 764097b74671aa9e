# Held levels read inside the strobe drivers' kick

## Failure

The first trips runs with the fast dump clock (`signoff sim signoff/venrank.toml trips
--corner slow_cold`, seeds 1 and 2, schematic array, 2026-12-23) gave no missing_codes
and no dnl figure. The measurement reported that the ramp's held levels did not rise one
code at a time and that two level searches left brackets of 1.86 mV (seed 1) and 1.20 mV
(seed 2), where eight rounds over 120 mV leave 0.47 mV.

## Cause

The measurement read each held level on VS 60 ps before CLKC's mid-supply crossing. In
these runs VS starts to move about 90 ps before that crossing, while CLKC itself still
dips below ground as the clock buffer's strobe driver switches, and it rises by up to
7 mV within 30 ps. On the ramp of seed 1 the fourth test then read 744.7 mV against
740.0 mV at 150 ps before the crossing, and the held levels fell by up to 1.2 mV from one
ramp step to the next. The runs differ from the CI run of commit 0942342, whose reads at
60 ps were clean, in the enlarged strobe drivers of the third layout pass and in the
trips bench's smooth clock. Which of the two moved the kick earlier was not separated.

## Fix

The held level is read 150 ps before CLKC's mid-supply crossing, where the switch is open
and VS is flat. The same two waveforms were measured again with four read times, and the
table below gives the result. The figures agree from 150 ps on.

| read before the crossing | missing codes | narrowest code, mV | dnl_cal_lsb | trip_err_steps |
|--------------------------|---------------|--------------------|-------------|----------------|
| 60 ps                    | not measured  | not measured       | not measured | 2.09 and 2.38 |
| 100 ps                   | 0 and 0       | 9.90 and 10.04     | 0.450 and 0.469 | 1.07 and 1.14 |
| 150 ps                   | 0 and 0       | 9.99 and 10.00     | 0.445 and 0.469 | 1.05 and 1.10 |
| 200 ps                   | 0 and 0       | 10.01 and 10.00    | 0.444 and 0.468 | 1.06 and 1.11 |

These runs used probe windows of 60 mV either side of the tap. The committed bench uses
64 mV, so its figures differ in the probe searches.
