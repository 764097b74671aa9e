# Simulation cost

## 1 Whole circuit

The whole circuit holds about 2,400 BSIM4 transistors (1,984 of them in the comparator
array at 31 devices a slice), 800 poly resistor strips, and the engine in d_cosim. Almost
all of the CPU time goes into the array's device evaluations, so the cost of a cycle is set
by the number of time points a cycle and the number of devices a slice.

The `cost` bench (`make cost`) runs the whole circuit at slow_cold, releases reset at the
fourth CLK rise so that every cycle strobes all 64 comparators, and reports the CPU seconds
and time points of the 20 cycles after the fourth. The table below gives each attempt in
the order it was made. Every run shared the machine with five to eight other simulations,
so the figures are good to about 20%.

| attempt                                                                   | points a cycle | CPU s a cycle |
|---------------------------------------------------------------------------|----------------|---------------|
| committed design: 35-device slice, d_cosim delay 10 ps, trtol 1, step 200 ps | 196            | 8.80          |
| 29-device slice, NAND latch on lp and ln (dropped for hysteresis)          | 189            | 6.53          |
| the same without the 200 ps maximum step                                   | 328            | 10.01         |
| 29-device slice, NOR latch, d_cosim delay 10 ps, trtol 1                   | stopped by a time reversal at 65 ns | |
| 29-device slice, NOR latch, d_cosim delay 200 ps, trtol 1                  | 205            | 5.92          |
| the same with xtrtol 7                                                     | 96             | 3.47          |

The slice lost the latch's enable inverter and output gate (six devices), because a
disabled comparator takes no strobe and the engine masks Q with EN. Removing the
comparator's output inverters as well gave hysteresis (see the design failure note on the
latch state). Without a maximum step ngspice took more points, not fewer, because the
steps that it tried between strobes were rejected. The d_cosim output delay of 200 ps, no
shorter than the longest step, ends the time reversals (see that design failure note), and
with it the truncation tolerance can return to the default of 7 that XSPICE otherwise
lowers to 1. Together the changes cut the cost of a strobed cycle at slow_cold from 8.8 to
3.5 s.

Two precharge pfets on dp and dn were added to each comparator afterwards for its memory,
so a slice has 31 devices.

## 2 Accuracy of the truncation tolerance

The `full` bench was run at tt on the same netlists with trtol 1 and with xtrtol 7. The
table below compares the figures.

| figure              | trtol 1 | xtrtol 7 |
|---------------------|---------|----------|
| missing codes       |         | 0        |
| narrowest code, mV  |         | 17.5     |
| calibration cycles  |         | 90       |
| power, mW           |         | 0.816    |
