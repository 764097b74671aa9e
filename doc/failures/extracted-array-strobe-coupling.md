# Strobe wiring lifts the held input in the extracted array

## Failure

With the array's capacitance-only extraction in place of its schematic in the whole
circuit, calibration leaves code 15 without a comparator and raises CAL_FLAG at every
corner, and test mode enables the same 14 comparators after TEST drops. DOUT never reaches
15 on the ramp, so the specification's missing-code row fails, and the DNL row with it. The
same top level with the array's schematic keeps 15 comparators with CAL_FLAG low.

## Cause

The extraction couples INP (VS) to each slice's internal strobe node clk by 0.94 fF,
59.9 fF over the 64 slices (`signoff run signoff/venrank_array.toml --only pex` on commit
e8026ea). The schematic has no such coupling, and the kickback neutralisers were sized on
it. When the strobe rises in 64 comparators during calibration, it lifts the held input,
and the neutralisers do not cancel the lift. The calibration trips therefore lie below their
taps, by more than the conversion trips with 15 strobed, and no recorded trip reaches code
15's window.

The benches did not show it. The full and trips benches simulate the array's schematic, and
the decide bench, the only one on the extracted array, drives INP through 50 ohm without a
hold switch, so the coupled charge drains away before the capture.

## Fix

Not fixed. The INP route must be kept off the in-slice strobe, or the neutralisers sized
against the extracted coupling, and a whole-circuit bench on the extracted array must show
the result.
