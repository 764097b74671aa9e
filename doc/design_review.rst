=======================
venrank design review
=======================

1 Method
========

The plan was read by reviewers who had no part in it and were given only the
requirements and the plan. Each worked concrete cases through it by hand and reported
only faults that could be shown with a failing case. A second reading of the plan raised
two more cases (S1 and S2). After the first-cut circuits existed, one more reviewer read
the requirements and the first-cut design for limits, errors and mode changes (N1 onward).
Findings R1 to R12 carry the identifiers of the plan's own review, and L1 to L8 those of
the review of the first whole circuit. After the corner work began, one more reviewer with
no part in the design read the requirements, the changed plan and the design as it then
stood for limits, errors and mode changes (T1 onward).

2 Findings
==========

The table gives each finding, its failing case, its severity, the fix or the reason for
none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A 64-input count between the CLK fall and the next rise has 2.5 ns and needs about
       ten full-adder levels, so setup slack fails by about 5 ns at the slow corner.
     - serious
     - Normal mode selects the 15 kept outputs by stored 6-bit indices, captures them on
       the next rise and counts them in two stages. DOUT comes on the third rise after the
       strobe.
     - ``full`` bench reads DOUT with that latency. Flow slack is not built yet (pending).
   * - R2
     - 157 flops clocked in normal mode draw about 1.4 mW plus 0.7 mW of clock tree, and
       ``full.power_mw`` cannot see logic run in d_cosim.
     - serious
     - Registers used only by calibration or the dump are clocked through two
       sky130_fd_sc_hd__dlclkp_1 gates that stop in normal mode. The flow run of
       2026-12-24 (commit 35509c1) gives 2.58 mW, against the 0.6 mW budget.
     - ``full.power_mw`` for the analog part. ``logic_power_mw`` is pending.
   * - R3
     - The trips bench as first planned is about 1200 strobed cycles, 20 to 200 minutes a
       run.
     - serious
     - One transient, STB low through the dump, and a bench-side controller that makes one
       test a cycle.
     - ``trips`` bench. CPU seconds a cycle are recorded in the simulation cost note.
   * - R4
     - With 3 pF of hold capacitance and a slow DAC path, VS lags the staircase by 2.8 mV
       and the first recorded code starts from VIN.
     - serious
     - DAC path tau of 1.5 ns or less, 800 ohm ladder, three dwell cycles on code 0.
     - ``dac_lag`` bench at slow_cold. The ``full`` bench releases reset with VIN at 1.06 V.
   * - R5
     - Reference sources of 50 ohm squeeze the ladder by 11.8 mV, so the nominal tap
       formula misplaces trips by up to 1.58 steps.
     - serious
     - Taps come from the pin voltages of the same run. Bench references come through
       5 ohm.
     - ``ladder`` bench at every corner. ``tests/test_meas.py`` converts a compressed ladder.
   * - R6
     - At 40 mV offset sigma ENOB of 3.5 bits is reached in only 93 to 96% of instances.
     - moderate
     - Offset sigma is targeted at 35 mV or less and measured at every corner.
     - ``cmp_offset`` bench. The model bench is not built yet (pending).
   * - R7
     - Capture margins quoted from the CLK rise ignore the 150 ps strobe delay.
     - minor
     - Margins are quoted from the strobe.
     - ``full250`` at slow_cold.
   * - R8
     - A transmission gate passing 0.9 V at slow_cold may barely conduct.
     - serious until shown
     - The sampler and decoder gates are sized to conduct over 0.70 to 1.10 V at
       slow_cold.
     - ``switch_ron`` bench at slow_cold.
   * - R9
     - TEST changed outside reset release enables all 64 comparators in normal mode or
       applies a partial selection.
     - moderate
     - TEST is latched at reset release. Dropping it applies the selection only after the
       dump, and every other change is ignored until the next reset.
     - Logic testbench cases for TEST changes at code 40 and after CAL_DONE.
   * - R10
     - A trip beyond the DAC range, dumped as 127 and taken as a number, gives an
       uncalibrated DNL of +14.6 LSB.
     - minor
     - Codes 0 and 127 are judged one-sided and reported as beyond the range. Nominal trips
       are sorted before the uncalibrated DNL.
     - ``tests/test_meas.py`` with codes 0, 127 and a crossed pair.
   * - R11
     - The trip error was undefined, and from tap n alone an ideal comparator is 0 to 1
       step off.
     - serious
     - The error is measured from tap n less half a step, with 0 and 127 one-sided.
     - ``tests/test_meas.py`` known answers (0.48 step, one code late fails).
   * - R12
     - Borrowing only from a neighbouring window leaves code 14 1.5 mV wide when W_15 is
       empty.
     - moderate
     - An empty window first took the nearest unused comparator from anywhere. With the
       15 mV bound it takes a trip 12.5 mV below or above V_k, the lower index on a tie,
       so a spare below V_15 can still leave code 14 narrow. This case is open again.
     - Logic testbench cases with planted trip sets.
   * - S1
     - Trips captured on the CLK fall and used by rise-clocked logic had been granted a
       full cycle. In silicon the rise flops would capture unsettled data half a cycle
       later, while benches without gate delays pass.
     - serious
     - The 64 captured bits are registered again on the next rise with no logic between,
       and the trip logic follows that register. No multicycle exception is used.
     - RTL structure. Flow slack with no exception is pending.
   * - S2
     - The 15 mV limit on a spare leaves a code without a comparator when the nearest trip
       is 17.5 mV away, so DOUT never reaches 15.
     - serious
     - The limit was first removed. It was restored with the bounded spare search, as the
       calibration engine section of the architecture requires, so this case again leaves
       the code without a comparator and CAL_FLAG high.
     - Logic testbench cases with spares 12.5 mV and 17.5 mV from V_8, and with no trip in
       W_8 and trips at codes 44 and 45.
   * - N1
     - The trips bench read CLK through a bridge with a threshold band. A CLK fall with a
       time point inside the band reaches the controller as 1, X, 0, so the controller
       stepped twice and scored each probe against the wrong comparator.
     - serious
     - The controller of that time was replaced by the deck's own control loop (see L7),
       which pauses at each CLK fall and reads levels against half the supply, as the
       engine's bridges do.
     - ``trips`` bench in CI. Its measurement reads every decision at the pause where the
       loop read it.
   * - N2
     - A search cut short, or one that never closed in, still gave a trip level from a
       bracket tens of millivolts wide, and late reads were dropped without a word.
     - moderate
     - A bracket wider than 1 mV is an error, and the run must end with the controller
       done.
     - ``tests/test_meas.py`` refuses a wide bracket.
   * - N3
     - The decision-time rows had no bench in the configuration and no pending row, so the
       sign-off would fail before any figure was judged.
     - moderate
     - The ``decide`` bench is declared.
     - ``signoff run`` in CI.
   * - N4
     - Eight empty windows whose spares lie three comparators away take 98 cycles from reset
       release, and the logic testbench exempted its large-offset case from the limit.
     - moderate
     - Every empty code now searches outward from V_k at once, one ring a step, as the
       sweep closes windows, and two codes are served a rise. The worst trip set found
       (every trip at code 80) takes 96 cycles, and every testbench case is held to the
       limit.
     - Logic testbench: the eight-empty-window and ring-10 cases (90 cycles each), the
       large-offset case, every trip at code 80 (96 cycles) and random trip sets. The
       bounded spare search later brought every case to 90 cycles.
   * - N5
     - Benches allowed 30 minutes a run while the plan's CPU budget gives 17 minutes for
       the trips run and over 30 for CI.
     - minor
     - The CPU time a cycle was measured (see the simulation cost note). The trips and
       250 MS/s benches are make targets outside CI.
     - Simulation cost note.
   * - N6
     - The search controller never reached its done state, so no check could tell that its
       searches had finished.
     - minor
     - The control loop stops the run with an error when the dump never ends or ends too
       late for the searches, and the measurement requires the full count of tests in
       each phase.
     - ``tests/test_meas.py`` refuses a test log with a test missing, garbled or out of
       order.
   * - N7
     - Comparator 0's probe bracket started below the input DAC's zero, so a comparator
       with a large negative offset wrapped the 16-bit code to 1.25 V.
     - minor
     - The input is now a level in volts set by the control loop, so nothing wraps. A trip
       outside its 100 mV bracket leaves the search open, which is an error.
     - ``tests/test_meas.py`` refuses an open bracket.
   * - L1
     - A row with samples and no corners drew mismatch at typical alone, so missing codes
       and calibration time ran at tt only.
     - serious
     - The lock lists all three corners on every row held at every corner.
     - ``trips`` at every corner with seeds 1 and 2 in CI.
   * - L2
     - 9.5 to 12 s of CPU a cycle made the corner rows about two hours of CI.
     - serious
     - One trips run carries every corner row. The slice lost six devices, the engine's
       output delay rose to 200 ps and trtol returned to 7, which brought a strobed cycle
       at slow_cold from 8.8 to 3.5 s. The sampler mux, the later strobe and the dp and dn
       precharge raised it again: ``make cost`` gives 4.29 s on the schematic array on the
       machine of 2026-12-26 and 10.85 s on a slower one of 2026-12-24, and the budget of
       5 s with the extracted array is not measured. CI took 2,815 s on the first machine
       (commit a10babe) and 6,388 s on the second (commit d5d9a1b).
     - ``cost`` bench (``make cost``) and the simulation cost note.
   * - L3
     - The documents called the comparators minimum-size while the pair is seven times
       the minimum gate area.
     - moderate
     - The README and datasheet state the size and its reason, and the comparator design
       pair size note keeps the sweep of three pair sizes.
     - ``decide`` at slow_cold and -40 C and ``cmp_offset`` at slow_cold, seeds 1 and 2,
       at each of the three sizes (comparator input pair size note).
   * - L4
     - dp and dn were not precharged, so a strong decision could move the next trip.
     - serious until shown
     - Measured first: after a whole-array decision of the other sign the trip of
       comparator 63 moved 16.1 mV at fast_hot. dp and dn are now precharged, and the
       shift is 0.38 mV or less at every corner.
     - ``cmp_memory`` bench at tt, slow_cold and fast_hot.
   * - L5
     - The decision time was taken for one sign only.
     - moderate
     - Both signs are timed, each after a decision of the other sign, and the worse is
       printed.
     - ``decide`` in CI at every corner and at -40 and 85 C.
   * - L6
     - The trips bench had never been run, so DNL and the trip dump had no figure.
     - serious
     - The restructured trips bench runs in CI at every corner.
     - ``trips`` bench in CI.
   * - L7
     - Two Icarus d_cosim instances in one deck fail at once.
     - serious
     - A Verilator controller beside the engine crashed ngspice as well (see the note on
       two d_cosim instances), so the searches run as the deck's own control loop and the
       engine is the only d_cosim instance.
     - ``trips`` bench in CI.
   * - L8
     - The comparators were strobed before the switch opened, so a transient that only
       conversion sees moved every transition 10 to 15 mV.
     - serious
     - One switch behind a static CAL mux holds VIN and VDAC within 0.9 mV, and the tails
       turn on 165 to 260 ps after both switch gates, with VS settled within 0.04 mV. The
       kickback part of the shift between 64 and 15 strobed is still 7 mV at tt
       (bisected), against 5 mV, and stands in the pending list. The trips runs at every
       corner then showed a spike of 16 to 42 mV on VS during the decision with 64
       strobed (7 to 10 mV with 15), which moves trips by input level and mode, so
       trip_dump stands in the pending list with its figures (design failure note on
       the strobe's spike on VS). The calibrated DNL met its limit at every corner in
       the CI run of commit d5d9a1b (0.37 to 0.77 LSB, schematic array).
     - ``sampler_timing`` and ``strobe`` benches at every corner. ``trips`` (transition
       levels and the trip dump).
   * - T1
     - With VIN below about 0.5 V at fast_hot (0.3 V at tt) during calibration, the VIN
       mux's native nfet leaks into the DAC path and every trip is recorded late, by
       3 to 4 mV at 0.45 V and 80 mV at 0.2 V, mostly with no flag.
     - serious
     - Not fixed. VIN must stay within 0.64 to 1.16 V from reset release to CAL_DONE, as
       the datasheet states. A series pair with its middle node pulled high when off
       would isolate VIN at the cost of bandwidth.
     - None yet. It stands in the pending list.
   * - T2
     - The trips measurement lost every figure when one read or one search failed, and
       read probe decisions at another instant and threshold than the control loop.
     - moderate
     - Each group of figures is taken on its own, and a figure that cannot be taken is
       named in a note, so its row fails while the others are judged. Decisions are read
       against half the supply at the pause where the loop read them. The transition
       levels are searched over 60 mV either side of V_k.
     - ``trips`` bench in CI.
   * - T3
     - DOUT shows three full-scale codes after CAL_DONE rises, from samples still taken on
       the DAC path.
     - minor
     - The datasheet states that DOUT is valid from the fourth CLK rise after CAL_DONE.
     - The ``full`` bench starts its conversions after CAL_DONE.
   * - T4
     - Every trip at code 80 takes exactly 96 cycles, so a reset release inside the
       synchroniser's setup window could take one more.
     - minor
     - Fixed by the bounded spare search, which ends every calibration at 90 cycles, so a
       late synchroniser cycle gives 91.
     - Logic testbench (90 cycles for every case, every trip at code 80 included).
