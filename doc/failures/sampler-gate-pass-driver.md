# Slow ONB edge from a shared pass gate

## Failure

The first single-switch sampler drove ONB through a pass gate from the node that fed the
ON inverter. ONB took about 200 ps to rise at tt, and VS crept for another 150 ps after the
switch gate crossed mid-supply, to -3.7 mV.

## Cause

The pass gate carried the whole 0.3 pF of p switch and n dummy gates through its own
resistance in series with the driver before it. The n dummies kept drawing channel charge
from VS as ONB crept up.

## Fix

ON and ONB each have a final inverter (40 um n for the ON fall, 80 um p for the ONB rise),
and the pass gate now only matches the delay of the stage in front of ONB. Both gates
finish their edges within about 40 ps at tt.
