# venrank

venrank is a 4-bit, 200 MS/s flash ADC hard macro for the receive baseband of SKY130
radio chips. Its accuracy comes from calibrated comparator redundancy rather than from
matching, after "Digital Calibration Incorporating Redundancy of Flash ADCs" (Flynn,
Donovan and Sattler, sections II and V). Sixty-four StrongARM latches without
preamplifiers look at one held input. At reset release one ascending sweep of the ladder
DAC records each comparator's first trip, keeps the 15 comparators nearest the code
thresholds and powers the other 49 down. A counting encoder adds the outputs of the kept
comparators.

The comparators' lvt input pairs are W 1.26 um by L 0.35 um, seven times the minimum gate
area. The minimum pair (0.42 um by 0.15 um) has a 0.70 V threshold at ss and -40 C and does
not decide in time on the 0.74 V bottom tap, so the specification's minimum-size latches
are not met yet. The larger pair gives an offset sigma of 12 to 13 mV, and the calibration
still carries the DNL. The sweep of pair sizes is kept in the comparator input pair size note.

## 1 Block diagram

The macro is built from the blocks below, one subcircuit a file under `spice/`.

```
VIN  ─┐                                         REFHI ──┐
      ├─ sampler (TG switch, cal mux) ─ VS ──┬──────────┴── ladder, 80 x res_high_po ── REFLO
VDAC ─┘        ▲ CLKS, CAL                   │                taps T0 .. T80
  ▲            │                  ┌──────────┴─────────────────────────────┐
  └─ tapdec, 9 x 9 TG ◄─ T0..T80  │ array: 64 x (StrongARM + SR latch)     │
        ▲ SELC[8:0], SELF[8:0]    │ INP = VS, INN = T(8+c), EN[63:0]       │
        │                         └──────────────────┬─────────────────────┘
clkbuf: CLK, STB → CLKS, CLKC                        │ Q[63:0]
        │                                            ▼
logic (SystemVerilog): calibration engine and counting encoder
```

The reference (REFHI 1.10 V, REFLO 0.70 V) and the clock come from the bench, as from a
reference buffer and a clock driver on the host chip. No block contains a feedback
amplifier or a self-biased circuit, because every comparator is dynamic and the
references are supplied from outside. There is therefore no stability or start-up
behaviour to show.

## 2 Results

The table below lists the main measured figures. Each names the run that made it and
whether it comes from the model, the schematic or the extracted layout. The model figures come from the
model bench, whose parameters are measured by block simulations at the corner and seed of
each run (see the model note). "CI" is
the run of `.ci/run` on a clean clone of commit d5d9a1b on 2026-12-25 (the trips deck in two parts with its levels bisected inside the ramp's steps, the decide bench with eight bisection steps, and the model bench taking the trips runs' block simulations), whose figures the run on a clean clone of commit a10babe on 2026-12-26 repeated to the last printed digit,
and the other runs are `signoff sim` runs of the bench named. Every whole-circuit
figure is taken on the array's schematic (see the limitations in the datasheet).

| figure | value | run | source |
|---|---|---|---|
| missing codes, tt without mismatch | 0 (narrowest code 15.0 mV) | full, tt, CI | schematic |
| calibration time, tt | 90 cycles (446 ns) | full, tt, CI | schematic |
| power, normal mode, 200 MS/s, ladder included, logic excluded | 1.14 mW on the array's schematic, to which the drawn array's wiring adds | full, tt, CI | schematic |
| logic power, normal-mode workload, tt | 2.58 mW (budget 0.6 mW), so the macro draws about 3.7 mW (1.14 + 2.58 mW) and misses the specification's 2 mW at typical | flow (`make flow`), commit 35509c1, 2026-12-24 | routed logic, extracted wires |
| missing codes with mismatch | 0 at every corner and seed on the array's schematic only; the extracted array misses code 15 (datasheet, section 5) | trips, every corner, seeds 1 and 2, CI | schematic |
| calibrated DNL | 0.37 and 0.77 LSB (tt), 0.49 and 0.67 LSB (slow_cold), 0.76 and 0.39 LSB (fast_hot) on the array's schematic only; fails with the extracted array, which misses code 15 | trips, seeds 1 and 2, CI | schematic |
| dumped trip against bisected trip | 1.15 and 0.74 steps (tt), 0.68 and 1.49 (slow_cold), 0.88 and 2.00 (fast_hot) | trips, seeds 1 and 2, CI | schematic |
| decision time at 5 mV, comparator 0 (bottom tap), worse sign | 0.48 to 1.02 ns | decide, every corner at -40 and 85 C, CI | schematic |
| decision time at 5 mV, comparator 0, extracted array | 1.17 and 1.34 ns (tt, 85 and -40 C), 0.89 and 0.96 ns (fast_hot), 1.60 ns (slow_cold, 85 C); wrong side 5 mV below the trip at slow_cold and -40 C | decide in the array's configuration, fourth layout pass, 2026-12-24 | extracted |
| comparator array area | 704.3 um by 26.7 um, 18,776 um2 (slice 10.58 um by 17.48 um) | venrank_array, signoff run --only drc,lvs,pex, fourth layout pass, 2026-12-24 | layout |
| comparator offset sigma | 12.2 to 12.9 mV | cmp_offset, every corner, seeds 1 and 2 | schematic |
| ENOB of at least 3.5 bits near 97 MHz at -0.5 dBFS, share of 500 instances | 90.4 and 91.6 % (tt), 91.4 and 90.2 % (slow_cold), 92.2 and 93.6 % (fast_hot) | model, every corner, seeds 1 and 2, CI | model |
| calibrated \|DNL\| of at most 0.6 LSB, share of 500 instances (stretch) | 70.0 and 69.8 % (tt), 71.0 and 71.6 % (slow_cold), 66.4 and 67.6 % (fast_hot) | model, every corner, seeds 1 and 2, CI | model |
| rms of the model's calibrated levels less the transistors', one instance with the draw's own offsets | 0.579 and 0.559 LSB (tt), 0.523 and 0.489 (slow_cold), 0.743 and 0.595 (fast_hot), against 0.15 | trips, seeds 1 and 2, CI | model against schematic |
| 250 MS/s at slow_cold, seed 2 | no missing code, narrowest code 7.5 mV, CAL_FLAG high, 1.13 mW | full250 (`make full250`), 2026-12-23, with the earlier 200 ps time step | schematic |
| CPU time a strobed cycle, slow_cold | 10.85 s (133.2 time points) on an idle machine of the present kind (AMD EPYC, 2.0 GHz), against 5.18 s for the same points on commit 1e4af33 on the machine of the morning before | cost (`make cost`), commit f7145a2's tree, 2026-12-24 | schematic |

The datasheet, section 4, lists every figure, and the crossings note gives the block
benches at the crossings of supply, process and passives.

## 3 Use

Two commands set everything up. `make` builds the logic and runs the whole circuit at the
typical corner. `make check` runs what CI runs: the pytest suite of the measurement code,
the array's layout, then `signoff run` on every configuration in `signoff/`. It is sized
for eight cores and 24 GB: it holds at most eleven simulations at once, each of 1.7 to 1.9
GB (design failure note "CI out of memory at its start"). Other targets run what CI does
not.

| target | runs |
|---|---|
| `make trips` | the trips bench at one corner (`CORNER=slow_cold`), seeds 1 and 2 |
| `make full250` | the whole circuit at 250 MS/s at slow_cold |
| `make cost` | 20 strobed whole-circuit cycles at slow_cold, printing the CPU seconds a cycle |
| `make crossings` | the block benches at the crossings of supply, process and passives |
| `make model` | 500 instances of the real-number model on the placeholder case, on two cores and outside signoff, printing the ENOB and DNL yields (`MODEL_CASE` picks the parameter file) |
| `make layout-plot` | the layout picture in `doc/` |
| `make synth-check` | a synthesis of the engine at ss, -40 C and 1.60 V, printing its setup and hold slack at 200 MHz with an ideal clock and no wires |
| `make plots` | the datasheet's DNL and ENOB plots from the trips and model runs that `make check` leaves (`PLOT_RUNS`, `PLOT_RUN` names the run) |
| `make flow` | the logic's stock OpenROAD flow (sky130hd, slow and fast corners, 5% derate) on two cores, printing route violations, setup and hold slack and logic power |
| `make logic-compare` | the engine against the unbounded engine and select wrapper of commit 9cd91a8 on random trip sets (`SETS`), and the select beside the logic testbench |

The project needs these tools on the machine, which CI does not build:

| tool | use |
|---|---|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and `d_cosim` | every transistor bench |
| Icarus Verilog 13 (with libvvp) | the calibration engine inside ngspice, and the logic testbench |
| the SKY130 kit under `$PDK_ROOT` | device models, and the KLayout and Magic rule decks that `signoff` runs |

Figures not yet met, and parts not yet built, are listed in `signoff/pending`, which CI
prints. While they stand, `signoff run` ends in SIGNOFF OPEN rather than SIGNOFF PASS.

## 4 Files

| folder | contents |
|---|---|
| `spice/` | one block a file, hand-written subcircuits with the reason for each size |
| `rtl/` | calibration engine and counting encoder, SystemVerilog |
| `flow/` | the logic's stock OpenROAD flow: settings, constraints, power workload and the script that runs them |
| `model/` | real-number model of the macro around the engine, and its statistical testbench |
| `benches/` | ngspice decks, the trips bench's search control loop, the DAC select decode package of the testbenches and the model, and the configurations of the benches outside CI |
| `meas/` | Python measurements that the benches run after ngspice |
| `layout/` | the klayout.db script that draws the comparator array, and its picture |
| `tests/` | pytest suite and `tests/faults` (planted faults) |
| `signoff/` | signoff configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failure notes, plots |
