# Start-up bench after tf_bias's start-up circuit: bias met in 18 runs, one slice wrong in sample 1

Runs (schematic, trim code 4, 3 mismatch samples a run, cell of commit 25ab405):
`signoff sim signoff/tatflash.toml startup --corner C --at temp=-10,100 --samples 3 -j 2`, C = ss_cold,
tt, ff_hot. bias_err_pct is the largest error of the six bias currents 200 ns after either ramp;
in every run it is the 1 us ramp's phase that sets it.

| corner, temp | bias_err_pct, samples 1 / 2 / 3 | worst current at 1.2 us (sample of the row's worst) | wrong_outputs 1 / 2 / 3 |
|---|---|---|---|
| ss_cold, -10 C | 3.82 / 2.03 / 3.23 | XPP -2.5 % at 1.2 us; 3.82 % is XPP at 100.2 us | 4 / 0 / 0 |
| ss_cold, 100 C | 3.51 / 4.36 / 2.01 | XVCP +4.36 % (sample 2; +1.9 % after the 100 us ramp) | 0 / 0 / 0 |
| tt, -10 C | 4.15 / 2.86 / 2.05 | XPP -4.15 % (sample 1; -3.6 % after the 100 us ramp) | 4 / 0 / 0 |
| tt, 100 C | 4.31 / 2.75 / 2.43 | XPP -4.31 % (sample 1) | 0 / 0 / 0 |
| ff_hot, -10 C | 4.37 / 3.16 / 2.18 | XPP -4.37 % (sample 1) | 4 / 0 / 0 |
| ff_hot, 100 C | 4.72 / 3.11 / 2.89 | XVCN -4.72 % (sample 1; -1.6 % after the 100 us ramp) | 0 / 0 / 0 |

startup_bias (max 5 %): met in all 18 runs, worst 4.72 % (ff_hot, 100 C, sample 1). The margin is
small: in sample 1 the pedestal's 7 units against the VBP diode's 7 units already read -3.6 %
settled (mismatch, and -0.5 % of IREF in the bench's 10 MOhm at the pin), and 200 ns after the 1 us
ramp the residue of the start-up adds 1 to 3 % (VBP settles with C/gm ~70 ns: ~4.5 pF of unit
gates against the 7-unit diode's ~60 uS).

startup (max 0): missed in sample 1 at -10 C at all three corners, 4 = slice 0 alone, in each
of the four phases at IIN = 0 (both power-ups and X started at either rail): V[0] = VDD with X0
0.72..0.79 V, the highest X of the row, and the same after the 100 us ramp and from both rails.
So it is no start-up state: in that draw slice 0's own threshold at code 4 lies below 0 uA (at
nominal devices it is 1.36 uA at ss_cold, -10 C: delay bench, th_ua_0), i.e. a threshold error
of about -1.4 uA (-0.35 LSB) that the bench reads untrimmed. Not read further: which device of
slice 0, the splitter or its trim sets it (tf_split and the slices are not this note's cells).
Samples 2 and 3 read right in every phase, and at 100 C all three samples read right.
