# Comparator memory and decision time

## 1 Design

Each StrongARM comparator precharges all four of its internal nodes while the internal
strobe `clk` is low. The pfets XM7 and XM8 precharge the latch nodes lp and ln, and XM9
and XM10 precharge the integration nodes dp and dn. All four are
sky130_fd_pr__pfet_01v8 devices of W 0.42 um and L 0.15 um with their gates on `clk`, so
the comparator holds 23 devices and the array slice (comparator and set-reset latch) 31.

Without XM9 and XM10, dp and dn recovered through the latch nfets toward VDD less a
threshold, and started the next decision from levels that the previous decision had set.
Because all 64 comparators share the held input, the charge that their input devices
drew from it at the strobe is thought to have depended on the previous decision of the
whole array, which moved the input that every comparator compared.

## 2 Memory bench

The `cmp_memory` testbench drives the whole array, with all 64 comparators enabled, from
one input through 50 ohm onto the 3 pF hold capacitor, clocked at 200 MHz through the clock
buffer and the array's strobe tree. The cycle before each test holds the input 100 mV above
the highest comparator tap (1.153 V) or 100 mV below the lowest (0.642 V), so that the whole
array decides one way. The trips of comparators 0 and 63 are bisected after each kind of
cycle, four bisections interleaved in one transient, to 0.015 mV. The bench prints the
figures below.

| figure | meaning |
|---|---|
| memory_low_mv | trip of comparator 0 after a high cycle less its trip after a low cycle |
| memory_high_mv | the same for comparator 63 |
| memory_mv | the larger magnitude of the two, at most 0.5 mV |
| trip_low_mv, trip_high_mv | mean of the two trips less the comparator's own tap |

## 3 Results

Every figure below is from the schematic, made with `signoff sim` at the corner named,
without mismatch except where seeds are given. The first table gives the memory before
and after the precharge of dp and dn.

| corner | memory_low_mv, before | memory_high_mv, before | memory_low_mv, after | memory_high_mv, after |
|---|---|---|---|---|
| tt | -0.62 | -6.86 | -0.12 | 0.26 |
| slow_cold | -0.18 | -0.29 | -0.09 | 0.15 |
| fast_hot | -1.67 | -16.1 | -0.03 | 0.38 |

Without the precharge the shift was largest at fast_hot, not at slow_cold, because it came
mostly from the shared input rather than from a slow recovery of dp and dn. The fast_hot
figures before the precharge were taken with the earlier clock buffer, whose CLKC came
92 to 102 ps after the CLK rise at tt. Every other figure in this section was taken with
the present clock buffer, whose CLKC comes 210 to 375 ps after the CLK rise.

The `decide` testbench times each end comparator 5 mV above and 5 mV below its trip, each
decision following one of the other sign, and prints the worse sign as t_low_ns and
t_high_ns. The table below gives its figures with the precharge, in ns.

| corner, temperature | comparator 0 above, below | comparator 63 above, below |
|---|---|---|
| tt, -40 C | 0.74, 0.77 | 0.40, 0.41 |
| tt, 85 C | 0.65, 0.68 | 0.43, 0.44 |
| slow_cold, -40 C | 1.07, 1.13 | 0.51, 0.52 |
| slow_cold, 85 C | 0.87, 0.90 | 0.57, 0.58 |
| fast_hot, -40 C | 0.53, 0.55 | 0.31, 0.32 |
| fast_hot, 85 C | 0.51, 0.53 | 0.34, 0.35 |

With the precharge, dp and dn swing over the whole supply at every decision, so the
kickback grows. The table below gives the `cmp_kick` figures (the largest over inputs of
0.74, 0.90 and 1.06 V) before and after.

| corner | charge a comparator, fC | held input shift, 64 enabled, mV | held input shift, 15 enabled, mV |
|---|---|---|---|
| tt, before | 0.11 | 2.16 | 0.52 |
| tt, after | 0.19 | 3.69 | 0.87 |
| slow_cold, before | 0.09 | 1.60 | 0.37 |
| slow_cold, after | 0.13 | 2.20 | 0.52 |
| fast_hot, before | 0.21 | 4.47 | 1.06 |
| fast_hot, after | 0.22 | 4.86 | 1.15 |

The precharge also lowers the offset spread measured by the `cmp_offset` testbench,
whose parallel bisection gives each comparator its own decision history. The table below
gives its figures (seeds 1 and 2) in mV.

| corner | sigma, before | sigma, after | mean, after |
|---|---|---|---|
| tt | 17.29, 13.46 | 12.77, 12.39 | 5.16, 6.87 |
| slow_cold | not run | 12.55, 12.20 | 4.46, 6.19 |
| fast_hot | not run | 12.91, 12.77 | 5.39, 6.88 |

## 4 Limitations

The memory of comparator 63 at fast_hot, 0.38 mV, leaves little margin on 0.5 mV, and it
was 0.50 mV with the earlier clock buffer. What remains is thought to come from the tail
node, which charges through the input pair toward the input of the previous cycle before
the input changes and cannot discharge until the strobe. This has not been tested.

The memory bench holds each input level through 50 ohm for the whole cycle, with the
level changing 1 ns after the CLK fall. It does not include the sampler, whose switch
leaves the held node floating during the decision.
