# CI ran past its 7200 s: bench cost

Seen: the whole `.ci/run` on a fresh machine did not finish within 7200 s (the run of
2026-12-23's last commit); the delay bench had already hit signoff's 30-minute time-out at tt.

Causes, each measured on tf_core at tt with scratch decks (2026-12-24, 8 cores, lightly loaded):

1. Parsing. With the kit's models and no compatibility mode, ngspice spends about 91 s expanding
   and 25 s parsing tf_core (the deck reaches 482 770 lines). The command benches ran two to
   twelve separate ngspice decks a run, paying it each time; `alterparam` + `reset` between
   sweeps re-reads the deck again. The HSPICE mode parses in 6 s, but there every DC sweep
   point falls back to gmin stepping (bench-ngspice-modes.md), so it is no way out for sweeps.
2. Every DC analysis starts with a fresh operating point (about 900 Newton iterations, 5 s),
   and a point of a sweep costs about 8 iterations (60 to 70 ms).
3. The trim and tempco benches swept 901 points for each of 9 to 11 code sets: about 8 000
   points a run.
4. Transients: `tran 0.05n ...` (delay) and `tran 0.1n ...` (staircase, power) cap the time step
   at the print step. 220 ns of the delay deck took 4 468 time points and 120 s; with a 1 ns cap
   338 points and 19 s but delays off by up to 0.4 ns; with 0.25 ns, 963 points and 36 s, delays
   within 0.05 ns of the 0.05 ns run.
5. In a windowed sweep, steps of 2 uA between windows made ngspice fall back to gmin stepping at
   several points (about 900 iterations each). So did most jumps of the step size (1 uA to
   0.08 uA at a window's start, 0.08 to 1 uA at its end): ngspice predicts each sweep point by
   repeating the last step.
6. At ss_cold (-10 C), a sweep at 1 uA steps through the thresholds fell back to gmin stepping,
   then source stepping and a transient operating point at nearly every crossing: 197 s for 73
   points, against 33 s for 901 points at 0.08 uA.

Fix (benches/tfbench.py, tfmeas/sweep.py):
- one ngspice process a run in pipe mode (`ngspice -p`), driven batch by batch: the deck is parsed
  once; trim codes change by `alter` of the pin sources, the transient's IIN by `alter` of a pwl
  source, the temperature by a one-value `temp` sweep nested in the DC sweep;
- windowed DC sweeps: the IIN source is a function of a swept index, 0.08 uA steps in a window about
  each expected threshold, 0.2 uA steps over 1 uA on either side, 1 uA steps between, never a
  coarse step through a threshold (the interpolation error stays within 0.01 LSB: each threshold
  is bracketed by two points 0.08 uA apart, or the bench sweeps again with a window about it);
  where nothing is known yet (a bench's first sweep), 0.08 uA steps from end to end;
- the tempco bench chooses its codes with the sequencer's own 3-bit search (three short sweeps)
  instead of all eight codes;
- every transient caps its step at 0.25 ns (`tran TSTEP TSTOP 0 0.25n`).

Measured run times after the fix are in doc/ci-budget.md.

Later (collapsed cells): the 1 uA steps and tapers above gave way to 0.24 uA steps between the
windows, with no tapers (doc/notes/ci-sweep-cost.md).
