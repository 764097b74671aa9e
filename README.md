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
whether it comes from the schematic or the extracted layout. No model exists yet. "CI" is
the run of `.ci/run` on a clean clone of commit c267c4f on 2026-12-23, and the other runs
are `signoff sim` runs of the bench named, on the same design. The trips figures were
taken again from the waveforms that the CI run saved, by the trips measurement as
committed after it, which reads each held level 60 ps before the strobe's edge instead of
at it. Every whole-circuit figure is taken on the array's schematic (see the limitations
in the datasheet).

| figure | value | run | source |
|---|---|---|---|
| missing codes, tt without mismatch | 0 (narrowest code 12.5 mV) | full, tt, CI | schematic |
| calibration time, tt | 90 cycles (446 ns) | full, tt, CI | schematic |
| power, normal mode, 200 MS/s, ladder included, logic excluded | 1.09 mW | full, tt, CI | schematic |
| missing codes with mismatch | 0 at every corner and seed | trips, every corner, seeds 1 and 2, CI waveforms measured again | schematic |
| calibrated DNL | 0.44 and 0.84 LSB (tt), 0.78 and 3.0 LSB (slow_cold), 1.39 and 0.96 LSB (fast_hot) | trips, seeds 1 and 2, CI waveforms measured again | schematic |
| dumped trip against bisected trip | 1.8 and 2.9 steps (tt), 21 and 17 (slow_cold), 2.4 and 4.0 (fast_hot) | trips, seeds 1 and 2, CI waveforms measured again | schematic |
| decision time at 5 mV, comparator 0 (bottom tap), worse sign | 0.49 to 1.03 ns | decide, every corner at -40 and 85 C, CI | schematic |
| decision time at 5 mV, comparator 0, extracted array | 1.53 ns (tt, 85 C), 1.78 ns (tt, -40 C), 1.19 and 1.28 ns (fast_hot, 85 and -40 C); no decision within the strobe at slow_cold | decide in the array's configuration, 2026-12-23 | extracted |
| comparator array area | 916.8 um by 27.1 um, 24,827 um2 | venrank_array, CI | layout |
| comparator offset sigma | 12.2 to 12.9 mV | cmp_offset, every corner, seeds 1 and 2 | schematic |
| 250 MS/s at slow_cold, seed 2 | no missing code, narrowest code 7.5 mV, CAL_FLAG high, 1.13 mW | full250 (`make full250`), 2026-12-23 | schematic |
| CPU time a strobed cycle, slow_cold | 7.83 s | cost (`make cost`), 2026-12-23 | schematic |

The datasheet, section 4, lists every figure, and the crossings note gives the block
benches at the crossings of supply, process and passives.

## 3 Use

Two commands set everything up. `make` builds the logic and runs the whole circuit at the
typical corner. `make check` runs what CI runs: the pytest suite of the measurement code,
the array's layout, then `signoff run` on every configuration in `signoff/`. Other targets
run what CI does not.

| target | runs |
|---|---|
| `make trips` | the trips bench at one corner (`CORNER=slow_cold`), seeds 1 and 2 |
| `make full250` | the whole circuit at 250 MS/s at slow_cold |
| `make cost` | 20 strobed whole-circuit cycles at slow_cold, printing the CPU seconds a cycle |
| `make crossings` | the block benches at the crossings of supply, process and passives |
| `make layout-plot` | the layout picture in `doc/` |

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
| `benches/` | ngspice decks, the trips bench's search control loop, and the configurations of the benches outside CI |
| `meas/` | Python measurements that the benches run after ngspice |
| `layout/` | the klayout.db script that draws the comparator array, and its picture |
| `tests/` | pytest suite and `tests/faults` (planted faults) |
| `signoff/` | signoff configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failure notes, plots |
