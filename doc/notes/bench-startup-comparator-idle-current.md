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

## Attempts in the cells (2026-12-25, after the bench was merged)

1. XMRN and the two VBC diodes XVBC0 at W = 3, L = 3 (9 um2 a unit, the same W/L, so the same
   4 uA), the comparator's resized third cut around them (doc/design-comparator.md).
   `signoff sim signoff/tatflash.toml startup --corner tt,ss_cold,ff_hot --samples 3 -j 4`
   (schematic with tf_slice3 extracted, XMNP still 1/1): wrong_outputs 0 in all 18 runs;
   bias_err_pct 2.75 to 8.60 %, 9 of 18 over 5 %. Within a run the fifteen now spread about 5 %
   from the lowest to the highest (sample 1 at ss_cold, -10 C: 3.656 to 3.868 uA); what is left
   is shared: the VBC feed, i_vbc, reads 7.71 to 8.02 uA (design 8; sample 1 -3.6 % at every
   corner, where the bias block alone reads 3.4 to 3.7 %), and the fifteen follow it. The worst
   run, ss_cold -10 C sample 1, is -3.6 % shared and -4.9 % more at slice 12.
2. The VBC feed XPV as seven pfets of W = 2, L = 4 (four times the VBP unit's area at its W/L):
   the same bench read i_vbc 5.21 to 6.13 uA, 23 to 35 % low, because the kit's L = 4 device
   carries less than its L = 2 unit at the same Vsg; bias_err_pct 25.5 to 36.8 %. Reverted: a
   mirror copies its unit's L, and more area for the same 8 uA needs the VBP unit itself larger.
3. XMRN at W = 4, L = 4: did not fit a column of the drawn block (row n3 21.8 um of devices, n2
   23.7 um with it there, against 20.2); W = 3, L = 3 was kept, with XMNP (the P clamp replica's
   sink on VBC, in the same cell) at 3/3 too, because a 1/1 device on the 3/3 diode's VBC
   carries 40 % less (2.38 against 3.89 uA at Vds 0.3 V, tt, one operating point).

What remains is the bias chain's shared error (VBP's units and the VBC feed), which the static
bias chain's area (architecture.md, Budgets: about 4 times) is to cut; startup_bias stays on
signoff/pending with the whole run's figure.
