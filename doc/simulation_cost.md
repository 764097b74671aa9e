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

The sampler's static CAL mux, the strobe timing of the clock buffer and the precharge
pfets then raised the cost again. On 2026-12-23 `make cost` on an otherwise idle machine
gave the figures in the first row below for the tree as committed; the other rows are
copies of that tree run side by side with eight other simulations.

| attempt (committed tree of 2026-12-23)                                     | points a cycle | Newton iterations a point | CPU s a cycle |
|----------------------------------------------------------------------------|----------------|---------------------------|---------------|
| as committed, idle machine (`make cost`)                                    | 100.6          |                           | 7.83          |
| as committed, loaded machine                                               | 100.6          | 4.9                       | 8.97          |
| without the dp and dn precharge pfets (29 devices a slice)                 | 99.9           |                           | 8.79          |
| abstol 100 pA and vntol 10 uV instead of 1 pA and 1 uV                     | 101.0          | 4.8                       | 9.59          |
| abstol 100 pA alone                                                        | 101.1          | 4.8                       | 9.63          |

ngspice's accounting (`rusage all`) shows where the time goes: 78% of it loads the
matrix, that is evaluates the BSIM4 devices, at about 14 ms an iteration for the whole
circuit, and the 20 cycles take 4.9 Newton iterations a time point, with 17% of the
points rejected. The looser tolerances did not lower the iteration count, so they were
not kept. The points a cycle are the same as in the 3.47 s attempt, so the rise comes
from more iterations a point or a dearer iteration; which of the sampler mux and the
strobe timing causes it was not found. The cost stays over the budget of 5 s a strobed
cycle at slow_cold, and the extracted array, whose decision time is not met either, is
not in the whole circuit yet.

Long time steps then turned the decisions of comparators near their trips (see the design
failure note on decisions turned by long time steps), so every whole-circuit deck now
limits the step to 50 ps. The cost bench was run with both limits side by side on
2026-12-23, in copies of its deck outside `signoff` with eight other simulations on the
machine. The table below gives the result.

| longest time step | points a cycle | CPU s a cycle |
|-------------------|----------------|---------------|
| 200 ps            | 100.6          | 10.6          |
| 50 ps             | 146.8          | 12.7          |

The 50 ps limit costs a fifth more CPU a strobed cycle. A dump cycle, which took 46
points under the 200 ps limit, takes at least 100 with it.

## 2 Trips run

The trips bench was run at tt, slow_cold and fast_hot with seeds 1 and 2 on 2026-12-23
(`signoff sim signoff/venrank.toml trips --corner tt,slow_cold,fast_hot -j 6`), six runs
side by side with two to four other simulations, so the machine had eight to ten
simulations on eight cores. Each run is 915 cycles. The table below gives ngspice's own
accounting of each run and the wall time of the whole run.

| corner    | seed | time points | transient CPU s | wall minutes |
|-----------|------|-------------|-----------------|--------------|
| tt        | 1    | 61,509      | 5,636           | 94           |
| tt        | 2    | 61,772      | 5,605           | 94           |
| slow_cold | 1    | 64,830      | 6,124           | 103          |
| slow_cold | 2    | 63,973      | 6,091           | 102          |
| fast_hot  | 1    | 60,756      | 5,472           | 92           |
| fast_hot  | 2    | 59,922      | 5,510           | 92           |

From the saved waveform of slow_cold seed 1 a strobed cycle (probes, calibration, level
searches and ramp) takes 77 to 85 accepted time points and a dump cycle 44, so a dump cycle
costs about half a strobed one, against the budget of a fifth. A level-search cycle at
slow_cold took 12 s of CPU, against 7.8 s for a strobed cycle of the cost bench, because
the input moves by tens of millivolts at every CLK fall. The trips run is twice the 45-minute
budget, and it sets the length of CI.

With the 50 ps step limit, the trips runs of the CI run of commit 0942342 (six side by
side with the full bench and the array's configuration on eight cores) took the CPU time
in the table below, about 40% more than before, and the whole trips part of that run took
about 140 minutes of wall time.

| corner    | seed | transient CPU s |
|-----------|------|-----------------|
| tt        | 1    | 7,982           |
| tt        | 2    | 8,022           |
| slow_cold | 1    | 8,409           |
| slow_cold | 2    | 8,449           |
| fast_hot  | 1    | 8,107           |
| fast_hot  | 2    | 8,044           |

### Where a trips run's time goes

With the 50 ps limit the CI runs above took about 8,400 CPU s, and copies of the cost deck
show why. On 2026-12-23 copies of the cost deck at slow_cold were run for 10 cycles after
the fourth, five to nine of them side by side on eight cores, with `rusage all`. A strobed
cycle took 11.6 s, and a cycle with STB held low (the engine replaced by fixed sources, so
nothing analog switches, as in the dump) still took 6.6 s, because the 50 ps limit sets at
least 100 time points a 5 ns cycle and the idle circuit needs 2.7 Newton iterations a
point at about 20 ms each. The 448 dump cycles therefore cost about 2,900 s, a third of the
run, against the budget of a fifth of a strobed cycle each. The table below gives each
attempt.

| attempt (copies of the cost deck, slow_cold)                          | points a cycle | iterations a point | CPU s a cycle |
|-----------------------------------------------------------------------|----------------|--------------------|---------------|
| strobed, trapezoidal, 50 ps limit (as committed)                      | 147.4          | 4.12               | 11.61         |
| strobed, 200 ps limit (decisions near a trip come out wrong)          | 98.9           | 4.77               | 8.88          |
| strobed, smooth clock (tanh edges of about 50 ps, no breakpoints)      | 131.6          | 4.22               | 10.70         |
| strobed, engine replaced by fixed sources                             | 145.6          | 4.06               | 10.52         |
| strobed, gear, 200 ps limit                                           | 146.6          | 4.32               | 13.65         |
| strobed, gear, 200 ps limit, smooth clock                             | 131.3          | 4.79               | 13.53         |
| strobed, 200 ps limit and a step pacer (a 3 GHz sine on a capacitor, gated by CLKC) | 150.2 | 4.11            | 13.14         |
| STB low, 50 ps limit                                                  | 112.6          | 2.65               | 6.62          |
| STB low, 50 ps limit, smooth clock                                    | 100.9          | 2.74               | 5.67          |
| STB low, gear, 200 ps limit                                           | 44.9           | 2.79               | 2.88          |
| STB low, 50 ps limit, 1.25 ns clock period (a cycle of 1.25 ns)       | 38.0           | 3.03               | 2.33          |
| STB low, 50 ps limit, 0.5 ns smooth clock (a cycle of 0.5 ns)         | 10.1           | 4.20               | 0.82          |

The engine and its bridges cost little, since the circuit without them took as many
iterations. Gear decides right at 200 ps (see the design failure note on long time steps)
but is dearer a strobed cycle, and the pacer caused more rejected steps than it saved.
The smooth clock saves a tenth of a strobed cycle, because a PULSE source's four
breakpoints a cycle each start a run of short steps.

So the trips bench now runs its clock at 1 ns through the dump, with smooth edges
throughout. With STB low nothing analog switches, and the engine's RTL has no timing, so
the clock period changes no dumped bit. The fast clock starts at CLK phase 180.25 and ends
at 612.25, inside the dump for any calibration time up to 96 cycles, and the bench stops
if SDO_EN is low at either end or if the measurement finds a strobe while the clock runs
fast. The bisections were cut to eight rounds over 64 mV either side of the tap and 60 mV
of V_k (0.5 and 0.47 mV), and the run ends once the ramp is read, which removes 37 strobed
cycles. `make cost` with the smooth clock gave 10.76 s and 132.7 points a strobed cycle at
slow_cold on 2026-12-23, with six other simulations on the machine.

The trips bench with the fast dump clock (with probe windows of 60 mV) ran at
slow_cold with seeds 1 and 2 on 2026-12-23 (`signoff sim`, four to six other simulations
on the machine). Each run took 92 minutes of wall time, against 142 in CI before, and the
table below gives ngspice's accounting.

| seed | time points | transient CPU s |
|------|-------------|-----------------|
| 1    | 70,822      | 5,502           |
| 2    | 70,196      | 5,468           |

A strobed cycle still costs about 10.5 s and a dump cycle about 1.7 s, so the run stays
twice the 45-minute budget, and CI stays over its 60 minutes.

At fast_hot the same bench (the 64 mV probe windows, seeds 1 and 2, `signoff sim` of
2026-12-23 beside four to six other simulations) took 51 minutes of wall time and 3,070 s
of transient CPU for 68,716 time points (seed 1), so the slow_cold runs set the length of
the trips part of CI.

`make cost` on 2026-12-24, on the present engine and decoder with nothing else running on
the machine, gave 5.55 s and 133.2 time points a strobed cycle at slow_cold, against
10.76 s and 132.7 points beside six other simulations on 2026-12-23. The time points are the
same, so half of the earlier CPU time a cycle came from the load on the machine (memory and
cache shared by eight ngspice processes), and every figure of this record taken beside
other simulations overstates the cost of a cycle by up to that factor. In CI the six trips
runs share the machine in the same way.

The decide bench keeps its decisions right with a truncation tolerance of 1 to 3 and no
short step limit (see the design failure note on the decide bench at ff and -40 C), so the
same was tried on the whole circuit. Copies of the cost deck at slow_cold ran side by side
on 2026-12-24 with five to six other simulations on the machine, with the result below.

| setting                                  | points a cycle | CPU s a cycle |
|------------------------------------------|----------------|---------------|
| xtrtol 7, 50 ps limit (as committed)     | 133.2          | 6.33          |
| xtrtol 3, 200 ps limit                   | 128.5          | 6.53          |
| xtrtol 1, 200 ps limit                   | 225.0          | 10.88         |

A tolerance of 3 takes as many points as the 50 ps limit, so the whole-circuit decks keep
the limit.

`make cost` on commit 1e4af33 (the clock-gated engine) with nothing else running on the
machine gave 5.18 s and 133.2 time points a strobed cycle at slow_cold on 2026-12-24
(schematic array), against 5.55 s on commit ba2bc7f; the difference is not separated from
the spread between runs. The extracted array is not in the
whole circuit, so the budget of 5 s with it stays unmeasured.

## 3 CI

`.ci/run` on a clean clone of commit c267c4f with an empty HOME took 98 minutes on 8
cores on 2026-12-23, against the budget of 60. It ended in SIGNOFF FAIL, because the
planted fault of the input pair at minimum length was no longer caught (see
signoff/pending), and every other failed item was on the pending list. The table below gives the part of each
check, from its log.

| part                                                   | minutes |
|--------------------------------------------------------|---------|
| pytest, logic build and layout                         | 0.5     |
| venrank_array: drc, lvs, pex, spec and faults, side by side with venrank | 36      |
| venrank: spec (trips, full, decide and logic)          | 91      |
| venrank: faults                                        | 6       |

The array's configuration ran at a lower priority beside the trips runs, and each of its
six extracted decide runs stopped at its 30-minute time-out without a figure, so its row
had no value in that run. Run on its own with two cores, the same bench took about
8 minutes a run. `make check` now gives the array's configuration one core of its own and
the whole circuit the other seven.

The landing check ran `.ci/run` on commit 88d264f, with that core split, in 6,332 s
(106 minutes) and passed. Its log was not kept, so the time of each part is not known.

`.ci/run` on a clean clone of commit 0942342 (the 50 ps step limit) with an empty HOME took
154 minutes on 2026-12-23. It ended in SIGNOFF FAIL only because the pending row of the
calibrated DNL had nothing left to hold (the DNL was met at every corner), and the row was
removed after it. The venrank spec part took 8,493 s (142 minutes) and its faults 759 s,
and the array's configuration ran beside them. The trips runs set the length of CI, at
2.5 times the budget of 60 minutes.

`.ci/run` on a clean clone of commit dc45a52 (the dump clock at 0.8 ns) with an empty HOME
was started on 2026-12-23 beside a ninth process and had not ended when this was written.
Its array configuration ended SIGNOFF OPEN as before. Its trips run at slow_cold seed 1
stopped at CLK fall 621 on a passed-over pause (see the design failure note on passed-over
pauses), and after 71 minutes the other five runs stood at CLK falls 747 to 765 of about 900.

The landing check ran `.ci/run` on commit 9cd91a8 (the dump clock back at 1 ns) in
5,898 s (98 minutes). It failed only on the decision row, whose fast_hot run at -40 C stopped
on a decision turned by the time step (design failure note "Decide bench turned by long
time steps with ff devices at -40 C"), and on the two comparator faults that hang on that
row.

Three benches were added to or changed in the configuration after it, each measured with
`signoff sim` on 2026-12-23 beside other work on the machine.

| bench                                   | runs in CI | CPU a run                         |
|-----------------------------------------|------------|-----------------------------------|
| decide, 20 ps step limit (schematic)    | 6          | about 3 to 5 minutes              |
| decide, truncation tolerance 1 (schematic, 2026-12-24) | 6 | 228 to 260 s                  |
| decide, 20 ps step limit (extracted array, slow_cold) | 6 | 726 s for the two temperatures |
| model (block simulations, 500 instances) | 6         | 389 to 448 s                      |
| trips as a command bench: the model's block simulations beside the deck (2026-12-24) | 6 | 214 to 226 s on a second core, beside 2,922 and 3,266 s of the deck at tt |

The model runs take about 45 minutes of one core. In `make check` they share the core that
the six trips runs leave free with the full bench and the block benches.

`.ci/run` on a clean clone of commit 273ffdf with an empty HOME, on an otherwise idle
machine, took 70.9 minutes (28,113 s of user CPU) on 2026-12-23: the whole circuit's spec
part 3,305 s with the trips runs, the full bench, the decide runs and the model runs
beside them, its faults 921 s, and the array's configuration beside them (spec 2,332 s).
The trips runs ended within about 55 minutes, against 92 minutes at slow_cold beside other
work, so the earlier trips times were set largely by the load on the machine. CI is still
over its 60 minutes.

`.ci/run` on a clean clone of commit ba2bc7f with an empty HOME took 78.4 minutes on
2026-12-24 (the figures were those of 273ffdf to the last digit), and the landing check ran
it in 4,241 s (70.7 minutes). The log of the first run gives the time of each part from the
start of the whole circuit's configuration, in the table below.

| part                                                   | ended at, s | wall s |
|--------------------------------------------------------|-------------|--------|
| full bench (tt)                                        | 1,653       | 1,653  |
| decide, five runs one after another on the core left free | 3,425    | 333 to 376 each |
| trips, six runs side by side                           | 3,284 to 3,413 | 3,284 to 3,413 |
| decide at fast_hot and 85 C, logic                     | 3,552       |        |
| model, six runs                                        | 3,692 to 3,786 | about 140 after the trips |
| faults: two comparator faults (12 decide runs) and the logic fault | 4,691 | 906 |

The spec part is bound by the trips runs, and the core left free carries the full bench,
the decide runs and then the model runs, about 90 minutes of work, so the model runs end
after the trips. The decide bench with a truncation tolerance of 1 (see the design
failure note on the decide bench at ff and -40 C) takes a third less CPU than with the
20 ps limit, which shortens both the free core's work and the fault runs.

`.ci/run` on a clean clone of commit 33695aa with an empty HOME took 75.4 minutes on
2026-12-24 (4,521 s for the checks), with the decide bench at a truncation tolerance of 1
and the trips bench as a command bench with the model's block simulations beside the
deck. The whole circuit's spec part took 3,756 s and its faults 752 s (906 s before), and
the array's configuration beside them took 2,231 s for its spec part. Its KLayout DRC took
564 s against 35 s for the third layout pass. The trips runs took 3,204 to 3,369 s of wall
time each, and the decide runs 195 to 237 s of CPU. Every figure of the whole circuit's rows
was the same as in the run of ba2bc7f. CI stays over its 60 minutes, set by the trips runs.

### Slower machines and a smaller check

The landing check of commit f7145a2 stopped at its limit of 7,200 s (design failure note
"CI over its time limit on a slower machine"). `.ci/run` on a clean clone of that commit,
on a machine here whose `make cost` gave 10.85 s a strobed cycle at slow_cold with nothing
else running (133.2 time points, against 5.18 s on commit 1e4af33 the same morning), took
9,077 s. The table below gives its parts, from the run folders.

| part                                                        | wall s            |
|-------------------------------------------------------------|-------------------|
| full bench (tt)                                             | 3,316             |
| trips, six runs side by side                                | 6,156 to 6,751    |
| decide, six runs one after another on the core left free    | 443 to 593 each   |
| model, six runs after the trips                             | 839 to 975 each   |
| whole circuit's spec part                                   | 7,522             |
| whole circuit's faults (12 decide runs and the logic fault) | 1,515             |
| array's spec part, beside them (six extracted decide runs)  | 4,391             |

The trips deck then lost most of its cycles (the design failure note lists the changes).
Each trips run is now two ngspice processes on the same netlist, and the table below
compares them with the whole deck of that CI run at tt, seed 1, in ngspice's own accounting.
The new runs are `signoff sim` runs of 2026-12-24 and 25 with four to eight simulations
on the machine.

| run                                              | time points | transient CPU s |
|--------------------------------------------------|-------------|-----------------|
| whole deck, CI run of f7145a2                    | 68,855      | 6,423           |
| rest of the deck (no probes)                     | 41,669      | 3,151           |
| probes alone, beside it                          | 8,193       | 654             |

The decide bench with eight bisection steps took 250 to 298 s of CPU a run at the three
corners (`signoff sim`, 2026-12-24, with five to seven simulations on the machine), against
421 to 573 s in that CI run. That run stopped at 116 ns; the committed deck runs to 121 ns,
one cycle more, so that the energy with 64 enabled comes from the second steady cycle. The model runs
take their block simulations from the trips runs, so each is its 500 instances alone
(334 and 382 s of CPU at tt, seeds 1 and 2, `signoff sim` with two Icarus processes).

Memory bounds the number of simulations side by side. An ngspice process of the whole
circuit or of the array holds 1.7 to 1.9 GB once its netlist is read (design failure note
"CI out of memory at its start"). `make check` runs seven simulations of the whole
circuit's configuration and one of the array's, and at most three trips runs have their
second process at once (the side slots of the trips bench): eleven, about 21 GB of the
machine's 24 GB.

`.ci/run` on a clean clone of commit d5d9a1b with an empty HOME took 6,388 s (106.5
minutes, 43,330 s of user CPU) on 2026-12-25 on the same kind of machine, against the limit
of 7,200 s. The whole circuit's spec part took 5,343 s and its faults 1,014 s, and the
array's configuration beside them took 3,544 s for its spec part. Each trips run took 4,673
to 4,788 s of wall time, with 4,595 to 4,708 s of transient CPU for the deck without its
probes (41,920 to 43,066 time points) and 1,363 to 1,537 s for the probes beside it.
Fourteen ngspice processes ran at the start, as the side slots did not exist yet. The
planted comparator faults ran four decide runs at a time, so the faults part took 1,014 s.
CI stays over its 60 minutes, and within the 7,200 s limit by about 800 s.

### Memory and the run of commit a10babe

`make cost` on commit a10babe's tree on 2026-12-26, with nothing else running, gave 4.29 s
and 133.2 time points a strobed cycle at slow_cold (schematic array) on a machine that
reports an AMD EPYC of family 25, model 1, against 10.85 s on the machine of the run of
d5d9a1b and 5.18 s on commit 1e4af33. The budget of 5 s is set with the extracted array,
which is not in the whole circuit, so it stays unmeasured.

`.ci/run` on a clean clone of commit a10babe, in which at most three trips runs have their
second process at once, took 2,815 s with an empty HOME on that machine on 2026-12-26, and
every figure was that of the run of d5d9a1b. The whole circuit's spec part took 2,372 s
and its faults 430 s; the array's configuration beside them took 1,750 s for its spec part
and 653 s for its KLayout DRC. The trips runs took 2,098 to 2,183 s of wall time, with
2,081 to 2,161 s of transient CPU for the deck without its probes (41,920 to 43,066 time
points, as in the run of d5d9a1b) and 480 to 537 s for the probes, so 2,569 to 2,694 s for
the two processes of a run. The second three trips runs started their probes 780 to 860 s
after the first three, once those had freed their side slots. The model runs took 146 to
150 s each. At most eleven ngspice processes ran at once, holding 19.0 GB, and the memory
available never fell below 4.98 GB. The times are not comparable with the run of d5d9a1b,
whose machine took 2.5 times as long for a cycle in `make cost`.

## 4 Accuracy of the truncation tolerance

The `full` bench was run at tt without mismatch on the same netlists (the tree before the
sampler mux and the precharge) with trtol 1 and with xtrtol 7, in scratch runs of
`signoff sim` on 2026-12-22. The table below compares the figures. The narrowest code
moves by 5 mV (two ramp steps) and the other figures agree.

| figure              | trtol 1 | xtrtol 7 |
|---------------------|---------|----------|
| missing codes       | 0       | 0        |
| narrowest code, mV  | 12.5    | 17.5     |
| calibration cycles  | 90      | 90       |
| power, mW           | 0.817   | 0.816    |
