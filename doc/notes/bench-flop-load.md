# The capture flip-flop as the comparators' bench load: half of a delay run

Seen: the delay, stability and start-up benches loaded each comparator output with its 10 fF of
wire and a whole kit flip-flop (sky130_fd_sc_hd__dfrtp_1, clock held low), 15 of them: 420 kit
transistors beside tf_core's 871 merged instances. ngspice's subcircuit expansion of the kit's
transistors grows faster than the instance count (measured on plain decks of N kit nfets at tt:
0.5 s for 100, 2.2 s for 400, 31 s for 1600, 226 s for 3200; most of it in string compares of
model names), and every transient point evaluates every transistor, so the flip-flops took about
half of each run (a parse alone of the delay deck: 23.6 s of user time with them).

Cause: only two of the flip-flop's 28 transistors load the comparator: its D pin is the gates of
one nfet and one pfet, 0.42/0.15 um each. The other 26 cost the run and load nothing.

Fix: the D-pin load is a kit inverter, sky130_fd_sc_hd__inv_1 with its output open
(benches/tfbench.py, D_LOAD_CELL), whose gates (0.65/0.15 um n, 1.0/0.15 um p) are about twice the
flip-flop's D-pin pair: a heavier load than the flip-flop's, so no delay is read optimistic.

Runs (`signoff sim signoff/tatflash.toml delay --corner tt`, three temperatures, nominal devices,
schematic with tf_slice3 extracted, 2026-12-25, machine shared with other simulations, user time
from /usr/bin/time):

| load | user time, 3 runs | t_dec_ns at -10 / 27 / 100 C | q_max_uans at -10 / 27 / 100 C | th_dev_lsb |
|---|---|---|---|---|
| dfrtp_1, 15 of them | 579.9 s | 6.4156 / 6.7234 / 8.5357 | 2.3719 / 2.4224 / 2.4547 | 0.155 / 0.135 / 0.115 |
| inv_1, 15 of them | 254.8 s | 6.4423 / 6.7363 / 8.5525 | 2.3731 / 2.4259 / 2.4568 | 0.155 / 0.135 / 0.115 |

The heavier inverter load makes every delay 0.013 to 0.027 ns longer; the thresholds are the same.
The stability and start-up benches take the same load (tfbench.fixture); they were not rerun
alone for this note, and their figures are those of the whole run that follows the change.
