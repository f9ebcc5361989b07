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
