// Top level of the logic bench (benches/logic.py, cocotb on Icarus): tf_logic around the model.
//
// tf_model (rtl/model/tf_model.sv) stands for the 15 comparators and their trim DACs: it reads
// IIN and tf_logic's trim codes T, and its decisions V go to tf_logic. The cocotb tests
// (benches/logic_tb/test_tf_logic.py) drive CLK, RST_N, CAL_START and the trim port, the column
// current IIN_NA (in nA: an integer, which cocotb writes on Icarus; the model takes uA as a real)
// and FLIP, a mask of comparator outputs inverted on their way to tf_logic, which puts bubbles and
// sparkles on the model's thermometer code.
`timescale 1ns / 1ps

module tb_logic;

    logic               CLK;
    logic               RST_N;
    logic               CAL_START;
    logic               TRIM_WE;
    logic [3:0]         TRIM_ADDR;
    logic [2:0]         TRIM_WDATA;
    logic signed [31:0] IIN_NA;      // column current, nA
    logic [14:0]        FLIP;        // comparator outputs inverted on purpose

    real                iin_ua;
    logic [14:0]        v_model;     // the model's decisions
    logic [14:0]        V;           // what tf_logic reads
    logic [3:0]         CODE;
    logic               CAL_BUSY;
    logic [3:0]         CAL_IDX;
    logic [44:0]        T;

    always @(IIN_NA) iin_ua = $itor(IIN_NA) / 1000.0;

    tf_model u_model (.IIN(iin_ua), .T(T), .V(v_model));

    assign V = v_model ^ FLIP;

    tf_logic dut (
        .CLK(CLK), .RST_N(RST_N), .V(V), .CAL_START(CAL_START), .TRIM_WE(TRIM_WE),
        .TRIM_ADDR(TRIM_ADDR), .TRIM_WDATA(TRIM_WDATA), .CODE(CODE), .CAL_BUSY(CAL_BUSY),
        .CAL_IDX(CAL_IDX), .T(T)
    );

endmodule
