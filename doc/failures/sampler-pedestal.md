# Large sampler pedestal in calibration

## Failure

The first sampler used one 100 um switch for both inputs, with dummies turned on late
through an inverter. It gave a pedestal of -14 mV in calibration and -22 mV with the
ladder as the source.

## Cause

The switch was sized for the VIN bandwidth, so its channel charge was large against the
hold capacitor, and the late dummies did not cancel it.

## Fix

The DAC input has its own 30 um switch with half-size dummies on both sides, whose gate edge
follows the switch edge. Its pedestal is +0.3 to +0.4 mV in the DAC lag bench.
