# Logic implementation flow

## 1 Flow

The calibration engine and counting encoder (`venrank_logic`) are taken from RTL to a
routed sky130hd block by the stock OpenROAD-flow-scripts in `$FLOW_HOME`, with no step of
their own. `flow/run_flow.py` runs the flow in a folder outside the source tree
(`$SIGNOFF_DIR/flow` under `signoff`, `build/flow` otherwise), reads its reports, simulates
a normal-mode workload on the routed netlist and prints the figures. It exits non-zero when
the flow fails or when a report is missing or cannot be read. The wrapper for ngspice's
d_cosim is not synthesised.

The settings that differ from the platform's defaults are listed below.

| setting                    | value                                      | reason |
|----------------------------|--------------------------------------------|--------|
| `SYNTH_HDL_FRONTEND`       | slang                                      | the RTL is SystemVerilog |
| `SYNTH_ARGS`               | -noabc                                     | the generic ABC pass turns adders into slow ripple chains on sky130hd |
| `CORNERS`                  | slow fast                                  | the flow repairs setup and hold at both corners |
| `SLOW_LIB_FILES`           | sky130_fd_sc_hd__ss_n40C_1v60              | setup corner |
| `FAST_LIB_FILES`           | sky130_fd_sc_hd__ff_n40C_1v95              | hold corner |
| `HOLD_SLACK_MARGIN`        | 0.10 ns                                    | hold is repaired past zero at the fast corner |
| `TNS_END_PERCENT`          | 100                                        | every violating endpoint is repaired |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 35%, 0.55                         | routable without congestion |
| `RCX_RULES`                | sky130A nom.calibre rules                  | the kit's *.spef_extractor rules give about half the capacitance |
| `POST_FINAL_REPORT_TCL`    | `flow/corner_report.tcl`                   | writes the worst slack of each corner after extraction |
| `OR_SEED`                  | 1                                          | fixed seed |
| `NUM_CORES`                | 2 (the script's default)                   | the machine's share and CI's |

## 2 Constraints

The clock is CLK at 200 MHz (5 ns). A derate of 5% late and 5% early applies to every cell
and net at both corners, and the clock is propagated after the tree is built.

The comparator outputs Q[63:0] are constrained from the timing of the strobe and latch
(architecture, section 4). Q is valid from 1.85 ns after a CLK rise (0.15 ns to the strobe,
1.5 ns decision, 0.2 ns latch) until 0.35 ns after the next rise, so Q has a maximum input
delay of 1.85 ns and a minimum of 0.35 ns. The 64 flops that capture Q on the CLK fall are
therefore left 0.65 ns, and no multicycle or false path is declared anywhere. The other
ports have the budgets below.

| ports                                       | constraint |
|---------------------------------------------|------------|
| Q[63:0]                                     | input delay 1.85 ns (max), 0.35 ns (min), driven by an inv_2 |
| RST_N, TEST                                 | input delay 1.0 ns (20% of the period), driven by an inv_2 |
| EN, CAL, STB, SELC, SELF, DOUT, CAL_DONE, CAL_FLAG, SDO, SDO_EN | output delay 1.0 ns, 10 fF load |

Note that the output budget is a placeholder. The analog blocks that take EN, CAL, STB and
the DAC select count their own settling from the CLK edge, and no bench yet gives the
delay that they can accept.

## 3 Power workload

`flow/workload_tb.sv` simulates the routed netlist (`6_final.v`) in Icarus Verilog with the
kit's functional cell models. A behavioural array with fixed-seed offsets (12 mV sigma,
seed 1) answers each strobe 1.85 ns after the CLK rise. After reset release and
calibration, the testbench dumps every cell pin for 200 normal-mode cycles of a coherent
tone near 97 MHz at -0.5 dBFS. OpenSTA reads the dump onto the routed netlist with its
extracted wires and the typical Liberty (tt, 25 C, 1.80 V) and reports the power. The
script fails when a pin is left without activity.

## 4 Results

The figures below come from one run of `python3 flow/run_flow.py` on commit 9636f11 with
`NUM_CORES=2`, on 2026-12-23 (the flow run of 2026-12-23). That run completed the whole
flow and then stopped on a report-parsing fault (it looked for a worst hold slack line that
the finish report does not hold). The fault was mended, and the mended script read the same
reports again with `--reports-only`, which also ran the workload and the power step. Every
figure is from the routed netlist with extracted wires. The RTL is that of commit 9cd91a8,
before the engine's restructuring for setup timing.

The script printed the figures below.

| figure                  | value       | limit                   |
|-------------------------|-------------|-------------------------|
| route_violations        | 0 (0 DRC, 0 antenna) | 0              |
| setup_slack_ns          | -28.82 (slow), -4.03 (fast) | 0 or more |
| hold_slack_ns           | 0.151 (fast), 0.231 (slow) | 0 or more  |
| logic_power_mw          | 22.32       | 0.6 (architecture, section 6) |

The block holds 1,114 flops and 16,843 instances in all, 3,686 of them tap cells and 3,678
buffers added by timing repair, with 139,650 um2 of cells at 51% utilisation in a 527 um
square die. Antenna repair left 37 diode cells.

The setup figure is set by the spare search, whose path steps through about 60 cell
levels in one cycle (the engine is being restructured). Hold is met at both corners, and
the worst hold path is the removal check of a reset flop against the synchronised reset, at
the fast corner. The power figure is 94% clock tree and flops, because every register is
clocked in normal mode (see the design failure note on logic power with every register
clocked). The antenna diodes are physical cells left out of the netlist that the power step
reads, so their pin capacitance (37 pins) is missing from it.

## 5 Run time

The run took the times below on two cores of a shared machine.

| step                               | wall       | CPU        |
|------------------------------------|------------|------------|
| synthesis                          | 0.8 min    | 50 s       |
| floorplan and its timing repair    | 1.5 min    | 122 s      |
| placement                          | 1.9 min    | 158 s      |
| clock tree and timing repair       | 3.8 min    | 401 s      |
| global route and incremental repair | 8.4 min   | 935 s      |
| detailed route, five antenna passes | 39.5 min  | 4,617 s    |
| fill, merge, extraction and reports | 0.6 min   | 50 s       |
| whole script                       | 56.8 min   | 6,354 s    |

The flow does not fit in CI's 30 minutes on two cores. Detailed routing alone takes 40
minutes, of which about 24 go to the antenna passes that each route the block again. It
therefore runs as `make flow` and is not yet a bench of the configuration, so its rows
stand in signoff/pending with the figures of this run. Stopping the flow after global routing would fit, but then route_violations
could not be judged, and the slack would come from estimated wires instead of extracted
ones. The repair effort on the present RTL is also large, because 1,635 endpoints miss
setup by up to 29 ns, and it is expected to fall once the engine meets timing.

## 6 Limitations

- One extraction (nominal calibre rules) serves both corners, because the stock final step
  extracts once. The slow corner's wires are therefore not at their maximum.
- The slow Liberty is at 1.60 V, below the macro's 1.71 V minimum, so the setup figure is
  pessimistic by the difference.
- The output delays are placeholders (section 2).
- The flow's figures come from the flow's own timer. `signoff` judges the printed figures
  only, because the logic has no configuration of kind block.
