# venrank

venrank is a 4-bit, 200 MS/s flash ADC hard macro for the receive baseband of SKY130
radio chips. Its accuracy comes from calibrated comparator redundancy rather than from
matching, after "Digital Calibration Incorporating Redundancy of Flash ADCs" (Flynn,
Donovan and Sattler, sections II and V). Sixty-four minimum-size StrongARM latches look at
one held input. At reset release one ascending sweep of the ladder DAC records each
comparator's first trip, keeps the 15 comparators nearest the code thresholds and powers
the other 49 down. A counting encoder adds the outputs of the kept comparators.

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

RESULTS_TABLE

## 3 Use

Two commands set everything up. `make` builds the logic and runs the whole circuit at the
typical corner. `make check` runs what CI runs: the pytest suite of the measurement code,
then `signoff run` on every configuration in `signoff/`.

The project needs these tools on the machine, which CI does not build:

| tool | use |
|---|---|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and `d_cosim` | every transistor bench |
| Icarus Verilog 13 (with libvvp) | the calibration engine inside ngspice, and the logic testbench |
| the SKY130 kit under `$PDK_ROOT` | device models |

Figures not yet met, and parts not yet built, are listed in `signoff/pending`, which CI
prints. While they stand, `signoff run` ends in SIGNOFF OPEN rather than SIGNOFF PASS.

## 4 Files

| folder | contents |
|---|---|
| `spice/` | one block a file, hand-written subcircuits with the reason for each size |
| `rtl/` | calibration engine and counting encoder, SystemVerilog |
| `benches/` | ngspice decks and the bench-side search controller |
| `meas/` | Python measurements that the benches run after ngspice |
| `tests/` | pytest suite, `tests/cases` (project inputs), `tests/fixtures`, `tests/faults` |
| `signoff/` | signoff configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failure notes, plots |
