# tf_bias: the VBP diode at 28 units (4:1 IREF copy) and the start-up it needs

Change: the VBP diode is 28 units fed by a 4:1 NMOS copy of IREF (XIO 16 units against the 4
input units XI, 16 cascodes XIOC; XRP2 8 units takes back the copy's 8 IB), each unit still at
8/7 uA, so that VBP's share of the common gain error halves (threshold-mismatch-budget.md,
attempt 4). First made on 12/8 units (commit a8fef42, reverted in 3a27d21) it broke power-up.

## What failed (12/8 input and copy units, start-up circuit of main)

`signoff sim signoff/tatflash.toml startup --corner C --at temp=T --samples 0 -j 1` (nominal
devices, trim code 4; in every run here tf_slice3 is its C-only extraction and the other blocks
are schematic), 2026-12-24, on the a8fef42 cell:
- ss_cold, -10 C: bias_err_pct 96.6 (pedestal 0.27 uA, XVCN 11.0, XVCP 6.26, XPB 29.3 uA at 1.2 us)
- tt, -10 C: 15.0 (every current 7 to 14 % high, XVCN 18.2 uA), wrong_pup_1us 3
- ff_hot, 100 C: 1.46

Cause, seen on a scratch deck (the bench's own startup.sp from a run folder, tf_bias swapped in,
the pup_1us phase alone with the inner nodes saved; not in the repository): VBI carries the gates
of 20 units of 12/8 (~16 pF). While su is high, XSB's ~20 uA into pbd and the nrp pull make VBN
and VCN carry enough to trip the sensing stack while the input diode is still far from its
level: at ss_cold, -10 C su let go at ~0.95 us with VBI at 0.605 V (settled 0.673 V, XI 2.9 uA
against 9.9 uA). Without XSB's current the VBP diode then drops (XPB 4.6 uA at 1.0 us), su rises
again (0.90 V at 1.05 us) and lets go a second time; the pin ran up to 1.27..1.42 V, and tf_split's
VCH (1.3 pF, fed by 4 units) was still at 0.39 V of 0.92 V at 1.2 us, so its cascode held the
pedestal off. At tt, -10 C the same relaxation (su down at ~0.85 us, up at 1.0 us, down at
1.05 us) left VBI 16 mV high at 1.1 us and every current 8 to 20 % high at 1.2 us.

## Tried (scratch deck, nominal devices, currents at 1.2 us)

1. XSB and XSPI four times stronger (m = 4), units still 12/8: worse. The stronger forcing trips
   the sensor sooner, with VBI even lower: su let go and came back at all three corners
   (ss_cold -10 C pedestal 0.28 uA; tt -10 C XPB 41.5 uA; ff_hot 100 C XPB 38.0 uA).
2. Smaller input and copy units at the same W/L (1.5, same density): 6/4 (VBI ~4 pF) and 9/6
   (~9 pF). Both within 2 % at 1.2 us at ss_cold -10 C, tt -10 C and ff_hot 100 C: VBI reaches
   its level while su is high, and the release is clean. 9/6 was put in the cell; the bench
   then read ss_cold -10 C 1.85 %, tt -10 C 1.19 %, ff_hot 100 C 1.59 % (the three commands
   above), but with 3 samples at all 18 corners (`signoff sim signoff/tatflash.toml startup -j 3`)
   ss_cold, 100 C read 11.1 to 17.8 % (XPB 34.0 to 36.7 uA). Hot, the chain trips the sensor at
   ~0.85 us, with VBI ~25 mV low (the one-unit XSPI through its W/L = 1/0.5 nfet switch gave
   0.17 uA at 0.8 us: Vgs ~0.6 V, near threshold), and the regulator then has only its 2 IB, still
   growing with VDDA, to follow: the pin ran up to 0.77 V and VBI overshot by 11 mV at 1.1 us.
3. Kept: 9/6 units plus a stronger VBI pre-charge: XSPI 4 units, its switch XSSI a low-Vt nfet
   W/L = 4/0.5. At ss_cold, 100 C (scratch, nominal) XSPI gave 3.3 uA at 0.8 us, VBI 0.612 V at
   0.9 us (was 0.589 V), and at 1.2 us every current within 1 % except XVCN 15.44 uA (its settled
   value there is 15.57 uA). 7.5/5 units (~6.4 pF, main's load) and 6/4 without the pre-charge
   change were also within ~3 % there, but cost more copy mismatch (below).

Why 9/6: the input copy's mismatch goes with the area of XI and XIO. From the 1:1 12/8 pair's
~0.3 % (384 um2 each side), 4 x 54 against 16 x 54 um2 gives ~0.32 %, 7.5/5 ~0.38 %, 6/4 ~0.47 %,
12/8 ~0.24 % (by area, not simulated alone), against ~0.5 % for the 28-unit VBP diode.

## Results of the kept cut (tf_slice3 extracted, other blocks schematic; trim code 4 unless said)

- `signoff sim signoff/tatflash.toml startup -j 3` (18 runs): startup_bias 1.169 to 3.68 %
  (worst ss_cold 100 C sample 1; limit 5). wrong_outputs 4 in sample 3 at all six corner and
  temperature pairs: slice 0 reads 1 at IIN = 0 after both ramps and in the X-held phases, i.e.
  its DC threshold is below 0 uA in that draw (untrimmed mismatch, as main's sample 1 at -10 C;
  the draws moved with the changed instances). Not a start-up matter; row startup stays missed.
- `signoff sim signoff/tatflash.toml stability -j 3`: IREF regulator loop 67.7 / 70.5 / 72.5 deg
  (ss_cold / tt / ff_hot, IIN = 0; main 58 at ss_cold), fc 3.6 to 4.0 MHz; VCP loop 88.0 / 73.0 /
  70.9 deg; worst of the bench 60.8 deg (comparator 14 at ss_cold).
- `signoff sim signoff/tatflash.toml power --corner tt`: 3.136 mW (main 3.08; +24 uA of the VBP
  diode and the copy's extra IB).
- `signoff sim signoff/tatflash.toml delay --corner ss_cold --at temp=100`: 9.515 ns (limit 10).
- Trim: see threshold-mismatch-budget.md, attempt 5.
- No second DC state seen: in each of those 18 runs the six currents at the end of the 1 us
  ramp's phase are within 0.41 to 2.00 % of those after the 100 us ramp (read from each run's
  pup_1us.txt and pup_100us.txt), so most of the 3.68 % is the settled currents' own mismatch
  against their design values, not start-up.

Not run: the crossing corners' start-up bench (doc/notes/crossings-tf_bias.md; thin at ff, 1.62 V,
-10 C before this change), startup with more than 3 samples, the delay bench at other corners and
temperatures, staircase, and signoff/tf_slice3.toml's rows.
