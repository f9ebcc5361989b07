# Sign-off runs killed for want of memory

Seen: in the first whole `signoff run` after the command benches moved to one ngspice session a
run (2026-12-24, clean clone, 8 cores, 24 GB), five of the nine delay runs ended with "ngspice
exited (code -9)"; the kernel's log named the OOM killer, each process at about 3.4 GB.

Cause: a session kept every vector of every analysis. ngspice saves all nodes and branch
currents unless told otherwise (12 365 equations for tf_core in its fixture): about 1 GB for the
delay transient's 11 000 time points and about 90 MB a DC sweep, kept until the session ended.
The trim runs grew from 2.3 to 2.9 GB over their nine sweeps. Parsing tf_core with the kit's
models alone takes 2.3 GB (2.6 GB with the capture flip-flops), and signoff runs one run a core.

Fix (benches/tfbench.py, delay.py, stability.py): each session saves only IIN, V[0..14] and the
bench's own probes (`save` before the first analysis), and frees every plot once its data file
is written (`destroy all`). Measured after the fix: the delay run stays at 2.59 GB through its
sweep and transient.

Left open: at 2.3 to 2.6 GB a run, eight runs side by side use 19 to 21 GB of the 24 GB; a larger
circuit would need fewer runs at once or a smaller netlist.
