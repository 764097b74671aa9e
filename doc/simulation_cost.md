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

Whole runs give the cost a cycle with calibration (64 comparators strobed, about 99
cycles) and normal mode (15 strobed) mixed. The table below gives the wall time of single
ngspice runs, each on its own core while four to eight other simulations shared the
machine. The debug deck is the `full` bench with a 10 mV ramp (143 cycles), which was kept
under `build/` and not committed.

| run                                            | cycles | wall s | s a cycle |
|------------------------------------------------|--------|--------|-----------|
| full, tt, nominal (2.5 mV ramp)                | 243    | 2885   | 11.9      |
| debug deck, tt, nominal                        | 143    | 1246   | 8.7       |
| debug deck, tt, seed 2                         | 143    | 1289   | 9.0       |
| debug deck, slow_cold, seed 2                  | 143    | 1467   | 10.3      |
| debug deck, fast_hot, seed 2                   | 143    | 1194   | 8.4       |

The two modes were not measured apart. The array alone costs 7.8 s a cycle with 64
comparators strobed at both tt and slow_cold (decide bench, 35 cycles).

## 2 Consequences for CI

Rows with mismatch samples run at the typical corner, so CI makes three `full` runs (nominal
and seeds 1 and 2) beside six `decide` runs, and its length is set by one `full` run. A CI run on a clean clone of this
revision took 2407 s in all, 2402 s of it in the specification check. The `trips` bench (about 780 cycles, 448 of them in the dump) and the
250 MS/s bench would each take one to three hours a run, so they are make targets
(`make trips`, `make full250`) outside CI, and the rows that need them stand in
`signoff/pending`. Neither has been run on the whole circuit yet.
