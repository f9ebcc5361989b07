# Unit arrays merged into multi-finger instances: currents off by up to 37 % (reverted)

Seen: to cut the deck size (ngspice's subcircuit expansion grows about with the square of the
device count with the kit's models: 250 devices 2 s, 1000 devices 27 s, 2000 devices 103 s, no
compatibility mode), the VBN diode (64 units), the 16x IREF copy (128 units) and the splitter's
boost units (24 and 96) were each redrawn as one instance of W = n um with nf = n (the unit's 1 um
finger). The delay bench's DC sweep at tt then put the thresholds on a slope of 2.9 uA a slice
instead of 4: every VBN-derived current came out at 0.73 of nominal (reference unit 1.45 uA in
place of 2 uA, trim DAC at code 4 +1.38 uA in place of +0.5 uA).

Cause: with the kit's models an nf-finger instance is not the same as nf unit instances. A check
at one bias point agreed (within 0.02 %), but at Vsg = 0.9 V the pfet W = 128 nf = 128 L = 2
carried 1.74 uA against 2.78 uA for 128 units, and L = 0.5 differed by 25 %
(scratch deck: one unit against one nf instance at the same terminal voltages).

Fix: reverted to separate unit instances, as the matching plan asks anyway. The deck-size cost
stays; it is met instead by the benches' settings (doc/ci-budget.md).
