# tf_cmp: the second DC state with X at 0 V comes back at -10 C with mismatch

Seen: in the whole sign-off run of 2026-12-24 (clean clone, `.ci/run`), the trim bench failed at
ss_cold in mismatch samples 1, 4 and 10 ("slice 5 / 9 / 12: output ... at the sweep start
(-6 uA) is already at or above 0.81 V"), and the tempco bench in tt sample 1 and ss_cold sample 1
(slice 13, at the start of a -6 to 66 uA sweep); and at ff_hot, -10 C with nominal devices the
delay bench's DC sweep put slices 2 to 14 in the state from its second point on (IIN = -5.92 uA:
every one of them "crossed" at -5.96 uA), so the steps built on those thresholds were wrong and
the run failed ("slice 2 near up step of 2.0 uA: V[2] did not cross"); its transient, which
started from a fresh operating point, showed the comparators deciding normally. Every one of
these runs is at -10 C; the nominal runs at tt and ss_cold did not show it.

State found (ss_cold, sample 1, slice 13, IIN = -6 uA, net current into X about -60 uA; scratch
re-run of the same deck and seed, DC operating point): X = 0.016 V, A = 0.63 V, G = 1.20 V,
stage 2's output S2 = 1.61 V, so V reads 1. A correct slice in the same run (slice 4) sits at
X = 0.63 V, A = 1.56 V, S2 = 0.001 V. The sweep leaves the state only once the net current
has fallen to a few uA (slice 13 in sample 1 stays at 1 up to IIN of 2 to 10 uA).

Cause: the state of doc/notes/tf_cmp-feedback-hang.md. With X pulled to 0 V, the level shifter
still holds XMFB's gate about 1.2 V above X (1.05 V designed at ss_cold; mismatch and -10 C
add the rest), and XMFB (W = 0.42, L = 2) then carries the whole 12 uA pull-up of stage 1 at
0.6 V from A to X. A stays at 0.63 V, where the nfet follower XMFN (Vgs 0.61 V, near its
threshold at -10 C) can't source the sink current, so nothing lifts X. The L = 2 margin that held
at nominal devices is too small against the mismatch of XMFB, the limiter units and XMLS.

Where it matters: a high slice (large reference) at a small IIN, at cold, which is the normal
state of the upper comparators for a small column current; a slice caught there reads 1 until
IIN nears its threshold, a bubble that the logic's bubble suppression hides only when alone.

Scratch runs after the sign-off (2026-12-24; decks of the failed runs with tf_cmp edited, not
kept in the project; one fine DC sweep each): at ff_hot, -10 C, nominal devices, trim code 4,
XMFB at L = 2 (as built) put slices 2 to 14 in the state again; XMFB at L = 3 or L = 4, or a
fourth 4 uA limiter unit, found all 15 thresholds near (k + 0.5) LSB (the fourth unit moved them
about 0.5 uA up). At ss_cold, -10 C, code 0, mismatch samples 1, 4 and 10, XMFB at L = 3 found
all 15 thresholds of each. With XMFB at L = 3 in a scratch clone of the project, `signoff sim`
(2026-12-24, nominal devices): the delay run at ff_hot, -10 C completes (6.48 ns, q 1.78 uA ns);
ss_cold, -10 C 10.96 ns and q 6.85 uA ns (L = 2: 11.09 and 6.75); tt, 27 C 7.73 ns and
q 2.68 uA ns (L = 2: 7.25 and 2.53); comparator phase margin 47.1 deg at ff_hot and 51.7 deg at
ss_cold (L = 2 in the whole sign-off: 50.8 deg the worst, at ss_cold). Not checked yet: the
staircase, the stability at tt, and the mismatch runs.

Fix: not made yet (milestone 2, corners and mismatch). Candidates, each to be checked for its
effect on delay, phase margin and the staircase at the three corners with mismatch: XMFB longer (L = 3) or two in
series, so that its saturation current at Vgs = 1.2 V is a fraction of the pull-up; a smaller
level shift (G = X + 0.9 V) at the cost of XMFB's resistance at the trip; a fourth 4 uA limiter
unit. The rows that the failing runs feed (dnl_trimmed, inl_trimmed, trim_span,
inl_cold_no_recal, inl_hot_no_recal) stand in signoff/pending with this note.
