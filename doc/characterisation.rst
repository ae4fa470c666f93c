.. ----------------------------------------------------------------------
.. characterisation.rst: driver tables at ss_n40C_1v44
.. ----------------------------------------------------------------------

==========================================
Clock driver characterisation datasheet
==========================================

The eight clock drivers of sky130_fd_sc_hdll and sky130_fd_sc_hd are
characterised with ngspice at the lowest supply corner that both kits ship,
and written as olclocktree_hdll__ss_n40C_1v44 and
olclocktree_hd__ss_n40C_1v44. Every table entry and pin capacitance comes
from the project's own runs of the netlists that ``signoff extract`` writes.

1. Corner and method
====================

The corner is read from the Liberty headers of both kits. Of the corner names
that both ship, ss_n40C_1v44 has the lowest nom_voltage. The same headers give
the thresholds and units below.

===========================  ==========================================
Item                         Value
===========================  ==========================================
Corner                       ss_n40C_1v44, 1.44 V, -40 C
Device models                sky130A libs.tech/combined, section ss
Delay thresholds             50 % in, 50 % out, both edges
Slew thresholds              20 % and 80 %, both edges
Written slew_derate          1.0 (hdll's header has 0.75)
Units                        1ns, 1pf, 1kohm
===========================  ==========================================

The tables hold measured 20-80 % times, so the libraries are written with
slew_derate_from_library 1.0 and the hdll header's 0.75 is not carried over.

Each table is one output edge of one cell. One ngspice process runs a table,
looping over its points in ``.control`` with ``alter`` and ``tran``, so the
models load once. The deck (decks/driver_table.sp and decks/driver_point.inc)
drives the input with a straight ramp whose 20-80 % time is the slew index,
and loads the output with a capacitor. The transient runs with gear
integration, reltol 1e-4 and a step bound of one fortieth of the expected
output slew. The model section's cards are included directly instead of
through ``.lib``, because ngspice takes about 7 s to load the combined library
through ``.lib`` and about 0.5 s this way, with the same results.

A first probe at 10 fF, 100 fF and 1 pF sets the load axis. It ends where the
output slew reaches 5 ns, taken as the smaller of the two edges. Both axes then
start as geometric grids of three points, the slew axis from 5 ps to 5 ns and
the load axis from 0.5 fF. Each pass simulates the middle of every interval
along every grid line and the centre of every grid cell. An interval is split
when its middle misses linear interpolation by more than 2.5 % or 1 ps,
whichever is larger. A centre miss that neither edge explains goes to the axis
with room. One interval an axis is split in each pass, and an axis stops at
12 points. A table that still misses at the cap is left out of the library
and named on the pending list with its error.

Input pin capacitance is the charge that the input source delivers while its
ramp crosses the swing, divided by the swing. It is taken at the middle slew
of the first grid (158.1 ps) and its middle load. The charge is integrated
from the ramp's start to its end and not over the whole window, because the
Miller charge that a cell draws once its own output switches reaches the
driving net after that net's edge. Counted as pin capacitance, it made the
pi model of the mixed-leaf root net 5.3 % slower in slew than the net with
its clkinv_4 loads at transistor level (doc/delay_calculation.rst,
section 6.1).

2. Results
==========

The table below gives the final grid of each table (slew by load points), the
load axis end, the input pin capacitance per input edge, and the largest
refinement miss and signoff arcs error of the cell. The pin capacitances come
from ``make char`` at commit 725f177 on 2026-12-22, which took them while the
input ramps. Every other figure comes from run ci-1 (section 3), whose tables
that run repeated point for point. The refinement miss is the worst interpolated midpoint
against its simulated value in the last pass. The arcs error is the largest
difference between a table value and signoff's own ngspice run, over the grid
and off-grid points that signoff picked.

=============  ========  ========  =========  ============  ============  ========  =======
Cell           Rise      Fall      Max load   Cap, A rise   Cap, A fall   Refine    Arcs
               grid      grid      (fF)       (fF)          (fF)          miss (%)  (%)
=============  ========  ========  =========  ============  ============  ========  =======
hdll clkbuf_2  7 x 3     5 x 7      261.9     2.011         1.787         2.43      0.42
hdll clkbuf_8  6 x 3     6 x 6      986.1     3.623         3.332         2.38      1.21
hdll clkinv_4  10 x 11   12 x 11    790.2     9.516         8.649         2.31      1.35
hdll buf_4     7 x 3     6 x 5      531.0     2.186         1.965         2.40      0.47
hd clkbuf_2    7 x 4     7 x 7      297.3     1.889         1.681         2.25      1.19
hd clkbuf_8    7 x 3     6 x 6     1118.9     3.358         3.110         2.32      1.18
hd clkinv_4    10 x 11   12 x 10    898.9     8.626         7.947         3.18      0.52
hd buf_4       7 x 3     7 x 5      604.8     2.063         1.857         2.44      0.86
=============  ========  ========  =========  ============  ============  ========  =======

The refinement miss of hd clkinv_4 rise (3.18 %) is at 81.6 ps slew and 0.5 fF,
where 1 ps is the larger allowance, so the table passes its rule. Every one of
the 16 tables passed the rule, and no cell is left out.

The median error of the written delays and slews against the kit's own tables
of the same corner, as signoff's reference check computes it, is shown below.
The bound is 10 %.

=====================================  ===========
Library                                Kit median
=====================================  ===========
olclocktree_hdll__ss_n40C_1v44         4.92 %
olclocktree_hd__ss_n40C_1v44           5.81 %
=====================================  ===========

With nand2_1 in both libraries and dfxtp_1 in hd (doc/flipflop_and_power.rst),
the signoff runs of commit 3ccf233 put the kit medians at 7.26 % (hdll) and
8.23 % (hd), still within the 10 % bound.

3. Runs and times
=================

Run ci-1 is ``.ci/run`` on a clean clone of commit 67cca13 with an empty HOME,
on 2026-12-22, on a host with 8 cores (AMD EPYC). The characteriser ran 8
ngspice workers. It made 111 ngspice runs for the 16 tables and simulated 2868
points. The step times of that run are given below.

=====================  ========
Step                   Time (s)
=====================  ========
apt packages           3
build                  25
extract                3
characterise           72
liberty                0
make test              151
=====================  ========

Of make test, ctest took 4 s and each signoff run 73 s, most of it in the
planted fault's copy and rebuild. The whole of ``.ci/run`` took 4 min 14 s.

Run ci-2 is the same script on a clean clone of commit b0b963f, confined to
two cores with ``taskset -c 0,1``, so the characteriser ran 2 workers. It made
the same 111 runs and 2868 points. Its step times are given below beside
those of run ci-1.

=====================  ==========  ==========
Step                   ci-1 (s)    ci-2 (s)
=====================  ==========  ==========
build                  25          43
characterise           72          146
make test              151         151
whole script           254         346
=====================  ==========  ==========

Characterisation on two cores took 2 min 26 s, against the 12 minutes that
the architecture (section 10) budgets for it.

Run ci-12 is ``.ci/run`` on a clean clone of commit 3cee291 with an empty
HOME, confined to two cores with ``taskset -c 0,1``. By then the libraries
held the NANDs and dfxtp_1, each planted fault rebuilt through the compiler
cache, and the flip-flop's searches started from their neighbours. The
characteriser still counted every core of the host and ran 8 workers on the
two cores, so dfxtp_1 took 626 runs there. It now counts only the cores that
the process may use (WorkerCount.FollowsTheCoresThatTheProcessMayUse), and
run ci-13, the same script on a clean clone of commit c371031, ran 2 workers
and 208 runs for dfxtp_1. The step times of both are given below beside the
2-core run that the architecture gives in section 10, made at review before
these changes.

=====================  ==============  ==========  ==========
Step                   At review (s)   ci-12 (s)   ci-13 (s)
=====================  ==============  ==========  ==========
build                  187             191         195
characterise           990             797         732
make test              959             508         429
whole script           2150            1510        1369
=====================  ==============  ==========  ==========

Of make test in ci-13, ctest took 306 s (test_flipflop 267 s) and signoff
73 s on hdll and 49 s on hd. The planted faults took 19 s
(clkbuf8_rise_fall_swap), 25 s (pi_swap) and 8 s (segment_r) on hdll, and
28 s on hd, against about 170 s each at review.

4. Cross-checks
===============

signoff compares pin capacitance only roughly (within a factor of 1.35), so
the unit tests compare it at one point with two other methods. The results
below are from a run of the test_pincap binary built from commit 725f177 on
2026-12-22.

=========================================  ==================  ==========  =======
Check                                      Reference           Error       Bound
=========================================  ==================  ==========  =======
Plain 5 fF input through the driver deck   5 fF                under 1 %   1 %
hdll clkbuf_2 A rise against an AC run     2.275 fF            -11.6 %     10 %
hdll clkbuf_2 A fall against an AC run     2.275 fF            -21.5 %     10 %
=========================================  ==================  ==========  =======

The AC run sweeps the input's DC bias over the swing in 10 mV steps and
averages the capacitance from the imaginary input admittance by the trapezoid
rule. It runs at 1 Hz. At 1 MHz the same average is 16 % low (1.94 fF), because
near its threshold the input stage's pole lies below 1 MHz at this corner and
its Miller charge is lost. The 1 Hz average counts all of that Miller charge,
while the transient pin charge counts only what arrives during the input ramp,
so both edges now miss the 10 % bound. The miss stands on signoff/pending as
olclocktree:pincap_ac. When the charge was integrated over the whole window,
the same comparison gave 0.9 % (commit 67cca13).

5. Limits and notes
===================

The rising tables of the buffers end with three load points. Their delay and
slew are close to linear in load, so no midpoint misses and signoff's off-grid
points pass. In the development runs of 2026-12-22 a first grid of four or five points
left one clkinv_4 table missing at the cap, while three points let every
table pass. The first grid therefore has three points, and this choice is
sensitive: a change to the deck or the rule can tip a clkinv_4 table over
its cap, which the pending list would then show by name.
