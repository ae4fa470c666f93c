.. ----------------------------------------------------------------------
.. flipflop_and_power.rst: sink flip-flop, gating NAND and power
.. ----------------------------------------------------------------------

==================================================
Sink flip-flop, gating NAND and power datasheet
==================================================

The hd library holds sky130_fd_sc_hd__dfxtp_1, the sink of every tree in
both kits, and each library holds its kit's nand2_1 for clock gating and for
logic mapping. Every cell of both libraries carries internal_power on each arc
and edge and leakage_power in each input state. All figures below come from
the project's own ngspice runs of the netlists that ``signoff extract``
writes, at ss_n40C_1v44. The driver, NAND and power tables are those of the
characterisation run of 2026-12-22 committed in lib/ at commit 3ccf233 (run
char-10), which run char-23 (``make char``, section 2.4) wrote again
unchanged. The flip-flop's constraint tables are those of run char-22
(section 2.4).

1. Gating NAND
==============

Each input of nand2_1 is one arc, characterised like a driver with the other
input tied to VPWR, its non-controlling level. The grids, refinement rule and
pin capacitance method are those of doc/characterisation.rst. The results of
run char-10 are given below (grid as slew by load points, capacitance in fF,
refinement miss in %).

=========  =====  ========  ========  ==========  ==========  ==========
Kit        Input  Rise      Fall      Cap, rise   Cap, fall   Refine
=========  =====  ========  ========  ==========  ==========  ==========
hd         A      9 x 9     11 x 9    1.857       1.843       2.41
hd         B      9 x 9     9 x 9     1.994       1.856       2.32
hdll       A      9 x 9     10 x 9    2.006       1.960       2.48
hdll       B      8 x 9     9 x 9     2.129       1.967       2.33
=========  =====  ========  ========  ==========  ==========  ==========

The load axes end at 156.4 fF (hd) and 136.7 fF (hdll), where the output
slew reaches 5 ns. signoff arcs passed both cells in both configurations.

2. Sink flip-flop
=================

2.1 Method
----------

Setup and hold follow "Clocking Methodology and Flip-Flops", section
"Characterizing Storage Elements: FlipFlops". The D edge is swept against the
CLK edge, all times between 50 % crossings, and D-to-Q is the D lead plus the
clock-to-Q delay. Each probe is one ngspice transient of the extracted cell
with a 5 fF Q load, and every search of the grid advances in lockstep, one
probe a search in each batch through the worker pool. Before each probe the
stored state is set by an earlier clock edge, because the operating point
alone does not fix it.

The searches are listed below. Each bracket reaches the full D ramp plus the
full CLK ramp plus 1 ns on either side of the clock's 50 % crossing. Both ends
are simulated first, and a bracket whose ends agree fails the point. A probe
of the setup side starts its first edge 3 ns into the run and ends 3 ns
after its last edge, so a probe at a small lead does not idle through the
whole bracket.

==================  ============================================  ===========
Search              Outcome and result                            Stop
==================  ============================================  ===========
Capture limit       bisection on the D lead, Q takes D or not     0.5 ps
Setup               golden section above the capture limit,       0.5 ps
                    least D-to-Q
Hold                bisection on the D change after the clock,    0.5 ps
                    Q within 10 % of the swing and clock-to-Q
                    at most 10 % above settled
min_pulse_width     bisection on the CLK pulse width, high and    0.5 ps
                    low, Q takes the new value and keeps it
==================  ============================================  ===========

Every search except those of the first grid point (CLK 10 ps, D 10 ps) and
the first CLK slew's pulse widths starts from its neighbours on the grid. A
capture limit or hold starts when the capture limits and holds of the points
one CLK slew down, one D slew down and both have finished, a setup when its
own capture limit and the setups of those points have finished, and a pulse
width when the pulse widths one CLK slew down have finished. The neighbours
predict an interval for the result, as given below (v is the neighbour's
result, and for setup its distance above its capture limit).

==================  =====================================  ==========================================
Neighbours          Centre                                 Half width
==================  =====================================  ==========================================
three               v(c-1,d) + v(c,d-1) - v(c-1,d-1)       max(10 ps, 0.15 x the two differences
                                                           from v(c-1,d-1)), setup max(20 ps, 0.5 x)
one                 v                                      max(10 ps, half the change of the CLK
                                                           plus D ramp)
one, pulse width    v plus half the CLK ramp change        half the CLK ramp change plus 10 ps
one, setup          capture limit plus v                   max(20 ps, v / 2) plus 1 % of the ramp
                                                           change
==================  =====================================  ==========================================

The search then takes the same steps as on its full bracket, except that a
step which the interval decides is taken without probes. A bisection probes
both ends of its final bracket, and they must give the outcomes that the
neighbour's ends gave. For an outcome that changes once along the bracket
this proves every skipped halving, so the result is the full bracket's. A
golden section must show two probes that rise toward every point skipped
above the interval, and two probes that fall, or one without capture, toward
every point skipped below it. Only probes at least half the half width away
from the skipped point count, because D-to-Q is flat within 0.05 ps over
about 8 ps around the setup point. A search whose ends or probes do not give
this proof starts again on its full bracket and reuses the probes it has.
Note that both proofs rest on the outcome changing once along the bracket and
on D-to-Q having one least value, as the full searches do.

The written values are therefore those of the full brackets, and the golden
section must keep its exact probe sequence, because a setup point taken from
other probes moves by a few ps within that flat stretch.
``olclocktree characterise --full-brackets`` searches the first grid alone,
every point on its full bracket, and
tests/cases/flipflop/dfxtp_1_full_brackets.flop.tsv holds the record that
it wrote. The probes of one round are shared over as many decks
as there are workers, longest transient first onto the deck with the least
simulated time, so that a round keeps every worker busy. Each probe is a
transient of its own after the one before it is destroyed, and a probe's
result does not depend on the deck that holds it. A deck that ngspice aborts
with "Timestep too small" runs once more with every step bound 2 % smaller,
and a second abort fails its probes. The settled clock-to-Q at CLK 4471.2 ps,
D 2611.8 ps aborted at the start of the clock ramp with a 5 ps bound and ran
at 4.9 ps.

The setup probes and the settled clock-to-Q probes run with a step of at
most 5 ps, the others with half their faster ramp, held between 10 ps and
20 ps. D-to-Q is flat near the setup point, and at a 10 ps or 20 ps step its
value wanders by about 0.05 ps from one lead to the next, which moves the
least D-to-Q by several ps. At 5 ps it is smooth to about 0.002 ps, with its
least at the same lead as at a 2 ps step.

At the setup point the clock-to-Q is still pushed out, and the push-out
(clock-to-Q there less the settled clock-to-Q at the same slews and load) is
written in olclocktree_hd__ss_n40C_1v44.setup.csv beside the library for
the budgets. A hold's edge is the D edge that comes after the clock.
min_pulse_width is taken over CLK slew alone, the larger width of the two Q
directions. The rising_edge clock-to-Q tables are refined like the driver
tables, with D settled long before the clock.

2.2 Constraint grids
--------------------

The constraints are refined on six grids, each written on its own axes.

================  ======================================  ==================
Grid              Tables                                  Axes
================  ======================================  ==================
setup, per D      setup_rising, setup.csv (setup and      CLK slew, D slew
edge              push-out); capture limit in the record
hold, per D edge  hold_rising                             CLK slew, D slew
min_pulse_width,  min_pulse_width                         CLK slew
high and low
================  ======================================  ==================

Each grid starts at 10 ps, 223.6 ps and 5 ns on every axis, searched as
above. A pass then searches the middle of every interval along each grid
line and the centre of every cell. On each interval and cell whose ends or
corners differ in sign it also searches the point where the interpolated
figure crosses zero: on a grid line, where the straight line between the
ends does, and in a cell, the point of the bilinear zero line nearest the
cell's centre (solved on 2001 lines of each axis). An interval of a setup or
hold grid whose middle misses the setup or hold by more than half the bound
below is searched at its quarter points as well. A pulse width is the larger
of its two Q edges, and where they meet the width bends at any point of an
interval, so every interval of a pulse grid is searched at each eighth. Each
of these points is the middle of two others, so the halves of a split
interval keep its searches.

An interval is split where linear or bilinear interpolation misses one of
its figures (setup, hold, or the pulse width) at a judged point by more than
the least bound that applies anywhere inside the interval or cell, less the
0.5 ps stop of the searches, or misses the push-out at a middle, centre or
crossing by more than that bound. That bound is 2 ps where the values at its
ends or corners and at the judged point differ in sign, and otherwise 5 % of
the smallest magnitude among them, or 2 ps if that is larger. This is the
specification's 5 % or 2 ps, taken at the smallest value there, so that
setup and hold are held to 2 ps where they change sign. The stop is taken
off because the search at a judged point can lie up to 0.5 ps from the
boundary it searched, so a point judged just inside the bound could still
miss past it. The push-out is the clock-to-Q at the setup point, where
D-to-Q is flat within about 0.05 ps over several ps, so it moves with the
setup point by more than the stop, and it keeps the full bound at the points
that it had before. The driver tables of doc/characterisation.rst split at
half their bound, taken at the judged point's own value, but at half this
bound the rounding of three searches alone could call for a split. Between
judged points the miss can still be larger than at any of them, which the
points of section 2.3 that refinement never searched are there to catch.
Only the worst interval of an axis is split in one pass, and an axis stops
at 24 points. A grid that still misses there, or one of whose searches
fails, writes no table and fails the cell's record, so the cell is left out
of the library.

A search between grid points starts from the results at the ends of its
interval or the corners of its cell. Its predicted interval is centred
between the least and the greatest of them, with half their spread as its
half width, but at least the floors of the table above. The proofs above
then give it the result of its full bracket. The record holds every search
of the refinement, grid points and the points between them, as search
lines, and a note of each grid's size, passes and worst miss.

A full refinement takes far longer than CI can spend, so ``make char``
searches only the first grid afresh. Each of its values must lie within the
0.5 ps stop of the refined record that lib/ holds at the same point, and
that record's grids, rebuilt from its search lines, must pass the split rule
above. The record's tables and searches then replace the fresh ones.
``make char-full`` refines and writes that record to lib/.

2.3 Checks between grid points
------------------------------

The test accuracy_constraints reads the committed hd library, its
setup.csv and the committed record, and judges every table of dfxtp_1 at
the points below against the bilinear lookup (linear for min_pulse_width),
within 5 % of the search or 2 ps, whichever is larger. A setup's push-out
is held to setup.csv by the same bound.

=======================  ================================================
Points                   Search
=======================  ================================================
middle of every          the one that refinement recorded there
interval on each grid
line, centre of every
cell, and where the
written table crosses
zero on each grid-line
interval and in each
cell
CLK 0.5 ns D 0.3 ns,     afresh on the full bracket
1.0 ns 1.0 ns and
2.5 ns 0.1 ns; pulse
widths at CLK 0.5, 0.7,
1.2 and 2.0 ns
setup D fall at CLK      afresh on the full bracket
5.0 ns D 1.7989 ns and
4.0927 ns 1.4177 ns;
hold D fall at 4.1322 ns
2.0147 ns; hold D rise
at 1.5839 ns 0.8206 ns,
4.4712 ns 2.6118 ns and
5.0 ns 2.95, 3.06 and
2.9103 ns
low pulse widths at CLK  afresh on the full bracket, to 0.1 ps
0.35, 0.40 and 0.45 ns;
hold D rise at D 2.6118
ns and CLK 4.46, 4.4712,
4.4954, 4.55 and 4.6 ns
every setup, push-out,   the one recorded there (capture limits are not
hold and pulse-width     written)
search of the record
the recorded point       afresh on the full bracket, and it must give the
nearest CLK 0.5 ns D     recorded result within 0.5 ps
0.3 ns of each table
=======================  ================================================

At every hold point the flop is run once with D moved exactly at the
written hold, and Q must keep the captured value. At every pulse-width
point it is run with a CLK pulse of the written width for both Q edges, and
Q must take the new value. A search of every middle and centre in CI would
take longer than the whole CI run, which is why the middles and centres
take the recorded searches.

2.4 Results
-----------

Run char-22 (``olclocktree characterise --kit hd --cell
sky130_fd_sc_hd__dfxtp_1`` on 8 workers, 2026-12-26), the refinement of
``make char-full`` for dfxtp_1 alone, refined its grids in 91 min 45 s, of
which the flip-flop took 5505 s and 6696 ngspice runs. Its record is the
one in lib/. The final grids are given below, with the worst miss of the
last pass and its share of the bound that refinement applied there, the
stop included.

====================  ========  ======  ================================================
Grid                  Points    Passes  Worst miss of the last pass
====================  ========  ======  ================================================
setup, D rise         16 x 13   14      1.44 ps, 0.97, setup at CLK 708.7 ps, D 10 ps
setup, D fall         15 x 10   13      1.45 ps, 0.98, setup at CLK 969.9 ps, D 50.05 ps
hold, D rise          16 x 14   14      1.49 ps, 1.00, hold at CLK 1119 ps, D 671.4 ps
hold, D fall          15 x 14   14      1.60 ps, 0.99, hold at CLK 2313 ps, D 1418 ps
min_pulse_width high  5         3       19.62 ps, 0.79, at CLK 372.9 ps
min_pulse_width low   7         5       36.84 ps, 0.87, at CLK 335.5 ps
====================  ========  ======  ================================================

Each axis is listed below in ps.

====================  ==========================================================
Axis                  Points
====================  ==========================================================
setup rise, CLK       10, 116.8, 223.6, 372.9, 522.1, 671.4, 820.6, 1119, 1418,
                      1716, 2015, 2612, 3209, 3806, 4403, 5000
setup rise, D         10, 116.8, 223.6, 372.9, 522.1, 820.6, 1119, 1418, 1716,
                      2015, 2612, 3806, 5000
setup fall, CLK       10, 223.6, 372.9, 522.1, 820.6, 1119, 1418, 1716, 2015,
                      2313, 2612, 3209, 3806, 4403, 5000
setup fall, D         10, 36.7, 63.4, 116.8, 223.6, 820.6, 1418, 2015, 2612, 5000
hold rise, CLK        10, 63.4, 116.8, 223.6, 372.9, 522.1, 820.6, 1119, 1418,
                      1716, 2015, 2612, 3209, 3806, 4403, 5000
hold rise, D          10, 116.8, 223.6, 372.9, 522.1, 820.6, 1119, 1418, 1716,
                      2015, 2612, 3209, 3806, 5000
hold fall, CLK        10, 63.4, 116.8, 223.6, 522.1, 820.6, 1119, 1418, 1716,
                      2015, 2612, 3209, 3806, 4403, 5000
hold fall, D          10, 36.7, 63.4, 116.8, 223.6, 522.1, 820.6, 1418, 1716,
                      2015, 2313, 2612, 3806, 5000
pulse high, CLK       10, 223.6, 1418, 2612, 5000
pulse low, CLK        10, 223.6, 522.1, 820.6, 1418, 2612, 5000
====================  ==========================================================

Its searches took 60053 probes in 695 rounds (capture limit 16165, setup
22725, hold 19222, min_pulse_width 1941). Of its 5284 searches, 5274 started
from a predicted interval and 29 of those widened to the full bracket. Run
char-15 searched the first grid alone on full brackets
(``--full-brackets``, 2 workers, 330 s), and tests/cases/flipflop holds its
record. Run char-23, ``make char`` on 8 workers, searched the first grid
from neighbours and took char-22's record, every first-grid point lying
within 0.5 ps of it. Both clock-to-Q tables passed the
refinement rule on a 5 by 3 grid (worst 2.32 % rising and 2.47 % falling).
Pin capacitance is 1.597 fF (CLK rise), 1.452 fF (CLK fall), 1.656 fF
(D rise) and 1.432 fF (D fall).

The constraints at the first grid's points are given below in ns, rows by
CLK slew and columns by D slew.

=================  ==========  ==========  ==========  ==========  ==========  ==========
CLK slew           Setup, D rise                       Setup, D fall
-----------------  ----------------------------------  ----------------------------------
\                  D 10 ps     D 223.6 ps  D 5 ns      D 10 ps     D 223.6 ps  D 5 ns
=================  ==========  ==========  ==========  ==========  ==========  ==========
10 ps              0.261       0.366       1.939       0.522       0.653       3.649
223.6 ps           0.169       0.276       1.837       0.403       0.534       3.539
5 ns               -0.811      -0.706      0.797       -1.144      -1.006      1.923
=================  ==========  ==========  ==========  ==========  ==========  ==========

=================  ==========  ==========  ==========  ==========  ==========  ==========
CLK slew           Hold, D rise                        Hold, D fall
-----------------  ----------------------------------  ----------------------------------
\                  D 10 ps     D 223.6 ps  D 5 ns      D 10 ps     D 223.6 ps  D 5 ns
=================  ==========  ==========  ==========  ==========  ==========  ==========
10 ps              -0.087      -0.195      -1.600      -0.081      -0.211      -2.762
223.6 ps           0.004       -0.106      -1.513      0.014       -0.111      -2.700
5 ns               0.974       0.872       -0.515      1.559       1.399       -1.472
=================  ==========  ==========  ==========  ==========  ==========  ==========

min_pulse_width is 0.458, 0.511, 1.288, 1.964 and 3.103 ns high at CLK
10 ps, 223.6 ps, 1.418 ns, 2.612 ns and 5 ns, and 0.812, 0.855, 1.151,
1.520, 2.271, 3.659 and 6.157 ns low at CLK 10 ps, 223.6 ps, 522.1 ps,
820.6 ps, 1.418 ns, 2.612 ns and 5 ns. The push-out at the setup point runs
from 20.1 to 90.9 ps on a rising D and from 34.0 to 49.3 ps on a falling D.

The run of accuracy_constraints on this record (8 workers, 226 s alone,
2026-12-26) judged 2356 points and simulated 1318 of them, and searched the
eight points between judged points to 0.1 ps, in 484 ngspice runs. The
largest misses as a share of the bound are given below, and every check
passed it. The bound's 5 % is taken of the searched value.

=====================  ======  ===========  ==========================================
Table                  Points  Worst share  At
=====================  ======  ===========  ==========================================
setup, D rise          609     0.72         zero crossing at CLK 2303.4 ps, D 820.6
                                            ps: 1.44 ps
setup, D fall          439     0.60         CLK 1268.4 ps, D 36.7 ps: 1.36 ps
hold, D rise           668     0.66         CLK 1417.7 ps, D 671.4 ps: 1.32 ps
hold, D fall           622     0.71         zero crossing at CLK 398.8 ps, D 165.4
                                            ps: -1.42 ps
min_pulse_width high   8       0.60         CLK 0.5 ns: 20.2 ps of 670.6
min_pulse_width low    10      0.63         CLK 372.9 ps: 30.7 ps of 972.1
=====================  ======  ===========  ==========================================

The push-out in setup.csv lay within 0.91 (D rise) and 0.83 (D fall) of the
bound of the searches. At the named points setup and hold came within 2.3
ps of the searches, and at the eight points of the fault reports of
section 2.3 within 1.1 ps. Between judged points, the low pulse widths at
CLK 0.35, 0.40 and 0.45 ns came within 0.73, 0.51 and 0.30 of the bound
(written 980.09, 1029.70 and 1079.30 ps, searched 945.48, 1003.95 and
1063.44 ps), and the hold D rise at D 2.6118 ns and CLK 4.46 to 4.6 ns
within 0.07 to 0.18 (0.12 ps at the crossing at CLK 4.4712 ns). Each of the
5202 searches of the record lay within the bound of the written table, the
worst at 0.91 (push-out, D rise). At every hold point the flop kept the
captured value with D moved at the written hold. A CLK pulse of the written
width lost the new value at nine of the 18 pulse-width points: CLK 1.2 and
2.0 ns and the middles at 2014.8 and 3805.9 ps high, and CLK 1.2 and 2.0 ns
and the middles at 1119.2, 2014.8 and 3805.9 ps low. Each of those widths
lies within the bound but below the searched width, because between those
grid points the width lies above the straight line through them. That miss
stands on signoff/pending as olclocktree:pulse_width_written.

In FlopPoint.SetupPointAtAnotherLoad, D-to-Q at a 20 fF Q load with D one
setup ahead came 1.70 ps below the setup plus the settled clock-to-Q plus
the push-out found at 5 fF for a rising D, against a bound of 1 ps. The
push-out is taken at the searches' Q load, and at 20 fF it is that much
smaller. That miss stands on signoff/pending as olclocktree:setup_point_load.

2.5 Distance from the kit
-------------------------

signoff's reference check reads the kit's dfxtp_1 tables at the same points.
It does not judge constraints, but the hd configuration records their median
distance as kit_median_error_ss_n40C_1v44_constraints_pct, which was 17.6 %
in the signoff run of hd (``make test``, 2026-12-26) on the libraries of
runs char-22 and char-23. The distances per table, taken from that run's
reference.ss_n40C_1v44.csv, are given below as own less kit.

=================  ======  ===============  ===========  ============  =============
Table              Points  Median distance  Median       Largest       Mean signed
                           (ps)             distance     distance      distance (ps)
                                            (%)          (ps)
=================  ======  ===============  ===========  ============  =============
setup, D rise      208     97               33.8         401           +99
setup, D fall      150     119              15.1         293           -2
hold, D rise       224     91               20.6         363           -58
hold, D fall       210     97               11.4         188           +84
pulse, high        5       1369             51.5         5230          -1940
pulse, low         7       467              23.5         2176          -679
=================  ======  ===============  ===========  ============  =============

The kit gives 8.333 ns for both pulse widths at 5 ns CLK slew, which is the
full ramp of that slew, so its pulse is never shorter than its ramps. Ours
turns back before the rail, and the cell still works at 3.1 ns high and
6.2 ns low. At 10 ps slews the kit's hold is -0.069 ns for D rising and
-0.165 ns for D falling, while ours are within 6 ps of each other.

3. Power
========

Internal energy is the charge that VPWR delivers over the run's window times
VDD, less the leakage energy over the window (mean of the states before and
after), less the load's C V\ :sup:`2` on a rising output only. On a falling
output the supply does not charge the load. A fast input on a small load can
return charge to VPWR through the gate overlap, and such a negative energy is
written as measured. The power tables of a cell share its delay tables' axes.

The flip-flop has three kinds of power group. The CLK pin carries the energy
of a clock edge that leaves Q unchanged, measured on the clock-to-Q tables'
own slew axis. The Q arc carries the clock-to-Q run's energy less that clock
energy at the same CLK slew, because STA adds the CLK pin's own power on every
clock edge. The D pin carries two groups, with when "!CLK" and when "CLK",
because a D edge moves the master latch only while CLK is low. The values at
10 ps D slew are 8.25 fJ rising and 10.72 fJ falling with CLK low, and
-0.04 fJ and 3.61 fJ with CLK high. A clock edge with Q unchanged draws
11.83 fJ rising and 14.92 fJ falling at 5 ps CLK slew.

Leakage is the power of every source at the DC operating point with gmin at
1e-15. The flip-flop's stored state is set by a transient, and the operating
point starts from node sets at that transient's final voltages, so it keeps
the state. Its eight states run from 0.43 to 0.94 pW. The one-point checks
below compare each kind of figure with a second simulation.

=============================================  ==========================================  =========
Check                                          Result                                      Bound
=============================================  ==========================================  =========
hd clkbuf_2 energy, both edges, longer run     within 0.02 % (mid point)                   5 %
dfxtp_1 Q arc energy, two-clock-edge deck      3.4 % rise, 3.2 % fall                      5 %
dfxtp_1 leakage against a 1 ms transient       1.2 % and 4.7 %                             5 %
hd clkbuf_2 and nand2_1 leakage, second op     5 of 6 states; !A&B 30.5 %                  5 %
dfxtp_1 min_pulse_width, second run            works at 1.05x, fails 0.7x                  as stated
dfxtp_1 setup point at 20 fF, per D edge       1.70 ps rise (fails, listed), 0.79 ps fall  1 ps
=============================================  ==========================================  =========

The nand2_1 state !A&B draws a few fW, where ngspice does not resolve the
supply current at the operating point. Three decks that differ only in how
the sources are wired read 1.61, 2.67 and 3.84 fW, and signoff's own deck
moves between 6.22 and 8.50 fW on clkinv_4 !A with the solver and tolerances.
The miss stands on signoff/pending as olclocktree:leakage_floor, and signoff's
two leakage items of that size stand there with a reason starting 'tool:'.

4. Runs and times
=================

Run char-10 characterised both kits on 8 workers in 227 s: 203 ngspice runs
for the 24 driver and NAND tables with their leakage, and 402 for dfxtp_1.
The whole of ``make run`` took 3 min 58 s.

dfxtp_1 alone was characterised on two cores (``taskset -c 0,1``, 2 workers)
with the code before and after the warm starts. Runs char-11 (commit fcc3f36)
and char-12 (commit 3cee291) are given below, with run char-13, the code of
char-12 on 6 workers. The run counts of char-12 and char-13 differ because
each round's probes are shared over the workers.

=========  ===========  =======  ============  ======
Run        Workers      Runs     Probes        Time
=========  ===========  =======  ============  ======
char-11    2            402      1151          627 s
char-12    2            208      878           421 s
char-13    6            494      878           239 s
=========  ===========  =======  ============  ======

On two cores the flip-flop therefore takes 52 % of the runs and 67 % of the
time that it took before.
