# Committed libraries

These files are copies of build/lib made by `make lib-sample` after a
characterisation run. Each file's banner names the command that wrote it.
signoff compares them with a fresh build (the [[rebuilt]] entries of
signoff/hd.toml and signoff/hdll.toml), so they must be renewed whenever
the tables change.
