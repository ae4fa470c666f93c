# Committed libraries

These files are copies of build/lib made by `make lib-sample` after a
characterisation run. Each file's banner names the command that wrote it.
signoff compares them with a fresh build (the [[rebuilt]] entries of
signoff/hd.toml and signoff/hdll.toml), so they must be renewed whenever
the tables change.

olclocktree_hd__ss_n40C_1v44.setup.csv is written with the hd library by the
same command and says so on its first line. It holds, for each D edge of
sky130_fd_sc_hd__dfxtp_1 and each point of that edge's setup grid of CLK and
D slews, the setup and the clock-to-Q push-out at the setup point in ns. The
budgets add the push-out to the settled clock-to-Q at the design's Q load.

sky130_fd_sc_hd__dfxtp_1__ss_n40C_1v44.flop.tsv is the flip-flop record that
`make char-full` copies from build/char. Its first line names `olclocktree characterise`. It
holds the refined constraint tables and every search that refinement ran,
grid points and the points between them. `make char` searches the first
grid afresh, holds it to this record within 0.5 ps and takes the refined
tables from it, and the accuracy_constraints test starts its searches
between grid points from the recorded ones.
