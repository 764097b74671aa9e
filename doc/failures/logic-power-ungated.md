# Logic power with every register clocked

## Failure

The logic's power on the normal-mode workload is 22.3 mW at typical (flow run of
2026-12-23, routed netlist with extracted wires), against its budget of 0.6 mW
(architecture, section 6). The macro's power with the logic therefore exceeds the
specification's 2 mW.

## Cause

The engine holds 1,114 flops after synthesis, 640 of them enable flops (sky130_fd_sc_hd__edfxtp_1)
for the trip codes and the search state. The RTL holds these registers with enables, not
with a gated clock, and neither Yosys nor OpenROAD inserts clock gates. Every flop
therefore takes the 200 MHz clock in normal mode. The flops take 9.8 mW and the clock
tree that drives them 11.2 mW, so 94% of the logic's power is spent on clocking registers
that hold still.

## Fix

The registers used only by calibration and the dump must take a clock through an
integrated clock gate (sky130_fd_sc_hd__dlclkp) that is off in normal mode, as the
calibration engine's step 10 requires. The platform maps a module named
OPENROAD_CLKGATE to that cell. Not yet done, because the RTL is being restructured for
setup timing at the same time.
