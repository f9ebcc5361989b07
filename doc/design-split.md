# tf_split: the input splitter head

Cell: `cells/tf_split.spice`. This page holds the reasoning behind its structure and sizes; the cell
keeps a short reason beside each device. The text below is the cell's own comment text as it stood
before it moved here (schematic figures; each names its run or note where it has one). The
choices shared with the other mirrors are in doc/design-mirrors.md.

### Structure

Ports: VDDA VSSA IIN VBP VCP VCN VGP.
IIN + 8 uA (pedestal) into a cascoded NMOS diode; NMOS output at 1:N (N = 4) into the cascoded
PMOS diode whose gate VGP drives the 15 branches (tf_branch, ratio 1/N). Both NMOS drains sit
under equal cascodes at equal density, so they are at equal voltage (wide-swing style, gate VCH,
a local bias below VCN; the VCN pin is kept for the fixed port order and is not used here);
the PMOS diode is N copies of the branch, also under cascodes (gate VCP): drains matched too.
Speed: a boost current IB = 24 uA (21 units of 8/7 uA) joins the diode's current below its cascodes (node nd), and
N x IB = 96 uA (84 units) joins the output's current below its cascodes (node no): both NMOS mirror devices run
IB higher (more gm at the input node at the low thresholds, a higher floor for the 60 -> 0 uA
step) while the cascodes, and so the PMOS diode and branches, carry exactly N (IIN + 8 uA) and
IIN + 8 uA. Boost units are the pedestal's unit (cascoded, from VBP/VCP): matched, no loop.
Headroom (review R17, doc/notes/tf_split-head-headroom.md): the output cascode's drain is VGP
(~0.31 V at ss_cold, 1.62 V, 66 uA), the diode cascode's was IIN (~0.8 V); near its Vdsat the
output cascode needs more Vgs, so no sat below nd. A second diode-side cascode XNDC2 (gate VCH2)
now holds the diode cascode's drain nA at ~0.38..0.46 V, near VGP at the top of the range, so
both cascodes see about the same Vds and nd = no within ~2 mV; VCH is lowered (7 diodes) so the
output cascode keeps VGP - V(no) >= Vdsat + 70 mV there. nA and VCH2 are static or internal
nodes: IIN and VGP carry the same devices as before.

### Pedestal (XPP, XPC)

pedestal: 7 cascoded PMOS units of 8/7 uA (the trim unit) = 8 uA, one kit instance each side (m = mult = 7), into IIN

### NMOS diode (XND)

NMOS diode: 2 units W/L = 6/0.5 at (IIN + 8 uA + IB)/2 = 16..49 uA each (Vov ~0.15 V at the top,
saturated at Vds ~0.2 V; gm/ID ~15/V at the lowest threshold); gate = IIN (wide-swing diode).
Node IIN's load: the bench's 200 fF plus 2 + 2N unit gates (~0.25 pF), against 1/gm ~2.5 kOhm

### Diode-side cascode (XNDC)

its cascodes: W/L = 16/0.5 a unit (weak inversion: small Vgs keeps nd >= ~0.15 V), gate VCH;
drain nA (not IIN), so that its Vds is near the output cascode's

### Second diode-side cascode (XNDC2)

second diode-side cascode: the same unit (2 x 16/0.5, the same IIN + 8 uA), gate VCH2; it drops
V(IIN) ~0.8 V to nA = VCH2 - Vgs ~0.38 V (ss_cold) .. 0.46 V (ff_hot) at the top. Its drain on IIN
replaces XNDC's drain there (same junction), so node IIN's load is unchanged

### NMOS output (XNO, XNOC)

NMOS output: 2N = 8 units like the diode's (ratio 1:N), cascoded the same way

### Boost (XBD, XBDC, XBO, XBOC)

boost: IB = 21 x 8/7 = 24 uA into nd, N x IB = 84 x 8/7 = 96 uA into no (cascoded units, one kit instance each side; their drains
sit at nd = no ~0.2..0.3 V; sigma of the unbalance referred to a branch ~0.15 uA, 2.5 % a unit).
Runs at tt: IB = 0 / 8 / 16 uA gave 8.3 / 5.9 / 5.1 ns for the slice-0 step 4 -> 0 uA; 24 uA
was kept for ff_hot (5.7 -> 5.2 ns there)

### PMOS diode (XPD, XPDC)

PMOS diode: N = 4 copies of the branch's devices; gate VGP = drain of the cascodes

### The head's cascode bias VCH (XPH, XPHC, XNH)

local cascode bias VCH for the head: 4 cascoded 8/7 uA PMOS units (4.6 uA) into 7 NMOS diodes
W/L = 1/20 (0.65 uA each: VCH ~0.92 V at ss_cold, 0.89 V tt, 0.87 V ff_hot); 4.6 uA and a
decoupling capacitor because the 10 head cascodes' Cgs kick it. The output cascode's drain is
VGP, ~0.31 V at ss_cold, 1.62 V, IIN = 66 uA (PMOS diode Vsg ~1.3 V), so the head sits low:
no ~0.15 V there. 5 diodes (no ~0.20 V) left VGP - V(no) only 19 mV over the cascode's Vdsat;
7 leave 70 mV, and the head devices sit near triode at matched drains (nd = no, XNDC2)

### VCH decoupling (XCVCH)

VCH decoupling to VSSA: kit MIM 25 x 25 um (~1.3 pF)

### The second cascode's bias VCH2 (XPH2, XPHC2, XNH2)

VCH2 for XNDC2: 7 cascoded 8/7 uA units (8 uA) into 4 diodes W/L = 1/20 (2 uA each: VCH2 ~1.18 V
at ss_cold and tt, 1.20 V at ff_hot). Scratch DC runs: 3 diodes at 1.5 uA or 2 at 2.3 uA put nA
higher (branch error -0.38 / -0.50 uA at ss_cold, +0.54 / +0.40 uA at ff_hot, 60 uA); 4 at
2 uA centre it (-0.42 / +0.50 uA). VCH2 is referred to VSSA and VGP to VDDA: the residual is
that spread over the supply

### VCH2 decoupling (XCVCH2)

VCH2 decoupling to VSSA (XNDC2's Cgs kicks it): kit MIM 15 x 15 um (~0.45 pF)

