# tf_split: head + branch settled in 7 to 12.6 ns (budget 5 ns)

Cause: at the lowest thresholds the NMOS diode carries only 8..12 uA. The input node (the bench's
200 fF plus the head's ten NMOS gates) against 1/gm of that diode was the slow pole, VGP
(19 branch-sized gates against the PMOS diode's 1/gm) the next. For the far step 60 -> 0 uA the
diode's current ends at 8 uA, the slowest point of its tail. Runs (tr.py, X = 0.9 V, to 0.2 uA):
slice 0, 4 -> 0 uA: 8.3 ns (tt), 9.5 ns (ff_hot); 60 -> 0 uA: 11.0 ns (tt), 12.6 ns (ff_hot).

Fix: a boost current IB = 24 uA (24 separate 1 uA cascoded PMOS units from VBP/VCP) joins the
NMOS diode's current below its cascodes, and N x IB = 96 uA joins the NMOS output's current below
its cascodes. Both mirror devices run IB higher (more gm at the input node), while the cascodes,
the PMOS diode and so the branches carry exactly N (IIN + 8 uA) and IIN + 8 uA. No loop, so no
stability or start-up question. Trials at tt (trq.py, slice-0 steps 0 -> 4 / 4 -> 0 uA, far
60 -> 0 uA): IB = 8 uA: 5.1 / 5.9 / 8.0 ns; IB = 16 uA: 4.5 / 5.1 / 7.0 ns; N = 6, IB = 16 uA:
4.0 / 4.7 / 6.6 ns; N = 8, IB = 16 uA: 4.1 / 4.8 / 7.3 ns (N = 8 doubles the head's NMOS gates on the
input node). At ff_hot, IB = 24 uA: 4.6 / 5.2 / 7.3 ns against 5.0 / 5.7 / 7.8 ns with 16 uA.

Not fixed: after the input node was made fast, VGP is the slow pole (its time constant ~1 ns at
40 uA in the PMOS diode); the far step 60 -> 0 uA still takes ~7 ns to come within 0.2 uA
(it is within 2 uA, i.e. past slice 0's reference, after ~4.2 ns at tt). The cost is 120 uA more
head current (doc/design-mirrors.md).
