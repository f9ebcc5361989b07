# Start-up bench, first runs: tf_bias not started 200 ns after the supply ramp

Seen (benches/startup.py, schematic, trim code 4, nominal devices, 2026-12-24; mismatch samples
not run yet):

| run | wrong_outputs | bias_err_pct | bias currents at the end of the 100 us ramp + 200 ns |
|---|---|---|---|
| tt, 27 C (scratch run of the bench, not a row's condition) | 0 | 100 | XPB 7.966, XPF 127.45, XVCN 0.992, XVCP 4.339, XVBC0 3.983, XPP 7.966 uA |
| ss_cold, -10 C (`signoff sim ... startup --corner ss_cold --at temp=-10 --samples 0`) | 0 | 100 | XPB 0.004, XPF 0.060 uA, the others below 0.001 uA |
| ff_hot, 100 C (`... --corner ff_hot --at temp=100 --samples 0`) | 0 | 100 | XPB 7.965, XPF 127.44, XVCN 0.991, XVCP 4.230, XVBC0 3.982, XPP 7.965 uA |
| tt, -10 C (`... --corner tt --at temp=-10 --samples 0`) | 5 | 100 | XPB 7.968, XPF 127.49, XVCN 0.992, XVCP 4.431, XVBC0 3.984, XPP 7.968 uA |

In all three, every bias current is below 0.001 uA at the end of the 1 us ramp's phase (1.2 us).
The comparators read 0 at IIN = 0 with no bias, so the power-up phases' count of 0 says nothing
about the bias. At tt, -10 C, the phase with X started at VSSA and IIN = 0 left slices 10 to 14
in tf_cmp's second DC state 200 ns on (X = 0.034 to 0.050 V, V = 1.799 V; slices 0 to 9 back at
X = 0.714 to 0.741 V, V near 0): the state of doc/notes/tf_cmp-hang-cold-mismatch.md, here with
nominal devices, and in the upper slices, whose reference sinks the most. The other three runs
read right in all six phases.

Cause, found in a scratch run (the bench's deck at tt, 27 C, a 1 us ramp, run to 30 us with VCP,
VBN, VBI and the drain currents of XPB, XNPS and XVCP saved): VCP's decoupling to VDDA (XCVCP,
about 1.8 pF, with the cascode gates on VCP) carries VCP up with the supply, to 1.78 V at 1 us;
the PMOS cascodes on VCP are then off and the whole chain is dead. XNPS, the small sink on VBI
meant to start it, draws 0.15 uA and pulls VCP down at about 45 mV/us: the chain comes up at
17.5 us, about 16 us after the supply (XPB 7.97 uA at 30 us). A 100 us ramp leaves time enough at
tt and ff_hot, 100 C, not at ss_cold, -10 C, where the chain is still dead 200 ns after the ramp.

Also seen: started, the VCP diodes XVCP carry 4.34 uA at tt and 4.23 uA at ff_hot, 100 C against
the 4 uA that tf_bias's header gives them (8.5 % and 5.7 %, limit 5 %): they carry the sinks XNP
(4 units, about 1.05 uA each) and XNPS (0.14 uA).

Fix: none in the bench, which shows what it is meant to (rows startup and startup_bias). The bias findings
belong to tf_bias, the hang to tf_cmp (cells/, not the bench's files); for tf_bias: a start-up path that acts within 200 ns of a 1 us ramp
at every corner, and VCP's current against its design value. Reported to the lead.
