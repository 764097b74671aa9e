# Simulation cost

## 1 Whole circuit

The whole circuit holds about 2,900 BSIM4 transistors (2,560 of them in the comparator
array), 800 poly resistor strips, and the engine in d_cosim. A transient time point costs
about 0.09 s of CPU at tt, almost all of it in the array's device evaluations. Replacing
the ladder or the tap decoder by ideal sources changed the cost by less than the run-to-run
spread.

The table below gives the CPU time of short runs of the whole circuit at tt, held in reset
with all 64 comparators strobed. Each is a 20 ns run (four cycles) after a 15.4 s operating
point, measured while other simulations shared the machine, so the figures are good to
about 20%.

| solver and options                                   | time points | CPU s a cycle |
|------------------------------------------------------|-------------|---------------|
| SPARSE, gear, trtol 1, maximum step 200 ps            | 1315        | 30            |
| KLU, gear, trtol 1, maximum step 200 ps               | 744         | 15            |
| KLU, trapezoidal, trtol 1, maximum step 200 ps        | 536         | 9.5           |
| KLU, trapezoidal, trtol 7 (xtrtol), maximum step 200 ps | 301       | 6.6           |

The trtol 7 setting was dropped, because a rejected step after d_cosim had advanced stopped
Icarus with a time reversal. The configuration therefore runs KLU and the trapezoidal rule at
trtol 1, about 9.5 s a cycle at tt. This is three times the plan's budget of 3 s a cycle.

## 2 Consequences for CI

At 9.5 s a cycle the `full` bench (243 cycles) takes about 40 CPU minutes at tt. CI runs it
seven times (typical, then two mismatch seeds at each corner), alongside six `decide` runs.
The `trips` bench (about 780 cycles, 448 of them in the dump) and the 250 MS/s bench would
add over 8 CPU hours, so they are make targets (`make trips`, `make full250`) outside CI, and
the rows that need them stand in `signoff/pending`.
