# tf_cmp: the second DC state and the starved stages at ss, 1.62 V, -10 C (third cut)

Seen (second cut, class-AB stage 1 with an NMOS triode feedback XMFB whose gate followed X + 1 V):
- A second DC state: X = 0.016 V, A = 0.63 V, V = 1 for a net current of about -60 uA, at -10 C:
  ff_hot with nominal devices (the delay bench's DC sweep, slices 2 to 14) and tt / ss_cold with
  mismatch (trim and tempco benches; doc/notes/tf_cmp-hang-cold-mismatch.md).
- At ss, 1.62 V, -10 C stage 1 idled at 1.3 uA instead of 12 uA and stage 2 at 0.9 uA instead of
  8 uA, and XMFB's gate pinned at VDDA: the whole decision delay there was 11.09 ns (limit 10 on
  the extracted slice, aim 8.5 on the schematic).

Cause:
- Second state: XMFB's Vgs held at about 1.2 V whatever X did, so with X pulled to 0 V it carried
  the whole 12 uA pull-up of stage 1; A stayed at 0.63 V, where the nfet follower (gate on A) could
  not source the input's current. The clamp of X hung on A, and A on XMFB: a loop with two stable
  points (doc/notes/tf_cmp-feedback-hang.md). A longer XMFB only moved the edge of it.
- Cold starving: the stage currents were set by the inverter pair on X, so they needed
  VDDA - X_trip above the input pfet's |Vt|; at ss, 1.62 V, -10 C, Vtn + |Vtp| is about VDDA.

Fix (cells/tf_cmp.spice, third cut):
- Every current is a count of 4 uA units copied from VBC (nfet diode W/L = 1/1): stage 1 is an nfet
  common source (3 units of W=1 L=0.15) under 3 pfet units (12 uA); stage 2 is 2 of those units
  under 2 pfet units (8 uA, the same density, so it switches at stage 1's zero-current point). No
  pfet input, so no stage depends on VDDA - X_trip.
- Feedback XMFB: a kit poly resistor (res_high_po, w = 0.35, l = 54, about 51 kohm) from X to A. Its
  strength does not depend on the supply, on X or on temperature beyond the poly's own tempco,
  and it can carry no more than the 12 uA pull-up into X.
- Clamps of X with their gates at fixed replica biases, no loop through them: an nfet follower
  XMCN from VDDA (gate VGN) and a pfet follower XMCP to VSSA (gate VGP). VGN is the Vgs of 16
  units of XMCN at 4 uA on top of 8 units of XMN1 at 4 uA (1/8 of XMN1's density, 0.12 V below the
  trip): XMCN carries 1 uA at 0.12 V below the trip and 25 to 150 nA at it. VGP is a 16-unit replica
  of XMCP at 4 uA below PT, which is one XMN1 unit (XMN1's density: the trip) plus about 4 uA
  through a 26 kohm poly resistor (0.1 to 0.13 V); XMCP carries 30 to 220 nA at the trip (tf_cmp
  alone, operating points at tt, ss, ff, -10 to 100 C). Each clamp's current is a fixed, monotone
  function of X, and XMFB's current falls as X rises (A falls with X), so the net current into X
  falls monotonically with X: X has one DC solution for each input current.
- The old feedback capacitor XMFBC is gone: the loop's phase margin is 66 to 77 deg without it.

Runs (2026-12-24; cell 3b0947c, and f44f207 whose first inverter is at L = 0.5 instead of 0.3,
which changes no DC state of X):
- Start-up from the rails (scratch, not kept in the project): one slice 0 (5 reference units) and
  one slice 14 (33 units) with the real tf_bias, tf_split and tf_trim at code 4, Cwx = 25 fF, 13
  more branches on VGP, V loaded by a dfrtp_1 D pin and 10 fF; X0 and X14 pinned to VSSA (then to
  VDDA) through 10 ohm switches at the operating point and for 10 ns, then released; IIN = 0, 4,
  30, 56, 60 uA (net current into X from -57.6 to +58.4 uA); V read at 150 ns against each
  slice's threshold found by a DC sweep in the same deck. Corners ss 1.62 V, tt 1.8 V, ff 1.98 V
  (the sign-off's model and res/cap files), each at -10 and 100 C, nominal devices and mismatch
  seeds 1, 2, 3: 480 decisions, none wrong, with either cell; with f44f207 also seeds 4, 5, 6 at
  -10 C at each corner: 180 more, none wrong. Every X ends at the same value from either rail.
- X at -57.6 / +58.4 uA (same runs, nominal; the trip from tf_cmp alone at zero current):
  0.24 to 0.28 V below / 0.33 to 0.38 V above the trip at -10 C, 0.30 to 0.32 / 0.36 to 0.40 V
  at 100 C (ss -10 C: 0.50 and 1.17 V about a trip of 0.79 V; ff 100 C: 0.38 and 1.03 V about
  0.67 V).
- `signoff sim signoff/tatflash.toml delay --corner ss_cold --at temp=-10` (tf_core, Cwx 25 fF
  after the merge of main), committed cell f44f207: t_dec_ns 6.16 (was 11.09; worst: slice 0,
  60 -> T'-2 uA), q_max 2.06 uA ns, th_dev_lsb 0.055, t_spread 0.36 ns. Cell 3b0947c: 5.89 ns,
  q_max 1.83 uA ns; before the merge (Cwx 4 fF): 5.78 ns.
- `signoff sim signoff/tatflash.toml stability --corner ss_cold | tt | ff_hot` (Cwx 25 fF, cell
  3b0947c; the inverters changed after it are outside the loop):
  comparator phase margin 66.2 / 69.4 / 77.1 deg (slice 0) and 69.7 / 73.0 / 69.8 deg (slice 14).
- The other delay corners and temperatures (5.4 to 7.1 ns, worst at ss_cold 100 C; ff_hot -10 / 100 C with
  f44f207: 5.56 / 6.63 ns):
  doc/design-comparator.md.

Not run: the trim, tempco, staircase and startup benches with the new cell; extraction.
