* tatflash power bench: the whole converter (analog core as transistors, tf_logic as kit
* transistor cells) converting a mid-scale input at 40 MS/s.
*
* Figures printed:
*   total_mw    average of V(VDDA) I(VDDA) + V(VDDD) I(VDDD) over 20 clock cycles from 300 ns to
*               800 ns, from a transient (never an operating point), IIN = 30 uA, in mW
*   analog_mw   the VDDA share of it; logic_mw the VDDD share
* Conditions: the fixture of benches/tatflash_fixture.inc (supplies through 1 Ohm and 1 nH, IREF,
* CLK 40 MHz, reset in the first 20 ns, trim registers at their reset code 4, no calibration
* running); IIN steps from 0 to 30 uA at 51 ns with a 1 ns edge, from an ideal source with
* 200 fF || 10 MOhm.

.include tatflash_fixture.inc

Iin 0 IIN pwl(0 0 51n 0 52n 30u)

.control
set num_threads=1
save v(VDDA) v(VDDD) i(Lpa) i(Lpd)
* time step at most 0.5 ns (the default cap is the 0.1 ns print step): at tt, total_mw 2.4392
* with a 0.25 ns cap (308 s of CPU) and 2.4394 with 0.5 ns (274 s)
tran 0.1n 800n 0 0.5n
let pa = v(VDDA) * i(Lpa)
let pd = v(VDDD) * i(Lpd)
meas tran pa_avg avg pa from=300n to=800n
meas tran pd_avg avg pd from=300n to=800n
let analog_mw = pa_avg * 1e3
let logic_mw = pd_avg * 1e3
let total_mw = analog_mw + logic_mw
print analog_mw logic_mw total_mw
.endc
.end
