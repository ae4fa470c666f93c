.. ----------------------------------------------------------------------
.. route_file.rst: route file format and its layer checks
.. ----------------------------------------------------------------------

==========================
Route file datasheet
==========================

A route file gives the drawn layer, width and length of every resistor in a
SPEF file. The RC check reads it beside the SPEF and holds each resistor to
the sheet or cut resistance of its own layer, taken from the kit's min and max
technology LEF (sky130_fd_sc_hd__min.tlef and sky130_fd_sc_hd__max.tlef).
Any flow that extracts the SPEF can write the route file from the same
geometry.

1. Format
=========

The file is plain text with one row per SPEF resistor. Columns are separated
by white space. A ``#`` starts a comment that runs to the end of the line, and
blank lines are skipped. The seven columns of a row are given below.

======  ===========  ==========================================================
Column  Name         Content
======  ===========  ==========================================================
1       net          SPEF net name after ``*NAME_MAP`` expansion (n_trunk)
2       resistor     the resistor's ``*RES`` id within that net (7)
3       node1        first node as the SPEF names it (n_trunk:3 or b0:A)
4       node2        second node, in either order against the SPEF
5       layer        routing or cut layer name of the technology LEF (met5, via4)
6       width_um     drawn width in um
7       length_um    drawn length in um
======  ===========  ==========================================================

A wire row names a routing layer and has a length above zero. A via row names
a cut layer, has length 0 and gives the width of the cut. One via row stands
for exactly one cut, so a via array must be written as one resistor and one
row per cut.

2. Example
==========

The rows below run a clock trunk from met1 up to met5 and into the first
cuts of the stack. They are rows of tests/cases/rc/clean_stack.route.

.. code-block:: text

   # net    resistor  node1       node2       layer  width_um  length_um
   n_trunk  1         drv:X       n_trunk:1   met1   0.14      10
   n_trunk  2         n_trunk:1   n_trunk:2   via    0.15      0
   n_trunk  3         n_trunk:2   n_trunk:3   met2   0.14      10
   n_trunk  8         n_trunk:7   n_trunk:8   via4   0.8       0
   n_trunk  9         n_trunk:8   n_trunk:9   met5   1.6       100

3. Reader errors
================

The reader stops at the first fault and names the file and line
(``path:line: ...``). The faults it refuses are listed below.

==========================================  ====================================
Fault                                       Example
==========================================  ====================================
Missing or unreadable file                  ``route.txt: cannot open route file``
Row with fewer or more than seven columns   ``n_a 2 n_a:2 b0:A met1 0.14``
Width or length that is not a number        ``0.1.4``, ``5um``
Negative width or length                    ``-0.14``
Resistor (net and id) listed twice          second row of ``n_a 1``
==========================================  ====================================

A width or length of zero is read without error and is judged by the layer
rule in section 4.

4. Checks against the SPEF and the LEF
======================================

The route match and the layer rule run only when both a route file and the
technology LEF bands are given. Every finding is collected, and a net with
any finding fails. The margin *m* is 0.25 on both sides of every band. The
rules are given below, where *w* is the row width and *l* its length.

===================  ==========================================================
Item                 Rule
===================  ==========================================================
Route match          every SPEF resistor has a row, every row names a resistor
                     that the SPEF net has, and the row's two nodes equal the
                     resistor's in either order
Wire resistor        R / *l* lies within [RPERSQ_min / *w* (1 - *m*),
                     RPERSQ_max / *w* (1 + *m*)] ohm/um of the row's layer
Via resistor         R lies within [RESISTANCE_min (1 - *m*),
                     RESISTANCE_max (1 + *m*)] ohm of the row's cut layer
Net capacitance      the sum of the net's capacitors lies within (1 - *m*) and
                     (1 + *m*) times the sum over its wire rows of
                     *l* (CPERSQDIST *w* + 2 EDGECAPACITANCE), with min and
                     max values respectively
Row faults           a row on a layer that the LEF lacks, a wire row with
                     length 0 or width 0, and a via row with a length are
                     findings
===================  ==========================================================

Each resistor is held to the band of its own layer. A met5 wire at 1000 times
its nominal sheet resistance (17.81 ohm/um at 1.6 um) lies between the lowest
and the highest band edge of the routing layers at their LEF widths, and a
single band taken over all layers would pass it.

Coupling capacitors count in the net capacitance with a factor of 1, at the
node that belongs to the net.

5. Layer data
=============

The sky130 min and max files differ only in resistance. The values that the
rules use are shown below (capacitance is the same in both
files).

=======  =====  ===========  ===========  =============  ==============
Layer    WIDTH  RPERSQ min   RPERSQ max   CPERSQDIST     EDGECAPACITANCE
         (um)   (ohm/sq)     (ohm/sq)     (aF/um2)       (aF/um)
=======  =====  ===========  ===========  =============  ==============
li1      0.17   9.2          17.0         36.9866        40.697
met1     0.14   0.105        0.145        25.7784        40.567
met2     0.14   0.105        0.145        16.9423        37.759
met3     0.30   0.038        0.056        12.3729        40.989
met4     0.30   0.038        0.056        8.41537        36.676
met5     1.60   0.0212       0.0358       6.32063        38.851
=======  =====  ===========  ===========  =============  ==============

The cut layers are given below with the resistance of one cut.

=======  =====  =================  =================
Layer    WIDTH  RESISTANCE min     RESISTANCE max
         (um)   (ohm)              (ohm)
=======  =====  =================  =================
mcon     0.17   1.6                23.0
via      0.15   2.0                15.0
via2     0.20   0.5                8.0
via3     0.20   0.5                8.0
via4     0.80   0.012              0.891
=======  =====  =================  =================

The kit declares licon as a cut layer with no WIDTH or RESISTANCE. It is
read, but a row placed on licon is a finding because no band can be formed.
