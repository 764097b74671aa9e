# Latch node merged with its port

## Failure

The SR latch output Q sat at about 80 mV.

## Cause

The internal net `q` and the port `Q` are the same net in SPICE, which ignores case.

## Fix

The internal nets are called `mem` and `memb`.
