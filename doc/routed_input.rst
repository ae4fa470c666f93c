=============================
Routed designs as input
=============================

:Corner: ss_n40C_1v44
:Fixture: tests/fixtures/flow_shift

A team's clock tree comes from OpenROAD as the whole design's netlist and
SPEF. ``olclocktree time`` reads both as the flow wrote them, traces the
clock tree through the netlist, binds every clock net to its SPEF net, and
times only those nets.

1. Netlist
==========

The Verilog reader takes one module of structural Verilog as Yosys and
OpenROAD write it. Buses are split into scalar nets named as the SPEF names
them (``q[3]``), so bit and part selects, whole buses and concatenations in
connections all come down to single bits. A connection of width W to a pin
gives the pins ``PIN[W-1]`` to ``PIN[0]``. Sized constants become the nets
``1'b0``, ``1'b1`` and ``1'bx``. An assign joins its two sides into one net,
which is named by an input port where the set holds one, then by a constant,
then by another port, then by the name declared first. Escaped identifiers
lose their backslash, so ``\stage_a.r[0]$_DFF_P_`` is the instance
``stage_a.r[0]$_DFF_P_``.

The tree is traced from clock.toml's root port. The table below gives what
each pin on a clock net is taken to be.

=====================================  ========================================================
Pin on a clock net                     Taken as
=====================================  ========================================================
clock pin of a cell with an ff group   a sink
input of a combinational cell          the driver of a new stage, through the one output that
                                       has a combinational arc from that input
the same, output open or driving       a dummy load: a load of its pin capacitance, no stage
nothing
pin of a cell that no library holds    refused, naming the instance, cell and pin
=====================================  ========================================================

Cells that no library holds are black boxes, and they are allowed anywhere
off the tree. The libraries loaded are the two written libraries, so every
cell on a tree must be one that the project characterises. A sink whose
clock pin is open or tied to a constant stops the run, and so does a tree
that reaches no sink.

A case folder holds either tree_hdll.v and tree_hd.v, or one netlist that
serves both kits. With one netlist, the other kit's tree is made by
replacing every clock cell, dummy loads included, with its twin of the same
name after the kit prefix (sky130_fd_sc_hd__clkbuf_8 becomes
sky130_fd_sc_hdll__clkbuf_8). The twin must be in the written libraries
with the same pins and output functions, or the run stops naming the
instance. Sinks are kept, because the hdll trees capture on hd dfxtp_1.

2. Parasitics
=============

SPEF names are read with their backslash escapes removed, after the name
map is expanded, and an instance pin is split at the last delimiter that is
not escaped. The flip-flop ``stage_a\.r\[0\]\$_DFF_P_`` of OpenRCX is
therefore the netlist's ``stage_a.r[0]$_DFF_P_``. Two spellings that come to
the same name are refused.

Each stage of the tree is bound to its SPEF net by its name or by a name
joined to it by assign. The pins of the two files are then compared on
every clock net, both ways, and a pin that one file has and the other lacks
stops the run with the file and line that holds it. Where ``*CONN`` gives a
cell with ``*D``, it must be the netlist's cell. Only the clock nets are
reduced, and ``time`` and ``reduce`` run every RC rule of ``check`` on
those nets first. The route rows of the other nets are left out with them.
``check`` itself still reads every net of the SPEF.

3. Running outside the checkout
===============================

The command finds its deck templates, cell list and written libraries in
PREFIX/share/olclocktree beside its own PREFIX/bin, and in the build folder
through links that configure writes to the source tree's decks and
build/lib. An option given on the command line always wins.
``cmake --install build/cmake --prefix PREFIX`` installs the program, the
decks and the libraries that ``make lib`` has written. The kits' Liberty
files are read only up to their first cell group, for the corner.

In run rt-31 (test_accuracy_tree on commit 002cbce, 8 cores), one ``time``
run on the fixture took 30.9 ms (median of 5, 19.8 to 34.0 ms), of which the
timing of both kits' trees took 7.0 ms. Before the kits' headers were read
alone, a run on tree_h16 took about 300 ms.

4. Report
=========

skew.rpt keeps its capture table and adds a second table with both root
edges at every sink: the delay and slew after the rise and after the fall,
the high time at the clock pin, and the duty cycle there. skew.csv holds the
same figures. The high time runs from the pin's rising edge to its next
falling edge. For a pin that rises after the root's rising edge it is
period x duty + fall delay - rise delay, and for a pin that rises after the
root's falling edge it is period x (1 - duty) + rise delay - fall delay. A
high time that is not between 0 and the period is refused with the sink
named.

5. Fixture flow_shift
=====================

flow_shift is a shift register of 24 plain D flip-flops in two modules of
the project's own RTL (src/flow_shift.v). run_flow.sh takes it through
OpenROAD-flow-scripts on sky130hd with config.mk and constraint.sdc
(synthesis, floorplan, placement, CTS with ``-buf_list`` and ``-root_buf``
set to sky130_fd_sc_hd__clkbuf_8 and ``-dont_use_dummy_load``, routing and
OpenRCX with the platform's rules), and copies 6_final.v and 6_final.spef
unchanged. clock.toml is the project's own and takes the period of
constraint.sdc. CTS built a clkbuf_8 root and two clkbuf_8 leaves of 14 and
10 sinks. The flow writes no route file, so the layer rule is not run.

The fixture joins accuracy_path, accuracy_skew, tree_slew and tree_drivers
in both kits, the hdll tree made by the twin swap. The table below gives
the worst sink against the whole-tree ngspice run in run rt-31.

=====  =========  ======================  ==========  ==========  =======
Kit    Root edge  Worst sink              Timer ps    Bench ps    Error
=====  =========  ======================  ==========  ==========  =======
hdll   rise       stage_b.r[8]$_DFF_P_        770.08      787.63  -2.23 %
hdll   fall       stage_a.r[10]$_DFF_P_      1084.32     1103.56  -1.74 %
hd     rise       stage_b.r[8]$_DFF_P_        691.92      707.01  -2.13 %
hd     fall       stage_a.r[10]$_DFF_P_       922.44      939.94  -1.86 %
=====  =========  ======================  ==========  ==========  =======

The skew after each root edge is given in the next table, from the same
run. The skew after the rising edge is the capture skew that accuracy_skew
holds to 2 ps or 10 %. The skew after the falling edge is not gated, and the
timer gives it 15 % short in both kits, the error that the stage-input
issue of the tracker addresses.

=====  =========  ==========  ==========  ==========
Kit    Root edge  Timer ps    Bench ps    Error ps
=====  =========  ==========  ==========  ==========
hdll   rise            57.46       57.83       -0.38
hdll   fall            22.78       26.93       -4.16
hd     rise            50.01       50.34       -0.33
hd     fall            21.63       25.51       -3.88
=====  =========  ==========  ==========  ==========

For a root duty of 50 %, ``olclocktree time tests/fixtures/flow_shift`` on
the same commit gives a duty of 55.17 to 55.86 % at the sinks in hdll and
53.64 to 54.21 % in hd, because the falling edge through the clkbuf_8 chain
is slower than the rising one.
