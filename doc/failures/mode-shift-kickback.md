# Kickback sets the mode shift

## Failure

With the switch open and VS settled before the tails turn on, the shift between
calibration (64 comparators strobed, DAC path) and conversion (15 strobed, VIN path) is
still 14 to 19 mV in the sampler_timing bench across the three corners (schematic),
against a budget of 5 mV. The held levels of the two paths differ by 0.9 mV or less and VS
has settled within 0.04 mV, so nearly all of it is kickback.

## Cause

When the tails turn on, the strobed comparators kick VS up by as much as 30 mV with 64
strobed and 7 mV with 15, and VS, floating on 3 pF, holds most of it through the first
100 ps. Each comparator also kicks its own tap, but the ladder pulls the taps back within
about 40 ps. Averaged over the first 100 ps, the worst difference between VS and the tap is 16
to 23 mV with 64 strobed and 3.5 to 5.1 mV with 15, depending on the corner. The net charge left after the decision (3.4 mV
in the cmp_kick bench) is well inside the budget, but the transient is not. Bisecting the
trip of comparator 32 on the VIN path with 64 and with 15 enabled moves it by 7.0 mV at tt
and 5.1 mV at slow_cold, against 9.2 and 7.8 mV from the 100 ps window mean at the same
level, so the window mean is a high estimate and the kickback alone still exceeds the
budget at tt.

## Fix

Not fixed. Within the sampler only a hold capacitor of about 6 pF would bring the VS and
tap kicks together, and that would double the DAC settling time and halve the VIN
bandwidth. The transient has to shrink in the comparator. The positive peak comes first,
which points at the neutralisers releasing their channel charge before the input pair
draws its own.
