// tf_convert: conversion logic of tatflash.
//
// Thermometer code V[14:0] from the 15 comparators (V[k] = 1 when IIN is above threshold k)
// to the 4-bit output CODE[3:0].
//
//   edge n   : capture register  cap_q  <= V        (comparators sampled)
//   edge n+1 : resolve register  res_q  <= cap_q    (a flip-flop that went metastable at edge n
//                                                    gets a whole clock period to resolve)
//   between  : bubble terms X(N) = V(N) & V(N-1) & !V(N+1), N = 0..14, with V(-1) = 1 and
//              V(15) = 0 (X marks the top of the run of ones), then the encoder
//   edge n+2 : output register   CODE   <= encode(X)
//
// CODE for the input present at capture edge n is valid after edge n+2.
// RST_N is asynchronous and active low: it clears every register, so CODE = 0 after reset.
// RES is the resolve register itself: the trim sequencer (tf_cal) reads the comparator under
// calibration there, through the same two flip-flops as a conversion.
//
// Encoder: the highest set X wins (CODE = N + 1 for the highest N with X(N) = 1, 0 when no X is
// set). Reasons:
//  - a clean thermometer code sets exactly one X, and then every encoder gives the same code;
//  - with a bubble, the highest X keeps the error to the size of the bubble and keeps CODE
//    monotonic in the position of the run's top. The OR of the binary of every set X (the plain
//    ROM encoder) can make a gross error instead: X(5) and X(8) set together give 6 | 9 = 15;
//  - an isolated one above the run (a "sparkle", V(N) = 1 with V(N-1) = 0) sets no X, because
//    X(N) needs two adjacent ones, so it is ignored; a zero inside the run (V(N) = 0 below the
//    top) splits it into two runs, and the upper one's top is taken.

`timescale 1ns / 1ps

module tf_convert (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [14:0] V,
    output logic [3:0]  CODE,
    output logic [14:0] RES     // resolve register (V captured at the edge before the last)
);

    logic [14:0] cap_q;   // capture register (edge n)
    logic [14:0] res_q;   // resolve register (edge n+1)
    logic [14:0] x;       // bubble terms: top of a run of at least two ones
    logic [3:0]  code_d;  // encoder output

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            cap_q <= '0;
            res_q <= '0;
        end else begin
            cap_q <= V;
            res_q <= cap_q;
        end
    end

    assign RES = res_q;

    // X(N) = V(N) & V(N-1) & !V(N+1), with V(-1) = 1 and V(15) = 0.
    assign x = res_q & {res_q[13:0], 1'b1} & ~{1'b0, res_q[14:1]};

    // Priority encoder: the highest set X gives CODE = N + 1; no X set gives 0.
    always_comb begin
        code_d = 4'd0;
        for (int n = 0; n < 15; n++) begin
            if (x[n]) code_d = 4'(n + 1);
        end
    end

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) CODE <= 4'd0;
        else        CODE <= code_d;
    end

endmodule
