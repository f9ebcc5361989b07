# Start-up bench: the comparators' idle currents spread 8 to 18 % by mismatch (startup_bias)

Seen: with each comparator's idle current in startup.bias_err_pct (design review R30), the row
startup_bias (at most 5 %) is missed in every mismatch run; the bias block's six currents alone
stay within it. The current read is XMRP's, tf_cmp's VPL diode, which carries XMRN's copy of one
4 uA VBC diode and which every pfet unit of the comparator copies (the bench header names it).

Runs (`signoff sim signoff/tatflash.toml startup --corner C --samples 3 -j 2 --out
build/signoff/startup_C`, schematic with tf_slice3 extracted, 2026-12-25; samples 1 to 3, -10
and 100 C; figures as the bench prints them, bias_err_block_pct and bias_err_cmp_pct the two
parts of bias_err_pct):

| corner | bias_err_pct (6 runs) | bias block alone | comparators' XMRP, uA |
|---|---|---|---|
| tt | 8.88 to 15.55 % | 1.17 to 3.57 % | 3.38 to 4.36 |
| ss_cold | 7.85 to 17.75 % | 1.69 to 3.68 % | 3.29 to 4.23 |
| ff_hot | 9.36 to 13.75 % | 1.19 to 3.61 % | 3.45 to 4.48 |

At tt and 27 C with nominal devices (`--samples 0`) the fifteen read 3.90 to 3.93 uA, -2.5 % at
most: the spread is mismatch. The slice that sets the figure is the same one in a sample at both
temperatures (sample 1: slice 13; sample 2: slice 7 at tt and ff_hot, 5 at ss_cold; sample 3: slice 8), as a device's own draw is.

Cause: XMRN (nfet W = 1, L = 1, one unit) copies the VBC diodes (XVBC0 in tf_bias, two units of
the same size), and a unit of 1 um2 at 4 uA draws a current error of several percent. From the
XMRP currents at the 100 us ramp's first read (the same runs): each run's median of the fifteen
moves from -10.2 % (ss_cold, -10 C, sample 3) to +3.5 % (ff_hot, 100 C, sample 2) of 4 uA, shared
by all fifteen (the VBC diodes' own draw and the bias chain's), and the fifteen spread about it
with a sigma of 4.2 % at tt, 4.1 % at ss_cold and 4.3 % at ff_hot (90 readings a corner, 45 draws each seen at two
temperatures), each comparator's XMRN against them. The comparator's idle current was sized for
speed and bias range, not matched to 5 %.

Fix: none in the bench, which reads what it is meant to (a dead or half-started comparator
reads 100 %, doc/notes/bench-startup-dead-comparator.md). Open for tf_cmp and tf_bias, not
this bench's cells: a bias copy with area for a few percent (XMRN and the VBC diodes as
multi-unit devices: 16 units each would take the 4.2 % to about 1 %, and the shared part with
them), or a limit for the comparators' idle currents that allows their mismatch.
