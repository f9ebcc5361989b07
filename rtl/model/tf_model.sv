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
// nothing until the next change. A slice that is not deciding and whose threshold lies further
// from IIN than the largest noise draw skips a change of IIN that leaves it on its side (nothing
// of the law depends on it). The trim DAC's switching glitch is not modelled (it settles within
// a clock with the comparator holding X).
//
// Recovery (design review R5): after a far excursion the comparator is slower than the law says.
// E = |IIN - T_k(c)| just before the sign change that starts a decision (the excursion that the
// comparator leaves; noise left out). The delay bench's near steps start at E = E_NEAR (2 uA
// before the threshold); its far steps start from IIN = 0 uA (up) and 60 uA (down) at trim code
// 4, that is at E_far = T_k(4) - 0 uA (up) and 60 uA - T_k(4) (down). trec is the extra delay at
// E_far: a far step's delay less the law's t0 + q / 2 uA where the model bench took one (slices
// 0, 7 and 14), read for the other slices from those against E_far (benches/model.py). The added
// term is
//
//     t_rec = trec * min(1, max(0, (E - E_NEAR) / (E_far - E_NEAR)))
//
// a straight line between the near and the far step (zero when E_far <= E_NEAR: then no far
// excursion exists in 0..60 uA in that direction). A slowly moving input (a sine) reaches each
// sign change with a small E and takes no recovery term. The total delay t0 + t_rec is kept >= 0.
//
// Noise: devices are silent in transient. n_k is a Gaussian current of rms noise_ua (an estimate
// from an ngspice .noise run of a slice with the bias and the splitter, referred to IIN:
// benches/model.py), held for NOISE_NS: draw m of slice k holds from m * NOISE_NS to
// (m + 1) * NOISE_NS, and is a function of the seed (+tf_model_seed=N, default 1), k and m alone
// (a hash, below), independent between slices and draws. NOISE_NS = 1 ns is about the
// comparator's noise bandwidth (the .noise run's output noise falls past some 400 MHz; a hold of
// 1 ns has an equivalent noise bandwidth of 500 MHz). noise_ua = 0 draws nothing.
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

    bit     loaded = 1'b0;
    event   ev_loaded;
    longint unsigned seed = 1;
    real    n_max_ua = 0.0;      // the largest noise that a draw can give: G_MAX * noise_ua

    initial V = 'x;

    // IIN now and just before its last change, for every slice alike
    real iin_now = 0.0, iin_before = 0.0;
    always @(IIN) begin
        iin_before = iin_now;
        iin_now = IIN;
    end

    // ------------------------------------------------------------------ noise --------------
    // Draw m of slice k: a Gaussian of rms noise_ua from two uniforms (u1, u2), the two halves of
    // a 64-bit hash of (seed, k, m) (the splitmix64 finaliser), by Box-Muller:
    //     n = noise_ua * sqrt(-2 ln u1) * cos(2 pi u2),  u = (32-bit half + 0.5) / 2^32
    // A draw is a function of (seed, k, m) alone, whichever slice asks and when. Since
    // u1 >= 0.5 / 2^32, |n| <= G_MAX * noise_ua: a slice whose |IIN - T_k| is larger cannot change
    // side by noise, and draws nothing until it is nearer or deciding (exact, and fast).
    localparam real G_MAX = 6.762;       // sqrt(-2 ln(0.5 / 2^32)) = 6.7615

    localparam longint unsigned H_SEED = 64'h9E3779B97F4A7C15;
    localparam longint unsigned H_K    = 64'hD1B54A32D192ED03;
    localparam longint unsigned H_M    = 64'h8CB92BA72F3D8DD7;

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
        bit     known = 1'b0;  // slice k's trim code is known and V[k] has its start value
        real    skip_lo = -1.0e30, skip_hi = 1.0e30;  // IIN in [skip_lo, skip_hi]: nothing to do
        real    thr;           // T_k(c) now, uA
        real    n_now = 0.0;   // noise draw in effect (number m_now), uA
        longint m_now = -1;
        bit     above;         // side of the threshold that IIN + noise is on (1: above)
        bit     v_final;       // V[k] after every decision taken so far
        bit     deciding;      // a decision toward `above` is being integrated
        real    od;            // I_od since t_acc (kept while deciding), uA
        real    acc;           // Q at t_acc: integral of |I_od| dt since the last sign change (uA ns)
        real    t_acc;         // ns
        real    e_left;        // |IIN - T_k| just before the last sign change, uA
        real    t_out;         // time of the latest scheduled change of V[k], ns
        integer tag = 0;       // number of the latest scheduled decision; an older one is stale
        integer alarm = 0;
        longint tick = -1;     // noise draw due next (its number), -1: none scheduled
        longint tick_at = 0;

        // the noise draw in effect now: draw m = floor(t / NOISE_NS), from the splitmix64
        // finaliser of seed * H_SEED + (k + 1) * H_K + m * H_M (written out: a function call
        // costs Icarus more than the arithmetic)
        task refresh_noise;
            longint m;
            longint unsigned z;
            real u1, u2;
            if (noise_ua == 0.0) return;
            m = longint'($floor($realtime / NOISE_NS));
            if (m != m_now) begin
                m_now = m;
                z = seed * H_SEED + longint'(k + 1) * H_K + m * H_M;
                z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
                z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
                z = z ^ (z >> 31);
                u1 = (real'(z[63:32]) + 0.5) / 4294967296.0;
                u2 = (real'(z[31:0]) + 0.5) / 4294967296.0;
                n_now = noise_ua * $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
            end
        endtask

        // while deciding or within reach of the noise, draw at every NOISE_NS boundary
        task watch_noise;
            real d;
            if (noise_ua == 0.0 || tick >= 0) return;
            if (!deciding && (IIN - thr > n_max_ua || thr - IIN > n_max_ua)) return;
            tick = longint'($floor($realtime / NOISE_NS)) + 1;
            d = real'(tick) * NOISE_NS - $realtime;
            tick_at <= #(d) tick;
        endtask

        // the range of IIN that changes nothing: on its side, beyond the noise's reach, and not
        // deciding (none at time 0, when every change of IIN sets the start value again; all
        // of it while the trim code is unknown)
        task set_skip;
            if (!known) begin
                skip_lo = -1.0e30;
                skip_hi = 1.0e30;
            end else if (deciding || $realtime == 0.0) begin
                skip_lo = 1.0e30;
                skip_hi = -1.0e30;
            end else if (above) begin
                skip_lo = thr + n_max_ua;
                skip_hi = 1.0e30;
            end else begin
                skip_lo = -1.0e30;
                skip_hi = thr - n_max_ua;
            end
        endtask

        // the decision is taken at tc (ns): V[k] follows t0 + t_rec later
        task decide(input real tc);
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

        // I_od changes to od_new now; e_before = |IIN - T_k| just before
        task change(input real od_new, input real e_before);
            real now, a, q, rem, dt;
            now = $realtime;
            if (!deciding && ((od_new > 0.0) == above || od_new == 0.0)) begin
                // no decision under way and no sign change: nothing of the law moves
                od = od_new;
                watch_noise();
                set_skip();
                return;
            end
            if (deciding) begin
                // bring Q up to now; a decision due at this very time but not yet run is taken here
                a = (od < 0.0) ? -od : od;
                q = above ? q_up[k] : q_dn[k];
                if (acc + a * (now - t_acc) >= q) decide(t_acc + (q - acc) / a);
                else acc = acc + a * (now - t_acc);
            end
            t_acc = now;
            if ((od_new > 0.0 && !above) || (od_new < 0.0 && above)) begin
                // sign change: Q starts again; a decision is needed if V[k] is to move
                e_left = e_before;
                above = !above;
                acc = 0.0;
                deciding = (above != v_final);
            end
            od = od_new;
            // the time at which Q reaches q, if a decision is being integrated
            tag = tag + 1;
            if (deciding) begin
                q = above ? q_up[k] : q_dn[k];
                rem = q - acc;
                a = (od < 0.0) ? -od : od;
                if (rem <= 0.0) decide(now);
                else if (a > 0.0 && rem / a <= NEVER_NS) alarm <= #(rem / a) tag;
            end
            watch_noise();
            set_skip();
        endtask

        // start: V[k] takes at once the value that IIN gives
        task start;
            refresh_noise();
            known = 1'b1;
            if ($realtime == 0.0) begin
                iin_now = IIN;       // (an IIN set by a declaration may bring no event)
                iin_before = IIN;
            end
            above = IIN + n_now - thr > 0.0;
            v_final = above;
            deciding = 1'b0;
            acc = 0.0;
            t_acc = $realtime;
            e_left = 0.0;
            t_out = $realtime;
            tag = tag + 1;
            V[k] <= above;
            watch_noise();
            set_skip();
        endtask

        // a change of the trim code (and the start, once the file is read)
        always @(T[3*k+2 -: 3] or ev_loaded) begin
            if (loaded) begin
                if ($isunknown(T[3*k+2 -: 3])) begin
                    known = 1'b0;
                    tag = tag + 1;
                    V[k] <= 1'bx;
                    set_skip();
                end else begin
                    real thr_before;
                    thr_before = thr;
                    thr = threshold(k, real'(T[3*k+2 -: 3]));
                    if (!known || $realtime == 0.0) start();
                    else begin
                        refresh_noise();
                        change(IIN + n_now - thr,
                               (IIN > thr_before) ? IIN - thr_before : thr_before - IIN);
                    end
                end
            end
        end

        // a change of IIN: nothing to do unless a decision is being integrated or IIN + noise
        // may have crossed the threshold. The value of IIN just before: iin_now if the block
        // above has not run yet for this change, else iin_before.
        always @(IIN) begin
            if (IIN < skip_lo || IIN > skip_hi) begin
                real iin_b;
                iin_b = (iin_now != IIN) ? iin_now : iin_before;
                if ($realtime == 0.0) start();
                else begin
                    refresh_noise();
                    change(IIN + n_now - thr, (iin_b > thr) ? iin_b - thr : thr - iin_b);
                end
            end
        end

        // a new noise draw
        always @(tick_at) begin
            if (known && tick_at == tick) begin
                tick = -1;
                refresh_noise();
                change(IIN + n_now - thr, (IIN > thr) ? IIN - thr : thr - IIN);
            end
        end

        // Q has reached q
        always @(alarm) begin
            if (known && alarm == tag && deciding) begin
                acc = above ? q_up[k] : q_dn[k];
                t_acc = $realtime;
                decide($realtime);
                set_skip();
            end
        end
    end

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
        integer sd;
        if (!$value$plusargs("tf_model_seed=%d", sd)) sd = 1;
        seed = longint'(sd);
        read_params();
        n_max_ua = G_MAX * noise_ua;
        loaded = 1'b1;
        -> ev_loaded;
    end

endmodule
