# venrank datasheet

## 1 Description

venrank is a 4-bit, 200 MS/s flash ADC hard macro for SKY130. Sixty-four StrongARM
comparators without preamplifiers sample one held input. At reset release one ascending
sweep of the ladder DAC records each comparator's first trip, keeps the comparator nearest
each of the 15 code thresholds and powers the other 49 down. A counting encoder adds the
15 kept outputs, so DOUT never depends on which comparator serves which code. The approach
follows "Digital Calibration Incorporating Redundancy of Flash ADCs" (Flynn, Donovan and
Sattler, sections II and V).

The comparators' lvt input pairs are W 1.26 um by L 0.35 um, seven times the minimum gate
area, because the minimum pair does not decide in time at the bottom tap at slow_cold
(section 5). Their offset sigma is therefore 12 to 13 mV rather than the 31 to 40 mV of a
minimum pair, and the calibration still carries the DNL.

Every figure below names the run that made it and whether it comes from the schematic or
an extracted layout, or from the real-number model.

## 2 Pins

The macro has the pins below.

| pin        | direction | function |
|------------|-----------|----------|
| VIN        | in        | analog input, 0.740 to 1.060 V |
| REFHI      | in        | ladder top, 1.10 V from a reference buffer |
| REFLO      | in        | ladder bottom, 0.70 V from a reference buffer |
| CLK        | in        | conversion clock, 200 MHz; low tracks, high compares |
| RST_N      | in        | reset, active low; its release starts calibration |
| TEST       | in        | test mode, latched at reset release |
| DOUT[3:0]  | out       | output code, on the third CLK rise after the sample |
| CAL_DONE   | out       | high once calibration has finished |
| CAL_FLAG   | out       | high when a code had no candidate within half an LSB |
| SDO        | out       | serial trip codes in test mode |
| SDO_EN     | out       | high while SDO carries the dump |
| VDD, VSS   | supply    | 1.71 to 1.89 V |

## 3 Operation

### 3.1 Conversion

The sampling switch tracks VIN while CLK is low and opens on the CLK rise. The enabled
comparators' tails turn on 165 to 260 ps after both switch gates have turned off, 0.38 to
0.57 ns after the CLK rise across the corners, when the held input has settled within
0.04 mV. Each comparator's set-reset latch holds its decision through the next precharge.
The engine takes the 15 kept outputs on the next CLK rise, adds them in two stages and
presents DOUT on the third rise after the sample. A disabled comparator takes no strobe and
its latch keeps its last decision, so the engine reads only enabled comparators.

### 3.2 Calibration

While RST_N is low every comparator is enabled and the nominal comparators (c = 4k) serve
the codes, so the macro converts uncalibrated. Reset release is synchronised in two flops.
The engine then switches the sampler to the DAC, dwells three cycles on code 0 and steps the
DAC from 0.700 to 1.100 V, one 5 mV code a cycle, presenting each code on the CLK fall.
Each comparator's first trip is recorded. For code k the candidate whose trip lies nearest
V_k within half an LSB is kept. A code with no candidate raises CAL_FLAG and takes the
nearest unused comparator whose trip estimate lies within 15 mV of V_k. Such a spare can
only trip at D_k - 2 or D_k + 3 (12.5 mV away), and the lower index wins. A code without
one has no comparator, so DOUT stops one code short of 15. Calibration ends 90 cycles
after reset release for every trip set of the logic testbench, when the kept comparators
are enabled and CAL_DONE rises.

DOUT is valid from the fourth CLK rise after CAL_DONE. The three codes before it come from
samples still taken on the DAC path at its last code. VIN must stay within 0.64 to 1.16 V
from reset release until CAL_DONE, because below about 0.5 V the input mux starts to leak
into the DAC path (section 5).

### 3.3 Test mode

With TEST high at reset release the same sweep runs with every comparator enabled. The
strobe and the sampler clock then stop and SDO shifts out the 64 trip codes, 7 bits each, comparator 0 and the
most significant bit first, while SDO_EN is high (448 cycles). A code of 0 means a trip at
or below the bottom tap, and 127 means no trip. Dropping TEST after the dump applies the
selection. Every other change of TEST is ignored until the next reset release.

## 4 Characteristics

The table below lists the measured figures. Each names the run that made it and whether it
comes from the model, the schematic or the extracted layout. The model figures come from the
model bench, whose parameters are measured by block simulations at the corner and seed of
each run (see the model note). "CI" is the run of
`.ci/run` on a clean clone of commit d5d9a1b on 2026-12-25 (the trips deck in two parts with its levels bisected inside the ramp's steps, the decide bench with eight bisection steps, and the model bench taking the trips runs' block simulations), whose figures the run on a clean clone of commit a10babe on 2026-12-26 repeated to the last printed digit, and the
other runs are `signoff sim` runs of the bench named.
Every whole-circuit figure is taken on the array's schematic (see section 5). Figures that
miss the specification are listed in signoff/pending.

| figure | value | run | source |
|---|---|---|---|
| missing codes, tt without mismatch | 0 (narrowest code 15.0 mV) | full, tt, CI | schematic |
| calibration time, tt | 90 cycles (446 ns) | full, tt, CI | schematic |
| CAL_FLAG after calibration, tt | low | full, tt, CI | schematic |
| power, normal mode, 200 MS/s, ladder included, logic excluded | 1.14 mW on the array's schematic, to which the drawn array's wiring adds | full, tt, CI | schematic |
| logic power, normal-mode workload, tt | 2.58 mW (budget 0.6 mW), so the macro draws about 3.7 mW (1.14 + 2.58 mW) and misses the specification's 2 mW at typical | flow (`make flow`), commit 35509c1, 2026-12-24 | routed logic, extracted wires |
| missing codes with mismatch | 0 at every corner and seed on the array's schematic only; the extracted array misses code 15 (section 5) | trips, every corner, seeds 1 and 2, CI | schematic |
| narrowest code with mismatch | 12.5 and 10.0 mV (tt), 10.0 and 12.5 mV (slow_cold), 5.0 and 15.0 mV (fast_hot) | trips, seeds 1 and 2, CI | schematic |
| calibration time to SDO_EN with mismatch | 90 cycles at every corner and seed | trips, CI | schematic |
| calibrated DNL | 0.37 and 0.77 LSB (tt), 0.49 and 0.67 LSB (slow_cold), 0.76 and 0.39 LSB (fast_hot) on the array's schematic only; fails with the extracted array, which misses code 15 | trips, seeds 1 and 2, CI | schematic |
| dumped trip against bisected trip | 1.15 and 0.74 steps (tt), 0.68 and 1.49 (slow_cold), 0.88 and 2.00 (fast_hot) | trips, seeds 1 and 2, CI | schematic |
| decision time at 5 mV, comparator 0 (bottom tap), worse sign | 0.48 to 1.02 ns | decide, every corner at -40 and 85 C, CI | schematic |
| decision time at 5 mV, comparator 63 (top tap), worse sign | 0.29 to 0.55 ns | decide, every corner at -40 and 85 C, CI | schematic |
| decision time at 5 mV, comparator 0, extracted array | 1.17 and 1.34 ns (tt, 85 and -40 C), 0.89 and 0.96 ns (fast_hot, 85 and -40 C), 1.60 ns (slow_cold, 85 C); wrong side 5 mV below the trip at slow_cold and -40 C | decide in the array's configuration, fourth layout pass, 2026-12-24 | extracted |
| comparator array area | 704.3 um by 26.7 um, 18,776 um2 (slice 10.58 um by 17.48 um) | venrank_array, signoff run --only drc,lvs,pex, fourth layout pass, 2026-12-24 | layout |
| comparator offset sigma | 12.2 to 12.9 mV | cmp_offset, every corner, seeds 1 and 2 | schematic |
| ENOB of at least 3.5 bits near 97 MHz at -0.5 dBFS, share of 500 instances | 90.4 and 91.6 % (tt), 91.4 and 90.2 % (slow_cold), 92.2 and 93.6 % (fast_hot) | model, every corner, seeds 1 and 2, CI | model |
| calibrated \|DNL\| of at most 0.6 LSB, share of 500 instances (stretch) | 70.0 and 69.8 % (tt), 71.0 and 71.6 % (slow_cold), 66.4 and 67.6 % (fast_hot) | model, every corner, seeds 1 and 2, CI | model |
| rms of the model's calibrated levels less the transistors', one instance with the draw's own offsets | 0.579 and 0.559 LSB (tt), 0.523 and 0.489 (slow_cold), 0.743 and 0.595 (fast_hot), against 0.15 | trips, seeds 1 and 2, CI | model against schematic |
| trip shift after a strong decision of the other sign | 0.26 mV (tt), 0.15 mV (slow_cold), 0.38 mV (fast_hot) | cmp_memory | schematic |
| kickback charge a decision | 0.19 fC (tt), 0.13 fC (slow_cold), 0.22 fC (fast_hot) | cmp_kick | schematic |
| ladder T0, T80, step | 0.70249 V, 1.0975 V, 4.938 mV (tt) | ladder, tt | schematic |
| switch resistance over 0.70 to 1.10 V, worst | VIN 36.3, VDAC 89.3, fine 84.8, coarse 42.4 ohm | switch_ron, fast_hot at 1.71 V | schematic |
| DAC lag in an ascending sweep, code on the CLK fall | -0.18 mV mean, 0.71 mV largest magnitude | dac_lag, slow_cold, `signoff sim` run of 2026-12-23 | schematic |
| sampler f3dB through 50 ohm | 0.41 GHz (tt), 0.38 GHz (slow_cold), 0.45 GHz (fast_hot) | sampler_bw | schematic |
| switch gates off to comparator tails on | 204 ps (tt), 257 ps (slow_cold), 165 ps (fast_hot) | sampler_timing | schematic |
| VIN and VDAC held levels, difference | 0.65 mV (tt), 0.89 mV (slow_cold), 0.86 mV (fast_hot) | sampler_timing | schematic |
| 250 MS/s at slow_cold, seed 2 | no missing code, narrowest code 7.5 mV, CAL_FLAG high, 1.13 mW | full250 (`make full250`), 2026-12-23, with the earlier 200 ps time step | schematic |
| CPU time a strobed cycle, slow_cold | 10.85 s (133.2 time points), idle machine of the present kind (5.18 s on the machine of the morning before, commit 1e4af33) | cost (`make cost`), commit f7145a2's tree, 2026-12-24 | schematic |

The block benches at the crossings of supply, process and passives are given in the
crossings note.

The first plot below gives the DNL of every inner code before and after calibration at the
corner and seed with the worst calibrated DNL of the CI run of commit 33695aa (fast_hot, seed 1, schematic
array). Before calibration the nominal comparators' dumped trip codes give the DNL at 5 mV
resolution, and after it the bisected transition levels do. The second gives the ENOB of
the 500 model instances at the corner and seed with the lowest ENOB yield (slow_cold,
seed 2). Both are drawn by `make plots` from the run folders that `make check` leaves.

![DNL before and after calibration, fast_hot, seed 1](plot_dnl.png)

![ENOB of 500 model instances, slow_cold, seed 2](plot_enob.png)

## 5 Limitations

The comparator's lvt input pair is W 1.26 um, L 0.35 um rather than the minimum size. At
0.42 um by 0.15 um the device's threshold at ss and -40 C is 0.70 V, so the bottom
comparator at 0.74 V carries about 1 uA and does not decide in time. The comparator input
pair size note keeps the sweep of three pair sizes: at slow_cold and -40 C only the chosen
size decides within 1.5 ns (1.13 ns, against 1.58 ns at 0.84 um by 0.25 um).

The drawn array (704.3 um by 26.7 um, 0.0188 mm2, slices 10.58 um wide) passes DRC and LVS
(`signoff run --only drc,lvs,pex`, 2026-12-26). Its implants enclose every diffusion and
tap by at least 0.125 um, the array's ends included (nsd.5a and psd.5a), which the kit's
deck that signoff runs does not check: a KLayout run of that enclosure on the generated
GDS, and of the kit's sky130A.lydrc with its front-end rules switched on, found no
violation on 2026-12-26; neither run is part of CI. Its latch nodes carry 1.7 fF each, the
strobe in a slice 7.2 fF and each strobe segment line 54 fF, all extracted. The extracted
array meets the 1.5 ns decision time at tt and fast_hot, takes 1.60 ns at slow_cold and 85
C, and at slow_cold and -40 C comparator 0 is still on the wrong side 5 mV below its trip
at the capture. Most of the excess at slow_cold lies in the comparator core's own wiring,
the latch nodes above all, rather than in the strobe tree (design failure note "Extracted
array too slow at the bottom tap", fourth pass).

With the extracted array in the whole circuit, calibration leaves code 15 without a
comparator and raises CAL_FLAG at every corner, so code 15 is missing and the
specification's missing-code row fails there, and the DNL row with it. The extraction
couples VS to each comparator's internal strobe node by 0.94 fF, 59.9 fF over the array
(`signoff run --only pex` on commit e8026ea), which the schematic lacks. When 64
comparators are strobed in calibration, the strobe's rise lifts the held input through this
wiring, and the kickback neutralisers, sized on the schematic, do not cancel it (design
failure note "Strobe wiring lifts the held input in the extracted array"). Every
whole-circuit figure in section 4 is therefore taken on the array's schematic, which no
longer carries wire loads.

The comparators' kickback in the first 100 ps of a decision moves the held input by more
with 64 comparators strobed (calibration) than with 15 (conversion). Bisection of one trip
point gives 7.0 mV at tt and 5.1 mV at slow_cold, against the 5 mV budget. The shift is
common to every code, so it narrows codes 0 and 15 rather than the inner codes.

The sampler's bandwidth through the bench's 50 ohm source is 0.38 GHz at slow_cold against
the plan's 1 GHz. The static CAL mux and its 1 pF node capacitor, which hold VIN and VDAC
within 0.9 mV, cost about 30% of it.

Below about 0.5 V at fast_hot (0.3 V at tt) the VIN mux's native nfet conducts with its
gate at 0 V. During calibration it then pulls the DAC path toward VIN, and trips are
recorded late (3 to 4 mV at 0.45 V, about 80 mV at 0.2 V), mostly without CAL_FLAG. VIN
must therefore stay within 0.64 to 1.16 V from reset release until CAL_DONE.

An input within a few microvolts of a comparator's trip point at slow_cold resolves only
just before the capture on the CLK fall. The engine's input bridge reads Q against half
the supply, so DOUT at such an input is k - 1 or k for the transition k concerned, and
never an unknown value.

The macro misses the specification's 2 mW at typical once the engine is counted. The
analog part draws 1.14 mW in normal mode at 200 MS/s, ladder included (full, tt, CI), on
the array's schematic, to which the drawn array's wiring adds. The routed engine draws
2.58 mW on the normal-mode workload (flow run of 2026-12-24, commit 35509c1, extracted
wires), down from 22.3 mW before its calibration and dump registers were clock-gated. The
macro therefore draws about 3.7 mW. The power row of the signoff configuration reads the
analog part alone, because the engine runs in d_cosim.

The real-number model misses the specification's ENOB yield at every corner (section 4).
The logic's OpenROAD flow runs outside CI (`make flow`, about 25 minutes on two cores).
Its run on the present engine, whose calibration and dump registers are clock-gated in
normal mode, routed without violations, but missed setup by 2.42 ns and hold by 0.30 ns
at the slow corner (flow run of 2026-12-24, commit 35509c1, extracted wires). Its rows
stand in `signoff/pending` with every other figure not yet met.
