# olclocktree

olclocktree is a clock-tree timer for the sky130 standard-cell kits. It
characterises its own delay, slew, constraint and power tables with ngspice,
writes them as Liberty, and times clock nets from those tables. The first users are moving
clock trees from sky130_fd_sc_hd to sky130_fd_sc_hdll at the lowest supply
that both kits ship, ss_n40C_1v44, where the kit's own Liberty runs slower
than its SPICE models. The libraries therefore come from the project's own
runs of the extracted cell netlists, never from the kit's tables.

## 1. Commands

Both commands start from a clean clone and do all of their own set-up.

| Command     | What it does |
|-------------|--------------|
| `make run`  | Builds, extracts the cell netlists, characterises both kits unless build/char holds a finished run, writes build/lib/olclocktree_hdll__ss_n40C_1v44.lib and build/lib/olclocktree_hd__ss_n40C_1v44.lib, runs `olclocktree check` on every tree case in tests/cases, then times tests/cases/tree_h16 in both kits and prints its skew report |
| `make test` | Runs the unit tests with ctest, then `signoff run` on signoff/hdll.toml and signoff/hd.toml |

`JOBS=N` limits the ngspice workers (default: one a core), and `make run
CASE=tests/cases/tree_vias` times another case. `make char` characterises
afresh, except that dfxtp_1's refined setup, hold and pulse-width tables
come from the committed record in lib/ once its first 3 by 3 grid, searched
afresh, agrees with that record within the search's 0.5 ps stop. `make
char-full` refines those tables too and writes that record, and `make
lib-sample` then copies the libraries to lib/. `.ci/run` installs the Debian packages, runs both
commands and prints the step times.

After `make run`, `cmake --install build/cmake --prefix PREFIX` installs
PREFIX/bin/olclocktree with the deck templates, the cell list and the
written libraries under PREFIX/share/olclocktree. The command finds them
there, and in the checkout's build folder, from its own location, so
`check`, `reduce`, `time` and `corner` run from any folder. `time` still
writes build/time/CASE under the current folder unless `--out` is given.

## 2. Required tools

The build needs CMake, ccache, a C++17 compiler, Eigen 3, GoogleTest, CLI11,
fmt, toml++ and zlib, all from Debian's packages. Every compilation goes
through ccache, whose cache is kept in build/ccache with paths taken relative
to the project's root. A copy of the tree and its build folder, such as each
planted fault of signoff, therefore recompiles only the files that its patch
changes, and the unit test test_fault_rebuild holds each fault of
tests/faults to that. The flow needs these tools on PATH and `$PDK_ROOT`
pointing at the kits (sky130A and sky130_fd_sc_hdll).

| Tool      | Used for |
|-----------|----------|
| ngspice   | every table, pin capacitance, constraint, energy and test simulation |
| sta       | the writer's tests (OpenSTA reads each library) |
| yosys     | the writer's tests and the mapping test of tests/synth (abc and dfflibmap on each library) |
| signoff   | extraction of the cell netlists and sign-off of the libraries |

signoff is the project's sign-off and is required. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands on signoff/pending, the list of unmet figures
and unbuilt parts, which CI prints. CI fails when a row names signoff's arcs
or reference check or a test named accuracy_. The one exception is a leakage
item of arcs whose reason starts with 'tool:', which is kept for leakage
states of a few fW that ngspice does not resolve (doc/flipflop_and_power.rst,
section 3).

## 3. Layout

| Folder         | Contents |
|----------------|----------|
| src/liberty    | corner selection from the kits' headers, tables, LEF area, Liberty reader and writer |
| src/spice      | deck templates, ngspice worker pool, log parsing, bench results kept by deck hash |
| src/char       | grids and refinement, table records, driver and gate tables, flip-flop searches, power, library assembly |
| src/spef       | SPEF reader |
| src/netlist    | structural Verilog reader, clock tree graph |
| src/parasitics | technology LEF bands, route files, RC checks, moments and pi models |
| src/dcalc      | effective capacitance, Thevenin driver, reduction of each tree stage |
| src/mna        | transient of each stage's net from its driver, the wire solver |
| src/timing     | propagation of both root edges through the tree, capture times, skew and insertion delay |
| src/report     | skew.rpt and skew.csv |
| src/reference  | transistor-level benches: the pi playback, each stage into its whole net, whole trees, and linear RC nets |
| src/treegen    | generator of the tree cases |
| tcl            | OpenSTA scripts |
| decks          | SPICE deck templates and the cell list |
| lib            | committed copies of the written libraries (`make lib-sample`) |
| signoff        | signoff configurations, locked limits and the pending list |
| tests          | unit tests, test cases (the generated trees in tests/cases/tree_*), the Yosys mapping design (tests/synth), planted faults |
| doc            | datasheets of the driver characterisation, the flip-flop, NAND and power, the tree cases, the route file and the delay calculation, and the design review record |

## 4. Tree cases and RC checks

A tree case is a folder with one SPEF, its route file, a netlist for each kit
(tree_hdll.v and tree_hd.v, the same instance names) and clock.toml. The five
committed cases are written by `make cases` (`olclocktree gen-tree KIND` with
each kind's fixed seed), and a unit test regenerates them and compares every
file. A case may instead hold one netlist of the whole design, as OpenROAD
writes it, which serves both kits: the other kit's tree then has every clock
cell replaced by its twin of the same function and drive. The routed
fixture tests/fixtures/flow_shift is such a case, and `make run
CASE=tests/fixtures/flow_shift` times it. doc/routed_input.rst gives how a
routed design's netlist and SPEF are read, its flow and its measured error.

`olclocktree check CASE` reads the SPEF and the route file beside it and prints
the RC check report. Every net is held to these rules: resistances of at least
1e-6 ohm (a smaller one swamps the MNA matrix), capacitances not negative,
every node reached from the driver pin through resistors, no resistor loop, the
declared total within 0.1 % of the summed capacitors, and each resistor within
its own layer's band from the kit's min and max technology LEF with 25 %
margin. Coupling capacitors are grounded with a factor of 1, and the report
says so. Without a route file the command stops, unless `--no-layer-check` is
given, and the report then says that the layer rule was not run. Each finding
is printed after the file and line it comes from. Numbers in every file that
olclocktree reads are decimal, and a Liberty file may nest groups 64 deep.
doc/route_file.rst gives the route file's format.

`reduce` and `time` bind every clock net to its SPEF net, refuse a pin that
one file has on a clock net and the other lacks, and run every one of these
rules on every clock net before they reduce or time anything. A case that
breaks one is printed with its findings and not timed. Nets off the clock
tree are not checked by these two commands. Without a route file beside the SPEF they leave the
layer rule out, and the console and skew.rpt say so.

## 5. Pi models, the driver and the wire solver

`olclocktree reduce CASE` reduces every net of a case to a pi model by moment
matching, iterates the driver's effective capacitance against the written
tables, and fits the Thevenin driver that the wire solver uses. It prints
one row per stage and net edge for each kit. `--slew` sets another input
slew in ns at every driver, and a slew that is not above 0 is refused. Every number comes from the
written libraries in build/lib, so `make run` must have written them first.

The wire solver drives each stage's whole net from that Thevenin source with
its own MNA transient and gives the cell delay, each interconnect delay and
each load pin's slew. accuracy_stage holds every stage of the five tree
cases to a transistor-level ngspice bench of the same stage. The benches
keep their ngspice output in build/reference under a hash of the deck and
every file that it includes, so a rerun, and each planted fault in signoff's
copy, simulates only a deck that changed. doc/delay_calculation.rst gives
the method and the measured errors.

## 6. Timing a tree

`olclocktree time CASE` times one case in both kits and writes skew.rpt and
skew.csv into build/time/CASE (`--out` gives another folder). Both written
libraries are loaded in every run, because the sinks of the hdll trees are
hd dfxtp_1, and they are the only libraries loaded. The kits' Liberty files
are read up to their first cell group, for the corner. Both root edges are propagated stage by stage in level order
from an ideal ramp of clock.toml's root slew at the root port. Each sink
keeps the root edge from which its capturing CLK edge comes and its delay
from that edge. A sink fed by the falling root edge is marked, and its
capture time holds period times duty on top of its delay.

The outputs are listed below.

| File      | Contents |
|-----------|----------|
| skew.rpt  | one row a sink with the hdll and hd root edge, delay, capture time and slew side by side, then each kit's skew, insertion delay and latest and earliest sink; a second table with the delay and slew after each root edge, the high time and the duty at every sink, and each kit's least and greatest high time |
| skew.csv  | the same rows, one column a figure and kit, times in ps |

Insertion delay is the least and greatest delay, with no edge time in it.
Skew is the latest capture time less the earliest. A stage that cannot be
timed (a lookup outside a table, a fit or iteration that does not settle, a
transient that does not complete) stops the run with the kit, root edge and
stage named. So does bad input: a clock.toml value that is not a finite
number or out of its range, a root_port that is no port of the netlist, a
tree cell with an open input or clock pin, or a sink that one kit's netlist
has and the other's lacks. Each is refused with its file, line and cause.
The command then exits 1 and removes any skew.rpt and skew.csv of an earlier
run from the folder, also when the case folder itself cannot be read. doc/tree_timing.rst gives the method and
its measured error against whole-tree ngspice runs.

## 7. Continuous integration

`.ci/run` installs the Debian packages, runs the steps of `make run` and then
`make test`, prints signoff/pending, and fails when either signoff run ends
in FAIL or ERROR or when the list names an accuracy check. Its last lines
give each step's time, the time of each configuration's planted faults and of
each fault (with the benches that a fault simulated and read back),
the characteriser's run count and the cores it had.

CI must end within 60 minutes on two cores. Run ci-46, `.ci/run` on a clean
clone of commit bb739d0 with an empty HOME under `taskset -c 0,1`, took
34 min 30 s. Its step times are given below.

| Step              | Time    |
|-------------------|---------|
| apt packages      | 4 s     |
| build             | 249 s   |
| extract           | 7 s     |
| characterise      | 547 s   |
| liberty           | 1 s     |
| check cases       | 1 s     |
| time default case | 1 s     |
| make test         | 1260 s  |

make test holds ctest (1119 s), which simulates the 56 stage benches of
each kit and the 12 whole-tree benches (the five tree cases and the routed
fixture flow_shift, in both kits) once, and the two signoff runs with their
planted faults (76 s for hdll and 39 s for hd). Of ctest, the test
test_accuracy_constraints took 751 s for dfxtp_1's checks between grid
points. The characterise step searches only dfxtp_1's first 3 by 3 grid
and takes the refined tables from the committed record, because the
refinement itself took 91 min 45 s on 8 workers for dfxtp_1 alone in run
char-22 (doc/flipflop_and_power.rst, section 2.4), and `make char-full`
characterises every other cell of both kits too. Each fault's time is the
span from the first to the last file written in its folder under
build/signoff/NAME/faults, because signoff prints only the faults check's
total. Each planted fault took between 8 s and 27 s. The wire_delay_half,
skew_swap and skew_half faults rerun accuracy_stage or accuracy_skew in
signoff's copy and read every bench back from build/reference without a
run. The earlier runs ci-42 (commit 69ecbe6), ci-38 (commit 0e9721e), ci-33
(commit 941e98f), ci-30 (commit 32fa585) and ci-20 took 35 min 13 s,
23 min 50 s, 25 min 24 s, 18 min 32 s and 34 min 59 s on the same two-core
setting.
doc/characterisation.rst (section 3) compares the earlier runs with the one
before the compiler cache and the warm-started flip-flop searches.
