# Real-number model

## 1 Design

The model (`model/venrank_model.sv`) is a real-number SystemVerilog description of the
macro, simulated in Icarus Verilog. It has the macro's pins, with VIN as a real. The
calibration engine and counting encoder inside it are the RTL itself (`venrank_logic`),
so the DAC sweep, the selection, CAL_FLAG, the test-mode dump and the DOUT latency of three
rises are those of the logic. The analog blocks are replaced by the equations of section 2.
Its parameters are read as `+NAME=VALUE` arguments, each named with its unit, and a missing
or malformed one stops the simulation with a message that names it. No parameter has a
default.

## 2 Equations

The ladder taps are T(j) = T0 + j (T80 - T0) / 80, from the two end taps measured at the same
corner. Comparator c is referred to tap 8 + c. In calibration the sampler's source is the tap
that SELC and SELF select, T(9 g + f), and otherwise VIN.

The sampler tracks while CLK is low, and throughout while STB is low. It is a first-order
track with time constant tau_s = 1 / (2 pi f3dB). Between two events the source is taken as
constant, so the held node follows

    VS(t) = u + (VS(t0) - u) exp(-(t - t0) / tau_s)

exactly, whatever the order of events at one instant. The switch opens on the CLK rise.

The enabled comparators are strobed t_strobe after the CLK rise while STB is high. At each
strobe comparator c draws a fresh noise sample n_c and compares

    V_od = VS + s_mode - (T(8 + c) + V_os,c + n_c)

where s_mode is the mode shift in calibration and zero otherwise. Q rises for a positive
V_od and falls for a negative one, after the decision time

    t_d = t0 + tau ln(V_swing / |V_od|)

A comparator precharges on the CLK fall, so a decision with t_strobe + t_d beyond the end of
the high phase never reaches its latch, and Q keeps its old value. A comparator whose EN is
low takes no strobe and keeps its last Q, which the engine masks with EN.

## 3 Parameters

The model takes the parameters below. Each comes from a block simulation at the corner
being modelled, and the column on the right names the bench that is to give it.

| parameter          | unit | meaning                                                   | source bench   |
|--------------------|------|-----------------------------------------------------------|----------------|
| `tap_low_v`        | V    | tap T0, the bottom of the measured ladder                  | ladder         |
| `tap_high_v`       | V    | tap T80, the top of the measured ladder                    | ladder         |
| `noise_rms_mv`     | mV   | rms input-referred comparator noise, drawn at every strobe | .noise estimate |
| `decision_t0_ns`   | ns   | t0 of the decision time                                    | decide, two overdrives |
| `decision_tau_ns`  | ns   | regeneration time constant tau                             | decide, two overdrives |
| `decision_swing_v` | V    | swing V_swing at which a decision counts as made           | decide         |
| `strobe_delay_ns`  | ns   | CLK rise to comparator tails on                             | sampler_timing |
| `sampler_f3db_ghz` | GHz  | sampler bandwidth through the 50 ohm source                | sampler_bw     |
| `mode_shift_mv`    | mV   | held-level shift with 64 strobed against 15, added in calibration | bisection, sampler_timing |

The comparator offsets V_os,c and the noise seed belong to an instance and are given by the
bench.

## 4 Statistical bench

`model/model_tb.sv` calibrates each instance from reset, counting the CLK rises from reset
release to CAL_DONE (to SDO_EN in test mode) as the logic testbench does. It then converts a
coherent tone and a slow ramp. `meas/model_bench.py` reads a JSON case file, draws every
instance's 64 offsets with NumPy from its own seed, runs the instances in two Icarus
processes and takes the figures below.

| figure            | definition |
|-------------------|------------|
| `enob_yield_pct`  | share of instances with ENOB of at least 3.5 bits |
| `dnl06_yield_pct` | share of instances with calibrated \|DNL\| of at most 0.6 LSB |
| `enob_median_bits`, `enob_worst_bits` | median and lowest ENOB |
| `dnl_median_lsb`, `dnl_worst_lsb` | median and largest calibrated \|DNL\| |
| `cal_flag_pct`    | share of instances that raised CAL_FLAG |
| `missing_figures` | figures that could not be taken, each counted as a miss |

ENOB is (SINAD - 1.76 dB) / 6.02 dB from a four-parameter least-squares sine fit after
IEEE 1241 on the DOUT codes. It uses the signal actually converted, so the -0.5 dBFS backoff
and the sampler's loss at 97 MHz count against it. The full scale is the measured span from
T8 to T72. DNL comes from the code histogram of a ramp from 0.725 to 1.075 V in 0.5 mV steps,
one step a cycle, whose transition levels go to the same DNL routine as the transistor
benches.

`make model` runs the bench on `tests/cases/model_placeholder.json`. As a signoff command
bench it will be `python3 -m meas.model_bench CASE`, which works in `$SIGNOFF_DIR` when that
is set and exits non-zero when a simulation fails.

## 5 Results

The figures below are from the model, from the first run of `make model` on the
placeholder case file, with 500 instances (seeds 1 to 500). The parameters in that file are
typed in from the recorded schematic block figures of the datasheet, section 4. Taps are
from tt, and offset sigma (12.9 mV), sampler bandwidth (0.38 GHz), strobe delay (0.57 ns) and
mode shift (5.1 mV) are the slow_cold or worst figures. No block simulation has given
t0 and tau. t0 was set so that the model decides in 1.03 ns at 5 mV, as comparator 0 did at
slow_cold and -40 C, with an assumed tau of 0.1 ns. The noise is the 1 mV budget of the
architecture, section 3.

| figure                   | value           |
|--------------------------|-----------------|
| tone                     | 97.27 MHz (249 cycles in 512 samples), 149.2 mV |
| enob_yield_pct           | 92.2 % (95 % required) |
| enob_median_bits         | 3.64            |
| enob_worst_bits          | 3.30            |
| dnl06_yield_pct          | 67.4 % (stretch, 95 %) |
| dnl_median_lsb           | 0.54            |
| dnl_worst_lsb            | 1.00 (one instance with a missing code) |
| cal_flag_pct             | 10.6 %          |
| calibration time         | 90 cycles in every instance |
| CPU time                 | 712 s over two processes, 376 s wall |

With these placeholders the model misses the specification's ENOB yield. The figure must be
taken again once the parameters come from block simulations at each corner.

The pytest cases in `tests/test_model.py` check that an instance with 100 mV offsets raises
CAL_FLAG, that the model's worst calibration time (every trip at the top code) equals the
logic testbench's `cal_cycles` in normal and test mode, that ordinary trips take 90
cycles in both modes, that ideal comparators give the ideal quantiser's ENOB within
0.03 bits and a DNL below 0.03 LSB, and that a missing or malformed parameter stops both
the case reader and the simulation.

## 6 Limitations

The parameters are placeholders, and no bench extracts them at a corner yet. The ladder is
linear between its end taps, so resistor mismatch of the taps is left out. Every comparator
has the same t0 and tau, although the bottom comparator decides about twice as slowly as the
top one. The DAC path is taken to settle with the sampler's own bandwidth, and the DAC lag is
folded into the mode shift. The model bench is not yet in the signoff configuration.
