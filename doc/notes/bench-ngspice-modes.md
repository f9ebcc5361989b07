# Command benches: ngspice's compatibility mode, solver and error filter

1. DC sweeps 25x slower in the HSPICE compatibility mode. With `set ngbehavior=hsa` every point
   of a DC sweep of tf_bias fell back to gmin stepping (26 000 Newton iterations for 21 points,
   against 1 700 with no compatibility mode; scratch decks). Fix: the command benches write
   their own .spiceinit (one thread, no compatibility mode) in their run folder
   (benches/tfbench.py). Cost: the plain mode's slower subcircuit expansion (doc/ci-budget.md).
2. Transients spent most of their time factoring with the sparse solver. Fix: `.option klu`
   in every command-bench deck and `options = "klu"` in signoff/tatflash.toml (40 ns of the power
   deck: factor time 58 s -> 5 s).
3. The first tempco run at tt stopped on "Warning: Dynamic gmin stepping failed", a warning that
   ngspice printed before true gmin stepping converged: the bench's error filter failed any line
   holding "failed". Fix: the filter now fails on errors, aborted analyses, time steps too small
   and vectors never made; a run whose data files are missing still fails when they are read.
   (A first version also failed on "source stepping failed"; at ss_cold ngspice printed it and
   then found the point by a transient operating point, "Transient op finished successfully",
   so it is no longer a failure. Every sweep's point count is checked against its plan.)
4. The IIN of a windowed sweep comes from a behavioural source of the swept index. At a point
   just past a bend of its piecewise-linear plan the source's current was up to 0.036 uA off the
   plan: ngspice accepts the source's current once it moves less than its relative tolerance
   (0.1%, 22 nA at 22 uA) between iterations. Fix: the thresholds are read against the current
   that the circuit took (the 0 V source Vim in series), the check against the plan allows
   0.1 uA, and a bracket wider than 0.08 uA (only possible across a bend) gets a new window.
