# Crossings: each block's shortest bench once at five corners outside CI

Run 2026-12-24 on branch wt-cmp at main's commit 50c2d88 (`git log -1 --format=%h`), from
crossings/tatflash-crossings.toml, which adds these corners to signoff/tatflash.toml. Every run:
schematic, trim code 4, nominal devices except the start-up rows (below); one `signoff sim` at a
time per lane, two lanes, `-j 2`, at most two ngspice runs at once. Outputs in build/cross/ (not
committed). None of these corners gates a landing.

| corner | process | VDD | temp | passives |
|---|---|---|---|---|
| ff_cold_lowv | ff | 1.62 V | -10 C | low |
| ff_hot_lowv | ff | 1.62 V | 100 C | low |
| ss_hot_highv | ss | 1.98 V | 100 C | high |
| ff_rc_high | ff | 1.98 V | 100 C | high |
| ss_rc_low | ss | 1.62 V | -10 C | low |

Commands (C the corner, T its temperature):

    signoff sim crossings/tatflash-crossings.toml stability --corner C -j 2 --out build/cross/stability_C
    signoff sim crossings/tatflash-crossings.toml delay --corner C --at temp=T -j 2 --out build/cross/delay_C
    signoff sim crossings/tatflash-crossings.toml staircase --corner C -j 2 --out build/cross/staircase_C
    signoff sim crossings/tatflash-crossings.toml startup --corner C --at temp=T --samples 2 -j 2 --out build/cross/startup_C

`--samples 1` was refused ("--samples 0, or 2 or more"), so the start-up bench ran the rows'
first two fixed-seed mismatch samples (samples 1 and 2), not nominal devices.

## Stability (row comparator_stability, pm_deg >= 45 deg; worst loop of the run)

| corner | pm_deg | cmp0 | cmp14 | iref at IIN 0 / 60 uA | row |
|---|---|---|---|---|---|
| ff_cold_lowv | 54.81 | 72.38 | 74.76 | 54.81 / 54.82 | met |
| ff_hot_lowv | 54.38 | 77.29 | 79.59 | 54.38 / 54.38 | met |
| ss_hot_highv | 54.23 | 70.89 | 73.76 | 54.24 / 54.23 | met |
| ff_rc_high | 56.05 | 77.15 | 79.73 | 56.06 / 56.05 | met |
| ss_rc_low | 52.50 | 70.58 | 72.82 | 52.50 / 52.52 | met |

The worst loop is tf_bias's regulated IREF input everywhere; the comparators keep 70 deg or more.

## Delay (at the corner's own temperature)

Limits: decision_delay t_dec_ns <= 10, decision_delay_7ns <= 7 (stretch), delay_charge
q_max_uans <= 6, threshold_code4 th_dev_lsb <= 0.3.

| corner, temp | t_dec_ns (step) | t_spread_ns | q_max_uans | th_dev_lsb | rows |
|---|---|---|---|---|---|
| ff_cold_lowv, -10 C | 6.03 (far_dn_0) | 0.371 | 1.91 | 0.035 | all met |
| ff_hot_lowv, 100 C | 7.10 (far_dn_0) | 0.443 | 2.10 | 0.045 | met; stretch 7 ns missed |
| ss_hot_highv, 100 C | 6.76 (far_dn_0) | 0.460 | 1.99 | 0.035 | all met |
| ff_rc_high, 100 C | 6.62 (far_dn_0) | 0.441 | 1.92 | 0.055 | all met |
| ss_rc_low, -10 C | 6.51 (far_dn_0) | 0.368 | 2.29 | 0.055 | all met |

Every run found all 15 thresholds; no slice went into tf_cmp's second DC state in the DC sweep,
including both -10 C corners. The worst step is the far step 60 uA -> T'_0 - 2 uA on slice 0
(recovery from the top of the range); the worst near step is 4.92 ns (t_dn_0, ff_hot_lowv). The
stretch row's miss at ff_hot_lowv (7.095 ns; far_up_14 7.05 ns) was not looked into.

## Staircase (rows staircase_typ and staircase, codes_ok >= 32)

| corner | codes_ok | vdda_min | row |
|---|---|---|---|
| ff_cold_lowv | 32 | 1.616 V | met |
| ff_hot_lowv | 32 | 1.616 V | met |
| ss_hot_highv | 32 | 1.976 V | met |
| ff_rc_high | 32 | 1.974 V | met |
| ss_rc_low | 32 | 1.616 V | met |

## Start-up (rows startup, wrong_outputs <= 0, and startup_bias, bias_err_pct <= 5; samples 1 and 2)

| corner, temp | wrong_outputs (s1, s2) | bias_err_pct (s1, s2) | rows |
|---|---|---|---|
| ff_cold_lowv, -10 C | 0, 0 | 100.2, 100.0 | startup met; startup_bias missed |
| ff_hot_lowv, 100 C | 0, 0 | 100.0, 100.0 | startup met; startup_bias missed |
| ss_hot_highv, 100 C | 0, 0 | 100.3, 100.0 | startup met; startup_bias missed |
| ff_rc_high, 100 C | 0, 0 | 100.3, 100.0 | startup met; startup_bias missed |
| ss_rc_low, -10 C | 4, 4 (all in pup_1us) | 100.0, 100.0 | both missed |

tf_bias is dead at the end of the 1 us ramp's phase (every bias current 0) at all five corners,
and at ss_rc_low also at the end of the 100 us ramp's phase (XPB 0.07 and 0.15 uA). At ss_rc_low
four comparator outputs read 1 at IIN = 0 after the 1 us ramp, in both samples. No comparator
stayed in the second DC state in the four X-at-a-rail phases at either -10 C corner. See
doc/notes/crossings-tf_bias.md.

## Open (on the cells of 50c2d88; superseded by the two sections below)

- startup_bias missed at all five corners, startup missed at ss_rc_low (tf_bias start-up; not
  changed here, cells are not this work's files). Mended by tf_bias's start-up circuit: see
  "Start-up again".
- decision_delay_7ns (stretch) missed at ff_hot_lowv, 100 C: 7.095 ns; cause not looked into.
- Cross-check, not a record: the same stability and delay runs at the earlier commit d32633d
  (before main's bench changes, same cells): t_dec_ns within 0.04 ns and q_max_uans within
  0.07 uA ns (ff_cold_lowv, ff_hot_lowv, ss_hot_highv); the worst phase margin the same to 0.01
  deg, the comparator loops within 2.3 deg (ff_cold_lowv, ff_hot_lowv, ss_hot_highv, ff_rc_high).

## Start-up again, on the tf_bias start-up circuit (2026-12-24)

Rerun of the start-up bench alone on the cells of commit bf2d3ae (tf_bias with its start-up
circuit; slices 12 to 14 extracted, the rest schematic), samples 1 and 2 at each crossing corner:
`signoff sim crossings/tatflash-crossings.toml startup --corner C --at temp=T --samples 2 -j 2`.
The other benches (stability, delay, staircase) were not rerun on these cells.

| corner | temp | startup_bias (limit 5 %), samples 1 / 2 | wrong_outputs, samples 1 / 2 |
|---|---|---|---|
| ff_cold_lowv | -10 C | 4.085 / 4.933 % (met, 0.07 % margin) | 4 / 0 |
| ff_hot_lowv | 100 C | 4.185 / 2.462 % | 0 / 0 |
| ss_hot_highv | 100 C | 4.619 / 3.082 % | 0 / 0 |
| ff_rc_high | 100 C | 4.575 / 2.979 % | 0 / 0 |
| ss_rc_low | -10 C | 3.801 / 1.748 % | 4 / 0 |

The bias now starts at all five corners, within 5 % in every run (as little as 0.07 % to spare at
ff_cold_lowv). The 4 wrong outputs of sample 1 at -10 C are the same draw as in the CI corners
(slice 0's untrimmed threshold below 0 uA; see signoff/pending, startup).

## Stability, delay and staircase again, on the cells of commit 25a8621 (2026-12-24)

Each bench once at each crossing corner, cells of commit 25a8621 (tf_bias with its start-up
circuit; slices 12 to 14 as the drawn block's extraction, the rest schematic), nominal devices,
benches of that commit (the listed cells included as signoff wrote them, before the command
benches merged parallel fingers; doc/notes/extraction-finger-merge.md shows the merge changes no
printed figure by more than 0.001 at tt), two lanes of one `signoff sim` at a time, `-j 1`:

    signoff sim crossings/tatflash-crossings.toml delay --corner C --at temp=T -j 1 --out build/cross/delay_C
    signoff sim crossings/tatflash-crossings.toml stability --corner C -j 1 --out build/cross/stability_C
    signoff sim crossings/tatflash-crossings.toml staircase --corner C -j 1 --out build/cross/staircase_C

Delay (at the corner's own temperature; limits as above):

| corner, temp | t_dec_ns (step) | worst near step | t_spread_ns | q_max_uans | th_dev_lsb | rows |
|---|---|---|---|---|---|---|
| ff_cold_lowv, -10 C | 6.60 (far_up_14) | 4.81 (t_up_13) | 0.646 | 3.05 | 0.135 | all met |
| ff_hot_lowv, 100 C | 9.06 (far_up_14) | 5.31 (t_up_13) | 0.697 | 2.93 | 0.075 | met; stretch 7 ns missed |
| ss_hot_highv, 100 C | 8.44 (far_up_14) | 5.39 (t_up_13) | 0.672 | 2.37 | 0.135 | met; stretch 7 ns missed |
| ff_rc_high, 100 C | 7.97 (far_up_14) | 5.00 (t_up_12) | 0.627 | 2.24 | 0.175 | met; stretch 7 ns missed |
| ss_rc_low, -10 C | 7.46 (far_up_14) | 5.47 (t_up_13) | 0.768 | 3.75 | 0.095 | met; stretch 7 ns missed |

The worst step is now the far step 0 -> T'_14 + 2 uA on slice 14 of the drawn block everywhere
(its extraction carries 59 to 63 fF on X, doc/notes/layout-x-wiring.md); the binding 10 ns row
holds at every crossing corner, with 0.94 ns to spare at ff, 1.62 V, 100 C. The stretch row is
missed at four of the five, as at ss_cold and ff_hot in CI.

Stability (worst loop of the run; row comparator_stability, at least 45 deg):

| corner | pm_deg | cmp0 | cmp14 | iref at IIN 0 / 60 uA | vcp | row |
|---|---|---|---|---|---|---|
| ff_cold_lowv | 59.82 | 71.94 | 66.32 | 59.83 / 59.82 | 77.92 | met |
| ff_hot_lowv | 59.40 | 78.23 | 74.26 | 59.41 / 59.40 | 74.35 | met |
| ss_hot_highv | 59.45 | 71.08 | 80.46 | 59.45 / 59.45 | 74.01 | met |
| ff_rc_high | 61.00 | 75.91 | 127.99 | 61.01 / 61.00 | 73.69 | met |
| ss_rc_low | 58.08 | 70.92 | 64.01 | 58.08 / 58.11 | 88.99 | met |

The worst loop is still tf_bias's regulated IREF input. Slice 14's loop at ff_rc_high crosses
unity at 46 MHz with 128 deg, where the other corners give 141 to 168 MHz and 64 to 80 deg; that
reading was not looked into (the row is met either way).

Staircase (rows staircase_typ and staircase, codes_ok at least 32):

| corner | codes_ok | vdda_min | row |
|---|---|---|---|
| ff_cold_lowv | 32 | 1.617 V | met |
| ff_hot_lowv | 32 | 1.617 V | met |
| ss_hot_highv | 32 | 1.976 V | met |
| ff_rc_high | 32 | 1.976 V | met |
| ss_rc_low | 32 | 1.617 V | met |

Run cost (user CPU, `/usr/bin/time`, two runs at a time with other work on the machine): delay
286 to 358 s, stability 105 to 150 s, staircase 363 to 388 s a run.

So at the five crossing corners every binding row of these benches and of the start-up bench is
met on this version, except startup in mismatch sample 1 at -10 C (the same draw as in CI). The
7 ns stretch is missed at four of them.

## Start-up and stability on the 28-unit VBP diode (cells of commit a460375, 2026-12-25)

tf_bias changed after the runs above (its VBP diode is 28 units fed by a 4:1 IREF copy, and its
start-up circuit was resized: doc/notes/tf_bias-vbp-28-units.md), so the two benches that it
bears on most were rerun at each crossing corner on the cells of a460375 (slices 12 to 14
extracted, the rest schematic; the command benches merge the extraction's parallel fingers,
doc/notes/extraction-finger-merge.md), all runs side by side:

    signoff sim crossings/tatflash-crossings.toml startup --corner C --at temp=T --samples 2 -j 2 --out build/cross2/startup_C
    signoff sim crossings/tatflash-crossings.toml stability --corner C -j 1 --out build/cross2/stability_C

| corner | temp | startup_bias, samples 1 / 2 | wrong_outputs | pm_deg (worst loop) | cmp0 | cmp14 | iref at IIN 0 / 60 uA | vcp |
|---|---|---|---|---|---|---|---|---|
| ff_cold_lowv | -10 C | 3.76 / 3.31 % | 0 / 0 | 64.07 (cmp14) | 71.94 | 64.07 | 69.80 / 69.77 | 79.38 |
| ff_hot_lowv | 100 C | 3.48 / 2.20 % | 0 / 0 | 69.32 (iref) | 78.25 | 84.12 | 69.35 / 69.32 | 75.71 |
| ss_hot_highv | 100 C | 3.17 / 2.24 % | 0 / 0 | 69.91 (iref) | 71.08 | 79.97 | 69.93 / 69.91 | 75.49 |
| ff_rc_high | 100 C | 3.35 / 2.30 % | 0 / 0 | 71.24 (iref) | 75.91 | 106.64 | 71.26 / 71.24 | 75.14 |
| ss_rc_low | -10 C | 3.50 / 1.68 % | 0 / 0 | 63.70 (cmp14) | 70.92 | 63.70 | 67.83 / 67.84 | 89.32 |

startup_bias is met with at least 1.2 % to spare at every crossing corner (it had 0.07 % at
ff_cold_lowv on the 7-unit diode), startup reads no wrong output in samples 1 and 2 (the draw that
misses in CI is sample 3), and every loop keeps 63.7 deg or more; the IREF regulator, the worst
loop before, now keeps 67.8 deg or more. Delay and staircase were not rerun on this tf_bias (VBP
is a static node; in CI the worst delay moved from 9.51 to 9.52 ns).
