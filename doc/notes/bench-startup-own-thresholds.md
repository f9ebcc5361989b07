# Start-up bench: own thresholds at code 4, and the windowed sweep's false point at 66 uA

Seen: startup.wrong_outputs read 4 in mismatch sample 3 at every corner and temperature (whole
run of 6f296cc; signoff/pending): slice 0 read 1 at IIN = 0 in the four phases at IIN = 0.
The bench judged every output against the ideal threshold (k + 0.5) x 4 uA, and in that draw
slice 0's own threshold at code 4 lies below 0 uA, so V[0] = 1 at IIN = 0 is the right decision:
mismatch, which the trim rows judge, counted as a start-up state (design review R22).

Fix: the bench finds the 15 thresholds at code 4 by a DC sweep in its own session, on the same
circuit and draw (tfbench.Core.thresholds, ramp form of the fixture with the sweep source added),
and judges every output against them (tfmeas.startup.judge); the count against the ideal
thresholds is printed beside it as wrong_ideal. Run (`signoff sim signoff/tatflash.toml startup
--corner tt --samples 3 -j 2 --out build/signoff/startup_tt`, schematic with tf_slice3 extracted,
2026-12-25): sample 3's slice 0 at -1.08 uA (-10 C) and -0.52 uA (100 C); wrong_outputs 0 in all
six runs, wrong_ideal 6 in sample 3 at both temperatures (slice 0 at each read at IIN = 0), 0 in
samples 1 and 2.

Failure met on the way: the first cut swept with windows of +-0.8 uA about the nominal code-4
thresholds (508 points). In every one of the six tt runs some slice's threshold fell outside its
window, so Core.thresholds ran a second sweep, downward from 66 uA (each sweep starts where the
last one stopped). At tt, 100 C, sample 3 the first point of that sweep failed source stepping,
and the transient operating point that ngspice then used left every output at 0.08 to 0.13 V at
66.04 uA; the next point, 65.93 uA, read 1.80 V on all 15. tfmeas.thresholds refused the double
crossing (slice 0 named) and the run failed with no figure. The state is a false operating point
at the sweep's top (the known fact: a failed operating point silently becomes a transient one
and leaves latches metastable), not a state of the circuit in the input range.

Fix: one upward sweep, fine (0.08 uA) from end to end (Core.thresholds with no predicted
thresholds: 901 points), from -6 uA, where every output is low; it needs no second sweep, and
costs about what the two windowed sweeps did (884 to 890 points in the six runs). A downward
second sweep can still start at 66 uA in the other benches' Core.thresholds; that is not changed
here.

Cost (CPU time from /usr/bin/time around the whole command; `signoff sim signoff/tatflash.toml
startup --corner tt --samples 3 -j 1`, the bench before (commit 9156313, in a copy of the
project) and after run side by side, so both saw the same load; six runs each, extraction of
tf_slice3 included):

| pair | before | after | per run |
|---|---|---|---|
| 1 (sweep source with 18 windows) | 303.4 s | 418.7 s | 50.6 -> 69.8 s |
| 2 (1 window, as committed) | 261.4 s | 364.5 s | 43.6 -> 60.8 s |

So the bench costs about 17 to 19 s more a run (about 5.5 CPU-minutes over the 18 runs of a whole
sign-off). In standalone ngspice runs of the nominal tt deck (27 C, `rusage time` after each
analysis, the commands of the bench's log replayed): the windowed sweep of 508 points took 11.8 s
with its first point's source stepping; the 1.6 us power-up with the IIN steps 6.4 and 8.9 s (two
replays) against 6.7 s for the 1.2 us one before; the four X phases 34.0 s in the deck with the sweep source's 18 windows,
25.0 s with 2 and 24.2 s with none (their operating points fall back to gmin stepping more often
in the larger deck, true gmin stepping at xhi_iin0 in both decks with windows). The start-up form
therefore carries one window (tfbench.RAMP_WINDOWS). In the paired runs the added cost was 19.2 s
a run with 18 windows and 17.2 s with one, but the two pairs ran under different loads (the same
bench before took 50.6 and 43.6 s), so the window's share is not measured apart there; the 901
sweep points, at about 12 ms a point (the figure in benches/tfbench.py), would be some 11 s of it.
