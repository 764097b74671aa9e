# Switches off at mid-rail at slow_cold

## Failure

A normal-threshold transmission gate of 10 um reached 44 kOhm near 1.0 V at slow_cold (ss,
1.71 V, -40 C), and an lvt gate about 1.4 kOhm.

## Cause

Body effect at low supply and low temperature leaves neither device of a thin-oxide gate
with enough overdrive at mid-rail.

## Fix

The n side of every sampler and decoder switch is the native 3.3 V nfet (`nfet_03v3_nvt`,
L = 0.5 um), which conducts at 160 to 270 Ohm per 10 um over 0.70 to 1.10 V at every
corner, in parallel with an lvt pfet.
