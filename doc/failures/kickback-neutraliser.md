# Kickback neutraliser mis-sized

## Failure

A same-size short dummy over-compensated the input pair's kickback, and without one the
wider pair kicked -0.4 to -1.5 fC a decision onto the hold node.

## Cause

The dummy's channel charge must match the input device's over the input range, and the
pair had grown.

## Fix

The dummies are lvt devices of 0.42 um by 1.2 um with source and drain on the internal
strobe, set on the `cmp_kick` bench. Kickback is 0.21 fC or less, and the shift between 64
and 15 comparators strobed is 3.4 mV or less.
