# tf_trim: the 3.5 uA sink came out at 3.25 uA

Cause: the first cut built the 1 uA and 0.5 uA parts of the fixed sink as two and four nfet
W=1 L=2 devices in series on VBN. The upper devices of each stack sit above VSSA. Their body
effect lowers the stack's current, so the sink gave 3.246 uA instead of 3.5 uA at tt. The
untrimmed point (the midpoint of codes 3 and 4) then sat 0.25 uA high.

Fix: the sink is now the ladder's 2 uA unit plus one nfet W=1 L=2.7 (1.5 uA), each under its own
W=1 L=0.5 cascode on VCN. The midpoint of codes 3 and 4 is +0.010 uA at tt, -0.003 uA at ss_cold
and +0.063 uA at ff_hot, with X = 0.9 V.

Run that showed it: the DC operating points of the trim table at tt (test deck trimdc_tt.sp, not kept in the project,
first version of the cell).
