// Reset test of tf_logic (Icarus, iverilog -g2012), run by benches/reset.sh on the RTL and on the
// synthesised netlist over the kit's functional cell models. It reads only tf_logic's ports.
//
// All-X start: at time 0 every register of tf_logic is X (Icarus's 4-state start; in the netlist
// the kit's flip-flop models start at X) and so is every input, CLK and RST_N included. RST_N
// falls at 1 ns and every other input is driven to a known value at 2 ns, while RST_N is low;
// the clock runs from 5 ns (25 ns period). RST_N is released after three clock edges.
// From 3 ns on, every output bit (CODE 4, CAL_BUSY 1, CAL_IDX 4, T 45: 54 bits) is checked at 3 ns
// and then 1 ns after and 1 ns before every clock edge, through: the rest of the reset, 20 idle
// cycles, trim-port writes (slices 0 and 14, and address 15), conversions of a thermometer code,
// a whole calibration started by CAL_START (V from a comparator array in this bench that reads
// T: V[k] = 1 when slice k's code is 4 or more, else 0, and 0 while slice k's code is unknown, so
// that V stays known) and 20 idle cycles after it. The flip-flops without a reset (the
// sequencer's position, the code under search and the captures) stay X until the calibration
// loads them; an output that depends on them before then shows here.
//
// Prints (figures): unknown_outputs = output bits found X or Z at one check or more, and
// outputs_checked = output bits checked (54); checks = number of check times. Ends with
// $fatal only if the bench itself goes wrong (the run not finished in time).
`timescale 1ns / 1ps

module tb_reset;

    localparam int NOUT = 54;

    logic        clk;
    logic        rst_n;
    logic [14:0] v;
    logic        cal_start;
    logic        trim_we;
    logic [3:0]  trim_addr;
    logic [2:0]  trim_wdata;
    logic [3:0]  code;
    logic        cal_busy;
    logic [3:0]  cal_idx;
    logic [44:0] t;

    logic        use_cmp = 1'b0;
    logic [14:0] v_drv;
    logic [14:0] v_cmp;

    logic [NOUT-1:0] seen_unknown = '0;   // output bits found X or Z at one check or more
    int checks = 0;

    tf_logic dut (
        .CLK(clk), .RST_N(rst_n), .V(v), .CAL_START(cal_start), .TRIM_WE(trim_we),
        .TRIM_ADDR(trim_addr), .TRIM_WDATA(trim_wdata), .CODE(code), .CAL_BUSY(cal_busy),
        .CAL_IDX(cal_idx), .T(t)
    );

    assign v = use_cmp ? v_cmp : v_drv;

    // comparator array of the bench: known whatever T is
    always @* begin
        for (int k = 0; k < 15; k++) begin
            logic [2:0] c;
            c = t[3 * k +: 3];
            v_cmp[k] = (c[2] === 1'b1);
        end
    end

    // name of bit i of {CODE, CAL_BUSY, CAL_IDX, T}
    function automatic string out_name(input int i);
        if (i < 45) return $sformatf("T%0d", i);
        if (i < 49) return $sformatf("CAL_IDX%0d", i - 45);
        if (i == 49) return "CAL_BUSY";
        return $sformatf("CODE%0d", i - 50);
    endfunction

    task automatic check_outputs();
        logic [NOUT-1:0] o;
        o = {code, cal_busy, cal_idx, t};
        for (int i = 0; i < NOUT; i++) begin
            if (o[i] !== 1'b0 && o[i] !== 1'b1) seen_unknown[i] = 1'b1;
        end
        checks++;
    endtask

    // checks 1 ns after and 1 ns before every rising edge, once the check window is open
    logic window = 1'b0;
    always @(posedge clk) begin
        if (window) begin
            #1 check_outputs();
            #22.5 check_outputs();
        end
    end

    task automatic edges(input int n);
        repeat (n) @(posedge clk);
        #1;
    endtask

    initial begin
        // time 0: everything unknown
        clk = 1'bx;
        rst_n = 1'bx;
        v_drv = 'x;
        cal_start = 1'bx;
        trim_we = 1'bx;
        trim_addr = 'x;
        trim_wdata = 'x;
        #1 rst_n = 1'b0;
        #1 v_drv = '0; cal_start = 1'b0; trim_we = 1'b0; trim_addr = '0; trim_wdata = '0;
        #1 check_outputs();                 // in reset, inputs known, no clock edge yet
        window = 1'b1;
        #2 clk = 1'b0;
        forever #12.5 clk = ~clk;
    end

    initial begin
        wait (window === 1'b1);
        edges(3);                           // three edges in reset
        rst_n = 1'b1;
        edges(20);                          // idle
        // trim port
        trim_we = 1'b1; trim_addr = 4'd0; trim_wdata = 3'b011;
        edges(1);
        trim_addr = 4'd14; trim_wdata = 3'b110;
        edges(1);
        trim_addr = 4'd15; trim_wdata = 3'b111;
        edges(1);
        trim_we = 1'b0; trim_addr = '0; trim_wdata = '0;
        // conversions
        for (int m = 0; m < 16; m++) begin
            v_drv = 15'((1 << m) - 1);
            edges(1);
        end
        v_drv = '0;
        edges(3);
        // a whole calibration
        use_cmp = 1'b1;
        cal_start = 1'b1;
        edges(2);
        cal_start = 1'b0;
        edges(15 * 29 + 20);
        window = 1'b0;
        #30;
        $display("reset test: %0d of %0d output bits unknown at one check or more, %0d checks",
                 $countones(seen_unknown), NOUT, checks);
        for (int i = 0; i < NOUT; i++) begin
            if (seen_unknown[i]) $display("unknown: %s", out_name(i));
        end
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $display("outputs_checked = %0d", NOUT);
        $display("checks = %0d", checks);
        $finish;
    end

    initial begin
        #100us;
        $fatal(1, "reset test: the bench did not finish");
    end

endmodule
