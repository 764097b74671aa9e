# Comparator input pair size

## 1 Design

The input pair of each StrongARM comparator (XM1 and XM2 of venrank_cmp) is
sky130_fd_pr__nfet_01v8_lvt at W 1.26 um and L 0.35 um. That is seven times the gate area of
the smallest pair that the PDK models (W 0.42 um, L 0.15 um). The pair size sets two
figures that pull in opposite directions.

The first is the offset. The PDK gives nfet_01v8_lvt a threshold mismatch of 5.46 mV um
divided by the square root of W L (W and L in um) for one device. The pair therefore adds
that figure times the square root of 2 to the input offset of the comparator.

The second is the decision time at the bottom tap. Comparator 0 compares the held input
with T8 at 0.74 V. At slow_cold the threshold of a narrow lvt device at L 0.15 um is about
0.70 V, so the pair carries little current there and the latch starts late. A longer
channel lowers the threshold and a wider one adds current. The specification allows 1.5 ns
at 5 mV overdrive at both end taps and every corner, and "venrank architecture", section 3,
sets a design target of 1.0 ns at slow_cold.

## 2 Sweep

Three pair sizes were simulated at slow_cold (ss, 1.71 V, -40 C). Every figure is from the
schematic. For the two smaller sizes both devices of the pair were changed in a copy of the
tree, with ad, as, pd and ps following the width and nothing else changed. The largest size
is the design as it stands. Two testbenches were run at each size:

- `decide`, with nominal devices, run as `signoff sim signoff/venrank.toml decide --corner
  slow_cold --at temp=-40`. Its t_low_ns is the slower sign of comparator 0 at 5 mV either
  side of its bisected trip.
- `cmp_offset`, with mismatch, run as `signoff sim signoff/venrank.toml cmp_offset --corner
  slow_cold --samples 2`. It gives sigma_mv, the spread of the 64 trip points about their
  taps. signoff sim takes no fewer than two samples, so seed 2 ran after seed 1, and its
  figure is given in parentheses.

Table 1 gives the results. The estimate column is the PDK figure for the pair alone.

| pair W x L (um) | gate area (um^2) | area / minimum | estimated pair sigma (mV) | t_low_ns, decide  | sigma_mv, cmp_offset, seed 1 (seed 2) |
|-----------------|------------------|----------------|---------------------------|-------------------|---------------------------------------|
| 0.42 x 0.15     | 0.063            | 1              | 30.8                      | no decision timed | no figure                             |
| 0.84 x 0.25     | 0.210            | 3.3            | 16.9                      | 1.58              | 18.37 (16.55)                         |
| 1.26 x 0.35     | 0.441            | 7              | 11.6                      | 1.13              | 12.55 (12.20)                         |

At the minimum size neither testbench gave a figure. `decide` stopped because a bisection
bound never moved. Comparator 0 read high at every bisection level down to 0.59 V, which
is 150 mV below its tap. A copy of the testbench that also prints the bounds and the output
peaks showed that its OUTN never rose above 11 mV, so no timed decision could be made.
`cmp_offset` stopped with the same error at both seeds (one comparator at seed 1 and two at
seed 2 outside their 300 mV brackets). A copy that prints the bounds counted 15 and 13 test
decisions that were still between the rails at the capture, all on comparators 0 to 29.

At 0.84 x 0.25 um, `cmp_offset` counted 4 (seed 1) and 5 (seed 2) unresolved test
decisions. At 1.26 x 0.35 um it counted none. Note that the measured sigma also contains
the latch devices and the spread of the testbench itself. With mismatch off, the same
testbench gives 4.17 mV at 1.26 x 0.35 um.

## 3 Choice

The pair is 1.26 x 0.35 um because it is the only size of the three that meets the 1.5 ns
limit at the bottom tap at slow_cold. It does so with 0.37 ns of margin, and it also has the
lowest offset sigma. At 1.13 ns it is 0.13 ns over the 1.0 ns design target. The
0.84 x 0.25 um pair misses the limit by 0.08 ns. No size between 0.84 x 0.25 um and
1.26 x 0.35 um was simulated. The sweep was not repeated at other corners, at 85 C or on
the extracted array.
