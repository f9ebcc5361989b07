// Techmap file of tools/synth_logic.ys: a flip-flop with asynchronous reset (or set) and an
// enable becomes the kit's multiplexed-input flip-flop, SCE as the enable: the cell's own input
// multiplexer holds Q (D tied to Q) and loads SCD when SCE = 1. sdfrtp_1 has 36 transistors
// against 40 for dfrtp_1 with a mux2_1 in front of it (sdfstp_1: 40 against 44 for dfstp_1 with
// a mux2_1); every deck of the top level carries these cells as transistors. The trim registers
// (45 bits) and the slice index are these flip-flops.
module \$_DFFE_PN0P_ (input D, C, R, E, output Q);
    sky130_fd_sc_hd__sdfrtp_1 _TECHMAP_REPLACE_ (
        .CLK(C), .D(Q), .SCD(D), .SCE(E), .RESET_B(R), .Q(Q));
endmodule

module \$_DFFE_PN1P_ (input D, C, R, E, output Q);
    sky130_fd_sc_hd__sdfstp_1 _TECHMAP_REPLACE_ (
        .CLK(C), .D(Q), .SCD(D), .SCE(E), .SET_B(R), .Q(Q));
endmodule
