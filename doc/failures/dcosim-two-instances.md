# Two d_cosim instances in one deck

## Failure

The trips bench carried the bench's search controller as a second d_cosim instance beside
the engine. With both on Icarus the second reported that its VVP simulation had already
run. With the controller built by Verilator (ngspice's vlnggen) ngspice stopped with a
segmentation fault right after "Duplicate value 1 in cm_irreversible()". Two instances of
the Verilator controller alone did the same.

## Cause

Every d_cosim instance declares itself irreversible at place 1. When a second instance
asks for a place that is already taken, ngspice warns and then leaves an entry of its list
of irreversible instances unset, and the next event call follows it. A public report on
ngspice 45 and 46 ("Upstream ngspice report, three defects in the d_cosim co-simulation
path", section 2) gives the same cause, and its section 3 shows that two instances at
different places can still give results that depend on their order in the netlist.

## Fix

A deck carries exactly one d_cosim instance, the engine. The trips bench runs its searches
as the deck's own control loop, which pauses the transient at every CLK fall, reads Q or
DOUT and alters the input source, as the decide bench does.
