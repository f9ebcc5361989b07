// Self-checking bench of tf_logic (Icarus, iverilog -g2012), run on the RTL (tests/logic/run.sh)
// and on the synthesised netlist over the kit's functional cell models (tests/logic/run_gl.sh).
// It reads only tf_logic's ports.
//
// Conversion (V driven by the bench): outputs known during reset, thermometer codes 0..15 one per
// clock with a latency of two edges, both ends of the range (V(-1) = 1, V(15) = 0), bubbles and
// sparkles, an asynchronous reset in the middle of a run.
// Trim port: reset code 4 on every slice, writes read back on T, address 15 writes nothing.
// Calibration (V from a behavioural comparator array in this bench: V[k] = 1, 5 ns after a
// change, when IIN is above T_k(c) = tu_k - (c - 3.5) s_k, c = slice k's code on T; IIN held at
// the ideal (k + 0.5) x 4 uA of slice CAL_IDX while CAL_BUSY): every slice's code on T checked
// at each of its 29 edges against tf_cal's header (000 at S+1, trial bits at S+8, S+15, S+22,
// decisions at S+15, S+22, S+29), CAL_BUSY for 435 cycles, the final codes against the largest
// code whose threshold is at or above the ideal (else 0); single captures inverted (the majority
// keeps the decision) and two of three inverted (the decision turns), which fixes where the three
// captures are taken; CAL_START held high (one run only), a rising edge mid-run (restart from
// slice 0), TRIM_WE while busy (ignored), a slice pre-loaded with 011 before its search, reset in
// the middle of a calibration, CAL_START held high through reset.
// Prints "N passed, M failed" and ends with $fatal (non-zero exit) on any failure.
`timescale 1ns / 1ps

module tb_tf_logic;

    localparam real TCLK = 25.0;          // 40 MHz
    localparam real LSB  = 4.0;           // uA
    localparam int  SLICE_CYCLES = 29;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic [14:0] v_drv = '0;              // V driven by the bench (conversion checks)
    logic        use_cmp = 1'b0;          // 1: V from the behavioural comparators
    logic [14:0] v_cmp;                   // behavioural comparator outputs
    logic [14:0] flip = '0;               // captures inverted on purpose (majority checks)
    logic [14:0] v;
    logic        cal_start = 1'b0;
    logic        trim_we = 1'b0;
    logic [3:0]  trim_addr = '0;
    logic [2:0]  trim_wdata = '0;
    logic [3:0]  code;
    logic        cal_busy;
    logic [3:0]  cal_idx;
    logic [44:0] t;

    int passed = 0;
    int failed = 0;

    assign v = (use_cmp ? v_cmp : v_drv) ^ flip;

    tf_logic dut (
        .CLK(clk), .RST_N(rst_n), .V(v), .CAL_START(cal_start), .TRIM_WE(trim_we),
        .TRIM_ADDR(trim_addr), .TRIM_WDATA(trim_wdata), .CODE(code), .CAL_BUSY(cal_busy),
        .CAL_IDX(cal_idx), .T(t)
    );

    always #(TCLK / 2) clk = ~clk;

    // ---- behavioural comparator array -----------------------------------------------------
    // Offsets of the untrimmed thresholds from ideal, in uA, and trim steps s_k in uA per code:
    // chosen so that the codes found differ from slice to slice and reach both ends (0 and 7).
    real off_ua [15] = '{-4.2, -3.1, -2.2, -1.3, -0.6, 0.2, 0.7, 1.6, 2.4, 3.3, 4.5, -0.9, 0.4,
                         -2.7, 1.1};
    real s_ua [15]   = '{1.0, 1.0, 0.9, 1.1, 1.0, 1.0, 1.05, 0.95, 1.0, 1.0, 1.0, 1.2, 0.8,
                         1.0, 1.0};
    real iin_ua;

    function automatic real ideal(input int k);
        return (k + 0.5) * LSB;
    endfunction

    function automatic real thr(input int k, input int c);
        return ideal(k) + off_ua[k] - (c - 3.5) * s_ua[k];
    endfunction

    always @* iin_ua = (cal_busy === 1'b1 && cal_idx < 15) ? ideal(cal_idx) : 0.0;

    always @(iin_ua or t) begin : cmp
        logic [14:0] d;
        logic [2:0]  c;
        for (int k = 0; k < 15; k++) begin
            // (a copy first: Icarus 13 reads $isunknown of a variable part-select as 1)
            c = t[3 * k +: 3];
            if ($isunknown(c)) d[k] = 1'bx;
            else d[k] = iin_ua > thr(k, c);
        end
        v_cmp <= #5 d;
    end

    // ---- expected search: majority of 3 captures, with the inversions planned in inv -------
    // inv[k][b]: captures of bit b of slice k that the bench inverts, for a trial bit set at
    // edge E (captures of V at E+3, E+4, E+5): 0 none; one: 1 at E+3, 2 at E+4, 3 at E+5; two:
    // 4 at E+3 and E+4, 5 at E+4 and E+5, 6 at E+3 and E+5. With two of three inverted the
    // decision turns, so a capture window shifted by one edge either way fails.
    int inv [15][3];

    // Returns {decisions, code}: the decision of each bit (1 = kept) and the code found.
    function automatic logic [5:0] expect_code(input int k);
        logic [2:0] c = 3'b000;
        logic [2:0] dec;
        for (int b = 2; b >= 0; b--) begin
            logic above = ideal(k) > thr(k, c | (3'b001 << b));
            if (inv[k][b] >= 4) above = ~above;   // two of the three captures inverted
            dec[b] = ~above;
            if (!above) c[b] = 1'b1;
        end
        return {dec, c};
    endfunction

    // ---- checks ----------------------------------------------------------------------------
    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    task automatic check_code(input logic [3:0] expected, input string what);
        check(code === expected, $sformatf("%s: CODE = %b, expected %0d", what, code, expected));
    endtask

    function automatic logic [2:0] slice(input int k);
        return t[3 * k +: 3];
    endfunction

    logic [2:0] codes [15];   // codes written through the trim port

    function automatic bit same_codes();
        for (int k = 0; k < 15; k++) if (slice(k) !== codes[k]) return 0;
        return 1;
    endfunction

    task automatic next_edge();
        @(posedge clk); #1;
    endtask

    task automatic write_trim(input int k, input logic [2:0] c);
        trim_we = 1'b1; trim_addr = 4'(k); trim_wdata = c;
        next_edge();
        trim_we = 1'b0; trim_addr = '0; trim_wdata = '0;
    endtask

    function automatic logic [14:0] thermo(input int m);
        logic [14:0] r = '0;
        for (int i = 0; i < m; i++) r[i] = 1'b1;
        return r;
    endfunction

    // Stream: the word stim[i] is set 1 ns after edge i-1 and captured at edge i; CODE is read
    // 1 ns after edge i+2 and must be exp[i].
    task automatic stream(input logic [14:0] stim[], input logic [3:0] exp[], input string what);
        int n = stim.size();
        for (int i = 0; i < n + 2; i++) begin
            if (i < n) v_drv = stim[i];
            next_edge();
            if (i >= 2) check_code(exp[i - 2], $sformatf("%s, word %0d (V = %b)", what, i - 2,
                                                         stim[i - 2]));
        end
    endtask

    // One calibration, from the edge S at which slice 0's search starts (the bench stands 1 ns
    // after it): each slice's code checked after every one of its 29 edges, CAL_IDX and
    // CAL_BUSY with it. Optional disturbances at slice dk, cycle dj (1..29): kind 1 = a rising
    // edge of CAL_START (restart), kind 2 = TRIM_WE to slice dk2 with code 111, kind 3 = reset.
    // Returns at the first edge after the run (or after the disturbance for kinds 1 and 3).
    task automatic calibrate(input string what, input int dk = -1, input int dj = 0,
                             input int kind = 0, input int dk2 = 0);
        logic [2:0] dec, fin;
        logic [2:0] want;
        logic [2:0] was_code;
        check(cal_busy === 1'b1 && cal_idx === 4'd0,
              $sformatf("%s: CAL_BUSY = %b, CAL_IDX = %0d at the start edge", what, cal_busy,
                        cal_idx));
        for (int k = 0; k < 15; k++) begin
            {dec, fin} = expect_code(k);
            for (int j = 1; j <= SLICE_CYCLES; j++) begin
                // captures inverted on purpose: the capture at edge S+j samples V at that edge
                for (int b = 2; b >= 0; b--) begin
                    int e = 8 + 7 * (2 - b);            // edge of bit b's trial
                    case (inv[k][b])
                        1: if (j == e + 3) flip[k] = 1'b1;
                        2: if (j == e + 4) flip[k] = 1'b1;
                        3: if (j == e + 5) flip[k] = 1'b1;
                        4: if (j == e + 3 || j == e + 4) flip[k] = 1'b1;
                        5: if (j == e + 4 || j == e + 5) flip[k] = 1'b1;
                        6: if (j == e + 3 || j == e + 5) flip[k] = 1'b1;
                        default: ;
                    endcase
                end
                if (k == dk && j == dj) begin
                    case (kind)
                        1: begin cal_start = 1'b0; next_edge(); next_edge(); cal_start = 1'b1;
                           // the restart edge is two edges after CAL_START rises
                           next_edge(); next_edge(); flip = '0;
                           check(cal_busy === 1'b1 && cal_idx === 4'd0,
                                 $sformatf("%s: restart: CAL_BUSY = %b, CAL_IDX = %0d", what,
                                           cal_busy, cal_idx));
                           return;
                        end
                        2: begin trim_we = 1'b1; trim_addr = 4'(dk2); trim_wdata = 3'b111;
                           was_code = slice(dk2);
                        end
                        3: begin #3 rst_n = 1'b0; #1;
                           check(cal_busy === 1'b0 && cal_idx === 4'd15 && t === {15{3'b100}},
                                 $sformatf("%s: reset mid-run: CAL_BUSY = %b, CAL_IDX = %0d, T = %h",
                                           what, cal_busy, cal_idx, t));
                           flip = '0;
                           return;
                        end
                        default: ;
                    endcase
                end
                next_edge();
                flip = '0;
                if (kind == 2 && k == dk && j == dj) begin
                    trim_we = 1'b0; trim_addr = '0; trim_wdata = '0;
                    if (dk2 != dk)
                        check(slice(dk2) === was_code,
                              $sformatf("%s: slice %0d after the TRIM_WE edge: %b, was %b", what,
                                        dk2, slice(dk2), was_code));
                end
                // expected code of slice k after edge S+j
                if (j < 8)        want = 3'b000;
                else if (j < 15)  want = 3'b100;
                else if (j < 22)  want = {dec[2], 2'b10};
                else if (j < 29)  want = {dec[2], dec[1], 1'b1};
                else              want = fin;
                check(slice(k) === want,
                      $sformatf("%s: slice %0d after edge S+%0d: code %b, expected %b", what, k, j,
                                slice(k), want));
                if (j < SLICE_CYCLES)
                    check(cal_busy === 1'b1 && cal_idx === 4'(k),
                          $sformatf("%s: slice %0d, edge S+%0d: CAL_BUSY = %b, CAL_IDX = %0d", what,
                                    k, j, cal_busy, cal_idx));
                else if (k < 14)
                    check(cal_busy === 1'b1 && cal_idx === 4'(k + 1),
                          $sformatf("%s: end of slice %0d: CAL_BUSY = %b, CAL_IDX = %0d", what, k,
                                    cal_busy, cal_idx));
                else
                    check(cal_busy === 1'b0 && cal_idx === 4'd15,
                          $sformatf("%s: end of run: CAL_BUSY = %b, CAL_IDX = %0d", what, cal_busy,
                                    cal_idx));
            end
        end
        // final codes: the largest code whose threshold is at or above the ideal, else 0
        for (int k = 0; k < 15; k++) begin
            int best = 0;
            for (int c = 0; c < 8; c++) if (thr(k, c) >= ideal(k)) best = c;
            want = expect_code(k) & 6'b000111;
            if (inv[k][0] < 4 && inv[k][1] < 4 && inv[k][2] < 4)
                check(want == 3'(best), $sformatf("%s: bench's own search, slice %0d: %0d against %0d",
                                                  what, k, want, best));
            check(slice(k) === want, $sformatf("%s: final code of slice %0d: %b, expected %b",
                                               what, k, slice(k), want));
        end
    endtask

    // Raise CAL_START 1 ns after an edge; the search of slice 0 starts two edges later.
    task automatic start_cal(input bit hold);
        cal_start = 1'b1;
        next_edge();
        check(cal_busy === 1'b0, "CAL_BUSY still 0 one edge after CAL_START rises");
        if (!hold) cal_start = 1'b0;
        next_edge();
    endtask

    task automatic clear_inv();
        for (int k = 0; k < 15; k++) for (int b = 0; b < 3; b++) inv[k][b] = 0;
    endtask

    logic [14:0] stim[];
    logic [3:0]  exp[];

    initial begin
        clear_inv();
        // ---- reset from power-up: outputs known once RST_N is low, before any clock edge ----
        #1 rst_n = 1'b0;
        #2;
        check_code(4'd0, "CODE during reset");
        check(cal_busy === 1'b0 && cal_idx === 4'd15, "CAL_BUSY 0 and CAL_IDX 15 during reset");
        check(t === {15{3'b100}}, $sformatf("T = code 4 on every slice during reset (%h)", t));
        v_drv = thermo(15);
        repeat (3) next_edge();
        check_code(4'd0, "CODE during reset, clocked with all ones at V");
        rst_n = 1'b1;
        next_edge();
        check_code(4'd0, "first edge after reset release");

        // ---- conversion ----
        stim = new[32];
        exp  = new[32];
        for (int m = 0; m < 16; m++) begin
            stim[m] = thermo(m);       exp[m] = 4'(m);
            stim[31 - m] = thermo(m);  exp[31 - m] = 4'(m);
        end
        stream(stim, exp, "thermometer");

        v_drv = thermo(0);
        repeat (3) next_edge();
        v_drv = thermo(15);
        next_edge();  check_code(4'd0,  "latency: after capture edge n");
        v_drv = thermo(0);
        next_edge();  check_code(4'd0,  "latency: after edge n+1");
        next_edge();  check_code(4'd15, "latency: after edge n+2");
        next_edge();  check_code(4'd0,  "latency: after edge n+3 (the word of edge n+1)");

        stim = new[4];
        exp  = new[4];
        stim[0] = 15'h7fff;                  exp[0] = 4'd15;
        stim[1] = 15'h0000;                  exp[1] = 4'd0;
        stim[2] = 15'h0001;                  exp[2] = 4'd1;
        stim[3] = 15'h3fff;                  exp[3] = 4'd14;
        stream(stim, exp, "ends");

        stim = new[9];
        exp  = new[9];
        stim[0] = 15'b000_0000_0100_1111;    exp[0] = 4'd4;   // sparkle at 6 ignored
        stim[1] = 15'b000_0000_0011_0111;    exp[1] = 4'd6;   // hole at 3: highest top wins
        stim[2] = 15'b000_0000_1111_1110;    exp[2] = 4'd8;   // V0 = 0
        stim[3] = 15'b101_1111_1111_1111;    exp[3] = 4'd13;  // lone V14 ignored
        stim[4] = 15'b000_0001_1011_1111;    exp[4] = 4'd9;   // an OR encoder would give 15
        stim[5] = 15'b011_0111_1111_1111;    exp[5] = 4'd14;  // hole at 12
        stim[6] = 15'b000_0010_0000_0000;    exp[6] = 4'd0;   // lone sparkle, nothing below
        stim[7] = 15'b100_0000_0000_0000;    exp[7] = 4'd0;   // sparkle at the top end alone
        stim[8] = 15'b111_1111_1111_1101;    exp[8] = 4'd15;  // bubble at the bottom end
        stream(stim, exp, "bubbles");

        v_drv = thermo(9);
        repeat (3) next_edge();
        #4;
        check_code(4'd9, "before mid-run reset");
        rst_n = 1'b0;
        #1;
        check_code(4'd0, "mid-run reset, 1 ns after RST_N falls, no clock edge");
        next_edge();
        check_code(4'd0, "mid-run reset held through an edge");
        #3 rst_n = 1'b1;
        next_edge();  check_code(4'd0, "first edge after second release");
        next_edge();  check_code(4'd0, "second edge after second release");
        next_edge();  check_code(4'd9, "third edge after second release");

        // ---- trim port ----
        check(t === {15{3'b100}}, "T = code 4 on every slice after reset");
        for (int k = 0; k < 15; k++) begin
            codes[k] = 3'((k * 5 + 3) % 8);
            write_trim(k, codes[k]);
        end
        check(same_codes(), $sformatf("trim port: 15 codes written, read back on T (%h)", t));
        write_trim(15, 3'b111);
        check(same_codes(), "trim port: address 15 writes nothing");
        trim_we = 1'b1; trim_addr = 4'd6; trim_wdata = 3'b010;
        #5;
        check(slice(6) === codes[6], "trim port: no write before the clock edge");
        next_edge();
        trim_we = 1'b0;
        check(slice(6) === 3'b010, "trim port: slice 6 written at the edge");
        check(slice(5) === codes[5] && slice(7) === codes[7], "trim port: neighbours untouched");

        // ---- calibration, CAL_START pulsed ----
        use_cmp = 1'b1;
        // captures inverted: single ones (the majority keeps the decision) at each of the three
        // positions, two of three (the decision turns)
        // (slice 5 searches 100: V = 1, 010: V = 0, 011: V = 0; slice 14 100: V = 0, 110: V = 1,
        // 101: V = 1, so each position is inverted once from 1 and once from 0)
        inv[5][2] = 1; inv[5][1] = 2; inv[5][0] = 3;
        inv[14][2] = 1; inv[14][1] = 2; inv[14][0] = 3;
        inv[9][2] = 4; inv[2][1] = 4; inv[12][0] = 4;
        inv[10][2] = 5; inv[7][1] = 5; inv[1][0] = 5;
        inv[6][1] = 6;
        repeat (2) next_edge();
        start_cal(0);
        calibrate("calibration 1");
        clear_inv();

        // ---- CAL_START held high: one run, no restart afterwards ----
        // slice 4 pre-loaded with 011 before its search (its code without the 000 load would be
        // found from trial 111 and come out wrong)
        write_trim(4, 3'b011);
        start_cal(1);
        calibrate("calibration 2, CAL_START held high, slice 4 pre-loaded with 011");
        repeat (60) begin
            next_edge();
            if (cal_busy !== 1'b0) break;
        end
        check(cal_busy === 1'b0, "CAL_START held high after the run: no restart");
        cal_start = 1'b0;

        // ---- TRIM_WE while busy: ignored (slice 2 done, slice 12 not yet) ----
        next_edge();
        start_cal(0);
        calibrate("calibration 3, TRIM_WE to slice 2 in slice 7's search", 7, 10, 2, 2);
        start_cal(0);
        calibrate("calibration 4, TRIM_WE to slice 12 in slice 3's search", 3, 20, 2, 12);
        start_cal(0);
        calibrate("calibration 5, TRIM_WE to slice 11 in its own search", 11, 16, 2, 11);

        // ---- restart mid-run: a new rising edge in slice 6's search ----
        start_cal(1);
        calibrate("calibration 6 until the restart", 6, 12, 1);
        cal_start = 1'b0;
        calibrate("calibration 6 after the restart");

        // ---- reset in the middle of a calibration, then no run until a new edge ----
        start_cal(0);
        calibrate("calibration 7 until the reset", 8, 17, 3);
        next_edge();
        rst_n = 1'b1;
        repeat (40) next_edge();
        check(cal_busy === 1'b0 && cal_idx === 4'd15 && t === {15{3'b100}},
              "after reset mid-run: idle with code 4 until CAL_START rises");
        start_cal(0);
        calibrate("calibration 8 after the reset");

        // ---- CAL_START held high through reset: one run after the release ----
        cal_start = 1'b1;
        next_edge();
        rst_n = 1'b0;
        repeat (3) next_edge();
        rst_n = 1'b1;
        next_edge();   // start_q[0] rises at this edge
        next_edge();   // the start edge
        calibrate("calibration 9, CAL_START held high through reset");
        cal_start = 1'b0;

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "tf_logic self-check failed");
        $finish;
    end

    // a hung sequencer must not hang the bench
    initial begin
        #2ms;
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "tf_logic self-check: time-out");
    end

endmodule
