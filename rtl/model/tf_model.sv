// tf_model: real-number model of tatflash's 15 comparators with their trim DACs.
//
// Inputs: IIN, the column current in uA; T[44:0], the trim codes (slice k on T[3k+2:3k]).
// Output: V[14:0], the comparator decisions (V[k] = 1 when IIN is above slice k's threshold,
// after its decision delay). Every parameter comes from transistor simulations made by the
// model bench (benches/model.py) at one corner and mismatch sample, through a text file.
//
// Threshold of slice k at trim code c (offset-binary, a higher code lowers the threshold):
//
//     T_k(c) = tu_k - (c - 3.5) * s_k                    tu_k, s_k in uA
//
// tu_k and s_k come from the thresholds at codes 0 and 7 alone (tu = the mean of the two,
// s = their difference / 7), so that agreement with the transistors at the codes a calibration
// chose tests the straight line.
//
// Overdrive: I_od,k(t) = IIN(t) + n_k(t) - T_k(c), with n_k the slice's input noise (below).
//
// Decision law (design review R8): when I_od,k changes sign, the integral
//
//     Q_k(t) = integral of |I_od,k| dt from the last sign change to t
//
// starts again from zero; the comparator decides when Q_k reaches q, and V[k] takes the new
// side's value t0 + t_rec later (t0 and q of the direction it moves to: up when I_od > 0):
//
//     step of height I:   t_dec = t0 + q / |I|
//     ramp of slope S:    t_dec = t0 + sqrt(2 q / S)      (finite at I_od = 0: no division)
//
// If I_od changes sign again before Q reaches q, that decision is dropped (V[k] never moved).
// A decision once taken is not undone: V[k] moves, and a later opposite decision follows the same
// law from its own sign change. V[k] changes in the order of its decisions (a decision's output
// time is at least that of the one before).
//
// Event-driven and exact for a piecewise-constant IIN: at every change of IIN, of a trim code or
// of the noise, Q is brought up to date (|I_od| * the time since the last change) and the time at
// which Q reaches q is scheduled analytically, (q - Q) / |I_od| ahead; a change before then
// replaces that schedule. Times are kept to the 1 ps of the timescale. I_od = 0 exactly schedules
// nothing until the next change. The trim DAC's switching glitch is not modelled (it settles
// within a clock with the comparator holding X).
//
// Recovery (design review R5): after a far excursion the comparator is slower than the law says.
// E = |I_od| just before the sign change that starts a decision (the excursion that the
// comparator leaves). The delay bench's near steps start at E = E_NEAR (2 uA before the
// threshold); its far steps start from IIN = 0 uA (up) and 60 uA (down) at trim code 4, that is
// at E_far = T_k(4) - 0 uA (up) and 60 uA - T_k(4) (down). trec is the far step's delay less the
// law's t0 + q / 2 uA. The added term is
//
//     t_rec = trec * min(1, max(0, (E - E_NEAR) / (E_far - E_NEAR)))
//
// a straight line between the near and the far step (zero when E_far <= E_NEAR: then no far
// excursion exists in 0..60 uA in that direction). A slowly moving input (a sine) reaches each
// sign change with a small |I_od| and takes no recovery term. The total delay t0 + t_rec is
// kept >= 0.
//
// Noise: devices are silent in transient. n_k is a Gaussian current of rms noise_ua (an estimate:
// the comparator's output noise from an ngspice .noise run divided by its low-frequency
// transimpedance, benches/model.py), drawn independently for each slice every NOISE_NS and held
// between draws, from the seed +tf_model_seed=N (default 1). noise_ua = 0 draws nothing.
//
// Start: V[k] is unknown until the file is read and while slice k's trim code is unknown; it
// takes at once the value that IIN gives at time 0, or when the code becomes known (reset), and
// follows the law from then on.
//
// Parameter file: the plusarg +tf_model_params=PATH names it; it is read at time 0. A missing
// plusarg or file, a garbled line, a missing or repeated entry, a slice out of order, a value out
// of range (s <= 0, t0 < 0, q < 0, noise < 0, lsb <= 0) or a number that is not a plain decimal
// ends the simulation with $fatal. Format: '#' starts a comment (whole line or after the fields);
// blank lines are ignored.
//
//     tatflash_model 1                  format tag and version: the first line that is not a comment
//     lsb_ua <LSB, uA>
//     noise_ua <comparator input noise current, uA rms, an estimate from .noise>
//     slice <k> <tu_ua> <s_ua> <t0_up_ns> <q_up_uans> <t0_dn_ns> <q_dn_uans> <trec_up_ns> <trec_dn_ns>
//                                       15 lines, k = 0..14 in order

`timescale 1ns / 1ps

module tf_model (
    input  real         IIN,   // column current into IIN, in uA
    input  logic [44:0] T,     // trim codes, slice k on T[3k+2:3k]
    output logic [14:0] V      // comparator decisions, V[k] = 1 when IIN is above slice k's threshold (after its delay)
);

    localparam int  N          = 15;
    localparam real E_NEAR_UA  = 2.0;    // near steps start 2 uA before the threshold
    localparam real FAR_LO_UA  = 0.0;    // far steps: up from IIN = 0 uA ...
    localparam real FAR_HI_UA  = 60.0;   // ... down from IIN = 60 uA
    localparam real CODE_STEPS = 4.0;    // trim code of the delay steps
    localparam real NOISE_NS   = 1.0;    // noise redraw period
    localparam real NEVER_NS   = 1.0e9;  // a decision further ahead than this is not scheduled

    // parameters from the file
    real lsb_ua, noise_ua;
    real tu [N];
    real s [N];
    real t0_up [N];
    real q_up [N];
    real t0_dn [N];
    real q_dn [N];
    real trec_up [N];
    real trec_dn [N];

    real    n_ua [N];      // input noise current of each slice now, uA
    bit     loaded = 1'b0;
    event   ev_loaded, ev_noise;
    integer seed = 1;

    initial V = 'x;

    // ------------------------------------------------------------------ the law, per slice --
    function automatic real threshold(input int k, input real c);
        return tu[k] - (c - 3.5) * s[k];
    endfunction

    function automatic real recovery(input int k, input bit up, input real e_ua);
        real e_far, f;
        e_far = up ? threshold(k, CODE_STEPS) - FAR_LO_UA : FAR_HI_UA - threshold(k, CODE_STEPS);
        if (e_far <= E_NEAR_UA) return 0.0;
        f = (e_ua - E_NEAR_UA) / (e_far - E_NEAR_UA);
        if (f < 0.0) f = 0.0;
        if (f > 1.0) f = 1.0;
        return f * (up ? trec_up[k] : trec_dn[k]);
    endfunction

    for (genvar k = 0; k < N; k++) begin : g_cmp
        real    od;          // I_od now, uA
        bit     above;       // side of the threshold that IIN + noise is on (1: above)
        bit     v_final;     // V[k] after every decision taken so far
        bit     deciding;    // a decision toward `above` is being integrated
        real    acc;         // Q: integral of |I_od| dt since the last sign change, at t_acc (uA ns)
        real    t_acc;       // ns
        real    e_left;      // |I_od| just before the last sign change, uA
        real    t_out;       // time of the latest scheduled change of V[k], ns
        bit     known = 1'b0;
        integer tag = 0;     // number of the latest scheduled decision; an older one is stale
        integer alarm = 0;

        // the decision is taken at tc (ns): V[k] follows t0 + t_rec later
        task automatic decide(input real tc);
            real d, t;
            deciding = 1'b0;
            v_final = above;
            d = (above ? t0_up[k] : t0_dn[k]) + recovery(k, above, e_left);
            if (d < 0.0) d = 0.0;
            t = tc + d;
            if (t < t_out) t = t_out;
            t_out = t;
            if (t < $realtime) t = $realtime;
            V[k] <= #(t - $realtime) above;
        endtask

        // schedule the time at which Q reaches q, if a decision is being integrated
        task automatic schedule;
            real q, rem, dt;
            tag = tag + 1;
            if (!deciding) return;
            q = above ? q_up[k] : q_dn[k];
            rem = q - acc;
            if (rem <= 0.0) begin
                decide($realtime);
                return;
            end
            if (od == 0.0) return;
            dt = rem / (od < 0.0 ? -od : od);
            if (dt > NEVER_NS) return;
            alarm <= #(dt) tag;
        endtask

        // a change of IIN, of the trim code or of the noise
        task automatic evaluate;
            logic [2:0] c;
            real now, new_od, a, q;
            if (!loaded) return;
            c = T[3*k+2 -: 3];
            now = $realtime;
            if ($isunknown(c)) begin
                known = 1'b0;
                tag = tag + 1;
                V[k] <= 1'bx;
                return;
            end
            new_od = IIN + n_ua[k] - threshold(k, real'(c));
            if (!known || now == 0.0) begin
                // start: V[k] takes the value that IIN gives, at once
                known = 1'b1;
                od = new_od;
                above = new_od > 0.0;
                v_final = above;
                deciding = 1'b0;
                acc = 0.0;
                t_acc = now;
                e_left = 0.0;
                t_out = now;
                tag = tag + 1;
                V[k] <= above;
                return;
            end
            // bring Q up to now; a decision due at this very time but not yet run is taken here
            a = (od < 0.0 ? -od : od);
            if (deciding) begin
                q = above ? q_up[k] : q_dn[k];
                if (acc + a * (now - t_acc) >= q)
                    decide(t_acc + (q - acc) / a);
            end
            acc = acc + a * (now - t_acc);
            t_acc = now;
            if ((new_od > 0.0 && !above) || (new_od < 0.0 && above)) begin
                // sign change: Q starts again; a decision is needed if V[k] is to move
                e_left = a;
                above = !above;
                acc = 0.0;
                deciding = (above != v_final);
            end
            od = new_od;
            schedule();
        endtask

        always @(IIN or T[3*k+2 -: 3] or ev_loaded or ev_noise) evaluate();

        always @(alarm) begin
            if (alarm == tag && deciding) begin
                acc = above ? q_up[k] : q_dn[k];
                t_acc = $realtime;
                decide($realtime);
            end
        end
    end

    // ------------------------------------------------------------------ noise --------------
    function automatic real uniform01;
        integer r;
        r = $random(seed);
        return ($unsigned(r) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gauss;
        real u1, u2;
        u1 = uniform01();
        u2 = uniform01();
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
    endfunction

    task automatic draw_noise;
        for (int k = 0; k < N; k++) n_ua[k] = noise_ua * gauss();
    endtask

    // ------------------------------------------------------------------ parameter file -----
    string tok [0:15];
    int    ntok;
    string pfile;
    int    pline;

    task automatic bad(input string why);
        $fatal(1, "tf_model: %s, line %0d: %s", pfile, pline, why);
    endtask

    // the fields of a line, up to a '#'
    task automatic split(input string line);
        int i, start;
        byte ch;
        ntok = 0;
        start = -1;
        for (i = 0; i <= line.len(); i++) begin
            ch = (i < line.len()) ? line[i] : 8'd32;
            if (ch == "#") ch = 8'd0;
            if (ch == 8'd32 || ch == 8'd9 || ch == 8'd10 || ch == 8'd13 || ch == 8'd0) begin
                if (start >= 0) begin
                    if (ntok > 15) bad("more than 16 fields");
                    tok[ntok] = line.substr(start, i - 1);
                    ntok = ntok + 1;
                    start = -1;
                end
                if (ch == 8'd0) break;
            end else if (start < 0) begin
                start = i;
            end
        end
    endtask

    function automatic bit is_digit(input byte ch);
        return ch >= "0" && ch <= "9";
    endfunction

    // a plain decimal number: [+-]digits[.digits][(e|E)[+-]digits], at least one digit before the exponent
    function automatic bit is_number(input string t);
        int i, n, digits;
        n = t.len();
        i = 0;
        digits = 0;
        if (i < n && (t[i] == "+" || t[i] == "-")) i++;
        while (i < n && is_digit(t[i])) begin i++; digits++; end
        if (i < n && t[i] == ".") begin
            i++;
            while (i < n && is_digit(t[i])) begin i++; digits++; end
        end
        if (digits == 0) return 1'b0;
        if (i < n && (t[i] == "e" || t[i] == "E")) begin
            i++;
            if (i < n && (t[i] == "+" || t[i] == "-")) i++;
            digits = 0;
            while (i < n && is_digit(t[i])) begin i++; digits++; end
            if (digits == 0) return 1'b0;
        end
        return i == n;
    endfunction

    function automatic bit is_uint(input string t);
        if (t.len() == 0) return 1'b0;
        for (int i = 0; i < t.len(); i++) if (!is_digit(t[i])) return 1'b0;
        return 1'b1;
    endfunction

    // field i of the line as a number
    function automatic real number(input int i, input string what);
        string t;
        t = tok[i];     // (a method called on an array element crashes Icarus 13)
        if (!is_number(t))
            $fatal(1, "tf_model: %s, line %0d: %s: '%s' is not a number", pfile, pline, what, t);
        return t.atoreal();
    endfunction

    task automatic read_params;
        int fd, r, next_slice, k;
        bit have_tag, have_lsb, have_noise;
        string line;
        real tu_k, s_k, t0u_k, qu_k, t0d_k, qd_k, tru_k, trd_k;
        if (!$value$plusargs("tf_model_params=%s", pfile))
            $fatal(1, "tf_model: no parameter file: give +tf_model_params=PATH");
        fd = $fopen(pfile, "r");
        if (fd == 0) $fatal(1, "tf_model: parameter file %s cannot be opened", pfile);
        pline = 0;
        have_tag = 1'b0;
        have_lsb = 1'b0;
        have_noise = 1'b0;
        next_slice = 0;
        while (!$feof(fd)) begin
            line = "";
            r = $fgets(line, fd);
            if (r == 0) break;
            pline = pline + 1;
            split(line);
            if (ntok == 0) continue;
            if (!have_tag) begin
                if (ntok != 2 || tok[0] != "tatflash_model" || tok[1] != "1")
                    bad("the first line must be 'tatflash_model 1'");
                have_tag = 1'b1;
            end else if (tok[0] == "lsb_ua") begin
                if (ntok != 2) bad("lsb_ua takes one value");
                if (have_lsb) bad("lsb_ua given twice");
                lsb_ua = number(1, "lsb_ua");
                if (!(lsb_ua > 0.0)) bad("lsb_ua must be positive");
                have_lsb = 1'b1;
            end else if (tok[0] == "noise_ua") begin
                if (ntok != 2) bad("noise_ua takes one value");
                if (have_noise) bad("noise_ua given twice");
                noise_ua = number(1, "noise_ua");
                if (noise_ua < 0.0) bad("noise_ua must not be negative");
                have_noise = 1'b1;
            end else if (tok[0] == "slice") begin
                if (ntok != 10) bad($sformatf("a slice line has 10 fields, this one %0d", ntok));
                line = tok[1];
                if (!is_uint(line)) bad($sformatf("slice number '%s'", line));
                k = line.atoi();
                if (k != next_slice) bad($sformatf("slice %0d where slice %0d was due", k, next_slice));
                tu_k = number(2, "tu_ua");
                s_k = number(3, "s_ua");
                t0u_k = number(4, "t0_up_ns");
                qu_k = number(5, "q_up_uans");
                t0d_k = number(6, "t0_dn_ns");
                qd_k = number(7, "q_dn_uans");
                tru_k = number(8, "trec_up_ns");
                trd_k = number(9, "trec_dn_ns");
                if (!(s_k > 0.0)) bad($sformatf("slice %0d: s_ua must be positive", k));
                if (t0u_k < 0.0 || t0d_k < 0.0) bad($sformatf("slice %0d: t0 must not be negative", k));
                if (qu_k < 0.0 || qd_k < 0.0) bad($sformatf("slice %0d: q must not be negative", k));
                tu[k] = tu_k;
                s[k] = s_k;
                t0_up[k] = t0u_k;
                q_up[k] = qu_k;
                t0_dn[k] = t0d_k;
                q_dn[k] = qd_k;
                trec_up[k] = tru_k;
                trec_dn[k] = trd_k;
                next_slice = next_slice + 1;
            end else begin
                bad($sformatf("unknown entry '%s'", tok[0]));
            end
        end
        $fclose(fd);
        pline = 0;
        if (!have_tag) $fatal(1, "tf_model: %s holds no 'tatflash_model 1' line", pfile);
        if (!have_lsb) $fatal(1, "tf_model: %s: lsb_ua missing", pfile);
        if (!have_noise) $fatal(1, "tf_model: %s: noise_ua missing", pfile);
        if (next_slice != N)
            $fatal(1, "tf_model: %s: %0d slice lines, expected %0d (slice %0d missing)",
                   pfile, next_slice, N, next_slice);
    endtask

    initial begin
        if (!$value$plusargs("tf_model_seed=%d", seed)) seed = 1;
        for (int k = 0; k < N; k++) n_ua[k] = 0.0;
        read_params();
        if (noise_ua > 0.0) draw_noise();
        loaded = 1'b1;
        -> ev_loaded;
        if (noise_ua > 0.0) begin
            forever begin
                #(NOISE_NS);
                draw_noise();
                -> ev_noise;
            end
        end
    end

endmodule
