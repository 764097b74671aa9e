# Wide d_cosim ports hang ngspice

## Failure

A wrapper with one 67-bit input and one 92-bit output made ngspice hang at start-up.

## Cause

The Icarus shim of d_cosim holds each Verilog port in one 32-bit word. A 33-bit port timed
out and a 40-bit port ran for 10 minutes at full CPU.

## Fix

The wrapper splits the vectors into ports of at most 32 bits with ascending ranges, so node
k of each d_cosim list is bit k of the vector.
