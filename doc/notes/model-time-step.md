# The model's SNDR against its time step (design review R8)

Design review R8: the first delay law, t0 + q/|I_od|, is infinite at every threshold crossing of a
sine, so its SNDR would follow the model's time step. tf_model decides when the integral of
|I_od| from the last sign change reaches q, exactly for a piecewise-constant IIN (an event-driven
schedule, no time step of its own): its only step is the rate at which the test bench
(benches/tb_model.sv) updates IIN, to the sine's value at the middle of each step.

Choice (benches/model.py, IIN_STEP_NS): 1 ns for the 3.99 MHz sine (bin 409), 0.5 ns for the
19.91 MHz one (bin 2039), where the input moves up to 3.75 uA a nanosecond. Scratch runs of the
Icarus bench alone on a hand-made parameter file (thresholds with 1 uA of scatter, t0 3.0/3.1 ns,
q 1.4/1.3 uA ns, noise 0.17 uA rms) before the choice: bin 409 read 25.207, 25.559, 25.582,
25.580 and 25.579 dB at 4, 2, 1, 0.5 and 0.25 ns; bin 2039 read 25.091, 25.164 and 25.148 dB at
1, 0.5 and 0.25 ns.

The check: `make model` (`signoff sim signoff/tatflash.toml model --corner tt`, run with -j 2,
this branch at commit 7526753 with the merge of the logic, 2026-12-25), then the calibration and
both sines again on each sample's parameter file and noise seed with the steps halved (`make
model-step` for sample 1, `python3 benches/model.py --step-check RUN_DIR` for the others):

| tt sample | bin 409: 1 ns / 0.5 ns | bin 2039: 0.5 ns / 0.25 ns | trim codes |
|---|---|---|---|
| 1 | 24.4892 / 24.5069 dB | 20.2281 / 20.2153 dB | the same |
| 2 | 24.7574 / 24.7593 dB | 20.3813 / 20.4435 dB | the same |
| 3 | 24.8666 / 24.8589 dB | 20.2071 / 20.1914 dB | the same |
| 4 | 24.4740 / 24.4870 dB | 20.0990 / 20.1141 dB | the same |
| 5 | 24.5126 / 24.5341 dB | 19.6496 / 19.6659 dB | the same |

The row's figure (bin 409) moves by 0.022 dB at most when the step is halved, the 19.91 MHz
figure by 0.062 dB; each run at the bench's step gives the bench's own figure again. The Icarus
runs took 8.0 s of CPU at the bench's steps and 11.8 s at half of them (sample 1).
