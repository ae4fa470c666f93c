.. ----------------------------------------------------------------------
.. design_review.rst: review findings and their coverage
.. ----------------------------------------------------------------------

======================
Design review record
======================

olclocktree characterises the clock drivers of the sky130_fd_sc_hd and
sky130_fd_sc_hdll kits at ss_n40C_1v44 with ngspice, writes Liberty, and
times clock trees from SPEF against those tables. Its plan has had two design
reviews and one review of the amended plan, and the work of issues 5, 10,
19, 11 and 12 one more each. This record gives every finding, the change
taken, and the test or run that covers it at issue 12.

At issue 2 the corner reader, the driver characteriser with its grid
refinement, pin capacitance by charge over swing, the Liberty writer for
clkbuf_2, clkbuf_8, clkinv_4 and buf_4 of each kit, and the signoff
configurations with the planted rise and fall swap of clkbuf_8 were built.
Issue 4 added the SPEF, Liberty and Verilog readers, the clock tree graph, the
RC checks with the route file, the four generated tree cases and the planted
1000 times met5 resistor. Issue 5 added the pi model, Ceff, the Thevenin
driver, the pi playback in ngspice and the planted near and far swap. Issue
10 added the nand2_1 of both kits, sky130_fd_sc_hd__dfxtp_1 with its setup,
hold, min_pulse_width and clock-to-Q push-out, internal and leakage power for
every cell, and the Yosys mapping test. Issue 11 added the wire solver and
the stage benches, and issue 12 the propagation of both root edges, skew and
insertion delay, the skew report, the whole-tree benches and the two skew
faults. Issue 30 repaired the three findings of section 10. Every other part
stands on signoff/pending under its own row, and a finding whose part is not
built is covered by nothing yet.

1. First review
===============

The first design review gave twelve findings, and the plan was changed for each
of them. They are listed below with the fix recorded in that review and the
present coverage.

.. list-table::
   :header-rows: 1
   :widths: 4 16 24 7 27 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - No flip-flop in the hdll library
     - The sixteen hd dfxtp_1 sinks of an hdll tree are in no hdll library, so
       timing stops at the first sink and dfflibmap leaves the counter's
       flip-flops unmapped.
     - high
     - Every timer run loads both written libraries. The hdll mapping test maps
       flip-flops from the hd library and requires every cell to come from one
       of the two (architecture, sections 1 and 3).
     - YosysMapWritten.HdllLogicWithHdFlipFlops maps the Johnson counter's
       flip-flops onto hd dfxtp_1 and its logic onto hdll cells.
       TimeCommand.WritesTheReportAndCsv times tree_h16 with the hdll
       netlist and its hd sinks
   * - 2
     - Constraint searches cannot return a negative hold and fail on their own
       probes
     - The kit's hd dfxtp_1 hold is -69 ps (D rise) at 10 ps slews, yet a
       bisection started at the clock edge returns 0, and probes without a Q
       edge failed the cell.
     - high
     - Signed brackets, the capture limit searched first, a probe without
       capture counted as an outcome, only the final point required to measure,
       stop at 0.5 ps (architecture, section 4.4).
     - FlopPoint.SearchesReturnValuesAndNegativeHolds (CLK 10 ps with D 10 ps
       and 5 ns), the Bisection and ProbeReading tests, and signoff arcs on hd
   * - 3
     - Layer RC rule rejects vias and passes a 1000x fault on upper metals
     - A via of zero length stops a clean tree. A met5 segment 1000 times too
       large (17.8 ohm/um) lies inside the band of li1.
     - high
     - A route file gives each resistor's layer, width and length. Wires are
       held to their own layer, vias to their cut. Without a route file the run
       stops unless --no-layer-check is given. The planted fault sits on met5 or
       wide met3 (architecture, section 5.2).
     - RcCheck tests of each band edge at 1.24 and 1.26 times, the clean
       met1 to met5 via stack (RcCheck and tests/cases/tree_vias), and the
       segment_r fault of signoff/hdll.toml, whose check-cases run fails on
       the met5 resistor of tree_vias
   * - 4
     - Interconnect delay is never checked on its own
     - About 5 ps of met2 wire behind a 505 ps hd clkbuf_2 delay is hidden in a
       5 % bound on the sum, so a wire delay of zero or of double passes.
     - medium
     - accuracy_stage compares the driver pin crossing and every pin-to-pin
       interconnect delay apart, from one ngspice run. One case has a branch of
       600 um or more. A planted patch halves interconnect delay
       (architecture, sections 7.2 and 7.3).
     - accuracy_stage.every_stage_hd and accuracy_stage.every_stage_hdll
       hold the driver pin, each interconnect delay and each load pin apart,
       on every stage of every tree case. The 620 um met2 branch of
       tree_long_branch (TreeCases.LongBranchHasSixHundredMicronsOnOneLayer)
       has 14.9 ps of wire delay in the stage bench. The planted
       tests/faults/wire_delay_half.patch, a fault of both signoff
       configurations, fails there at 7.59 ps against 14.93 ps
   * - 5
     - Skew is wrong when inverting and buffering leaves are mixed
     - Under a clkbuf_8 root with two clkbuf_2 and two clkinv_4 leaves, the
       sinks under the inverters capture from the root's falling edge, half a
       period later.
     - high
     - Each sink records the root edge of its capture edge. Arrivals from the
       falling edge get period times duty added and are marked (architecture,
       section 6.3).
     - tests/cases/tree_mixed_leaves holds the failing case
       (TreeCases.MixedLeavesHasBothLeafCells).
       Propagation.InvertingLeavesCaptureFromTheFallingRootEdge,
       Skew.MixedLeavesTakeSkewFromCaptureTimes, and accuracy_skew against
       the whole-tree run, each group apart (finding T1)
   * - 6
     - Thevenin fit has three unknowns for two targets
     - hdll clkbuf_2 rising into 83.3 fF is matched by any R_d from 0 to
       15.9 kohm, so the result follows the starting point.
     - high
     - R_d is taken from the delay slope between the grid loads around Ceff,
       and Newton fits only start time and duration (architecture,
       section 5.4). Case 4 of section 2 amends this rule.
     - Thevenin.FitDoesNotDependOnStartResistance fits hdll clkbuf_2 rising
       and falling into 83.3 fF from 1 and 20 kohm, equal to 1e-6. The
       shielded-net part of accuracy_stage comes with the wire solver, pending
       row olclocktree:mna
   * - 7
     - A failed stage drops its sinks without notice
     - hdll clkbuf_2 into 138 fF gives a pin slew beyond a 3 ns table, the
       subtree gets no arrival and the skew over the other sinks is too small.
     - high
     - Any stage failure or sink without an arrival ends the run non-zero,
       names the stage and writes no report. Tables reach 5 ns (architecture,
       sections 4.3 and 6.2).
     - TimeCommand.RootSlewPastTheTableStopsWithNoReport (6 ns, past the
       5 ns index), TimeCommand.BranchPastTheTableStopsWithNoReport (leaf0's
       net at 100 times its capacitance) and
       TimeCommand.HalfPeriodShorterThanAStageEdgeStops
   * - 8
     - CI time does not close
     - Some 3,250 to 5,700 runs, each paying model start-up, and a writer fault
       that characterises again, take 59 to 110 min against 60 min.
     - medium
     - One ngspice process per table, looping in .control. Raw measurements
       kept in build/char and the Liberty written in a separate step. 3 by 3
       constraint tables. The first landing measures the time on 2 cores
       (architecture, sections 4.1 and 10).
     - In part. One process per table, the records in build/char and the
       separate Liberty step are built, and the issue-2 CI time is measured in
       doc/characterisation.rst. The constraint tables are not built yet,
       pending row hd:liberty:sky130_fd_sc_hd__dfxtp_1/ss_n40C_1v44/present
   * - 9
     - accuracy_skew misses a factor of 2, and its sink names flip on ties
     - A 96 ps skew held to 5 % of a 1.14 ns insertion delay (57 ps) passes at
       48 ps. Symmetric leaves tie, and the tool and ngspice break ties
       differently.
     - medium
     - Skew within 2 ps or 10 % of the reference skew, whichever is larger
       (25 % until finding 30).
       Names compared only where the reference's latest or earliest sink leads
       the next by more than 2 ps. A planted patch halves the skew
       (architecture, sections 7.2 and 7.3).
     - accuracy_skew.every_case_hdll and accuracy_skew.every_case_hd, and
       tests/faults/skew_half.patch, a fault of both signoff configurations.
       Names are compared where the bench's sink leads the next by more than
       2 ps, and at least one case of each kit must have such a sink
       (finding T2)
   * - 10
     - The midpoint rule has no floor and no cap
     - 2 % of a 17 ps slew is 0.34 ps, below the kit's own scatter of about
       0.8 %, so noise keeps splitting (clkinv_4 reached 14 by 14).
     - medium
     - Split only when the miss exceeds 2.5 % or 1 ps, whichever is larger.
       Stop at 12 points an axis. A table that still misses is left out and
       listed (architecture, section 4.3).
     - GridRefine.NoisyTableStopsWithinCap (1 % noise),
       GridRefine.MissJustPastSplits, GridRefine.MissJustUnderDoesNotSplit,
       GridRefine.SmallValueMissUnderOnePicosecondDoesNotSplit,
       GridRefine.SmallValueMissPastOnePicosecondSplits,
       GridRefine.AxisOneUnderCapStillGrows,
       GridRefine.CappedAxisDoesNotGrow (tests/unit/test_grid.cpp),
       AssembleLibrary.MissedTableLeavesTheCellOut
       (tests/unit/test_assemble.cpp)
   * - 11
     - The setup budget adds settled clock-to-Q to a setup taken at the least
       D-to-Q
     - At the setup point clock-to-Q is still pushed out, so the setup slack is
       overstated by the push-out.
     - high
     - T_Cmax in the setup budget is the clock-to-Q at the setup point, written
       beside the library. T_Cmin stays settled (architecture, sections 4.4 and
       6.4). Case 1 of section 2 amends this rule.
     - The push-out is written in setup.csv and FlopPoint.SetupPointAtAnotherLoad
       holds it. The budget itself is not built yet (pending row
       olclocktree:budgets)
   * - 12
     - Pi hand calculation on a short ladder
     - A ladder of 100 lumped sections is itself 2.5 % off the continuous-line
       pi, so a 0.1 % bound fails on correct code.
     - low
     - A two-segment tree worked exactly, and a 1000-section ladder within
       0.5 % (architecture, section 5.3).
     - Pi.HandCalculationTwoSegments (1e-9), Pi.LadderOf1000SectionsIsUniformLine
       (0.5 %), and accuracy_pi_playback on n_root of every case

The two planted patches of findings 4 and 9 (interconnect delay halved, skew
halved) landed with accuracy_stage and accuracy_skew. The 5 ns table reach
of finding 7 is held by TimeCommand.RootSlewAtTheLastIndexIsTimed.

2. Second review
================

A second reading of the plan gave the five cases below. No simulation was run
for it. Each case holds for the plan, none of the parts concerned is built, and
the rule of each fix goes into the issue that builds the part. Cases 4 and 5 are
shown from the project's own data in section 3.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 35 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - T_Cmax ignores the Q load. setup.csv holds clock-to-Q at the setup point
       against CLK slew and D slew, at the search's own Q load only. A larger Q
       load in clock.toml makes the setup budget report a pass that is a fail.
     - high
     - Store the push-out (clock-to-Q at the setup point less the settled
       clock-to-Q at the same load). T_Cmax is the settled table value at the
       Q load of clock.toml plus the push-out.
     - setup.csv holds the push-out (SetupCsv.RowsMatchTheFlopRecord), and
       FlopPoint.SetupPointAtAnotherLoad shows at 20 fF, against the search's
       5 fF, that setup plus settled clock-to-Q plus push-out gives D-to-Q
       within 1 ps on each D edge. The budget hand calculation waits for the
       budgets, pending row olclocktree:review2:case1
   * - 2
     - T_Cmin is taken at the earliest sink, which need not have the least
       clock-to-Q. A sink with a slow clock slew has a larger clock-to-Q, and
       the hold slack is then overstated.
     - high
     - Evaluate the terms at the clock slew of every sink. The least
       clock-to-Q gives T_Cmin, and the largest values give T_Cmax, T_setup and
       T_hold.
     - Not built yet, pending row olclocktree:review2:case2
   * - 3
     - Under an inverting root, insertion delay includes half a period, which
       also widens the bounds of accuracy_path and accuracy_skew.
     - medium
     - Keep the time of the root edge apart from the delay and add it only
       when skew is formed. Insertion delay is reported, and both accuracy
       bounds are applied, without it.
     - Propagation.InvertedRootHoldsNoHalfPeriod on tree_inverted_root, and
       accuracy_path and accuracy_skew, which compare delays without the
       edge time and each sink's root edge apart
   * - 4
     - R_d from the delay slope can leave the Thevenin fit without a solution
       at heavy loads. A step through R_d already has a 20-80 % slew of
       1.386 R_d Ceff, which can exceed the table slew.
     - high
     - Cap R_d at 0.9 x slew / (1.386 x Ceff) before the fit, and test the fit
       at the largest table load of every driver on both edges.
     - thevenin_load.every_driver_at_its_largest_load: the cap binds at all 16
       points, and the driver pin, taken from the wire solver on the one
       capacitor, agrees with ngspice within 0.14 %
       (doc/delay_calculation.rst, section 6.2). Thevenin.CapBindsOnlyPastItsLimit
       tests each side of the cap. accuracy_stage holds the capped drivers
       of the tree cases (the 620 um branch of tree_long_branch) to the
       stage bench
   * - 5
     - Internal power subtracts the load's C V\ :sup:`2` on a falling output
       too, although the supply delivers it only on a rising output.
     - medium
     - Subtract C V\ :sup:`2` on rising outputs only. Check internal power on
       each edge, leakage and min_pulse_width at one point against a hand
       calculation or a second simulation.
     - InternalEnergy.FallingOutputKeepsTheLoad,
       PowerRun.InternalEnergyOfBothEdgesAgainstLongerRun,
       FlopPoint.QEnergyAgainstTwoClockEdges,
       PowerRun.LeakageOfEveryStateAgainstOperatingPoint (three fW states of
       nand2_1 are a listed miss, olclocktree:leakage_floor),
       FlopPoint.LeakageMatchesLongTransient and
       FlopPoint.PulseWidthWorksAboveAndFailsBelow

3. One-point runs
=================

3.1 Case 4, Thevenin resistance at the largest load
---------------------------------------------------

The figures below were computed from the build/char records of the
characterisation run of 2026-12-22,
build/char/hdll/sky130_fd_sc_hdll__clkbuf_2.rise.tsv and
build/char/hdll/sky130_fd_sc_hdll__clkbuf_2.fall.tsv. R_d is the delay slope
over the last load interval of the grid at the fastest and the slowest input
slew. The largest load stands for Ceff, which is the pure-capacitance case.

======  ======  ==================  ======  ============  ==========  ======  =======
Output  Input   Load interval       R_d     Step slew     Table slew  Step /  R_d cap
edge    slew    (fF)                (kohm)  1.386 R_d C   (ns)        table   (kohm)
                                            (ns)
======  ======  ==================  ======  ============  ==========  ======  =======
rise    5 ps     11.44 to 261.89    14.29   5.189         5.000       1.038   12.39
rise    5 ns     11.44 to 261.89    14.30   5.193         5.001       1.038   12.40
fall    5 ps    136.67 to 261.89     4.68   1.701         1.646       1.033    4.08
fall    5 ns    136.67 to 261.89     4.68   1.699         1.648       1.031    4.09
======  ======  ==================  ======  ============  ==========  ======  =======

On both edges and at both ends of the slew axis a step through R_d is already
3 to 4 % slower than the table slew, so no ramp duration can meet the table and
the fit has no solution. This confirms case 4. The rising grid has only three
loads, but the slope over the midpoint sample at 136.67 fF to 261.89 fF is also
14.29 kohm. The ratio exceeds 0.9 from 27 fF up on the falling edge and
exceeds 1.0 from 136.67 fF up on the rising edge, so the cap, not the slope,
sets R_d over the upper part of both tables.

3.2 Case 5, supply charge per output edge
-----------------------------------------

One ngspice run of the extracted sky130_fd_sc_hdll__clkbuf_2 used the combined
sky130A models (section ss) at -40 C, VPWR at 1.44 V, 100 fF on X and straight
input ramps of 100 ps 20-80 %, rising at 1 ns and falling at 13 ns. The VPWR
current was integrated over 12 ns from each input edge. The output delay and
slew were 1.646 ns and 1.936 ns rising, 0.832 ns and 0.643 ns falling.

The charge drawn from VPWR on each edge is compared below with C V = 144.0 fC
(C V\ :sup:`2` = 207.4 fJ). The plan rule subtracts C V\ :sup:`2` from
Q x VDD on both edges, and the fixed rule on the rising edge only.

=======  ============  ===========  ==============  ===================  ===================
Output   VPWR charge   Q x VDD      Q less load     Internal energy,     Internal energy,
edge     Q (fC)        (fJ)         share (fC)      plan rule (fJ)       fixed rule (fJ)
=======  ============  ===========  ==============  ===================  ===================
rise     148.97        214.52       4.97            7.16                 7.16
fall     7.70          11.09        7.70            -196.27              11.09
=======  ============  ===========  ==============  ===================  ===================

On the rising output the supply delivers C V plus about 5 fC of internal charge.
On the falling output it delivers 7.7 fC of internal and short-circuit charge,
about 5 % of C V, so the rule of the plan gives the falling edge an internal
energy of -196 fJ. This confirms case 5. Leakage was 4.3 pA with A low and
10.9 pA with A high, under 0.14 fC over either window, and is not subtracted.

4. Review of issue 5
====================

The pin capacitance window, the pi model, Ceff and the Thevenin driver of
issue 5 were given to one design reviewer with the requirements and the plan
alone. The reviewer ran its failing cases in ngspice on the written libraries
and the extracted netlists. Its four findings are listed below. The probe
cases are in tests/cases/stage_pin_dominated, stage_fast_edge and
stage_shielded.

.. list-table::
   :header-rows: 1
   :widths: 4 16 28 7 25 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - One pin capacitance per edge cannot match both the delay and the slew
       of a net whose load is mostly receiver pins
     - hd clkbuf_8 at a 200 ps rising input into 5 fF of wire and six hd
       clkinv_4: the pi is 1.7 % early in delay and 6.8 % slow in slew against
       the transistor-level loads. A 20 ps input into one clkinv_4 gives
       +5.4 % in slew.
     - high
     - None in issue 5. The candidate is a receiver capacitance for the delay
       (charge to the 50 % point) and one for the slew (50 to 80 %), tabulated
       against input slew, with a pi for each. It changes the written Liberty,
       which signoff and OpenSTA must read, and the Ceff iteration.
     - pi_playback_probe.receiver_dominated_root_nets, a listed miss under
       olclocktree:pi_playback_receivers
   * - R2
     - The pin capacitance holds only at its measuring point (158.1 ps, the
       table's middle load)
     - The hd clkinv_4 rising-input charge over its ramp is 7.59 fF at 10 ps,
       8.63 fF at 158.1 ps and 9.79 fF at 700 ps. The mixed-leaf root net
       rises in 355 ps (hd), where the written value is 7.6 % low.
     - medium
     - None in issue 5, for the reason of R1, whose fix tabulates the
       capacitance against slew. The committed root nets pass the playback on
       both edges (worst 1.35 %), because the pins are a quarter of their
       load.
     - accuracy_pi_playback (committed cases) and the 20 ps and 200 ps probes
       of R1
   * - R3
     - The table slew at the slew Ceff, and a Thevenin source fitted into the
       delay Ceff, misplace the driver pin's slew on a shielded net
     - hd clkbuf_8 at 200 ps into 1 mm of minimum-width met1 with four
       clkbuf_2 at the far end: the table slew at the slew Ceff is 10.2 %
       fast on the falling edge against the transistor-level run, while the
       pi itself plays back within 5 %. No Ceff up to the net's total reaches
       the slew.
     - high
     - The timer must take slews from the wire solver's waveform, and
       accuracy_stage must hold a shielded net. Both come with the MNA
       solver. The reviewer's second proposal, Ceff from the Thevenin's own
       waveform, is untested.
     - ceff_probe.shielded_net_against_transistor_level, a listed miss under
       olclocktree:ceff_shielded; accuracy_stage, pending row olclocktree:mna
   * - R4
     - With the AC cross-check missed, no test held the pin capacitance to
       its use
     - The AC comparison of hdll clkbuf_2 misses by 11.6 % and 21.5 % and
       stands on the pending list as olclocktree:pincap_ac.
     - low
     - Stage-level probes with transistor-level receivers were added at 20 ps
       and 200 ps (R1).
     - pi_playback_probe.receiver_dominated_root_nets


5. Review of the amended plan
=============================

One reviewer read the amended plan with the drafts of the solver, tree timing
and budget work, and reported five faults. The plan was changed for each. The
two that this work builds on (19 and 20) are covered below, and the others wait
for their parts.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 33 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - On the mixed hd tree at 20 ns, hold was charged the 9.91 ns marked skew
       between sinks on opposite edges, and a path from a buffered to an
       inverted sink was given 10.09 ns where it has 9.91 ns.
     - high
     - Budgets per ordered pair of edge groups with their own windows
       (architecture, section 6.4).
     - Not built yet, pending row olclocktree:budgets
   * - 19
     - The kit's hold for D falling is -2.946 ns at CLK 10 ps and D 5 ns,
       outside a fixed -2 to +2 ns bracket, so dfxtp_1 would drop out.
     - high
     - Each bracket is the full D ramp plus the full CLK ramp plus 1 ns on
       either side of the clock's 50 % crossing.
     - Bisection.LargestSlewsBracketReachesNegativeHold (the bracket at two
       5 ns ramps holds -2.95 ns), FlopPoint.SearchesReturnValuesAndNegativeHolds
       (hold for D falling -2.76 ns at D 5 ns), FlopPoint.HoldPerEdge, and
       signoff arcs on hd
   * - 20
     - T_setup and T_Cmax are maxima over the D edges taken apart, so no
       single D edge meets their sum within 1 ps.
     - medium
     - The setup-point test runs per D edge against that edge's own setup,
       settled clock-to-Q and push-out.
     - FlopPoint.SetupPointAtAnotherLoad, per D edge at 20 fF (1607.69 ps
       against 1607.42 ps rising, 1597.68 ps against 1597.72 ps falling)
   * - 21
     - The CI budget left out the faulted reruns.
     - medium
     - Reference results are kept by deck hash (architecture, section 10).
     - The stage benches keep their ngspice output in build/reference
       under a hash of the deck and of every file that it includes, paths
       replaced by content (src/spice/cache.cpp).
       stage_bench_cache.reruns_only_a_changed_deck_or_netlist and the
       ResultCacheKey and ResultCacheRun tests count the runs. In signoff's
       copy the wire_delay_half fault read back all 44 benches of hd and
       simulated none, and took 8 s with its rebuild
   * - 22
     - The solver's doubled window could never be reached.
     - low
     - Part of the solver plan.
     - TransientWindow.ShortWindowNamesNetAndPin,
       TransientWindow.JustPastUpperCrossing and
       TransientWindow.SourceNodeShortWindow

6. Review of issue 10
=====================

The plan for the flip-flop, the NANDs, power and the Yosys test was given to
one design reviewer with the requirements alone. The reviewer ran its cases
in ngspice on the extracted dfxtp_1 and read the kit's hd tables for signs and
orders. Its five findings are below. Three of them changed the build before it
landed.

.. list-table::
   :header-rows: 1
   :widths: 4 16 28 7 25 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The CLK to Q energy counted the clock's own energy twice
     - At CLK 10 ps and 0.5 fF a clock edge that flips Q draws about 24 fJ
       from VPWR and one that leaves Q alone about 12 fJ. STA adds the CLK
       pin's own internal_power on every edge, so a flip would read 52 % high.
     - high
     - The Q arc is the clock-to-Q run's energy less the CLK energy with Q
       unchanged at the same CLK slew, which is measured over the clock-to-Q
       tables' own slew axis, so nothing is interpolated.
     - FlopPoint.QEnergyAgainstTwoClockEdges (3.4 % rising, 3.2 % falling
       against a deck of two clock edges) and AssembleFlop.ClockToQArcPowerAndLimits
   * - R2
     - The D pin's energy depends on the CLK level
     - At D 10 ps the D edges draw 8.3 and 10.7 fJ with CLK low and 0.002 and
       3.65 fJ with CLK high.
     - medium
     - Two internal_power groups on D, with when "!CLK" and when "CLK".
     - AssembleFlop.DataPowerPerClockLevel and WriteLiberty.DataPowerPerClockLevel
   * - R3
     - A sign check cannot catch the hold edges swapped
     - Every hold at CLK 10 ps is negative on both edges.
     - medium
     - The hold's edge is the D edge after the clock. The test requires, as
       in the kit, hold for D falling at least 0.5 ns below hold for D rising
       at D 5 ns. At D 10 ps the two edges are within 6 ps of each other here
       (-0.087 ns rising, -0.081 ns falling) while the kit has -0.069 and
       -0.165 ns, so no order is asserted there.
     - FlopPoint.HoldPerEdge
   * - R4
     - The setup-point test passes for any setup value
     - D-to-Q is the offset plus clock-to-Q at any offset, so the 1 ps
       comparison only holds the push-out's bookkeeping.
     - medium
     - The test also requires D-to-Q at the setup less and plus 20 ps to be
       longer than at the setup, per D edge.
     - FlopPoint.SetupPointAtAnotherLoad (rising 1610.11 and 1609.64 ps,
       falling 1615.75 and 1603.67 ps, against 1607.69 and 1597.68 ps)
   * - R5
     - A 0.5 ps stop is finer than the least D-to-Q can resolve
     - Near the minimum D-to-Q curves at about 6 per ns, so 0.5 ps of lead
       moves it by under 1 fs and the returned setup can scatter by a few ps.
     - low
     - None. The stop is the specification's. The scatter is bounded by R4's
       check of 20 ps either side. A constraint under 1.7 ps in magnitude
       cannot be shown disturbed at 30 % short by a 0.5 ps search, and none
       of the written ones is that small.
     - FlopPoint.SetupPointAtAnotherLoad

The reviewer also found the flip-flop's leakage from a short transient
unusable. The same fault was found here first: the mean VPWR current from 8
to 12 ns after the state was set read 2.06 nA, against 0.52 pA at the end of a
1 ms transient. Each state is now taken at an operating point started from
node sets at the transient's final voltages (FlopPoint.LeakageMatchesLongTransient).

7. Review of issue 19
=====================

The plan for fault rebuilds through ccache and for warm-started flip-flop
searches was given to one design reviewer with the requirements alone. The
reviewer built a small CMake project through ccache 4.11.2 in copied trees,
ran the planned bisection and golden section beside today's on fake outcomes
and a D-to-Q curve with 0.03 ps ripple, and ran two ngspice decks to see
whether a probe depends on its deck. Its eight findings are below.

.. list-table::
   :header-rows: 1
   :widths: 4 16 28 7 25 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A build with debug information misses in every copy
     - RelWithDebInfo: 5 misses of 5 in a copy without a patch, because
       ccache hashes the working folder when -g is given.
     - medium
     - The launcher sets CCACHE_NOHASHDIR=1. The project builds Release, so
       the case does not arise in CI.
     - FaultRebuild.RecompilesOnlyThePatchedFiles (Release only)
   * - R2
     - A launcher written with spaces is one command name
     - make stops with "env CCACHE_DIR=... ccache: not found".
     - low
     - The launcher is passed as a CMake list (env;CCACHE_DIR=...;ccache).
     - FaultRebuild.RecompilesOnlyThePatchedFiles
   * - R3
     - Every build now needs ccache
     - A host without ccache cannot build.
     - medium
     - None. ccache is a Debian package that .ci/run installs and the README
       lists, and configure stops with a message naming it. An optional
       cache would let a host lose the fault budget without a word.
     - .ci/run
   * - R4
     - The rebuild test counts only .cpp files and copies the statistics
     - A header patch recompiles every file that includes it, against an
       expected count of none. The copied cache carries the original's
       counters.
     - medium
     - The counters are zeroed in the copy before the rebuild. Every fault
       of tests/faults patches one .cpp file. A header patch fails the test
       and names each file that was compiled, so the rule must then be
       extended. The test takes 27 s on 6 cores.
     - FaultRebuild.RecompilesOnlyThePatchedFiles
   * - R5
     - A probe's result may depend on its deck mates
     - In the reviewer's deck a second chain switching in the same
       transient moved a delay by 0.34 ps.
     - high
     - None needed. Every probe of a search deck is a transient of its own
       after the one before it is destroyed, and no other circuit switches
       in it. The dfxtp_1 record came out the same byte for byte with one
       deck a grid point, one deck a CLK slew row, and the round shared over
       2 and over 6 workers.
     - FlopPoint.WarmStartMatchesTheFullBrackets, FlopSearches.WarmGridWithinTheStopOfTheFullBrackets
   * - R6
     - The warm golden section saves little
     - With a right prediction, 17.0 probes against 17.0 for a 320 ps
       distance above the capture limit.
     - medium
     - None. The golden section must keep its probe sequence, because the
       least D-to-Q is flat to 0.05 ps over about 8 ps (measured at CLK and
       D 10 ps). On the grid the setup searches took 275 probes against 359.
     - .ci/run characterise step
   * - R7
     - The run count falls mostly by packing probes into fewer decks
     - The warm order raises the lockstep rounds from 42 to about 100, with
       at most 3 decks a round.
     - medium
     - Agreed, so the datasheet gives probes and 2-core seconds beside runs.
       The plan's deck a CLK slew row was replaced by a round shared over the
       workers by transient length, which keeps both cores of a 2-core host
       busy in every round.
     - doc/flipflop_and_power.rst section 2.4
   * - R8
     - The ngspice test barely exercises a warm start
     - The D 5 ns point starts from D 10 ps with a half width of 4.16 ns and
       skips 2 halvings. No three-neighbour point is tested. An outcome that
       flips twice gives a different result with no restart.
     - low
     - FlopSearches.WarmGridWithinTheStopOfTheFullBrackets compares every
       grid point of the characterisation, four of them taken off three
       neighbours, with the committed full-bracket record. The datasheet
       states that both proofs rest on one change of outcome along the
       bracket and one least D-to-Q.
     - FlopSearches.WarmGridWithinTheStopOfTheFullBrackets

The reviewer also found three requirements missing from the plan: each
fault's time in .ci/run, the copy of the supply-corner limits from the lock,
and the install of ccache in .ci/run. All three landed with the change.

8. Review of issue 11
=====================

The plan for the wire solver, the stage benches kept by hash, accuracy_solver,
accuracy_stage and the halved-interconnect fault was given to one design
reviewer with the requirements alone. The reviewer rebuilt the solver's
trapezoidal stepping in numpy on the 16 kept RC decks (within 0.002 ps of
ngspice), reran the 620 um branch's bench with a ten times smaller time step
(0.04 ps on its interconnect delay) and applied the planted patch. Its nine
findings are below.

.. list-table::
   :header-rows: 1
   :widths: 4 16 28 7 25 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - accuracy_solver bounds the crossing from the input, not the wire
     - 0.5 % of a 0.5 to 1 ns crossing is 2.4 to 5.3 ps, against wire delays
       of 1.5 to 2 ps, so a solver that drops the wire passes 12 of 16 nets.
     - high
     - Each load pin's delay from the driver pin is compared too, within the
       same 0.5 % or 0.5 ps. The root port's net of each case was added, so
       32 nets are compared.
     - accuracy_solver.largest_net_of_every_case
   * - S2
     - Only one pin can catch a halved wire delay
     - Every interconnect delay of the benches is 0.3 to 2 ps except the far
       sink of the 620 um branch (14.9 ps). A regenerated shorter branch would
       leave the fault uncaught without a word.
     - medium
     - accuracy_stage requires that the longest interconnect delay of the
       benches is long enough for a halved one to miss 5 % or 2 ps. No second
       planted fault on short nets: the delay from the driver pin in
       accuracy_solver (S1) now bounds short wires at 0.5 ps.
     - accuracy_stage.every_stage_hd, accuracy_stage.every_stage_hdll
   * - S3
     - A net without resistors cannot be timed
     - The solver collapses it to the root node, and the load pins are not
       found.
     - medium
     - The solver now keeps each load pin of such a net as an alias of the
       root. The reduction before it refuses the net, naming the floating
       pin, as the RC checks' floating rule of architecture section 5.2 does,
       so such a net never reaches the solver or the bench.
     - StageSolve.NetWithoutResistorsIsRefusedWithThePinNamed,
       NetworkFromSpef.NetWithoutResistorsIsOneNode
   * - S4
     - The key leaves out the simulator
     - After an ngspice upgrade the kept results of the old build are read
       back.
     - medium
     - What ``ngspice -v`` prints is part of the key. The binary's path and
       time are not, because the copy of signoff runs the same binary.
     - No test changes the simulator. ResultCacheKey tests cover the deck
       and include parts of the key
   * - S5
     - The largest-load test never checks that the cap binds
     - A driver whose fit is not capped at its largest load would pass without
       testing the capped regime.
     - medium
     - The test now requires the cap to bind at every point. It binds at all
       24.
     - thevenin_load.every_driver_at_its_largest_load
   * - S6
     - The stage bench is driven by the solver's slew
     - A slew error just under 5 % at one level moves model and bench alike
       at the next, and the insertion delay error is never measured.
     - medium
     - None in this issue. Each stage is compared at one input slew, as the
       requirement asks. The whole-tree run of accuracy_path measures the
       chained error.
     - accuracy_path.every_case_hdll and accuracy_path.every_case_hd
       (doc/tree_timing.rst, section 5.1)
   * - S7
     - The ideal source is never compared at a useful bound
     - accuracy_stage holds the root port's nets to the 2 ps floor, while
       their wire is 0.4 to 0.8 ps.
     - low
     - The root port's net of every case is in accuracy_solver (S1).
     - accuracy_solver.largest_net_of_every_case
   * - S8
     - Reuse in the fault copies is never checked
     - A miss would simulate 44 benches again, about 25 s on 2 cores, without
       a word.
     - low
     - .ci/run prints the simulated and kept count of each fault's run beside
       its time. A miss costs time and not a result, so it does not fail CI.
     - .ci/run fault lines
   * - S9
     - The bench's run ignores the net's own delay
     - A long net would end with a failed measure rather than a window error.
     - low
     - The run lasts 10 times the net's largest Elmore delay longer.
     - accuracy_stage (every figure measured)


9. Review of issue 12
=====================

The plan for tree timing, the skew report, the whole-tree bench,
accuracy_path, accuracy_skew and the two skew faults was given to one design
reviewer with the requirements alone. Its twelve findings are below, with
the change taken for each. Finding T3 was checked by applying the planted
patch, under which Skew.UnequalArrivalsInBothOrdersGiveTheSameSkewAndNames
fails on the skew's value.

.. list-table::
   :header-rows: 1
   :widths: 4 16 28 7 25 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - On mixed leaves accuracy_skew bounds no skew
     - Buffered sinks at 700 and 712 ps and inverted sinks at 610 and
       618 ps in the bench against 700 and 740 ps and 600 and 630 ps in the
       timer: with the edge time removed both are near -80 ps and pass,
       while each group's skew is three times off.
     - high
     - The summary holds the skew and named sinks of each root edge's
       group. The report prints them on a mixed tree, and accuracy_skew holds
       each group's skew and names to the bench with the same bound.
     - accuracy_skew.every_case_hdll, accuracy_skew.every_case_hd,
       Skew.MixedLeavesTakeSkewFromCaptureTimes,
       Report.RowsOfBothKitsSideBySide
   * - T2
     - The name check never fires
     - Every leaf's sinks sit on a symmetric H and tie within 2 ps, so a
       timer that names the latest sink in both places passes.
     - high
     - tree_inverted_root was reshaped so that its latest and earliest sinks
       each lead the next clearly. accuracy_skew fails when no case of a kit
       compares a latest or an earliest name, and in every case the timer's
       named sink must lie within the skew bound of the bench's.
     - accuracy_skew.every_case_hdll, accuracy_skew.every_case_hd
   * - T3
     - The order test does not catch the swap
     - Arrivals of 700 and 730 ps give -30 ps in both orders under the swap.
     - medium
     - None needed. The test asserts the skew's value and both names in each
       order, not only that the orders agree.
     - Skew.UnequalArrivalsInBothOrdersGiveTheSameSkewAndNames
   * - T4
     - The 2 ps floor hides the faults on balanced cases
     - A bench skew of 0.4 ps passes a swapped or halved skew.
     - medium
     - accuracy_skew fails unless some case of each kit has a bench skew
       above 8 ps, four times the floor.
     - accuracy_skew.every_case_hdll, accuracy_skew.every_case_hd
   * - T5
     - The root slew's thresholds are not pinned
     - A ramp taken 0 to 100 % over the root slew moves every sink alike,
       which skew cancels and 10 % of the path hides.
     - medium
     - None needed in the code, because the timer's ramp and the bench's PWL
       both take the libraries' 20 and 80 % thresholds. The root cell's
       input slew is compared with the bench's in every case.
     - tree_drivers.every_driver_input_both_kits
   * - T6
     - A sink that the traversal does not reach drops out
     - A dfxtp_1 clocked from a second port is not timed.
     - medium
     - None. A flip-flop on another port's net is a sink of another clock,
       and the timer times the net of clock.toml's root port. Every sink that
       the tree reaches must have an arrival after both root edges.
     - Propagation.SinkDelayIsTheSumOfItsStages
   * - T7
     - The failed-stage tests do not prove their cause
     - Any exit other than 0 passes, and a slew at exactly the last index is
       not tried.
     - medium
     - Both tests match the lookup's message, and a root slew of exactly the
       last index (5 ns) is timed. A Ceff iteration at its step limit throws
       (Ceff.StepLimit). A failure on one root edge takes the same path as on
       both and is named with its edge.
     - TimeCommand.RootSlewPastTheTableStopsWithNoReport,
       TimeCommand.BranchPastTheTableStopsWithNoReport,
       TimeCommand.RootSlewAtTheLastIndexIsTimed
   * - T8
     - A period too short for the tree is not seen
     - At a 2 ns period the leaf edges of an hdll tree are not complete
       when the next edge arrives, yet both timer and bench settle each edge.
     - medium
     - A load pin whose delay from the driver's input plus its slew does not
       end within the shorter half period stops the run. The pulse width at
       the sinks against min_pulse_width belongs with the budgets.
     - TimeCommand.HalfPeriodShorterThanAStageEdgeStops
   * - T9
     - Parts of the issue are not in the plan
     - The benchmark, the progress line, this record and the pending rows.
     - medium
     - All are built. The benchmark simulates into a cache folder of its own,
       so it times ngspice and not a read of a kept result.
     - tree_benchmark.h16_timer_against_its_whole_tree_run,
       Propagation.OneProgressLinePerLevelAndRootEdge
   * - T10
     - Kept results may be stale or missing
     - A changed netlist or model under an unchanged deck.
     - low
     - None needed. The key covers every included file, the .spiceinit and
       ngspice's version (finding S4). A fault copy carries build/reference,
       and a missing result is simulated, never skipped.
     - ResultCacheKey tests, the skew_swap and skew_half faults
   * - T11
     - At duty 0.5 a wrong edge time cannot be seen
     - Period times (1 - duty) gives the same capture times.
     - low
     - The falling-edge and mixed-leaf hand calculations are at duty 0.4.
     - Skew.FallingRootEdgeAddsItsTimeToTheCaptureTimeOnly,
       Skew.MixedLeavesTakeSkewFromCaptureTimes
   * - T12
     - The bench's step and initial state are not set
     - A coarse step moves crossings by about 1 ps, and a latch left at its
       metastable point changes the first window.
     - low
     - The largest step is the fastest expected slew over 40, and halving it
       in the h16 hdll deck moved no delay by more than 0.054 ps and no slew
       by more than 0.049 ps. Every measured pin is checked against its rail
       at the end of each hold. The flip-flops' Q is not checked, because
       only the CLK pins are measured.
     - tree_timing.rst, section 5.6

10. Findings 29 to 31
=====================

The review of the plan that followed issue 12 gave the three findings below
against built parts. Issue 30 took the change for each. Every unit test named
here was run on the code before the change, and each failed there, except the
cases that sit at a limit (a Liberty nesting of exactly 64 levels and a
resistor of exactly 1e-6 ohm). The routed fixture of finding 31 came with
issue 31, whose review is section 11.

.. list-table::
   :header-rows: 1
   :widths: 4 16 28 7 25 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 29
     - Planted faults compiled everything under signoff's locale
     - A copy built with LANG and LC_ALL set to C.UTF-8 missed all 39
       compilations, and the ten faults took 1,098 s on two cores.
     - high
     - The compiler launcher in the Makefile sets LANG, LC_ALL, LC_CTYPE and
       LC_MESSAGES to C, so the cache key no longer holds the caller's
       locale. The test builds its copy under a locale that is neither the
       caller's LANG nor its LC_ALL (POSIX under C.UTF-8).
     - FaultRebuild.RecompilesOnlyThePatchedFiles, and the per-fault times
       of .ci/run (README, section 7)
   * - 30
     - The skew bound was wider than the class it belongs to
     - 2 ps or 25 % passes a timer 164 ps off on tree_long_branch.
     - medium
     - 2 ps or 10 % of the bench's skew, for the whole tree and each root
       edge's group, and the skew faults' expected text with it.
     - accuracy_skew.every_case_hdll, accuracy_skew.every_case_hd, the
       skew_half and skew_swap faults of both signoff configurations
   * - 31
     - Bad input was accepted or timed without a word
     - period_ns = inf timed to a skew of -nan; a buffer or flip-flop with
       an open A or CLK pin dropped out of tree_h16 (12 and 15 sinks);
       time and reduce never ran check's rules; a failed case lookup left
       the old skew.rpt; 20,000 nested Liberty groups overflowed the stack;
       a SPEF value 0x10 read as 16 ohm; 0 and 1e-200 ohm were reduced;
       reduce --slew -1, 0 and nan fell back to the root slew; findings and
       netlist differences named no file or line.
     - high
     - Each is refused with its file, line and cause, and leaves no report
       of an earlier run. clock.toml values must be finite. An open input
       of a tree cell or an open clock pin of a sink stops the tree build.
       time and reduce run every RC rule first, and leave out only the
       layer rule when no route file is there, saying so on the console
       and in skew.rpt. Liberty groups nest at most 64 deep. Numbers are
       decimal only. Resistors below 1e-6 ohm are refused. Both kits'
       trees must reach the same sinks, and a root_port that is no port is
       reported at clock.toml's line.
     - clock_file.infinite_and_nan_values_fail_naming_file_line_and_key,
       clock_file.range_errors_name_the_line,
       ClockTreeTest.OpenBufferInput, ClockTreeTest.MissingInverterInput,
       ClockTreeTest.OpenSinkClock,
       ClockTreeTest.KitTreesWithDifferentSinksNameFileAndSink,
       TimeCommand.FailedCaseLookupLeavesNoEarlierReport,
       TimeCommand.SpefThatFailsTheRcCheckIsNotTimed,
       TimeCommand.LayerRuleLeftOutWithoutARouteFile,
       TimeCommand.InfinitePeriodIsRefusedAndFiniteIsTimed,
       TimeCommand.RootPortThatIsNoPortNamesClockToml,
       TimeCommand.KitNetlistsWithDifferentSinksNameFileAndSink,
       ReduceCommand.SlewNotAboveZeroIsRefused,
       ReduceCommand.ZeroOhmResistorIsRefusedByTheRcCheck,
       LibertyReader.NestingAtTheLimitIsRead,
       LibertyReader.NestingOnePastTheLimitFails,
       LibertyReader.TwentyThousandLevelsFail, ParseNumber.OtherFormsRefused,
       Spef.HexNumbersFail, LibertyReader.HexNumbersFail,
       ReadHeader.HexNumberFails, LefArea.HexSizeFails,
       RcCheck.ResistorBelowFloor, RcCheck.ResistorAtFloorPasses,
       RcCheck.SpefFindingsNameFileAndLine,
       RcCheck.RouteFindingNamesRouteFileAndLine

11. Review of issue 31
======================

The plan for routed input (section 14 of the architecture) was given to one
design reviewer with the requirements alone, together with a snapshot of the
code at commit 002cbce. The reviewer ran each failing case below against
that snapshot, most of them as edits of the fixture flow_shift. The change
taken for each is given beside it.

.. list-table::
   :header-rows: 1
   :widths: 4 16 28 7 25 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A clock buffer with an open output drops its sinks
     - The leaf buffer clkbuf_1_1__f_clk with ``.X()`` while the SPEF keeps
       its net and ten sinks: the buffer became a dummy load and the run
       reported 14 sinks with exit 0.
     - high
     - A clock pin, or an input of a cell that reaches one, on a net that
       nothing drives stops the tree build. The output of a dummy load must
       drive no pin in the SPEF either.
     - ClockTreeTest.ClockNetThatNothingDrives,
       RoutedFixture.LeafWithAnOpenOutputStopsTheRun,
       RoutedFixture.DummyOutputOnASpefNetWithPinsStopsTheRun
   * - R2
     - Dummy loads that CTS takes from the kit are refused
     - The fixture's flow without -dont_use_dummy_load put
       sky130_fd_sc_hd__bufinv_16 on a leaf net, a cell that no written
       library holds.
     - medium
     - None in this issue. The pin capacitance of such a cell must come
       from the project's own runs, never from the kit's table, so the run
       stops naming the instance, cell and pin, and the miss stands on
       signoff/pending as olclocktree:load_cells.
     - RoutedFixture.KitDummyLoadAndAntennaDiodeAreTimed (a listed miss)
   * - R3
     - Antenna diodes on a clock net are refused
     - OpenROAD-flow-scripts writes 6_final.v without physical-only cells,
       so sky130_fd_sc_hd__diode_2 stays in the SPEF alone.
     - medium
     - As R2, under the same pending row.
     - RoutedFixture.KitDummyLoadAndAntennaDiodeAreTimed (a listed miss)
   * - R4
     - A root net named otherwise in the SPEF loses its root node
     - ``assign clk_int = clk`` with the SPEF net named clk_int and
       ``*P clk``: binding passed, then timing stopped with no file or line.
     - medium
     - The root stage keeps the port as its driver node when it is bound
       to a SPEF net of another name.
     - RoutedFixture.RootNetWithAnotherSpefNameTimesTheSame
   * - R5
     - A SPEF with another delimiter fails late
     - ``*DELIMITER |``: the RC checks passed, then timing stopped on a
       load pin with no file or line.
     - medium
     - The last unescaped delimiter of every node name is read as ':'.
     - Spef.OtherDelimiterReadsAsColon,
       RoutedInput.SpefWithAnotherDelimiterTimesTheSame
   * - R6
     - An output port joined to the root clock is refused with a false cause
     - ``assign clk_out = clk``: the SPEF's ``*P clk_out`` was reported as
       missing from the netlist.
     - medium
     - A port other than the root input that an assign joins to a clock
       net stops the run as a clock leaving the module.
     - ClockTreeTest.ClockLeavingThroughAnAssignedPort,
       RoutedFixture.RootLeavingThroughAnOutputPortStopsTheRun
   * - R7
     - The reader's comment contradicts its ranking of a constant
     - verilog.hpp said that a port tied to a constant is refused, and the
       code reads an output tied to one.
     - low
     - The comment gives the ranking that the code uses.
     - VerilogReader.OutputTiedToAConstant, VerilogReader.RefusedAssigns
   * - R8
     - The pending list and this record called the fixture unbuilt
     - signoff/pending held olclocktree:flow_shift at the snapshot.
     - low
     - The row was dropped after the snapshot, and section 10 points here.
     - No test; signoff/pending as committed holds no such row
   * - R9
     - ``*BUS_DELIMITER`` was read and dropped
     - ``*BUS_DELIMITER <>`` with the clock net cn<0>: the run stopped with
       "clock net cn[0] is not in SPEF".
     - low
     - Other brackets read as [ ], and a bus delimiter without a closing
       bracket is refused.
     - Spef.OtherBusBracketsReadAsSquare
   * - R10
     - An install without the written libraries succeeded
     - ``cmake --install`` before ``make lib`` exited 0, and the installed
       ``time`` then could not open its library.
     - low
     - The install checks for both written libraries before it installs
       anything, and stops otherwise.
     - Install.WithoutTheWrittenLibrariesFails

12. Review of issue 38
======================

The refinement of dfxtp_1's constraint grids (doc/flipflop_and_power.rst,
section 2.2) was given to one design reviewer with the requirements alone,
together with a snapshot of the code at its first draft. The reviewer read
the code and built two small programs against src/char/grid.cpp, and ran no
simulation. The fault that the change mends is the first row.

.. list-table::
   :header-rows: 1
   :widths: 4 16 28 7 25 20

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F38
     - Constraints missed between fixed grid points
     - At CLK 0.5 ns, D 0.3 ns the flop lost its value at the written
       hold; setup missed by up to 127 ps.
     - high
     - Grids refined (section 2.2).
     - accuracy_constraints.*
   * - R1
     - Judging middles at the full bound lets a bend pass
     - A pulse width of 400 ps plus 0.2 times the slew up to 500 ps and a
       slope of 0.5 above stopped at three points, 15 % off at 510 ps.
     - high
     - None in the split rule. A run that split at half the bound, as the
       driver tables do, still missed after seven passes with its setup
       grid at 10 by 10 points, largely where setup and hold cross zero and
       1 ps is twice a search's stop. Refinement splits at 5 % or 2 ps less
       the search's stop, with quarter points where a middle shows half
       that and every eighth of a pulse interval, so a bend between judged
       points can still miss.
     - FigureGrid.MissJustPastFivePercentOfTheLeastEndSplits; the named
       points of accuracy_constraints, which refinement never searched
   * - R2
     - The gate repeats the searches that refinement accepted
     - Its middles and centres are the points of the last pass, started
       from the recorded results, and push-out was not judged.
     - high
     - None for the middles and centres, which the issue sets and which
       the gate judges with the searches that refinement recorded there. A
       search at each of them in CI would take longer than the whole CI
       run. The named points are searched afresh on their full brackets,
       one recorded point of each table is searched again and must give
       its recorded result, the flop runs at the written hold and pulse
       width at every point, and push-out is held to setup.csv. Every
       recorded search is judged against the written table, and points
       between judged points are searched afresh only where a fault report
       named them.
     - accuracy_constraints.*
   * - R3
     - A stale or unrefined committed record is accepted
     - A record of a looser rule, or a 3 by 3 record without search lines,
       passed while its first grid agreed.
     - high
     - Each committed grid is rebuilt from its search lines and must pass
       the split rule, its table values must equal its searches, and its Q
       load must match. A deck or netlist change is caught only where it
       moves a first-grid value by more than 0.5 ps.
     - TakeCommitted.RecordThatFailsRefinementIsRefused,
       TakeCommitted.MissingPointTableOrOtherCellFails
   * - R4
     - A capped grid threw while its tables were written
     - With the CLK axis at 12 points and both axes missing, refine() split
       the D axis, whose new points were never searched.
     - medium
     - A miss on an axis at its cap ends refinement with neither axis
       split, and a missed grid writes no table. The path through
       characterise itself is not run by any test.
     - FigureGrid.CapOnOneAxisSplitsNeither
   * - R5
     - The warm-start test compared two committed files
     - In CI build/char holds the committed tables, and the full-bracket
       fixture was the old 3 by 3 one.
     - medium
     - The fixture is rewritten by ``--full-brackets`` over the refined
       grids and every search. CI's fresh first grid is held to the
       committed record by ``make char``, and that record to the fixture by
       the test.
     - FlopSearches.WarmGridWithinTheStopOfTheFullBrackets
   * - R6
     - The check at the written hold is weaker than the hold
     - A clock-to-Q 15 % above settled at the written hold passes it.
     - medium
     - None. The check is for a lost value, as the issue asks, and the
       hold's own definition is held by the 5 % or 2 ps comparison.
     - accuracy_constraints.flop_keeps_the_captured_value_at_the_written_hold
   * - R7
     - Setup and push-out apart are ill-conditioned
     - D-to-Q is flat over several ps about the setup point, so the lead
       can wander while their sum holds.
     - medium
     - The issue names both figures. The 5 ps step of the setup probes
       makes D-to-Q smooth, and both are judged.
     - The setup grids' worst misses in doc/flipflop_and_power.rst
   * - R8
     - CI time and hints lost to the Liberty's ns indices
     - An index read back from ns need not equal the record's seconds, and
       a search without its hint costs a full bracket.
     - medium
     - Points match the record to 1e-9 of themselves and then take the
       record's own point. CI was timed on two cores (README, section 7).
     - accuracy_constraints.recorded_searches_reproduce
   * - R9
     - Predicted intervals were centred on the mean of the corners
     - Corners of 100, 100, 100 and 900 ps gave an interval that left out
       900 ps.
     - low
     - The interval is centred between the least and greatest corner. A
       warm start still never probes the full bracket's ends, as before
       this change.
     - FlopSearches.WarmGridWithinTheStopOfTheFullBrackets
   * - R10
     - Stale notes, and setup.csv edges on grids of their own
     - After the committed tables were taken the notes still named a 3 by 3
       grid, and read_setup_csv accepted an edge with a point missing.
     - low
     - The committed record's grid notes replace the fresh ones, and each
       cell and D edge of setup.csv must form a full grid.
     - ReadSetupCsv.EachEdgeOnItsOwnGrid,
       ReadSetupCsv.EdgeWithAPointOfItsGridMissingThrows
   * - F41
     - Setup and hold missed 2 ps where they change sign
     - Setup D fall at CLK 5 ns, D 1.7989 ns: table -0.01 ps, search 3.19
       ps.
     - high
     - Least bound inside each interval; crossings searched.
     - accuracy_constraints.*,
       FigureGrid.ZeroCrossingJustPastTheFloorLessTheStopSplits
   * - F49
     - Misses between judged points
     - Low pulse width at CLK 0.35 ns: table 1003.1 ps, search 945.5 ps.
     - high
     - Stop taken off the bound; quarter points; pulse eighths; push-out
       keeps the full bound.
     - accuracy_constraints.between_judged_points,
       accuracy_constraints.every_recorded_search,
       FigureGrid.PushOutIsNotJudgedAtQuarterPoints
