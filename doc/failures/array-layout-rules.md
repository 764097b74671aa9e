# Array layout rule faults on the first cut

## Failure

The first GDS of the array had 768 m2.2 faults in KLayout's deck, and Magic reported
diff/tap.10 at both ends of the array. LVS then found ten more nfets in the layout than in
the schematic.

## Cause

A via2 landing 0.4 um from a via1 landing on the same track left a 0.055 um notch in met2.
The n-well ended exactly at the ends of the n-tap strips. In the dummy slices the
diffusion between series gates had no contact, so those nodes floated and the dummies were
not shorted devices.

## Fix

Risers sit on the column grid with the long side of their met2 landing across the track,
the n-well runs 0.3 um past each slice, and the dummy slices contact the diffusion between
series gates and tie it to the rail.
