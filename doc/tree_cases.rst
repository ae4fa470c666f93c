.. ----------------------------------------------------------------------
.. tree_cases.rst: generated clock tree cases and their RC checks
.. ----------------------------------------------------------------------

==========================
Tree cases datasheet
==========================

The tree cases are small clock trees that the timer and its accuracy tests
run on. ``olclocktree gen-tree KIND`` writes each one from a fixed seed into
tests/cases/tree_KIND, and ``make cases`` writes all five. A case is timed in
both kits from the same wires, so the hdll and hd netlists carry the same
instance names and differ only in the driver cells. Every sink is the CLK pin
of sky130_fd_sc_hd__dfxtp_1.

1. Files
========

Each case folder holds the files below. Every file names the command that
wrote it in its first line.

============  ================================================================
File          Content
============  ================================================================
tree.spef     every clock net from port clk to the sinks, IEEE 1481 with a
              name map, node coordinates and coupling capacitors
tree.route    the layer, width and length of every SPEF resistor
              (doc/route_file.rst)
tree_hdll.v   structural netlist with sky130_fd_sc_hdll drivers
tree_hd.v     the same netlist with sky130_fd_sc_hd drivers
clock.toml    root port and slew, period, duty, logic delays, data slew and
              Q load of the budgets
============  ================================================================

Wire resistance and capacitance come from the kit's nominal technology LEF
(sheet resistance over width, area and edge capacitance over length). Wires
are cut into segments of at most 25 um, each pin reaches its routing layer
through one resistor per cut, and where two clock nets run side by side a
fifth of the smaller segment's capacitance becomes a coupling capacitor.

2. Cases
========

The five cases are listed below. The wire capacitance is the range over the
case's nets as ``olclocktree check`` reports it (the check-cases step of
.ci/run), without pin capacitance.

=============  ====  =====  =========  ===========================================
Case           Nets  Sinks  Wire (fF)  Purpose
=============  ====  =====  =========  ===========================================
h16            6     16     15 to 49   an H-tree whose root tap and arms are
                                       offset, so the latest and earliest sinks
                                       differ clearly
long_branch    4     8      6 to 51    a 620 um met2 branch from a clkbuf_2 to
                                       one sink, about 15 ps of wire delay
mixed_leaves   6     16     17 to 48   two clkbuf_2 and two clkinv_4 leaves under
                                       one clkbuf_8, sinks on both root edges
vias           6     12     4 to 45    a met5 trunk of 1.6 um and met3 bars of
                                       1.2 um, reached through every cut from mcon
                                       to via4
inverted_root  6     10     0.8 to 49  the h16 root H under a clkinv_4, so every
                                       sink clocks on the root edge opposite to
                                       the one applied, with a lone earliest and
                                       a lone latest sink
=============  ====  =====  =========  ===========================================

The inverted_root case carries 616 um of wire on n_root (a 200 um met3 bar
and 416 um of met4 arms). leaf0 and leaf2 each drive an H of four sinks on
177 um and 170 um of met1 and met2. leaf1 drives a single sink (ff4) placed
5 um to the right of and 5 um below its output, and leaf3 a single sink (ff9)
at the end of a 296 um stub of 148 um of met1 followed by 148 um of met2. An
H leaf can carry at most 240 um of wire, so leaf3 carries the heaviest load
and leaf1 the lightest. ff9 is then the latest sink and ff4 the earliest, and
accuracy_skew compares both names with the whole-tree run.

A rising edge on port clk reaches every sink as a falling edge, so the
dfxtp_1 sinks are clocked by the falling edge of clk. Insertion delay on this
case must be measured from that falling edge and must not include the 10 ns
half period.

The skew and the leads on the falling root edge are given below, from the
timer (``olclocktree time``) and from the whole-tree bench. A lead is the
time by which the latest sink follows the second latest, or by which the
earliest sink precedes the second earliest.

====  ==========  ==========  ===========  ===========  ===========  ===========
Kit   Skew timer  Skew bench  Latest lead  Latest lead  Earliest     Earliest
      (ps)        (ps)        timer (ps)   bench (ps)   lead timer   lead bench
                                                        (ps)         (ps)
====  ==========  ==========  ===========  ===========  ===========  ===========
hdll  340.63      341.17      73.62        78.06        259.45       255.46
hd    294.41      295.20      63.77        67.72        224.07       220.86
====  ==========  ==========  ===========  ===========  ===========  ===========

TreeCases.InvertedRootSinksTakeTheOtherEdgeWithSkew requires more than 2 ps
between the earliest and the latest sink in the wire solver's stage chain,
in both kits and on both root edges. On the falling root edge it also
requires the latest and the earliest sink each to lead by more than 5 ps.

A unit test writes every case again and compares each file with the committed
one, so a change to the generator must be followed by ``make cases``. The same
tests build the clock tree of each netlist and require that every SPEF net
connects exactly the pins of its stage.

3. Checks of a case
===================

``olclocktree check CASE`` holds every net to the rules of the architecture's
RC checks and stops at the end with ``RC check PASS`` or ``RC check FAIL``
and the number of findings. Every case passes. The planted fault of
signoff/hdll.toml (tests/faults/segment_r_1000.patch) makes the generator
write the first met5 resistor of tree_vias 1000 times too large, and the check
then fails on that resistor at 17.81 ohm/um against the met5 band of 0.0099 to
0.0280 ohm/um.

OpenSTA reads each case with both written libraries (tcl/read_views.tcl), and
each net's wire capacitance from report_net agrees with the SPEF reader's sum
within 0.1 %. The written hd library holds dfxtp_1, so every sink links to
a characterised cell, and a black-box warning for it would fail the test.
