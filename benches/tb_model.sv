// tb_model: the model bench's Icarus test bench (benches/model.py): tf_logic's RTL (tf_logic,
// tf_cal, tf_convert) around tf_model, calibrated, then converting coherent sines.
//
// Clock 40 MHz (rising edges at 12.5 + 25 n ns). RST_N low until 40 ns. CAL_START rises at 60 ns
// and falls at 160 ns (held high four clocks: a level held starts one run). While CAL_BUSY is
// high, IIN = (CAL_IDX + 0.5) x 4 uA, stepped 1 ns after CAL_IDX changes (levels of IIN change
// 1 ns after a capture edge). The bench fails ($fatal) if CAL_BUSY has not risen 10 clocks after
// CAL_START, or has not fallen 600 clocks after it rose (the run is 435). At the end it prints
//     CODES c0 c1 ... c14
// the trim codes on T. Then, for each entry b:dt of +bins (default 409:1,2039:0.5), a sine
//     IIN(t) = 30 + 30 sin(2 pi b / 4096 x 40 MHz x (t - t_b)) uA            (0 to 60 uA)
// starts 1 ns after a capture edge t_b - 1 ns; IIN is updated every dt ns (times +iin_scale,
// default 1: the time-step check halves it) to the sine's value at the middle of the step (no
// mean delay from the hold). After 8 clocks, CODE is read half a clock after each of 4096
// consecutive rising edges (CODE changes at the edge); a record of consecutive codes is coherent
// whatever its start, so the two clocks of latency need no alignment. The codes go, one a line,
// to PREFIX_<b>.txt (+out=PREFIX). An unknown bit in CODE fails the bench. Last line: DONE.
`timescale 1ns / 1ps

module tb_model;

    localparam real TCLK = 25.0;
    localparam int  NREC = 4096;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        cal_start = 1'b0;
    real         iin = 0.0;
    logic [14:0] v;
    logic [3:0]  code;
    logic        cal_busy;
    logic [3:0]  cal_idx;
    logic [44:0] t;

    tf_model dut_model (.IIN(iin), .T(t), .V(v));

    tf_logic dut_logic (
        .CLK(clk), .RST_N(rst_n), .V(v), .CAL_START(cal_start), .TRIM_WE(1'b0),
        .TRIM_ADDR(4'd0), .TRIM_WDATA(3'd0), .CODE(code), .CAL_BUSY(cal_busy),
        .CAL_IDX(cal_idx), .T(t)
    );

    always #(TCLK / 2) clk = ~clk;

    // the calibration input: slice CAL_IDX's ideal threshold while CAL_BUSY
    bit calibrating = 1'b0;
    always @(cal_idx or cal_busy) begin
        if (calibrating && cal_busy === 1'b1 && cal_idx !== 4'bx && cal_idx < 15) begin
            #1 iin = (real'(cal_idx) + 0.5) * 4.0;
        end
    end

    task automatic sine(input int bin, input real dt_ns, input string prefix);
        int fd, n;
        real w, t_b, t_stop;
        string path;
        w = 2.0 * 3.14159265358979323846 * real'(bin) / (real'(NREC) * TCLK);   // rad/ns
        @(posedge clk);
        #1;
        t_b = $realtime;
        path = $sformatf("%s_%0d.txt", prefix, bin);
        fd = $fopen(path, "w");
        if (fd == 0) $fatal(1, "tb_model: cannot write %s", path);
        t_stop = t_b + (NREC + 16) * TCLK;
        fork
            begin
                while ($realtime < t_stop) begin
                    iin = 30.0 + 30.0 * $sin(w * ($realtime + dt_ns / 2 - t_b));
                    #(dt_ns);
                end
            end
            begin
                repeat (8) @(posedge clk);
                for (n = 0; n < NREC; n++) begin
                    @(posedge clk);
                    #(TCLK / 2);
                    if ($isunknown(code)) $fatal(1, "tb_model: CODE unknown at %0t", $realtime);
                    $fdisplay(fd, "%0d", code);
                end
            end
        join
        $fclose(fd);
    endtask

    initial begin
        real scale, dt_ns;
        string prefix, bin_list, tok, dts;
        int b, i, colon;
        if (!$value$plusargs("iin_scale=%f", scale)) scale = 1.0;
        if (!(scale > 0.0)) $fatal(1, "tb_model: +iin_scale must be positive");
        if (!$value$plusargs("out=%s", prefix)) prefix = "codes";
        if (!$value$plusargs("bins=%s", bin_list)) bin_list = "409:1,2039:0.5";
        #40 rst_n = 1'b1;
        #20 cal_start = 1'b1;
        calibrating = 1'b1;
        fork
            begin
                #100 cal_start = 1'b0;
            end
            begin
                repeat (10) @(posedge clk);
                if (cal_busy !== 1'b1) $fatal(1, "tb_model: CAL_BUSY did not rise after CAL_START");
                fork : wait_end
                    begin
                        wait (cal_busy === 1'b0);
                        disable wait_end;
                    end
                    begin
                        repeat (600) @(posedge clk);
                        $fatal(1, "tb_model: CAL_BUSY still high 600 clocks after it rose");
                    end
                join
            end
        join
        calibrating = 1'b0;
        if ($isunknown(t)) $fatal(1, "tb_model: trim codes unknown after calibration");
        $write("CODES");
        for (int k = 0; k < 15; k++) $write(" %0d", t[3*k+2 -: 3]);
        $write("\n");
        // the sines, one for each entry bin:step listed
        i = 0;
        while (i < bin_list.len()) begin
            tok = "";
            while (i < bin_list.len() && bin_list[i] != ",") begin
                tok = {tok, bin_list.substr(i, i)};
                i++;
            end
            i++;
            colon = -1;
            for (int j = 0; j < tok.len(); j++) if (tok[j] == ":") colon = j;
            if (colon <= 0 || colon == tok.len() - 1) $fatal(1, "tb_model: '%s' is not bin:step", tok);
            dts = tok.substr(colon + 1, tok.len() - 1);
            tok = tok.substr(0, colon - 1);
            b = tok.atoi();
            dt_ns = dts.atoreal() * scale;
            if (b <= 0 || b >= NREC / 2) $fatal(1, "tb_model: bin '%s' not in 1..2047", tok);
            if (!(dt_ns > 0.0)) $fatal(1, "tb_model: step '%s' of bin %0d not positive", dts, b);
            sine(b, dt_ns, prefix);
            $display("REC %0d %s_%0d.txt %g", b, prefix, b, dt_ns);
        end
        $display("DONE");
        $finish;
    end

endmodule
