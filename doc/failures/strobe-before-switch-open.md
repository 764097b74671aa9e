# Comparators strobed during the switch turn-off

## Failure

On the whole circuit at tt without mismatch every calibrated transition landed 10 to 15 mV
above its threshold. CLKS and CLKC crossed mid-supply together, about 110 ps after the CLK
rise, while the VIN switch gate turned off at 223 ps and the VDAC switch gate at 267 ps. The
comparators decided on a VS that still carried the turn-off transient of its switch (about
-36 mV at 250 ps on the VIN path and +4 mV on the VDAC path), and calibration on the DAC path
could not remove a shift that only conversion saw. With STB low the clock buffer also kept
switching CLKS, so the sampler held and released VS during the trip dump.

## Cause

The clock buffer gave the strobe no delay over the sampler clock. The two switches had their
own drivers and dummies. The VDAC gate was slowed on purpose, and the dummies followed the
switch gates through inverters, so each path settled at its own time and to its own
pedestal.

## Fix

One switch sits behind a static CAL mux, so both inputs are sampled by the same gate edge.
Its dummies on both sides take the opposite switch gate, and each gate has its own final
inverter, so the edges coincide and VS is flat within 0.04 mV at the tail turn-on. A 1 pF
MIM capacitor on the mux node makes the 50 ohm input and the ladder look alike to the
turn-off charge, which brings the held levels of the two paths within 0.9 mV. Two
long-channel inverters delay the strobe, and the comparator tails turn on 165 to 260 ps
after the switch gates across the corners. STB now gates CLKS as well as CLKC. The series
mux and its capacitor lower the sampler bandwidth through 50 ohm at slow_cold from 0.54 to
0.38 GHz.
