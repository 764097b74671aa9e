# Icarus stopped by a time reversal

## Failure

A whole-circuit run stopped at 602.5 ns with "time reversal in Icarus Shim VPI".

## Cause

The run set the ngspice variable `xtrtol` to 7 to lift the truncation-error tolerance
that XSPICE lowers to 1 whenever an A device is present. With the larger tolerance ngspice
rejected a time step after d_cosim had already advanced Icarus past it, and Icarus cannot
step back.

## Fix

`xtrtol` is no longer set, so trtol stays at 1. KLU remains, and the maximum step is left to
the truncation error, which keeps most of the speed-up.
