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
the high phase never reaches its latch, and Q keeps its old value. The decisions of one
strobe reach Q together at the latest of their times, which the engine cannot tell apart
from separate edges because it reads Q only on the CLK fall or the next rise. A comparator
whose EN is low takes no strobe and keeps its last Q, which the engine masks with EN.

## 3 Parameters

The model takes the parameters below. The model bench measures every one of them at the
corner and mismatch seed of its run, in the block simulations of section 4, and passes them
to every instance.

| parameter          | unit | meaning                                                   | block simulation |
|--------------------|------|-----------------------------------------------------------|------------------|
| `tap_low_v`        | V    | tap T0, the bottom of the measured ladder                  | offsets          |
| `tap_high_v`       | V    | tap T80, the top of the measured ladder                    | offsets          |
| `noise_rms_mv`     | mV   | rms input-referred comparator noise, drawn at every strobe | noise (.noise estimate) |
| `decision_t0_ns`   | ns   | t0 of the decision time                                    | hold, two overdrives |
| `decision_tau_ns`  | ns   | regeneration time constant tau                             | hold, two overdrives |
| `decision_swing_v` | V    | swing V_swing at which a decision counts as made, VDD / 2  | corner supply    |
| `strobe_delay_ns`  | ns   | CLK rise to comparator tail on                             | hold             |
| `sampler_f3db_ghz` | GHz  | sampler bandwidth through the 50 ohm source                | hold, AC         |
| `mode_shift_mv`    | mV   | shift of the trip with 64 strobed against 15, added in calibration | hold, bisection |

The comparator offsets V_os,c and the noise seed belong to an instance. The bench draws the
offsets from a normal distribution whose sigma is measured from the 64 bisected offsets of
the same run.

## 4 Block simulations

The bench is the command bench `model` of the signoff configuration
(`python3 -m meas.model_bench --measure benches/model_settings.json`). It lists the ladder,
comparator, SR latch, clock buffer, sampler and tap decoder as its cells, and writes three
decks into its run folder that include the run's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`.
The header carries the corner and the mismatch seed, so the parameters belong to that
corner and seed. A failed simulation, a bisection bound that never moved, a missing measure
or a value that is not a number stops the bench with a non-zero exit. The decks are listed
below.

| deck    | circuit | measures |
|---------|---------|----------|
| offsets | split array (placed first, so that a seed gives the mismatch draws of the whole-circuit decks), ladder, clock buffer, one 3.2 kohm and 47 fF input per comparator | the 64 trips bisected in parallel in one transient, 10 steps over 200 mV (0.2 mV), offsets against their own taps, T0 and T80 |
| hold    | array (placed first), sampler on the VIN path through 50 ohm, ladder, tap decoder, clock buffer | sampler bandwidth by AC analysis with CLK low at 0.74, 0.90 and 1.06 V (the lowest is kept), then comparator 32 bisected with 64 and with 15 strobed in alternate cycles of one transient (8 steps over 64 mV, 0.25 mV), then four timed decisions with 15 strobed |
| noise   | the comparator's input pair and tail, copied from the netlist's `venrank_cmp`, drains held at the supply by inductors | input-referred noise density by .noise at 0.74, 0.90 and 1.055 V (the highest is kept) |

The mode shift is the trip with 15 strobed less the trip with 64 strobed. Both searches
run from 40 mV below to 24 mV above the offsets deck's trip of comparator 32, because on the
shared held node, behind the sampler, the trip lies 10 to 16 mV below that of the split
inputs.

The strobe delay runs from the CLK rise to comparator 32's tail gate, and a decision time
from the tail gate to the comparator output on the side of the overdrive, each at half the
supply. Comparator 32 is timed 40 mV and 4 mV above and below its trip with 15 strobed, in
decisions of alternating sign. The slower sign at each overdrive gives
t0 and tau through t_d = t0 + tau ln(V_swing / |V_od|).

ngspice has no periodic noise analysis and its devices are silent in transient, so the
noise is an estimate. The input pair integrates onto its drains for about t0 after the tail
turns on, so the input-referred density is integrated from 1 MHz to 1 / (2 t0) (t0 is held
to 50 ps or more). The latch devices' noise is left out. KLU breaks .noise, so the noise deck
runs on Sparse.

## 5 Statistical bench

`model/model_tb.sv` calibrates each instance from reset, counting the CLK rises from reset
release to CAL_DONE (to SDO_EN in test mode) as the logic testbench does. It then converts a
coherent tone and a slow ramp. `meas/model_bench.py` draws every instance's 64 offsets with
NumPy from its own seed and runs the instances in Icarus, in one process under signoff. The
settings of the bench (`benches/model_settings.json`) are the same at every corner. It
prints every parameter used, the figures below, and the CPU seconds of each block simulation
and of the instances.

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
T8 to T72. The tone is a staircase of 250 ps steps, which the sampler integrates exactly.
Its images lie near 4 GHz, about 50 dB below the tone after the staircase's own sinc and
the sampler. DNL comes from the code histogram of a ramp from 0.725 to 1.075 V in 0.5 mV
steps, one step a cycle, whose transition levels go to the same DNL routine as the
transistor benches.

The testbench can also bisect the 15 transition levels on DOUT after calibration, as the
trips bench does on the transistors (section 7). The searches are interleaved, one test a
cycle, each level's code is read three rises after its input is held, and every test is
written with the held level and the code it gave. The brackets and the number of tests are
the trips bench's model search: eight rounds over 60 mV either side of V_k, to 0.47 mV.

`make model` still runs the bench on the placeholder case `tests/cases/model_placeholder.json`,
outside signoff.

The pytest cases in `tests/test_model.py` check the model against the logic testbench and
known answers (an instance with 100 mV offsets raises CAL_FLAG, ideal comparators give the
ideal quantiser's ENOB and DNL, a missing parameter stops the simulation). Those in
`tests/test_model_blocks.py` check each block measurement on a log or waveform with a
known answer, pick the slower sign whichever order it comes in, and fail on garbled input. Those
in `tests/test_trips_model.py` check the assembly of the trips deck, the placing of the
model's levels and the agreement figure on known answers in both orders, an instance whose
one moved offset moves its level alone, and garbled or missing input.

## 6 Results

The figures below are from the model, with parameters from schematic block simulations.
Each column is one run of `signoff sim signoff/venrank.toml model --corner CORNER -j 2` on
2026-12-23 with the mismatch seed given, on a machine shared with other simulations. The
table lists every parameter used and every figure of the six runs. Each run's folder holds
the decks, their logs and the case file `model_case.json` that the instances were given.

| figure (model, schematic blocks) | tt seed 1 | tt seed 2 | slow_cold seed 1 | slow_cold seed 2 | fast_hot seed 1 | fast_hot seed 2 |
|---|---|---|---|---|---|---|
| `tap_low_v` | 0.70249 | 0.70249 | 0.70223 | 0.70223 | 0.70283 | 0.70283 |
| `tap_high_v` | 1.09751 | 1.09751 | 1.09777 | 1.09777 | 1.09717 | 1.09717 |
| `offset_sigma_mv` | 12.88 | 12.54 | 12.73 | 12.27 | 13.39 | 12.59 |
| `offset_mean_mv` | 5.651 | 7.457 | 5.077 | 6.924 | 5.111 | 7.602 |
| `sampler_f3db_ghz` | 0.4104 | 0.41 | 0.3829 | 0.3825 | 0.4451 | 0.4448 |
| `strobe_delay_ns` | 0.4662 | 0.463 | 0.5704 | 0.5712 | 0.3938 | 0.3927 |
| `mode_shift_mv` | 0.75 | 1 | 0 | 0.75 | 1.5 | 1.75 |
| `decision_t0_ns` | 0.1855 | 0.1936 | 0.2272 | 0.2455 | 0.1654 | 0.155 |
| `decision_tau_ns` | 0.01272 | 0.01378 | 0.02124 | 0.02298 | 0.005423 | 0.0107 |
| `decision_above_4mv_ns` | 0.2458 | 0.2498 | 0.3267 | 0.3559 | 0.187 | 0.1925 |
| `decision_below_4mv_ns` | 0.2544 | 0.2683 | 0.3411 | 0.3688 | 0.195 | 0.2134 |
| `noise_rms_mv` | 0.9392 | 0.9262 | 0.7753 | 0.7545 | 1.058 | 1.098 |
| `enob_yield_pct` | 90.8 | 91.4 | 91.4 | 90.2 | 92.2 | 93.6 |
| `enob_median_bits` | 3.649 | 3.648 | 3.641 | 3.629 | 3.656 | 3.649 |
| `enob_worst_bits` | 3.34 | 3.308 | 3.328 | 3.374 | 3.339 | 3.372 |
| `dnl06_yield_pct` | 70 | 69.8 | 71 | 71.6 | 66.4 | 67.6 |
| `dnl_median_lsb` | 0.519 | 0.5442 | 0.5169 | 0.5196 | 0.5469 | 0.5435 |
| `dnl_worst_lsb` | 1.101 | 1.051 | 0.9747 | 0.9973 | 1.206 | 1.079 |
| `cal_flag_pct` | 10 | 11.2 | 11.2 | 10.4 | 12.2 | 10.2 |
| `cal_cycles_max` | 90 | 90 | 90 | 90 | 90 | 90 |
| `missing_figures` | 0 | 0 | 0 | 0 | 0 | 0 |
| `cpu_offsets_s` | 42.2 | 50.2 | 50.4 | 50.9 | 72.7 | 71.3 |
| `cpu_hold_s` | 126.9 | 141.7 | 132.2 | 131.2 | 140.5 | 140.9 |
| `cpu_noise_s` | 0.2 | 0.3 | 0.2 | 0.2 | 0.2 | 0.2 |
| `cpu_instances_s` | 220 | 216.2 | 215.4 | 213.5 | 229.9 | 235.1 |
| `cpu_seconds` | 389.3 | 408.4 | 398.2 | 395.9 | 443.4 | 447.6 |

The model misses the specification's ENOB yield of 95 % at every corner, with 90.2 to
93.6 %, and the stretch DNL yield with 66.4 to 71.6 %. About one instance in ten raises
CAL_FLAG. Every instance calibrates in 90 cycles, and every figure was taken.

At slow_cold with seed 1 the CI run of commit ba2bc7f's tree printed a mode shift of 0 with
trip64_mv and trip15_mv both 898.465 mV. That is a measurement, not a failed search. Both
searches start from the same bracket, and comparator 32's outputs in the recorded hold.dat
show that the 64-strobed and 15-strobed cycles of each of the 8 steps decided alike, so the
two searches walked the same levels and the shift is below the 0.25 mV resolution. No
bound was stuck and no decision was unresolved. The missing_figures of 1 in the same run
counts an instance whose ENOB or DNL could not be taken, and has no bearing on the shift.

The instances that miss 3.5 bits were sorted by their CAL_FLAG, with each instance's ENOB
and DNL taken again by the model bench's own routines from the recorded instance output of
three runs of the CI run of commit ba2bc7f (model). The table below gives the counts. An ideal 4-bit quantiser
gives 4.01 bits with the same tone and fit.

| run                 | instances under 3.5 bits | of them with CAL_FLAG | without CAL_FLAG | median ENOB without CAL_FLAG | yield if every flagged instance passed |
|---------------------|--------------------------|-----------------------|------------------|------------------------------|----------------------------------------|
| tt, seed 1          | 48                       | 14                    | 34               | 3.659 bits                   | 93.2 %                                 |
| slow_cold, seed 2   | 49                       | 12                    | 37               | 3.639 bits                   | 92.6 %                                 |
| fast_hot, seed 1    | 39                       | 13                    | 26               | 3.666 bits                   | 94.8 %                                 |

Most misses are instances that selected a comparator for every code and still lost more
than half a bit, with a calibrated DNL of 0.42 to 0.87 LSB against a median of 0.5 LSB. A
trip is known only to one DAC step (0.2 LSB), several candidates of a window often share
one trip code, where the lower index wins, so the kept comparator's trip can lie a step or
more from V_k. Empty windows alone do not explain the missing yield. A finer trip
estimate (more taps or a second, interpolated sweep) or more comparators a code would
narrow the spread, and both change the architecture.

The bisected mode shift is 0 to 1.75 mV, well below the 5.1 and 7.0 mV of the earlier
bisection in the mode-shift failure note. With 64 comparators strobed the ladder taps rise
with the held node. In a copy of the hold deck at slow_cold, seed 1, with VIN held at
0.8984 V, VS rose by 14.2 mV and tap T40 by 16.8 mV between the 15-strobed and the
64-strobed cycle just before comparator 32's tail turned on, and VS less T40 averaged over
its first 100 ps differed by 0.6 mV.

A run takes 390 to 450 CPU seconds on one core (offsets 42 to 73 s, hold 127 to 142 s,
noise under 1 s, 500 instances 214 to 235 s), above the 300 s aimed at, so the six runs of
a CI pass take about 45 minutes of one core. Two changes made the instances cheaper. The
tone's staircase has 250 ps steps instead of 50 ps, and the decisions of one strobe reach Q
as one event instead of up to 64. On 20 instances of the placeholder case they took the
CPU time from 11.5 s to 8.5 s, with the same ENOB and DNL yields and a median ENOB within 0.001 bit. The
calibration itself (the engine's RTL in Icarus) now takes about a third of an instance, and
the hold deck, 20 cycles of the whole array behind the sampler, is the largest block
simulation.

## 7 Agreement with the transistors

The trips bench is a command bench (`python3 -m meas.trips_model`) with the same six cells
as the model bench. It assembles the trips deck from the run's `$SIGNOFF_HEADER`,
`$SIGNOFF_NETLIST` and the deck body with its includes inlined, writes the same
`.spiceinit` lines that signoff writes for a deck bench (one thread and the configuration's
`[spice] init`), links the engine's image into the run folder and runs the deck as two
ngspice processes on the same netlist, and so the same draw: the deck without its probes
(reset released after eight cycles) in the run folder, and beside it the probes alone in
reset, in the folder `probes`. After the probes the block simulations of section 4 run in
the second process, at the same corner and seed. It files their results under a digest of
everything that they read (the corner's header, the cells, the array's netlists and the
code that writes and reads the decks), and the model bench of the same corner and seed
takes them from there, saying so in its output, in place of simulating them again. The
trips bench's post measurement then reads the output of both parts and prints the trips
figures: the probes from the first part, the rest from the second.

The model side runs one instance with this draw's 64 offsets, the trips of the offsets deck
less their taps (not offsets redrawn at the sigma), and the parameters measured in the same
run. It calibrates in test mode and drops TEST after the dump, as the trips deck does, and
its 15 levels are then bisected on DOUT, eight rounds over 60 mV either side of V_k
(section 5). The transistors' levels are bracketed by the deck's ramp and bisected inside
the ramp's step for two rounds, to 0.625 mV. The agreement compares the levels, not the
searches.
Each level is placed between the highest held level read low and the lowest read high. The
bench prints the figures below beside the trips bench's own, and exits non-zero when the
deck, a block simulation, the post measurement or the instance fails.

| figure | definition |
|--------|------------|
| `model_rms_lsb` | rms over the 15 levels of the model's level less the transistors', in LSB of the span measured at the deck's REFLO and REFHI pins |
| `model_worst_lsb` | largest magnitude of the same difference |
| `model_level1_mv` to `model_level15_mv` | the model's calibrated transition levels |
| `model_cal_flag`, `model_cal_cycles` | CAL_FLAG and the calibration time of the instance |

`python3 -m meas.trips_model --recorded TRIPS MODEL --seed N` takes the transistor figures
from a recorded trips run folder and the parameters and offsets from a recorded model bench
run folder of the same corner and seed, and runs the instance alone. The table below comes
from it, on the trips and model runs of the CI run of commit ba2bc7f's tree. The levels are
model against schematic.

| figure (model against schematic) | tt seed 1 | tt seed 2 | slow_cold seed 1 | slow_cold seed 2 | fast_hot seed 1 | fast_hot seed 2 |
|---|---|---|---|---|---|---|
| `model_rms_lsb` | 0.566 | 0.564 | 0.516 | 0.483 | 0.765 | 0.517 |
| `model_worst_lsb` | 1.020 | 1.303 | 0.780 | 1.061 | 1.380 | 0.927 |
| mean of model less transistors (LSB) | -0.52 | -0.45 | -0.46 | -0.33 | -0.70 | -0.47 |
| rms about that mean (LSB) | 0.23 | 0.34 | 0.23 | 0.35 | 0.31 | 0.22 |
| transistors' levels less V_k, mean (mV, schematic) | 8.5 | 9.8 | 7.5 | 6.3 | 12.7 | 12.4 |
| model's levels less V_k, mean (mV, model) | -1.7 | 1.0 | -1.6 | -0.3 | -1.1 | 3.1 |
| `dnl_cal_lsb` (schematic) | 0.366 | 0.887 | 0.510 | 0.623 | 0.963 | 0.630 |
| calibrated DNL of the instance (LSB, model) | 0.415 | 0.580 | 0.460 | 0.719 | 0.390 | 0.441 |
| `model_cal_flag` | 0 | 1 | 0 | 0 | 0 | 0 |

The command bench itself was run once, as `signoff sim signoff/venrank.toml trips --corner tt
--out DIR -j 1` at commit 3fed72f on 2026-12-24, which ran seed 2 and then seed 1. One
job keeps the run on two cores, the deck and the block simulations beside it. The
table below compares it with the CI run of the deck bench.

| figure | seed 1, command bench | seed 1, CI deck bench | seed 2, command bench | seed 2, CI deck bench |
|--------|------|------|------|------|
| transistor figures of the trips bench (schematic) | every one equal to CI | | every one equal to CI | |
| time points of the trips deck | 68,855 | 68,855 | 69,461 | 69,461 |
| CPU seconds of the trips deck | 2,922 | 3,266 | 3,269 | 3,313 |
| CPU seconds of the block simulations beside it | 214 | | 226 | |
| wall seconds of the bench | 2,940 | | 3,289 | |
| `model_rms_lsb` (model against schematic) | 0.566 | 0.566 from the recorded runs | 0.564 | 0.564 from the recorded runs |
| `model_worst_lsb` (model against schematic) | 1.020 | 1.020 from the recorded runs | 1.303 | 1.303 from the recorded runs |

The run ended with the model_agreement row missed at both seeds and the trip_dump row
missed at seed 1 (1.10 steps), as in CI. Its block simulations gave the same trips, taps
and mode-shift searches as the CI run of the model bench at the same seed.

The means and the DNL of the instance are taken from the printed levels. The model misses
the limit of 0.15 LSB at every corner and seed. Its levels lie 7 to 14 mV below the
transistors' on average, and the transistors' own levels lie 6 to 13 mV above the ideal
V_k, so the shift between calibration and conversion in the whole circuit is far larger
than the mode shift that the hold deck bisects. The offsets of the split array also differ
from the trips on the shared held node by a bow along the array. The design failure note on
the model's calibrated levels gives both causes.

## 8 Limitations

The ladder is linear between its end taps, so resistor mismatch of the taps is left out.
Every comparator has the same t0 and tau, taken at comparator 32 in the middle of the span,
although the bottom comparator decides about twice as slowly as the top one. The offsets
are drawn as independent normal values at the measured sigma, and their mean (5.1 to
7.6 mV) is left out, since a common shift moves every code alike. The DAC path is taken to
settle with the sampler's own bandwidth, and the DAC lag is left out, because the mode
shift is bisected on the VIN path only. A decision time runs to the comparator output, so
the SR latch's delay is left out. The noise is a .noise estimate of the input pair alone.
The tone's phase follows the simulation time, so an instance's ENOB depends on where it
runs in its Icarus process. With the instances of tt, seed 1 split over two processes in
place of one, the ENOB yield was 90.0 % against 90.4 % (`signoff sim` of the model bench,
2026-12-25), so the model bench in the configuration keeps one process.
