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
an extracted layout. No model exists yet.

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
its latch keeps its last decision, so the engine masks Q with EN.

### 3.2 Calibration

While RST_N is low every comparator is enabled and the nominal comparators (c = 4k) serve
the codes, so the macro converts uncalibrated. Reset release is synchronised in two flops.
The engine then switches the sampler to the DAC, dwells three cycles on code 0 and steps the
DAC from 0.700 to 1.100 V, one 5 mV code a cycle, presenting each code on the CLK fall.
Each comparator's first trip is recorded. For code k the candidate whose trip lies nearest
V_k within half an LSB is kept. A code with no candidate raises CAL_FLAG and takes the
nearest unused comparator with a valid trip code. Calibration ends about 90 cycles after
reset release (96 at most), when the kept 15 are enabled and CAL_DONE rises.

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

The table below lists the figures measured so far. Runs are named as bench, corner and
mismatch seed (nominal where none), and each was made by `signoff sim` on the schematic.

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

## 5 Limitations

The comparator's lvt input pair is W 1.26 um, L 0.35 um rather than the minimum size. At
0.42 um by 0.15 um the device's threshold at ss and -40 C is 0.70 V, so the bottom
comparator at 0.74 V carries about 1 uA and does not decide in time. The comparator input
pair size note keeps the sweep of three pair sizes: at slow_cold and -40 C only the chosen
size decides within 1.5 ns (1.13 ns, against 1.58 ns at 0.84 um by 0.25 um).

The drawn array (916.8 um by 27.1 um, 0.0248 mm2) passes DRC and LVS, but its wiring puts
4.4 fF on each latch node and about 56 fF on each strobe segment line, against 0.5 and
15 fF estimated. The extracted array then misses the 1.5 ns decision time at the bottom
tap at tt and -40 C, and comparator 0 never resolves within the strobe at slow_cold. Every
whole-circuit figure is therefore still taken on the array's schematic, which no longer
carries wire loads.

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

The real-number model, the logic's OpenROAD flow and their rows are not built yet, and
stand in `signoff/pending` with every other figure not yet met.
