# Common-mode helpers set the decision

## Failure

Long nfets from the pair's drains to the tail, added to speed up the decision, moved trips
outside +-150 mV of their taps.

## Cause

The helpers carried far more current than the starved input pair, so the latch's own
mismatch decided.

## Fix

The helpers were removed.
