.. ----------------------------------------------------------------------
.. tree_timing.rst: propagation, skew, insertion delay and the whole-tree bench
.. ----------------------------------------------------------------------

=======================
Tree timing datasheet
=======================

A clock net is timed in both kits from the written libraries in build/lib,
both of them loaded in every run because the sinks of the hdll trees are hd
dfxtp_1. Each stage is a driver cell and its net, reduced to a pi model,
iterated for Ceff, written as a Thevenin source and solved by the wire
solver (doc/delay_calculation.rst). The root edges rise and fall are each
propagated through every stage in level order, and every sink keeps its
delay after both.

1. Propagation
==============

The root port's net is driven by an ideal ramp whose slew, between the
libraries' lower and upper slew thresholds (20 and 80 %), is clock.toml's
root slew, and whose middle-threshold crossing is time zero. Every other
stage is driven at the slew that its parent's transient gives at the
driver's input pin. An inverting arc swaps the net's edge. A load pin's
delay is the delay at the driver's input plus the stage's cell delay and
interconnect delay to that pin.

A run stops with the kit, the root edge and the stage named, exits 1, and
writes no report in these cases:

- a cell that no library holds, a net with no driver or two, or an
  instance reached twice (the tree reader)
- a lookup outside a table, a Ceff iteration or Thevenin fit that does not
  settle, or a transient that does not complete
- a sink without an arrival after either root edge
- a load pin whose edge (its delay from the driver's input plus its slew)
  does not end within the shorter half period, because the next edge
  would then reach the driver before this one is complete

2. Capture edge, skew and insertion delay
=========================================

A sink captures on the edge that its cell's ff group names in clocked_on
(the rising edge of CLK for dfxtp_1). Its root edge is the one after which
that edge reaches its pin, and its delay is taken from that root edge. A
sink fed by the falling root edge is marked, and its capture time is its
delay plus period times duty.

=================  ==========================================================
Figure             Definition
=================  ==========================================================
insertion delay    least and greatest delay over the sinks, no edge time in it
skew               latest capture time less the earliest
latest, earliest   the sinks of the greatest and least capture time
group skew         within the sinks of one root edge, latest delay less earliest
=================  ==========================================================

When the sinks capture on both root edges, the skew holds the falling
edge's time, so the report adds each root edge's group with its own skew
and named sinks. Ties go to the sink that comes first in the tree's order.

3. Report
=========

`olclocktree time CASE` writes skew.rpt and skew.csv into build/time/CASE.
skew.rpt gives the case, corner, root slew, period, duty, libraries and
command, then one row a sink with these columns for hdll and then hd.

==========  ===============================================================
Column      Contents
==========  ===============================================================
edge        root edge of the capture edge, with * when it is the falling one
delay       from the root edge's middle crossing to the capture edge, ps
capture     delay plus the root edge's time, ps
slew        lower to upper threshold at the pin, ps
==========  ===============================================================

The rows are followed by each kit's skew, insertion delay and latest and
earliest sink, and on a mixed tree by the groups. A second table gives both
root edges at every sink, with these columns for each kit.

==========  ===============================================================
Column      Contents
==========  ===============================================================
pin         pin edge after the root's rising edge (fall on an inverted path)
rise delay  from the root's rising edge to the pin's crossing, ps
rise slew   lower to upper threshold after the rising root edge, ps
fall delay  from the root's falling edge to the pin's crossing, ps
fall slew   lower to upper threshold after the falling root edge, ps
high        from the pin's rising edge to its next falling edge, ps
duty        high time over the period, %
==========  ===============================================================

Each kit's least and greatest high time close the report, and a high time
that is not between 0 and the period stops the run with the sink named.
skew.csv holds the rows of both tables with one column a figure and kit,
and quotes an instance name that holds a comma. `make run` times tests/cases/tree_h16 and prints its
report. A tree of 64 stages or more prints a line on standard error as
each level of each root edge is timed.

4. Whole-tree bench
===================

decks/tree_bench.sp holds one case in one kit at transistor level: every
driver cell from its extracted netlist, every dfxtp_1 sink with D low and Q
on clock.toml's Q load, and every R and C of every tree net, coupling
capacitors grounded with a factor of 1. The root port is driven by a PWL
that rises with the root slew, holds, falls with the same slew and holds
again. Each hold is the largest over the nets of the path sum of the table
delay at the net's total capacitance and 10 Elmore delays, plus 5 table
slews of that net. Every measured pin must lie within 1 % of the supply
of its rail at the end of each hold, or the run fails. The largest step is
the fastest expected slew over 40. The bench measures each sink's and
each driver input's delay from the root port's middle crossing and its 20
to 80 % slew after both root edges. Its output is kept in build/reference
under the hash of the deck and every file that it includes, as the stage
benches are, and ctest simulates the benches once (the whole_tree_benches
fixture) before the tests that read them.

5. Results
==========

The figures of sections 5.1 to 5.4 are from run tt-1,
build/cmake/tests/unit/test_accuracy_tree at commit 66b3ef0 on the 8-core
host, with the ten whole-tree benches read back from build/reference.

5.1 Sink delays against the whole-tree run
------------------------------------------

accuracy_path holds every sink's delay after each root edge within 10 % of
the whole-tree run. The worst sink of each case, kit and root edge is given
below.

==================  =====  ==========  ===========  ==========  ===========
Case                Root   hdll sink   hdll error   hd sink     hd error
==================  =====  ==========  ===========  ==========  ===========
tree_h16            rise   ff8         -1.81 %      ff10        -1.99 %
tree_h16            fall   ff8         -3.08 %      ff9         -3.18 %
tree_inverted_root  rise   ff4         -7.95 %      ff4         -7.93 %
tree_inverted_root  fall   ff4         -2.81 %      ff4         -3.25 %
tree_long_branch    rise   ff2         -1.54 %      ff2         -1.58 %
tree_long_branch    fall   ff2         -1.12 %      ff1         -1.30 %
tree_mixed_leaves   rise   ff7         -2.50 %      ff4         -2.67 %
tree_mixed_leaves   fall   ff4         -3.89 %      ff4         -4.04 %
tree_vias           rise   ff11        -2.51 %      ff11        -2.74 %
tree_vias           fall   ff11        -3.18 %      ff11        -3.43 %
==================  =====  ==========  ===========  ==========  ===========

The timer is early at every worst sink, by 1.1 to 4.0 % except on the
falling edges of tree_inverted_root's leaves after the rising root edge.
There the leaf inputs agree with the bench within 1 ps in delay and 2.3 ps
in slew (hdll leaf1:A at 268.72 ps and 197.43 ps against 267.73 ps and
195.11 ps), yet the single-sink leaf1 stage takes 407.6 ps in the timer and
467.0 ps in the bench. Its input in the tree is the RC waveform of the
clkinv_4 root through the H, whose tail near the rail is slower than the
ramp that every table and stage bench is driven by, and the clkbuf_2 input
stage switches in that tail at 1.44 V. Its capture edge, after the falling
root edge, is within 2.81 % (hdll) and 3.25 % (hd).

5.2 Skew against the whole-tree run
-----------------------------------

accuracy_skew holds each case's skew within 2 ps or 10 % of the bench's,
with the edge times of the two named sinks taken out, and on
tree_mixed_leaves each root edge's group as well. The table gives the
whole tree's figure, with the bounds of the make test run of issue 30
(2026-12-23), whose timer and bench figures equal the earlier run's.

==================  ====  =========  =========  =========  ==========================
Case                Kit   Timer ps   Bench ps   Bound ps   Names compared
==================  ====  =========  =========  =========  ==========================
tree_h16            hdll  98.20      98.82      9.88       none (ties)
tree_h16            hd    84.81      85.35      8.54       none (ties)
tree_inverted_root  hdll  340.63     341.17     34.12      latest ff9, earliest ff4
tree_inverted_root  hd    294.41     295.20     29.52      latest ff9, earliest ff4
tree_long_branch    hdll  655.77     657.87     65.79      latest ff7
tree_long_branch    hd    567.37     569.15     56.91      latest ff7
tree_mixed_leaves   hdll  -386.23    -372.22    37.22      none (ties)
tree_mixed_leaves   hd    -343.25    -332.42    33.24      none (ties)
tree_vias           hdll  64.22      62.96      6.30       none (ties)
tree_vias           hd    55.13      52.80      5.28       none (ties)
==================  ====  =========  =========  =========  ==========================

The largest error is 14.01 ps of 372.22 ps (3.8 %, tree_mixed_leaves,
hdll).

On tree_mixed_leaves the latest capture comes from an inverted sink and the
earliest from a buffered one, so the figure with the edge time taken out is
negative. Its groups are within 0.34 ps of the bench (hdll rise 5.82
against 5.86 ps, fall 4.86 against 5.19 ps). Every sink's root edge is the
bench's. Where the names tie, the timer's named sink is within the bound of
the bench's in every case.

5.3 Sink slews and driver inputs
--------------------------------

Every sink's slew is within 6.10 % (hdll) and 7.06 % (hd) of the bench,
both at tree_mixed_leaves, against the 10 % of tree_slew. Every driver
input is within 10 % in delay and 2.21 % in slew, except the port net's
delay to tree_inverted_root's root input on the rising root edge, 1.24
against 1.11 ps in hdll and 1.18 against 1.07 ps in hd. That pair stands on
signoff/pending as olclocktree:tree_driver_inputs. The root cell's input
slew is within 0.09 % of the bench's in every case, so the timer's ramp and
the bench's PWL take the root slew alike.

5.4 Second simulation of one sink
---------------------------------

tree_bench_sanity.h16_hdll_sink_against_stage_chain rebuilds the delay of
tree_h16's ff4:CLK in hdll from three stage benches (clk, n_root, n_leaf1),
each driven at the slew that the whole-tree run measured at its driver's
input, and holds it to 5 % or 2 ps of the whole-tree run.

=====  ===========================  ===========================  ================
Edge   Tree delay and slew, ps      Chain delay and slew, ps     Bound, ps
=====  ===========================  ===========================  ================
rise   1315.34, 590.23              1292.32, 590.13              64.62, 29.51
fall   1186.89, 202.18              1159.60, 201.80              57.98, 10.09
=====  ===========================  ===========================  ================

The chain, driven by ramps, is 23 and 27 ps early, the same sign and size
as the timer's error in section 5.1.

5.5 Bench time step
-------------------

The tree_h16 hdll deck (key 94c22c60) was run again with its step and
largest step halved, from 3.90 to 1.95 ps. No delay of its 42 moved by more
than 0.054 ps and no slew by more than 0.049 ps.

5.6 Timer against ngspice
-------------------------

Run tb-1, tree_benchmark.h16_timer_against_its_whole_tree_run at commit
03ef7bd alone on the 8-core host, timed tree_h16 in each kit (6 stages, 16
sinks, both root edges) and ran its whole-tree deck afresh on one thread.

====  ==========  ===========  ==========  =======
Kit   Timer       ngspice      Equations   Ratio
====  ==========  ===========  ==========  =======
hdll  31.4 ms     34.6 s       4445        1099
hd    23.6 ms     34.7 s       4450        1471
====  ==========  ===========  ==========  =======

5.7 Planted faults
------------------

Each fault below is a [[fault]] entry of signoff/hdll.toml and
signoff/hd.toml. Its command, `make skew-check-KIT`, runs the Skew unit
tests and accuracy_skew of that kit in signoff's copy, which reads the five
whole-tree benches back from build/reference. In run ci-20 each fault took
10 or 11 s on two cores, simulated nothing, and failed accuracy_skew on
every case of its kit. The figures given are tree_h16's from that run.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Patch
     - Change
     - Failure on tree_h16
   * - tests/faults/skew_swap.patch
     - skew taken as earliest less latest
     - -98.20 against 98.82 ps (hdll), -84.81 against 85.35 ps (hd), and
       the Skew unit tests on their hand values
   * - tests/faults/skew_half.patch
     - skew halved
     - 49.10 against 98.82 ps (hdll), 42.41 against 85.35 ps (hd), and the
       Skew unit tests on their hand values
