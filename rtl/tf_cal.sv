// tf_cal: trim registers and calibration sequencer of tatflash.
//
// Trim registers: 15 slices x 3 bits on T (slice k on T[3k+2:3k]), reset to code 4 (100) by
// RST_N (asynchronous, active low). Write port: at a clock edge with TRIM_WE = 1 and
// CAL_BUSY = 0, slice TRIM_ADDR (0..14; 15 writes nothing) takes TRIM_WDATA. TRIM_WE is ignored
// while CAL_BUSY = 1. The codes are read back on T.
//
// Start: CAL_START is registered (start_q[0]) and registered again (start_q[1]); a calibration
// starts at the clock edge after start_q[0] rises (start = start_q[0] & !start_q[1]), which is
// the second edge at which CAL_START is seen high. A level held high starts nothing more; a new
// rising edge during a run restarts it from slice 0. A CAL_START held high through reset starts
// one calibration after reset (the registered value rises from its reset value 0).
//
// Search, for k = 0..14, 29 cycles a slice. Edge S is the edge that starts slice k (the start
// edge for k = 0, the last edge of slice k-1 otherwise):
//   edge S      CAL_IDX = k, CAL_BUSY = 1 (from the start edge on); the bench steps IIN to the
//               ideal threshold of slice k when CAL_IDX changes
//   edge S+1    slice k's register loaded with 000 (the first settle cycle); then 8 settle
//               cycles in all from edge S
//   edge S+8    trial bit 2 set (code 100 on T)
//   edge S+15   bit 2 decided, trial bit 1 set
//   edge S+22   bit 1 decided, trial bit 0 set
//   edge S+29   bit 0 decided: slice k's search ends and slice k+1's starts (edge S of k+1);
//               after slice 14, CAL_BUSY falls and CAL_IDX = 15
// For a trial bit set at edge E, the sequencer waits 4 cycles (edges E+1 to E+4) and takes its 3
// captures of V[k] at edges E+5, E+6 and E+7 from tf_convert's resolve register RES (two
// flip-flops deep, the conversion's own path): they hold V[k] as the capture register sampled
// it at edges E+3, E+4 and E+5, so the trim DAC and the comparator get 3 clock periods (75 ns at
// 40 MHz) from the trial bit to the first sample. The decision at E+7 is the majority of the
// three: the trial bit is cleared if it is 1 (IIN above the slice's threshold: the code is too
// high, since a higher code lowers the threshold). The code left is the largest code whose
// threshold is at or above IIN, or 000 if there is none. A whole run is 15 x 29 = 435 cycles
// (10.9 us at 40 MHz) from the start edge to CAL_BUSY = 0.
//
// Registers, 62 flip-flops with tf_convert's 34 left out (each one needed):
//   T (45, reset 100)          trim codes
//   start_q (2, reset 0)       CAL_START registered, and its previous value for the edge
//   CAL_BUSY (1, reset 0)      registered status output (no decode glitch on the pin)
//   CAL_IDX (4, reset 15)      slice under calibration, 15 when idle
//   phase (2), step (3)        position in the slice: phase 0 settle (step 0..7), phases 1, 2, 3
//                              the trials of bits 2, 1, 0 (step 0..6)
//   sar (3)                    the code under search, a copy of slice k's register; it spares a
//                              3 x 15-way read-back multiplexer of T
//   vote (2)                   the two captures before the deciding one
// phase, step, sar and vote have no reset: every calibration start loads phase, step and sar,
// the votes are two edges deep in a shift register, and none of them reaches an output while
// CAL_BUSY = 0. phase, step and sar hold while CAL_BUSY = 0 (and the votes settle at 0), so that
// no register of tf_cal switches beside the comparators during conversions: only the clock.

`timescale 1ns / 1ps

module tf_cal (
    input  logic        CLK,
    input  logic        RST_N,        // asynchronous, active low
    input  logic [14:0] RES,          // tf_convert's resolve register
    input  logic        CAL_START,    // a rising edge of its registered value starts a calibration
    input  logic        TRIM_WE,      // write enable, ignored while CAL_BUSY
    input  logic [3:0]  TRIM_ADDR,    // slice 0..14
    input  logic [2:0]  TRIM_WDATA,   // trim code
    output logic        CAL_BUSY,
    output logic [3:0]  CAL_IDX,      // slice under calibration; 15 when idle
    output logic [44:0] T             // trim codes, slice k on T[3k+2:3k]
);

    logic [1:0] start_q;   // CAL_START registered ([0]) and its previous value ([1])
    logic       start;     // rising edge of the registered CAL_START
    logic [1:0] phase;     // 0: settle; 1, 2, 3: trial of bit 2, 1, 0
    logic [2:0] step;      // cycle within the phase
    logic [2:0] sar;       // code under search (slice CAL_IDX)
    logic [1:0] vote;      // the two previous captures of V[CAL_IDX]
    logic       v_now;     // the deciding capture
    logic       above;     // majority of the three: IIN above the threshold at the trial code
    logic       trial2;    // edge S+8: set bit 2
    logic       decide;    // edges S+15, S+22, S+29: decide the bit of this phase
    logic       slice_end; // edge S+29
    logic [2:0] code_wr;   // code written into slice CAL_IDX at this edge during a run
    logic       we;        // a trim register is written at this edge
    logic [3:0] addr;      // ... which one
    logic [2:0] wdata;     // ... with what

    assign start = start_q[0] & ~start_q[1];

    // The comparator under calibration, from the resolve register (0 for CAL_IDX = 15, idle).
    assign v_now = CAL_IDX == 4'd15 ? 1'b0 : RES[CAL_IDX];
    assign above = (v_now & vote[0]) | (v_now & vote[1]) | (vote[0] & vote[1]);

    assign trial2    = phase == 2'd0 && step == 3'd7;
    assign decide    = phase != 2'd0 && step == 3'd6;
    assign slice_end = phase == 2'd3 && step == 3'd6;

    // The code of slice CAL_IDX after this edge: the decided bit takes !above, the next bit is
    // set for its trial; the bits above keep their decisions, the bits below are 0.
    always_comb begin
        code_wr = sar;
        if (trial2) code_wr[2] = 1'b1;
        if (decide) begin
            case (phase)
                2'd1:    begin code_wr[2] = ~above; code_wr[1] = 1'b1; end
                2'd2:    begin code_wr[1] = ~above; code_wr[0] = 1'b1; end
                default: code_wr[0] = ~above;
            endcase
        end
    end

    // One write path into the trim registers: the sequencer's while CAL_BUSY (every edge, into
    // slice CAL_IDX), else the trim port's.
    assign we    = CAL_BUSY | TRIM_WE;
    assign addr  = CAL_BUSY ? CAL_IDX : TRIM_ADDR;
    assign wdata = CAL_BUSY ? code_wr : TRIM_WDATA;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            T <= {15{3'b100}};
        end else if (we) begin
            for (int k = 0; k < 15; k++) begin
                if (addr == 4'(k)) T[3 * k +: 3] <= wdata;
            end
        end
    end

    // Start, status and slice index.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            start_q  <= 2'b00;
            CAL_BUSY <= 1'b0;
            CAL_IDX  <= 4'd15;
        end else begin
            start_q <= {start_q[0], CAL_START};
            if (start) begin
                CAL_BUSY <= 1'b1;
                CAL_IDX  <= 4'd0;
            end else if (CAL_BUSY && slice_end) begin
                if (CAL_IDX == 4'd14) CAL_BUSY <= 1'b0;
                CAL_IDX <= CAL_IDX + 4'd1;
            end
        end
    end

    // Position in the slice, code under search and the captures: no reset, and still while idle
    // (see the header).
    always_ff @(posedge CLK) begin
        vote <= {vote[0], v_now};
        if (start) begin
            phase <= 2'd0;
            step  <= 3'd0;
            sar   <= 3'b000;
        end else if (CAL_BUSY) begin
            // at the slice's end the phase wraps from 3 to 0 and the next slice starts at 000
            sar <= slice_end ? 3'b000 : code_wr;
            if (trial2 || decide) begin
                phase <= phase + 2'd1;
                step  <= 3'd0;
            end else begin
                step <= step + 3'd1;
            end
        end
    end

endmodule
