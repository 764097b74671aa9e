# Control loop crashed before the first analysis

## Failure

The trips bench crashed with a segmentation fault at its first `let` when run by
`signoff`, and ran to the end when the same run.sp was given to ngspice by hand.

## Cause

`signoff` starts ngspice with `set ngbehavior=hsa` in its init file. In that mode a `let`
made before the first analysis of the whole circuit crashes ngspice. Decks without the
d_cosim engine (decide) are not affected, and a plain `ngspice -b` run never sets the mode.

## Fix

The control loop registers one pause at 4 ns with a literal time, starts the transient,
and makes every variable and the other pauses there, before the first CLK fall.
