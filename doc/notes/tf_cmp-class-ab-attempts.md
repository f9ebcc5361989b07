# tf_cmp: the specified class-AB stage does not hold at ss, 1.62 V, -10 C (four attempts)

The specified comparator: a complementary pair on X whose PMOS gate PG is quasi-floating (a kit
MIM capacitor from X, its DC from a VDDA-referred replica of the idle current through a high
resistance), current-limiting devices between the pair's drains, an NMOS feedback device in
triode from A to X with its gate at a fixed replica bias and Vov >= 0.2 V at 1.62 V, the third
cut's fixed-bias clamps of X, and input and second-stage units of W = 2, L = 0.3. Four attempts
were built and measured on tf_cmp alone (scratch netlists, not kept in the project); none holds at
ss_cold, and the third cut stays, resized (doc/design-comparator.md).

Bench of every figure below: `python3 tools/cmp_char.py dc|step|offset CORNER --cell <attempt>`
(2026-12-25; tf_cmp alone, VBC from an ideal 4 uA into an nfet W/L = 1/1 diode, 85 fF on X,
V loaded by a kit inv_1 and 10 fF; nominal devices for dc and step, 30 comparators with seed 1
for offset). Corners are the sign-off's: ss_cold = ss, 1.62 V, -10 C; tt = 1.8 V, 27 C;
ff_hot = ff, 1.98 V, 100 C. Step delays are from the step's midpoint to V at VDDA/2, for net
currents -2 -> +2, +2 -> -2, +58 -> -2 and -58 -> +2 uA (1 ns edges, each level held 100 ns).
The resized third cut as committed reads 2.61 / 2.09 / 4.55 / 3.96 ns at ss_cold on the same bench.

## Common to all four

- Bias: VPL (VBC's 4 uA into a pfet diode W=1 L=0.5). PMOS idle replica: one XMP1 unit (pfet
  W=2 L=0.3) under a replica of the limiter, fed 4 uA from an nfet on VBC; its gate PR is PG's
  DC. Stage 1: XMP1 (2 units, gate PG) -> pfet limiter on VPL -> A <- nfet limiter on VBC <-
  XMN1 (4 units W=2 L=0.3, gate X). Idle 8 uA: measured 7.7 uA (ss_cold), 8.0 (tt), 8.3 (ff_hot).
- Feedback XMFB (nfet, first node X, second A), gate VFG = one VPL unit's 4 uA through a replica
  of XMFB (diode) on top of two XMN1 units at XMN1's density (the trip).
- The third cut's clamps (XMCN, XMCP with their replica stacks) and stage 2 (XMN2, 2 units W=2
  L=0.3, under one 4 uA pfet unit), and its inverters.

## Attempt 1: PG through a pseudo-resistor, XMFB body at VSSA

Built: Cc 5 x 5 um MIM (about 50 fF) from X to PG; high resistance first a pfet diode (gate and
one end at PR); XMFB W=0.5 L=2; pfet limiter 8 units (32 uA cap), nfet limiter 8 units W=1 L=1.

Measured: with the pfet diode, the DC solution put PG at 1.06 V against PR 0.49 V at ss_cold
(the device's subthreshold current is no larger than the gate's own leakage): XMP1 off, the
trip set by the N clamp. The resistor became two nfets W=0.42 L=8 in series with their gates at
VDDA (about 0.6 Mohm, a 35 ns time constant with Cc; a single W=0.42 L=20 nfet gave no operating
point at ss_cold). Then at ss_cold: X at the trip 0.713 V, VFG 1.577 V, so XMFB's Vgs is
0.86 V against a threshold of about 0.8 V with 0.71 V of source-body bias: Vov about 0.06 V. XMFB
saturates at 0.5 to 1.4 uA: for a net -1 uA A runs to 1.55 V (the rail, less the limiter) and
the N clamp carries the rest. Steps at ss_cold 9.64 / 3.32* / 4.26 / 11.47 ns, at tt 4.29 /
3.13* / 3.70 / 7.76 ns (* measured with a bench error, the next level ramped in; not valid).
At tt XMFB holds up to -2.5 uA; at ff_hot up to -4 uA (R about 90 kohm).

Why it failed: X_trip + Vt(body) is about 1.45 V at ss_cold (Vt 0.75 to 0.8 V at 0.6 to 0.7 V of
source-body bias, measured on a W=1 L=1 nfet at 0.5 uA), so no gate bias at or under VDDA gives
0.2 V of overdrive; R27's "X_trip + Vt <= 1.27 V" needs a threshold without body effect.

## Attempt 2: XMFB and its replica in an isolated p-well (body at the replica's source NT)

Built: attempt 1 with XMFB's and XMFBR's body on NT (about X_trip). In a layout this needs a
deep n-well around the pair.

Measured at ss_cold: Vov about 0.16 V; XMFB holds to -1.5 uA (1.46 uA), then A runs to 1.4 to
1.56 V. Steps at ss_cold 7.20 / - / 4.12 / 9.49 ns. Offset at tt: 0.165 uA sigma, mean +0.29 uA.

Why it failed: 0.16 V is still under 0.2 V, and a triode device's saturation current times its
resistance is Vov/2: at 0.16 V it cannot carry 2 uA at 50 kohm. The near step up is 2.6 times
the third cut's.

## Attempt 3: attempt 2 with a wider XMFB and smaller limiters

Built: XMFB and XMFBR W=1 L=2.5 (about 50 kohm at ss_cold, 34 at tt); pfet limiter 4 units
(16 uA cap) with a 2-unit replica; nfet limiter first 2 units W=1 L=0.5 on VBC (cap about
9 uA: XMN1 starved, X rose to 0.95 V at +4 uA and V never switched), then 6 units.

Measured (6 units): XMFB holds to -2 uA at ss_cold (1.95 uA), A then runs to 1.47 V; at tt it
holds over +-4 uA (feedback 3.83 / 3.94 uA). Steps at ss_cold 5.12 / 3.10 / 5.34 / 7.66 ns.
Offset (30 comparators, seed 1): 0.157 uA sigma at ss_cold, 0.225 at tt, 0.290 at ff_hot (means
+0.28, +0.46, +0.66 uA): the lower feedback resistance at tt and ff_hot (the replica sets it
there, not VDDA) divides the same stage mismatch by less.

Why it failed: the offset misses 0.2 uA at tt and ff_hot, and the far step up (-58 -> +2 uA) takes 7.7 ns at ss_cold, against the 4 ns that the
budget gives the comparator and buffers and the resized third cut's 4.0 ns: A starts at the rail
(the feedback saturated) and XMFB's gate area (2.5 um2) and the MIM plate load X.

## Attempt 4: attempt 3 with a smaller XMFB and coupling capacitor

Built: XMFB and XMFBR W=0.5 L=1.25 (same W/L, a quarter of the area), Cc 3.5 x 3.5 um.

Measured at ss_cold: 6.05 / 2.92 / 5.20 / 7.77 ns: no better; the smaller Cc weakens the PMOS's
class-AB action as much as the smaller XMFB unloads X.

## Outcome

At ss, 1.62 V, -10 C the NMOS feedback cannot reach 0.2 V of overdrive with its body at VSSA
(attempt 1: 0.06 V) and reaches 0.16 V only in an isolated p-well (attempts 2 to 4); its
saturation then lets A run to the rail for a net current of -1.5 to -2 uA, and the far step up
takes 7.7 ns or more at ss_cold against the resized third cut's 4.0 ns on the same bench. The
third cut stays, with its input and second-stage units at W = 2, L = 0.3, its pfet units at
W = 2, L = 1 and stage 1 at 20 uA (doc/design-comparator.md). A class-AB stage would need a feedback element whose strength
does not rest on VDDA - X_trip - Vt at ss_cold (for example a poly resistor beside the
quasi-floating pair); that was not built.
