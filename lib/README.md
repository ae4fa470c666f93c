# Committed libraries

These files are copies of build/lib made by `make lib-sample` after a
characterisation run. Each file's banner names the command that wrote it.
signoff compares them with a fresh build (the [[rebuilt]] entries of
signoff/hd.toml and signoff/hdll.toml), so they must be renewed whenever
the tables change.

olclocktree_hd__ss_n40C_1v44.setup.csv is written with the hd library by the
same command and says so on its first line. It holds, for each D edge of
sky130_fd_sc_hd__dfxtp_1 and each point of its 3 by 3 grid of CLK and D
slews, the setup and the clock-to-Q push-out at the setup point in ns. The
budgets add the push-out to the settled clock-to-Q at the design's Q load.
