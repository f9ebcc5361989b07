# tf_cmp: phase margin of the XMFB loop under 45 deg (fixed with a feedback capacitor)

Seen: the stability bench (benches/stability.py, `signoff sim signoff/tatflash.toml stability
--corner tt`, schematic, tf_core at trim code 4) gave 34.6 deg for slice 0's comparator and
39.5 deg for slice 14's, at tt, against 45 deg. The comparator's scratch runs showed the same:
30 deg with 5 reference units on X at tt, 29 deg at ss_cold, 30 deg at ff_hot.

Cause: two poles close together in the loop X -> stage 1 -> A -> XMFB -> X: node X (its tens of
fF against XMFB's resistance) and node A (the limiters' output resistance against the followers'
and stage 2's gates); the loop gain (about 45 dB) crosses 1 near 200 MHz, between them.

Fix: a kit MIM capacitor XMFBC across XMFB (A to X, 1.5 x 1.5 um, about 4.5 fF) puts a zero near
the crossing. Scratch runs (comparator with a slice's X load, stand-in bias, 5 reference units):
phase margin 45.5 / 56.1 deg at tt for 1 x 1 / 1.5 x 1.5 um; 1.5 x 1.5 um gives 56 / 55 / 47 deg
at tt / ss_cold / ff_hot, and costs 0.4 to 2.3 ns of decision delay (ss_cold worst: 5.5 -> 7.8 ns
for the -2 -> +2 uA step). 2 x 2 um gave 55 to 64 deg for 0.8 to 4 ns more. The stability bench
breaks the loop at both feedback devices (every device named XMFB*). The whole-core figure with
the capacitor: see the README's results table.
