# ring drift study: no raw file with a relative run folder

`make ring-drift` stopped on its first run with "ngspice failed on tt_0_665_00_1_w1.0 (exit 0)": ngspice had simulated the whole run and then found no folder for its raw file.
Cause: the Makefile passes `--work build/drift`, the script runs ngspice in that folder, and the deck's `write` named the raw file by the same relative path, build/drift/build/drift/..., which does not exist. The runs recorded earlier in the ring drift note used an absolute run folder, so none of them met it.
Fix: scripts/ring_drift.py resolves the run folder before it writes a deck.
