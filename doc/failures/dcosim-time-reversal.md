# Icarus stopped by a time reversal

## Failure

A whole-circuit run stopped at 602.5 ns with "time reversal in Icarus Shim VPI" when the
ngspice variable `xtrtol` was set to 7. After the slice lost six devices the same error
stopped a 20-cycle run at 65 ns with trtol at 1.

## Cause

d_cosim runs Icarus only over accepted time steps. When Icarus makes an output earlier in
the step than the d_cosim output delay allows (10 ps then), d_cosim cuts the step back to
just after that output. If ngspice then has to cut the step again, below the output time,
Icarus is asked to step back and stops the run. Any edge of the engine could do this, so
whether a run survived was a matter of luck.

## Fix

The d_cosim output delay is 200 ps, the longest time step of every whole-circuit deck, so
d_cosim never cuts a step. The delay stands for the flops' clock-to-output time. With that,
`xtrtol` is set to 7 for every simulation, the default truncation tolerance that XSPICE
otherwise lowers to 1.

The decks later limited the step to 50 ps for the accuracy of the decisions (see the note
on decisions turned by long time steps). The output delay stays at 200 ps, which is still
no shorter than the longest step.
