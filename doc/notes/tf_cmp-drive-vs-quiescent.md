# tf_cmp: resistive limiters cap the drive as well as the quiescent current

Symptom (first cut): with a slice's load on X, X stayed at 0.04 to 0.08 V after a net -58 uA and
at 1.4 to 1.7 V after +58 uA (tt, ss_cold). V then did not cross within 25 ns of the step back to
2 uA past the trip. For +-2 uA steps the delay was 13 to 19 ns at tt, against a budget of 3 ns.
The comparator current at the trip point was 0.46 uA (ss_cold) to 37.9 uA (ff_hot).

Cause: stage 1 was two class-AB units whose limiters were triode devices with their gates at the
rails. The series resistance that kept the crowbar current low also limited the current that
stage 1 could push through XMFB, and nothing else could clamp X. At ss_cold the units sat near
weak inversion at their switching point; at ff_hot the same sizes drew 80 times more.

Fix (second cut, cells/tf_cmp.spice): the pull-up limiter of stage 1 is a current source copied
from VBC (3 x 4 uA units on a replica of VBC), the pull-down limiter is an nfet on VBC with a
higher cap, so the trip sits where the input nfet carries 12 uA. A complementary source-follower
pair with its gates on A and its sources on X clamps X at large current (X 0.57 to 1.20 V at
+-60 uA over the three corners), and stage 2 is a scaled copy of stage 1 so that its switching
point tracks A's zero-current value. The current at the trip is now 6 uA (ss_cold) to 36 uA
(ff_hot), most of the rest at ff_hot being the two plain inverters' crowbar current. The
decision delay (2.6 to 6.2 ns) and the loop's phase margin (29 to 47 deg) are still open; see
doc/design-comparator.md.

Runs that showed it: /work/dev/B/deltran.py (first cut) and the second cut's scratch decks
(run.py / bench.py: DC trip, four steps and Tian's loop gain per corner, slice load of 33 or 5
reference units, test decks not kept in the project).
