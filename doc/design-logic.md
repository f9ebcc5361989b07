# Logic of tatflash: tf_logic = tf_convert + tf_cal

Files: `rtl/tf_logic.sv` (top, the ports of the architecture), `rtl/tf_convert.sv` (capture,
resolve, bubble suppression, encoder, output register), `rtl/tf_cal.sv` (trim registers and the
calibration sequencer). Synthesis for the transistor decks: `tools/synth_logic.ys`,
`tools/enable_flops.v`, `tools/netlist_to_spice.py` (`make logic`). The cycle timing is in the
header of `rtl/tf_cal.sv`; this note gives the reasons.

## Sequencer

- **Where V[k] is read.** From tf_convert's resolve register (`RES`, a port added to tf_convert
  for it): the comparator under calibration goes through the same two flip-flops as in a
  conversion, so a comparator that decides at a capture edge gets a period to resolve before the
  sequencer looks at it. The 15-way choice of `RES[CAL_IDX]` is one multiplexer.
- **Timing of a trial.** A trial bit set at edge E is read at edges E+5, E+6 and E+7 from the
  resolve register, which holds V sampled at E+3, E+4, E+5: the trim DAC and the comparator get
  75 ns at 40 MHz before the first sample, against a decision delay of at most 10 ns and a DAC
  glitch that settles within a clock. The decision is the majority of the three samples and is
  taken at E+7, which is also the edge of the next trial bit: 8 settle + 3 x (4 + 3) = 29 cycles a
  slice, 435 cycles (10.9 us) a run.
- **Stale codes (design review R7).** The search runs on `sar`, a 3-bit copy of the slice's code
  that is cleared at the start of every slice and of every run; slice k's register takes `sar` at
  every edge of its search, 000 from its first settle cycle. A code pre-loaded through the trim
  port (011) is overwritten before the first trial. Reading slice k's own register back instead
  of keeping `sar` would cost a 3 x 15-way multiplexer (an estimate: about 400 transistors,
  against about 100 for `sar` and its logic).
- **Start and restart.** CAL_START is registered twice; a run starts at a rising edge of the
  registered value, so a level held high starts one run and no more, and a new rising edge in a
  run restarts it from slice 0. The registered value resets to 0: a CAL_START held high through
  reset starts one run after it (a way to calibrate at power-up by tying the pin high).
- **One write path.** The trim registers are written either by the sequencer (while CAL_BUSY,
  slice CAL_IDX, every edge) or by the trim port (TRIM_WE, only while CAL_BUSY = 0); address 15
  writes nothing. A TRIM_WE at the start edge itself is taken (CAL_BUSY is still 0) and then
  overwritten by the search of its slice.
- **Idle state.** CAL_IDX = 15 whenever no run is going (after reset and after a run): 15 names
  no slice. CAL_BUSY is a flip-flop of its own, not a decode of CAL_IDX = 15, so that the pin does
  not glitch when CAL_IDX counts (0111 to 1000).

## Size

Every transistor deck of the top level (staircase, power, and the faults that rerun them)
carries tf_logic as kit transistor cells, so the logic is kept small:

| part | flip-flops | notes |
|---|---|---|
| tf_convert | 34 | capture 15, resolve 15, CODE 4 (as before) |
| trim registers | 45 | reset to 100 (bit 2 on set flip-flops) |
| start_q, CAL_BUSY, CAL_IDX | 7 | with reset |
| phase, step (position in the slice), sar, vote | 10 | no reset: loaded at every start, or two edges deep, and read by no output while idle |

Synthesis (`make logic`, Yosys and ABC on the typical Liberty): 249 cells, 4052 transistors (96
flip-flops: 31 sdfrtp, 19 sdfstp, 36 dfrtp, 10 dfxtp; 153 gates); tf_convert alone was 76 cells,
1182 transistors. Flip-flops with an enable and a reset map on the kit's multiplexed-input
flip-flop (`tools/enable_flops.v`: SCE is the enable, D is tied to Q): 36 transistors against
40 for dfrtp with a mux2 in front, which took the first netlist from 4123 to 3989 transistors.
Holding the sequencer's position and `sar` while idle (below) added 63 (3989 to 4052).
The logic's OpenROAD flow synthesises the same RTL with its own script.

**Quiet while converting.** In the first cut the position counter and `sar` ran on while idle;
they now hold while CAL_BUSY = 0 and the votes settle at 0, so that during conversions no
register of tf_cal switches beside the comparators, only the clock of its flip-flops. The
transistor decks' cost is in doc/notes/logic-deck-cost.md.

## X and reset

RST_N clears every flip-flop with a reset at once (CODE 0, CAL_BUSY 0, CAL_IDX 15, T code 4).
The flip-flops without a reset stay unknown in simulation until a calibration loads them; the
reset test (`benches/reset.sh`, row logic_reset) checks that no output is unknown from reset on,
through idle cycles, trim-port writes, conversions and a whole calibration, on the RTL and on the
netlist over the kit's functional cell models. The netlist view is there because gates pass X on
where an RTL `if` on an unknown takes its else branch: a start_q left without a reset, for
example, gives unknown trim codes in the netlist view and none in the RTL view (a check by hand,
on a scratch copy, while the bench was written).

## Where it is tested

- `tests/logic/tb_tf_logic.sv` (`make test`, RTL and netlist): conversion cases, the trim port,
  and ten calibration runs (one cut short by a restart, one by a reset) against a behavioural
  comparator array with every slice's code checked
  at each of its 29 edges; captures inverted on purpose (one of three: the majority keeps the
  decision; two of three, at E+3/E+4, E+4/E+5 or E+3/E+5: it turns), which pins the capture
  window to the edges above.
- `benches/logic.py` (row logic_bench): cocotb around the real-number model, with the parameter
  file `tests/cases/tf_model_logic_bench.txt`.
- `benches/reset.sh` (row logic_reset): the reset test above.
- `tests/faults/bubble_no_inversion.patch` (planted fault, fails logic_bench).
