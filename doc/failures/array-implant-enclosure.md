# Array implants flush with the end taps

## Failure

A KLayout check of the implant enclosure rules nsd.5a and psd.5a (0.125 um of nsdm or
psdm round diffusion and tap) found five faults of each in the array's GDS: the VSS and VDD
tap strips at both ends of the array, the strobe row's VDD tap strip, and the first
diffusion of each dummy slice, 0.085 um from the slice's side. signoff's KLayout deck
(sky130A_mr.drc) and Magic's rules passed the same GDS.

## Cause

Each slice and the strobe row drew their implants exactly as wide as the cell. Between
cells the next cell's implant covered the edge, but at the ends of the array nothing did.

## Fix

Every implant of a slice or of the strobe row reaches 0.125 um past the cell's sides
(IMPLANT_OVER in the layout script). Between cells the same implant overlaps itself, and
the extracted netlist is the same as before.
