# Latch state fed back into the comparator

## Failure

To cut devices from each slice, the four output inverters of the comparator were removed
and the set-reset latch became a NAND latch driven by the comparator's precharged nodes
(lp and ln), with EN as a third input on the reset side. The decide bench then failed at
tt and -40 C with comparator 0 reading high at 5 mV below its bisected trip point, and at
85 C Q rose one cycle late.

## Cause

The gate capacitance of each NAND input device depends on its source and drain voltages,
which follow the latch state. lp and ln therefore carried unequal loads that depended on
the previous decision, and the comparator showed more than 5 mV of hysteresis.

## Fix

The output inverters stay, so lp and ln see the same load in either state. The latch is
now a bare 8-device NOR latch whose node is Q, and EN masks Q in the engine, because a
disabled comparator takes no strobe and keeps its last decision. A slice has 29 devices
instead of 35.
