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

The table below lists the figures measured so far. Each names the run that made it and
whether it comes from the schematic, an extracted layout or the model.

Figures from the `full` bench come from the CI run of `signoff run signoff/venrank.toml` on a
clean clone (2.5 mV ramp, 2407 s in all). The block figures come from `signoff sim` runs of the
block benches named in the table. Every figure is schematic, since no layout or model
exists yet.

| figure | value | run | source |
|---|---|---|---|
| missing codes after calibration, tt | 0 | full, tt, nominal | schematic |
| narrowest code width, tt | 15.0 mV | full, tt, nominal | schematic |
| missing codes and calibration time with mismatch | 0 codes, 90 cycles (narrowest code 7.5 and 12.5 mV) | full, tt, seeds 1 and 2 | schematic |
| calibration time | 90 cycles (446 ns) | full, tt, nominal | schematic |
| CAL_FLAG after calibration | low (0 V) | full, tt, nominal | schematic |
| power, normal mode, 200 MS/s, ladder included, logic excluded | 0.885 mW | full, tt, nominal | schematic |
| decision time at 5 mV, comparator 0 (lowest tap) | 0.50 to 1.03 ns | decide, every corner at -40 and 85 C (CI run) | schematic |
| decision time at 5 mV, comparator 63 (highest tap) | 0.34 to 0.63 ns | decide, every corner at -40 and 85 C (CI run) | schematic |
| comparator offset sigma | 11.4 to 14.3 mV | cmp_offset, every corner, seeds 1 and 2 | schematic |
| ladder T0, T80, step | 0.70249 V, 1.0975 V, 4.938 mV (tt); 0.70223 V, 1.0978 V, 4.944 mV (slow_cold); 0.70283 V, 1.0972 V, 4.929 mV (fast_hot) | ladder | schematic |
| ladder power | 0.193 mW (tt) | ladder, tt | schematic |
| tap error from resistor mismatch, mid tap | 0.096 mV rms | ladder, tt, seeds 1 to 10 | schematic |
| switch resistance over 0.70 to 1.10 V, worst | VIN 29.0, VDAC 92.2, fine 84.8, coarse 42.4 ohm | switch_ron, fast_hot at 1.71 V | schematic |
| DAC lag in an ascending sweep, code presented on the CLK fall | -0.61 mV mean, 0.09 mV worst (tau 1.33 ns) | dac_lag, slow_cold, sel_delay 2.85 ns | schematic |
| sampler f3dB through 50 ohm | 0.58 GHz (tt), 0.54 GHz (slow_cold), 0.64 GHz (fast_hot) | sampler_bw | schematic |
| switch opening to comparator strobe | 127 ps (tt), 157 ps (slow_cold), 102 ps (fast_hot) | strobe (t_stb0 less t_open) | schematic |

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
