# tf_bias at the crossings: not started 200 ns after a 1 us ramp anywhere, dead after 100 us at ss_rc_low

Seen (doc/crossings.md; start-up bench, schematic, trim code 4, mismatch samples 1 and 2,
commit 50c2d88, 2026-12-24): at all five crossing corners every bias current read 0 at the end
of the 1 us ramp's phase (bias_err_pct 100, limit 5). After the 100 us ramp tf_bias ran at four
corners, but at ss_rc_low (ss, 1.62 V, -10 C, passives low) it was still dead (XPB 0.07 and
0.15 uA against 8 uA), as at ss_cold in doc/notes/bench-startup-first-runs.md. At ss_rc_low four
comparator outputs read 1 at IIN = 0 after the 1 us ramp (both samples; which slices was not
read out).

Cause (not re-simulated here; the mechanism of doc/notes/bench-startup-first-runs.md, which these
runs match): VCP's decoupling to VDDA carries VCP up with the supply, the PMOS cascodes on VCP
are off, and only XNPS (about 0.15 uA at tt) pulls VCP down, tens of us after the ramp; slower
still at ss and -10 C.

Also seen where tf_bias did start (end of the 100 us ramp): XVCN 1.12 to 1.14 uA against 1 uA
(12 to 14 %), XVCP 3.33 to 4.21 uA against 4 uA (down to -17 % at ff_cold_lowv); both alone
exceed the 5 % limit once the start-up is mended.

Proposed fix (tf_bias, not made here): a start-up path that pulls VCP down (or holds the VBI
node) within tens of ns of the supply and switches off once XPB carries current, checked at
ss_rc_low and ss_cold with a 1 us ramp; then VCN's and VCP's currents against their design values.
