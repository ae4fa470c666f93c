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
earliest sink, and on a mixed tree by the groups. skew.csv holds the same
rows with one column a figure and kit, and quotes an instance name that
holds a comma. `make run` times tests/cases/tree_h16 and prints its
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
