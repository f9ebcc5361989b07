// Test bench of tf_model for the unit tests (tests/test_tf_model.py): plays a stimulus file and
// logs every change of V.
//
// +stim=PATH: one event a line, "<time ns> <IIN uA> <T as 12 hex digits>", times not decreasing;
// each event sets IIN and T at its time. +stop_ns=N ends the run N ns after the last event
// (default 100). Output: "V <time ps> <V[14:0] in binary>" at time 0 and at every change of V,
// then "END <time ps>".
`timescale 1ns / 1ps

module tb_tf_model_events;

    real         iin = 0.0;
    logic [44:0] t = {15{3'd4}};
    logic [14:0] v;

    tf_model dut (.IIN(iin), .T(t), .V(v));

    always @(v) $display("V %0d %b", $realtime * 1000.0, v);

    initial begin
        string path;
        int fd, n;
        real at, i_ua, stop;
        logic [47:0] tv;
        if (!$value$plusargs("stim=%s", path)) $fatal(1, "tb: no +stim=PATH");
        if (!$value$plusargs("stop_ns=%f", stop)) stop = 100.0;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "tb: cannot open %s", path);
        while (1) begin
            n = $fscanf(fd, "%f %f %h\n", at, i_ua, tv);
            if (n == -1) break;
            if (n != 3) $fatal(1, "tb: garbled stimulus line");
            if (at < $realtime) $fatal(1, "tb: stimulus time %f before now", at);
            #(at - $realtime);
            iin = i_ua;
            t = tv[44:0];
        end
        #(stop);
        $display("END %0d", $realtime * 1000.0);
        $finish;
    end

endmodule
