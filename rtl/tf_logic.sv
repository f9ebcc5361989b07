// tf_logic: the logic of tatflash, one block on sky130_fd_sc_hd.
//
// tf_convert (rtl/tf_convert.sv): capture, resolve, bubble suppression, encoding and output
// register; CODE for the input at capture edge n is valid after edge n+2.
// tf_cal (rtl/tf_cal.sv): the 15 trim registers (reset to code 4, written through TRIM_WE,
// TRIM_ADDR and TRIM_WDATA except while CAL_BUSY) and the calibration sequencer, which reads
// the comparator under calibration from tf_convert's resolve register; its header gives the
// cycle timing.

`timescale 1ns / 1ps

module tf_logic (
    input  logic        CLK,          // 40 MHz conversion clock
    input  logic        RST_N,        // asynchronous, active low
    input  logic [14:0] V,            // comparator outputs, V[k] = 1 when IIN is above threshold k
    input  logic        CAL_START,    // a rising edge of its registered value starts (or restarts) a calibration
    input  logic        TRIM_WE,      // trim-port write enable, ignored while CAL_BUSY
    input  logic [3:0]  TRIM_ADDR,    // slice 0..14
    input  logic [2:0]  TRIM_WDATA,   // trim code
    output logic [3:0]  CODE,         // output code, valid after edge n+2 for the input at capture edge n
    output logic        CAL_BUSY,
    output logic [3:0]  CAL_IDX,      // slice under calibration (15 when idle)
    output logic [44:0] T             // trim codes, slice k on T[3k+2:3k]; reset value code 4 on every slice
);

    logic [14:0] res;   // tf_convert's resolve register

    tf_convert u_convert (
        .CLK   (CLK),
        .RST_N (RST_N),
        .V     (V),
        .CODE  (CODE),
        .RES   (res)
    );

    tf_cal u_cal (
        .CLK        (CLK),
        .RST_N      (RST_N),
        .RES        (res),
        .CAL_START  (CAL_START),
        .TRIM_WE    (TRIM_WE),
        .TRIM_ADDR  (TRIM_ADDR),
        .TRIM_WDATA (TRIM_WDATA),
        .CAL_BUSY   (CAL_BUSY),
        .CAL_IDX    (CAL_IDX),
        .T          (T)
    );

endmodule
