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
writes, at ss_n40C_1v44. The tables are those of the characterisation run of
2026-12-22 committed in lib/ at commit 3ccf233 (run char-10), and the kit
distances come from the signoff run of hd at that commit.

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
are simulated first, and a bracket whose ends agree fails the point.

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
``olclocktree characterise --full-brackets`` searches every point on its full
bracket, and tests/cases/flipflop/dfxtp_1_full_brackets.flop.tsv holds the
record that it wrote. The probes of one round are shared over as many decks
as there are workers, longest transient first onto the deck with the least
simulated time, so that a round keeps every worker busy. Each probe is a
transient of its own after the one before it is destroyed, and a probe's
result does not depend on the deck that holds it.

Setup and hold are written per D edge on a 3 by 3 grid of CLK slew by D slew
(10 ps, 223.6 ps and 5 ns each). A hold's edge is the D edge that comes after
the clock. min_pulse_width is 1-D over the same CLK slews, the larger width
of the two Q directions. The rising_edge clock-to-Q tables are refined like
the driver tables, with D settled long before the clock. At the setup point
the clock-to-Q is still pushed out, and the push-out (clock-to-Q there less
the settled clock-to-Q at the same slews and load) is written in
olclocktree_hd__ss_n40C_1v44.setup.csv beside the library for the budgets.

2.2 Results
-----------

Run char-10 searched every point on its full bracket. Its searches simulated
1151 probes in 42 lockstep rounds. Run char-12 started the searches from their
neighbours, as section 2.1 gives. Both runs are compared below by search.

=================  ==============  ==============
Search             char-10 probes  char-12 probes
=================  ==============  ==============
capture limit      302             222
setup              359             275
hold               302             219
min_pulse_width    188             162
all                1151            878
=================  ==============  ==============

In char-12, 56 of the 66 searches started from their neighbours, none of them
had to widen to its full bracket, and the rounds grew to 96 because a point
waits for its neighbours. Every setup, hold, capture limit, push-out and
pulse width of char-12 equals that of char-11 (section 4) to the last digit
of the record, and the libraries that run ci-12 wrote are the same byte for
byte as the samples of char-10 in lib/. Both clock-to-Q tables
passed the refinement rule on a 5 by 3 grid (worst 2.32 % rising and 2.47 %
falling).
Pin capacitance is 1.597 fF (CLK rise), 1.452 fF (CLK fall), 1.656 fF
(D rise) and 1.432 fF (D fall).

The constraints are given below in ns, rows by CLK slew and columns by D slew.

=================  ==========  ==========  ==========  ==========  ==========  ==========
CLK slew           Setup, D rise                       Setup, D fall
-----------------  ----------------------------------  ----------------------------------
\                  D 10 ps     D 223.6 ps  D 5 ns      D 10 ps     D 223.6 ps  D 5 ns
=================  ==========  ==========  ==========  ==========  ==========  ==========
10 ps              0.259       0.367       1.941       0.522       0.652       3.649
223.6 ps           0.167       0.275       1.840       0.404       0.531       3.536
5 ns               -0.812      -0.707      0.795       -1.144      -1.008      1.924
=================  ==========  ==========  ==========  ==========  ==========  ==========

=================  ==========  ==========  ==========  ==========  ==========  ==========
CLK slew           Hold, D rise                        Hold, D fall
-----------------  ----------------------------------  ----------------------------------
\                  D 10 ps     D 223.6 ps  D 5 ns      D 10 ps     D 223.6 ps  D 5 ns
=================  ==========  ==========  ==========  ==========  ==========  ==========
10 ps              -0.087      -0.195      -1.600      -0.081      -0.211      -2.762
223.6 ps           0.004       -0.106      -1.513      0.014       -0.111      -2.699
5 ns               0.974       0.872       -0.515      1.559       1.399       -1.472
=================  ==========  ==========  ==========  ==========  ==========  ==========

min_pulse_width is 0.458, 0.511 and 3.103 ns high and 0.812, 0.855 and
6.157 ns low at CLK 10 ps, 223.6 ps and 5 ns. The push-out at the setup point
runs from 21 to 89 ps on a rising D and from 34 to 49 ps on a falling D.
signoff arcs found the cell working at each setup, hold and pulse width it
simulated and disturbed 30 % short of it.

2.3 Distance from the kit
-------------------------

signoff's reference check reads the kit's dfxtp_1 tables at the same points.
It does not judge constraints, but the hd configuration records their median
distance as kit_median_error_ss_n40C_1v44_constraints_pct, which was 25.4 %.
The distances per table are given below, as own less kit.

=================  ======  ===============  ===========  ============  =============
Table              Points  Median distance  Median       Largest       Mean signed
                           (ps)             distance     distance      distance (ps)
                                            (%)          (ps)
=================  ======  ===============  ===========  ============  =============
setup, D rise      9       163              35.7         393           +95
setup, D fall      9       137              17.6         294           +14
hold, D rise       9       109              25.5         353           -47
hold, D fall       9       84               6.4          184           +81
pulse, high        3       479              48.4         5230          -1981
pulse, low         3       357              26.1         2176          -885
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

=============================================  ==========================  ========
Check                                          Result                      Bound
=============================================  ==========================  ========
hd clkbuf_2 energy, both edges, longer run     within 0.02 % (mid point)   5 %
dfxtp_1 Q arc energy, two-clock-edge deck      3.4 % rise, 3.2 % fall      5 %
dfxtp_1 leakage against a 1 ms transient       1.2 % and 4.7 %             5 %
hd clkbuf_2 and nand2_1 leakage, second op     5 of 6 states; !A&B 30.5 %  5 %
dfxtp_1 min_pulse_width, second run            works at 1.05x, fails 0.7x  as stated
dfxtp_1 setup point at 20 fF, per D edge       0.27 ps and 0.04 ps         1 ps
=============================================  ==========================  ========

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
