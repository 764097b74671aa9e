# Block benches at the crossings

## 1 What was run

The signed-off corners are tt, slow_cold (ss, 1.71 V, -40 C, high resistors and
capacitors) and fast_hot (ff, 1.89 V, 85 C, low resistors and capacitors). The block
benches were also run at three crossings of supply, process and passives, which
`benches/crossings.toml` defines:

| crossing         | devices | VDD    | temperature | resistors and capacitors |
|------------------|---------|--------|-------------|--------------------------|
| fast_hot_low_vdd | ff      | 1.71 V | 85 C        | low                      |
| fast_rc_high     | ff      | 1.89 V | 85 C        | high                     |
| slow_rc_low      | ss      | 1.71 V | -40 C       | low                      |

slow_cold itself (ss, 1.71 V, -40 C) is a signed-off corner, so its figures come from CI.
Each figure below is from the schematic. The runs were these, each with `signoff sim`:

- `make crossings` on 2026-12-22 ran ladder, switch_ron, sampler_bw, sampler_timing,
  strobe and decide at the three crossings. Its run folder (build/work/crossings) was
  lost when the machine was restarted, so the figures below are the ones read from its
  reports at the time.
- decide was run again on 2026-12-23 at the three crossings, each at -40 and 85 C as its
  row sweeps them (`signoff sim benches/crossings.toml decide --corner ...`, run folder
  build/work/crossings_decide). Its figures replace those of the first run.
- dac_lag was run again on 2026-12-23 at the three crossings with the code presented on
  the CLK fall (sel_delay 2.85 ns), as the engine presents it
  (`signoff sim benches/crossings.toml dac_lag --corner fast_hot_low_vdd,fast_rc_high,slow_rc_low`).
  The first run had used the bench's earlier default of 0.35 ns (flops on the rise).

In the dac_lag rows a negative figure means that the held level lies above the tap.

## 2 Figures

| bench, figure                                  | budget                    | fast_hot_low_vdd | fast_rc_high | slow_rc_low |
|------------------------------------------------|---------------------------|------------------|--------------|-------------|
| decide, t_low at 5 mV, worse sign, -40 C (ns)  | 1.5 (1.0 designed)        | no figure        | no figure    | 1.034       |
| decide, t_low at 5 mV, worse sign, 85 C (ns)   | 1.5 (1.0 designed)        | 0.522            | 0.489        | 0.841       |
| decide, t_high at 5 mV, worse sign, -40 C (ns) | 1.5                       | no figure        | no figure    | 0.497       |
| decide, t_high at 5 mV, worse sign, 85 C (ns)  | 1.5                       | 0.380            | 0.333        | 0.546       |
| ladder, T0 (V)                                 | 0.7025 ideal              | 0.70283          | 0.70218      | 0.70289     |
| ladder, T80 (V)                                | 1.0975 ideal              | 1.0972           | 1.0978       | 1.0971      |
| ladder, step (mV)                              | 4.9375 ideal              | 4.9294           | 4.9454       | 4.9278      |
| switch_ron, VIN path worst over 0.70 to 1.10 V (ohm) | conducts             | 36.3             | 32.6         | 29.9        |
| switch_ron, VDAC path worst (ohm)              | conducts                  | 89.3             | 80.7         | 74.9        |
| sampler_bw, f3dB through 50 ohm (GHz)          | 1.0 (plan)                | 0.433            | 0.373        | 0.457       |
| sampler_timing, gate to tail (ps)              | after both gates are off  | 194              | 165          | 257         |
| sampler_timing, held VIN less VDAC (mV)        | 1.0                       | 0.75             | 0.78         | 0.94        |
| sampler_timing, mode shift, 100 ps mean (mV)   | 5.0                       | 19.3             | 14.6         | 17.8        |
| strobe, switch open to tail (ps)               | after the switch opens    | 197              | 168          | 261         |
| dac_lag, tap less held VS, mean (mV)           | 1.25 of lag and injection | 0.40             | 1.18         | -1.58       |
| dac_lag, tap less held VS, worst code (mV)     | 1.25 of lag and injection | 0.96             | 1.84         | -1.06       |
| dac_lag, switch pedestal (mV)                  |                           | 0.99             | 0.94         | 1.62        |

## 3 Misses

- decide gave no figure with ff devices at -40 C, at 1.71 V with low resistors and
  capacitors and at 1.89 V with high ones. In both runs ngspice reported "Too many
  iterations without convergence" at the bench's first pause (3 ns), the run went on, and
  the third timed decision then came out the wrong way 5 mV from its bisected trip, which
  the bench treats as an error. The signed-off fast_hot corner at -40 C (ff, 1.89 V, low
  resistors and capacitors) is timed in CI. Whether the wrong decision is a real trip
  shift or follows from the failed step was not found at the time. The same wrong
  decision later appeared at fast_hot and -40 C and followed from the time step (design
  failure note "Decide bench turned by long time steps with ff devices at -40 C"). With the
  bench's 20 ps step limit both crossings were run again on 2026-12-23 (`signoff sim
  benches/crossings.toml decide --corner fast_hot_low_vdd,fast_rc_high`) and gave figures
  at -40 and 85 C: comparator 0 decides in 0.48 to 0.53 ns and comparator 63 in 0.29 to
  0.38 ns.
- The sampler's bandwidth (0.37 to 0.46 GHz) misses the plan's 1 GHz at every crossing,
  as it does at the signed-off corners (pending sampler_bandwidth). The static CAL mux and
  its 1 pF node capacitance, which hold VIN and VDAC within 1 mV, cost it.
- The mode shift as a 100 ps window mean misses the plan's 5 mV at every crossing, as at
  the signed-off corners (pending mode_shift, which carries the bisected figures).
- The held DAC level misses the plan's 1.25 mV of lag and injection at two crossings.
  At fast_rc_high the worst code is held 1.84 mV below its tap (1.18 mV in the mean).
  The DAC path settles slowest with high resistors and capacitors, and a code presented
  on the CLK fall has only the 2.5 ns before the next rise to settle. At
  slow_rc_low the held level is 1.58 mV above the tap in the mean, which is the switch's
  pedestal (1.62 mV) at low resistors and slow devices. Both stay well inside one DAC step
  (5 mV), the specification's bound on a dumped trip, and stand in signoff/pending
  (dac_lag_crossings). The dac_lag bench's settling time constant is left out, since it
  holds only for a code presented before the CLK fall.
  The figures above were taken with the fine taps in one order in every group, and the
  worst code of that bench is the step across a group boundary. With the fine taps of odd
  groups running down (design failure note "Held DAC level stepped at every decoder group
  boundary") the three crossings were run again on 2026-12-23: the tap less the held level
  is 0.59 mV in the mean and 0.69 mV at the largest (fast_hot_low_vdd), 1.38 and 1.47 mV
  (fast_rc_high), and -1.27 and -1.52 mV (slow_rc_low).
