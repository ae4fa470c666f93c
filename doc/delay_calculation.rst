.. ----------------------------------------------------------------------
.. delay_calculation.rst: pi models, Ceff, the Thevenin driver and the wire solver
.. ----------------------------------------------------------------------

=============================
Delay calculation datasheet
=============================

Each stage of a clock tree is a driver cell and the RC net that it drives.
The net is reduced to a pi model by moment matching, the driver's delay and
slew tables are iterated against that pi for an effective capacitance, and
the driver is then written as a Thevenin source. The wire solver drives the
whole net from that source and gives the driver pin's delay and each load
pin's delay and slew. Every number comes from the written libraries in
build/lib and the case's SPEF.

1. Pi model
===========

The driving-point admittance moments y1, y2 and y3 are taken at the driver
pin by path tracing, in one pass over the tree. Ground capacitors count at
their node, coupling capacitors at their own net's node with a factor of 1
(the same as the RC checks), and each load pin adds its Liberty capacitance at
its node: rise_capacitance for a rising net and fall_capacitance for a falling
one. The pi follows O'Brien and Savarino.

=========  ====================
Element    Value
=========  ====================
C_far      y2^2 / y3
C_near     y1 - C_far
R          -y3^2 / y2^3
=========  ====================

A net whose resistors carry no capacitance has y2 = 0 and no pi. It is
reduced to a lumped load of y1, and the reduction says so. Moments that no RC
tree can give (y1 < 0, y2 > 0, y3 < 0, or C_near below zero by more than
rounding) are refused, as are a node that the driver pin does not reach, a
resistor loop and a load pin that is not on the net.

2. Effective capacitance
========================

The iteration follows Qian, Pullela and Pillage. The driver's output is taken
as a saturated ramp whose 20-80 % time is the slew table's at the trial Ceff
and at the stage's input slew. Ceff carries the same charge as the pi model
up to the ramp's 50 % point.

    Ceff = C_near + C_far (1 - (tau / t) (1 - exp(-t / tau))),  tau = R C_far

Here t is the time from the ramp's start to its 50 % point. The iteration
starts at C_near + C_far and stops when Ceff moves by less than 0.01 %. It
fails after 30 steps. A second Ceff, matched up to the ramp's 80 % point,
gives the slew. A lookup outside a table is refused, never extrapolated, and
slews read from a library are converted with its slew_derate_from_library
(input slews are divided by it before indexing, and table slews multiplied).

3. Thevenin driver
==================

The driver is a ramp of the full swing behind a resistance R_d, after
Dartu, Menezes and Pileggi. R_d is the delay table's slope against load
between the two grid loads around Ceff, at the stage's input slew, and is then
capped at 0.9 x slew / (1.386 x Ceff). The start time and duration of the ramp
are fitted by a 2 by 2 Newton iteration of at most 30 steps, so that the
source driving Ceff gives the table's delay and slew at Ceff. Newton's
starting point comes from an assumed driver resistance, and the result does
not depend on it (the Thevenin uniqueness test starts from 1 and 20 kohm).

4. Wire solver
==============

The solver (src/mna) writes the net as a nodal system G v + C dv/dt = b V(t).
G holds every SPEF resistor and the driver's 1 / R_d at the driver pin, and
C is diagonal, because every capacitor is grounded: ground capacitors at
their node, coupling capacitors at their own net's node with a factor of 1,
and each load pin's rise_capacitance or fall_capacitance from the written
Liberty. The driver pin is fed by the Norton equivalent of the Thevenin ramp,
a current V(t) / R_d. On the root port's net the input is an ideal ramp of
the root slew, so the port node is held at V(t) and taken out of the
unknowns.

The trapezoidal rule runs at a fixed step, and the matrix 2C/h + G is
factored once with Eigen's SimplicialLDLT. The window runs from the ramp's
start to its end plus 10 times the largest Elmore delay of the net, R_d
included, in 4000 steps. The Elmore delays are the first moment G^-1 C 1.
On an RC tree with grounded capacitors every pin passes 80 % by 5 Elmore
delays after the ramp, so a pin that has not crossed 80 % at the window's
end fails the stage with the net and pin named. Crossings are interpolated
linearly between steps. A step input (ramp 0, only in the tests) starts
with two backward Euler half steps, so that a node without capacitance does
not ring.

The solver gives the figures below for each stage. Times are taken from
the driver input's 50 % crossing.

====================  ===========================================================
Figure                Definition
====================  ===========================================================
cell delay            the driver pin's 50 % crossing (0 on the root port's net)
interconnect delay    a load pin's 50 % crossing less the driver pin's
load pin delay        cell delay plus interconnect delay
load pin slew         the load pin's 20-80 % time, the next stage's input slew
====================  ===========================================================

5. The reduce command
=====================

``olclocktree reduce CASE`` reads the case's SPEF, both netlists and both
written libraries, and prints one row per stage and net edge for each kit.
The input slew at every driver is the case's root slew unless ``--slew NS``
is given, because slews are propagated only by the timer. The columns are
listed below.

==========  ==========================================================
Column      Meaning
==========  ==========================================================
Cnear fF    C_near of the pi
R ohm       R of the pi
Cfar fF     C_far of the pi
Ceffd fF    Ceff for the delay (50 % point)
Ceffs fF    Ceff for the slew (80 % point)
delay ps    table delay at Ceffd
slew ps     table slew at Ceffs
Rslope      R_d from the delay slope, before the cap
Rd ohm      R_d after the cap
cap         whether the cap bound
start ps    start of the source ramp after the input's 50 % crossing
ramp ps     duration of the source ramp, 0 to 100 %
==========  ==========================================================

The root port's net has no driver cell and shows the pi alone. The sink
pins take their capacitance from the written hd library's dfxtp_1, in the
hdll trees too. The kits' own Liberty files are read only so that the tree
graph reaches every cell. No number is taken from them.

6. Results
==========

6.1 Pi playback
---------------

accuracy_pi_playback runs the root cell of every tree case at transistor
level (its extracted netlist) from a ramp of the case's root slew (200 ps)
into two loads in one ngspice run: the pi model of n_root, and every R and C
of n_root with each load cell at transistor level. The driver pin's delay and
slew must agree within 5 % or 2 ps, whichever is larger. The worst errors per
kit and edge are given below, from a run of test_accuracy_pi_playback built
from commit 725f177 on 2026-12-22 (16 decks on 4 workers, 5.0 s). The pi is
the slower of the two in 30 of the 32 figures.

======  ======  ===================================  ===================================
Kit     Edge    Worst delay error                    Worst slew error
======  ======  ===================================  ===================================
hd      rise    -0.33 % (tree_mixed_leaves, 1.8 ps)  +1.35 % (tree_long_branch, 1.8 ps)
hd      fall    +0.41 % (tree_mixed_leaves, 2.3 ps)  +1.12 % (tree_mixed_leaves, 1.8 ps)
hdll    rise    -0.64 % (tree_mixed_leaves, 3.9 ps)  +1.32 % (tree_long_branch, 2.0 ps)
hdll    fall    +0.42 % (tree_mixed_leaves, 2.7 ps)  +1.09 % (tree_mixed_leaves, 1.9 ps)
======  ======  ===================================  ===================================

Before the pin capacitance was taken while the input ramps
(doc/characterisation.rst, section 1), the same test missed on
tree_mixed_leaves with a falling input, by +5.33 % (hd) and +5.46 % (hdll) on
slew. The two clkinv_4 loads were written at 9.8 fF (hd) and 10.7 fF (hdll),
which counted the Miller charge that their output stage draws after the
driver's edge. With the Liberty pin capacitances in place of the
transistor-level loads, the full net and the pi agreed to four digits, so the
miss lay in the pin capacitance and not in the reduction.

6.2 Thevenin at the largest load
--------------------------------

thevenin_load fits every driver of both kits on both edges at the largest load
of its delay table, at an input slew between two grid points (the geometric
mean of the two points around the middle of the axis), and compares the
source into that load with ngspice of the extracted netlist into the same
capacitor. The driver pin is taken from the wire solver on a net of that one
capacitor. The cap bound at all 24 points (each input of nand2_1 counts
apart), with the slope resistance 12 to 16 % above it. In a run of
test_thevenin_load built from commit 54d4ef2 on 2026-12-23, the worst delay
error was +0.14 % (hdll clkbuf_2 falling, 1828.00 against 1825.37 ps) and
the worst slew error 0.01 %.

6.3 Wire solver against ngspice
-------------------------------

accuracy_solver takes two nets of each tree case, for both kits and both
root edges: the root port's net, driven by the ideal root ramp, and the
driven net with most resistors (n_root, and the 620 um branch n_leaf1 of
tree_long_branch), driven by its stage's Thevenin ramp behind R_d. The same
RcNetwork that the solver takes is written as a linear ngspice deck
(decks/rc_net.sp, a step of a 20,000th of the window). Every crossing of the
driver pin and the load pins, and each load pin's delay from the driver
pin, must agree within 0.5 % or 0.5 ps. The second comparison matters,
because 0.5 % of a crossing taken from the driver's input is 2 to 5 ps,
more than most wire delays of the cases. In a run of test_accuracy_solver
built from commit 06d0fcd on 2026-12-23 (32 nets), the largest difference was
0.002 ps on crossings and slews and 0.001 ps on delays from the driver pin.

6.4 Every stage against its transistor-level bench
--------------------------------------------------

accuracy_stage times every stage of the tree cases in both kits from both
root edges, 22 stages and 44 benches per kit over the four cases of the run
below. Each stage takes the
slew that the solver gives at its driver's input, and the root port's net
the root slew of clock.toml. The stage bench (decks/stage_bench.sp) runs the
driver's extracted netlist from a ramp of that slew into every R and C of
the net, with every load at transistor level: each cell's output on its own
net's total capacitance, and each dfxtp_1 with D tied low and Q on the Q
load of clock.toml. The run lasts 1 ns and 5 table slews after the input
ramp, plus 10 times the net's largest Elmore delay. The driver pin's delay,
each interconnect delay (load pin less driver pin, both from the same run)
and each load pin's delay and slew must agree within 5 % or 2 ps, whichever
is larger. The test also requires that the longest interconnect delay of
the benches is long enough for a halved one to miss that bound.

The worst figure of each kind is given below, from a run of
test_accuracy_stage built from commit 54d4ef2 on 2026-12-23 under
``taskset -c 0,1`` (88 benches simulated in 50.4 s). The share is the error
over its bound.

====  ====  ==================  =========  =======  =====  ==============================================
Kit   Edge  Figure              Error      Error    Share  Where
====  ====  ==================  =========  =======  =====  ==============================================
hd    rise  driver pin delay    +5.20 ps   +1.43 %  0.29   tree_long_branch n_leaf0
hd    rise  interconnect delay  +0.26 ps   +1.71 %  0.13   tree_long_branch n_leaf1, ff7 (14.93 ps)
hd    rise  load pin slew       +4.47 ps   +3.99 %  0.80   tree_vias n_leaf3, ff11
hd    fall  driver pin delay    -5.53 ps   -1.19 %  0.24   tree_vias n_leaf3
hd    fall  interconnect delay  +0.34 ps   +2.26 %  0.17   tree_long_branch n_leaf1, ff7 (14.94 ps)
hd    fall  load pin slew       +2.72 ps   +2.30 %  0.46   tree_mixed_leaves n_leaf1, ff5
hdll  rise  driver pin delay    -8.75 ps   -1.44 %  0.29   tree_mixed_leaves n_root
hdll  rise  interconnect delay  +0.24 ps   +1.62 %  0.12   tree_long_branch n_leaf1, ff7 (14.93 ps)
hdll  rise  load pin slew       +4.70 ps   +3.67 %  0.73   tree_vias n_leaf3, ff11
hdll  fall  driver pin delay    -6.99 ps   -1.11 %  0.22   tree_h16 n_root
hdll  fall  interconnect delay  +0.34 ps   +2.26 %  0.17   tree_long_branch n_leaf1, ff7 (14.94 ps)
hdll  fall  load pin slew       +7.52 ps   +1.98 %  0.40   tree_long_branch n_leaf1, ff7
====  ====  ==================  =========  =======  =====  ==============================================

tree_inverted_root was added after that run. In run tt-2,
test_accuracy_stage at commit 03ef7bd with all 56 benches of each kit read
back from build/reference, three rows change, all on that case. The load pin
slew of its single-sink leaf1 is the worst hd rise figure (+3.63 ps, +4.77 %,
0.95 of the bound, ff4) and the worst hdll rise figure (+3.98 ps, +4.55 %,
0.91 of the bound, ff4), and its leaf3 gives the worst hdll fall load pin
slew (+3.88 ps, +2.04 %, 0.41 of the bound, ff9). The other rows are as
above.

The load pin delays follow the driver pin delays within a few tenths of a
picosecond and are not listed. The wire delay of the 620 um branch is 14.9
ps in the bench, so a solver that halves it misses by about 7.5 ps. The
planted tests/faults/wire_delay_half.patch does exactly that, and
accuracy_stage fails on it in both signoff configurations.

Every bench's ngspice output is kept in build/reference under a hash of its
deck, the workers' .spiceinit and every file that the deck includes through
.include and .lib, with each path replaced by its file's hash. A copy of the
project in another folder, such as each planted fault of signoff, therefore
reads the results back, and only a deck whose text or included files
changed is simulated again. Only runs that exit without error are kept, and
each log is measured afresh when it is read back.

6.5 Solver time
---------------

solver_benchmark times the wire solver on the stage with most RC nodes,
n_root of tree_vias (53 nodes, four loads), against one ngspice run of its
stage bench. In the run of section 6.4 the transient took 1.26 ms a stage
(23.9 us an RC node), the whole reduction with pi, Ceff, Thevenin and the
transient 1.52 ms, and the bench 1.14 s, about 900 times the transient.

6.6 Ceff on a shielded net
--------------------------

test_ceff drives 1 mm of minimum-width met1 (892.9 ohm and 84.74 fF from the
nominal technology LEF, a pi of 14.12 fF, 428.6 ohm and 70.62 fF) with the hdll
clkbuf_2 at a 5 ps input slew. Ceff for the delay is 0.942 of the total on the
falling edge and 0.981 on the rising edge. The resistance is small against the
4 to 14 kohm of the driver, so this net is only lightly shielded.

7. Probes and limits
====================

Three more stages probe the method where the committed cases do not reach.
They are written for the tests in tests/cases/stage_pin_dominated,
stage_fast_edge and stage_shielded, and run in the same way as the playback.
Their misses stand on signoff/pending and do not fail CI, because no gate
names them. The figures below come from a run of test_accuracy_pi_playback
built from the working tree of commit 725f177 with the probes added, on
2026-12-22.

===================  ==================================  =======================  ==============================
Stage                Load                                Compared                 Worst result
===================  ==================================  =======================  ==============================
stage_pin_dominated  5 fF of wire, six clkinv_4, 200 ps  pi against full net      slew +6.78 % (hd rise), miss
stage_fast_edge      1 fF of wire, one clkinv_4, 20 ps   pi against full net      slew +5.76 % (hdll rise), miss
stage_shielded       1 mm met1, four clkbuf_2, 200 ps    pi against full net      within 5 % on every edge
stage_shielded       the same                            table slew at slew Ceff  -10.17 % (hd fall), miss
===================  ==================================  =======================  ==============================

The first two show that one pin capacitance per edge is too large for the
slew when receiver pins carry most of a net's load on a rising edge. The
third shows that the slew read from the table at the slew Ceff is too fast on
a shielded net, although the pi model itself is sound.

The same three root nets also go through the wire solver and the stage
bench (stage_probe.probe_root_nets_against_their_benches, in the run of
section 6.4). The results are given below, and they stand on
signoff/pending as olclocktree:stage_probes.

===================  ====================================================  ======================
Stage                Worst result                                          Within 5 % or 2 ps
===================  ====================================================  ======================
stage_pin_dominated  load pin slew +7.47 % (hd rise, 302.72 / 281.68 ps)   delays, falling slews
stage_fast_edge      load pin slew +5.82 % (hdll rise)                     delays, falling slews
stage_shielded       load pin slew +11.82 % (hdll fall, 248.80 / 222.50)   pin delays
stage_shielded       interconnect delay +7.20 % (hd rise, 47.52 / 44.33)   falling interconnect
===================  ====================================================  ======================

On the receiver-dominated nets the solver repeats the pin capacitance miss
of the pi playback, because it takes the same pin capacitance. On the
shielded net the Thevenin source, fitted to the table at the delay Ceff,
is too slow in slew once the whole net is behind it. The driver model then
changes (a current source fitted to the slew at the slew Ceff as well), and
the bound does not.

The playback gate covers n_root of each case. The leaf nets, the 620 um
branch of tree_long_branch among them, are held to their stage benches by
accuracy_stage (section 6.4).
