// Self-checking bench of the event sequencer around the channel model (Icarus, iverilog -g2012).
//
// One run is one speed (TP) and one leakage, as a channel keeps them (after a change of TP the
// baseline holder takes far longer than an event to settle), and a fixed number of random event
// sequences drawn from a fixed seed. Plusargs: +kazan_params=FILE (the model's) +seed=N
// +sequences=N +tp=0|1 +leak_a=AMPS.
//
// A sequence waits until disc is low and RST has been low for 1.5 us, then injects a charge of 1
// to 120 fC (log-uniform; a 1 ns pulse or a 500 ns ramp), and then one of:
//   - STOP 0.05 to 3.5 us after FLAG (after the peak), or 50 to 300 ns after the charge (before
//     the peak); a second charge of 1 to 120 fC 0.3 to 1.5 us after FLAG, before RST, in some;
//     RST 0.1 to 1 us after STOP (and after disc has fallen, before an early charge);
//   - RST during the pulse, 0 to 1.5 peaking times (0.45 or 0.9 us) after the charge, released
//     before, at or after the peak: the channel must stay tracking until the next rising disc.
// RST is short (20 to 50 ns) or long (0.3 to 2 us). After a short RST the next charge may come
// early, a 1 ns pulse 20 to 200 ns after it, while the peak detector may still come down from a
// held peak (pf high: the charge must not arm).
//
// Checks, each counted once a sequence when it first fails (a FAIL line):
//   seq_<output>  trk, hld, tac_run, clr, flag, valid against the sequencer's intended
//                 behaviour, run here on the model's own disc and pf and the bench's STOP and
//                 RST (rtl/sequencer.sv's header), read every ns;
//   flag_unarmed  FLAG rises other than on a pf edge after an armed disc edge;
//   valid_nopeak  VALID rises other than on a STOP edge that follows FLAG;
//   pk_moved      PK_OUT moves more than 1 mV from 0.2 us after FLAG until RST (a later pulse
//                 must not overwrite it);
//   pk_not_peak   PK_OUT, 0.2 us after FLAG, more than 6 mV (1% of full scale) from vsh's
//                 highest point since arming;
//   consistency   hld with trk, tac_run without hld, valid with tac_run, valid without flag,
//                 clr other than RST;
//   tac           the TAC moves while neither running nor reset, or falls while running; it is
//                 not back within 1 mV of its reset level at the end of a long RST;
//   rst_clear     in RST, an output other than trk 1, clr 1 and the rest 0;
//   lost          a charge that arms the channel (trk falls), not cut by RST, gives no FLAG
//                 within 3 us: the channel would hang armed. Whether a small charge arms at all
//                 is the model's (its baseline moves with the event rate): the charges of 2 fC
//                 or more that did not arm are counted among the kinds, not judged;
//   valid_stop    a STOP after FLAG gives no VALID, or a STOP before the peak gives VALID.
// Ends with a count of the sequences of each kind, and "logic bench done: sequences N, checks M,
// failures F".
`timescale 1ns / 1ps

module logic_tb;
    real in_a, vblr, vth, pk_out, tac_out;
    logic tp, rst, stop, flag, valid;
    logic [2:0] tau;
    logic [3:0] trim;

    kazan_anode_model dut (.in_a(in_a), .vblr(vblr), .vth(vth), .tp(tp), .tau(tau),
                           .trim(trim), .rst(rst), .stop(stop), .pk_out(pk_out),
                           .tac_out(tac_out), .flag(flag), .valid(valid));

    // ------------------------------------------------------------------ bookkeeping
    localparam int N_CHECKS = 15;
    localparam int SEQ_TRK = 0, SEQ_HLD = 1, SEQ_RUN = 2, SEQ_CLR = 3, SEQ_FLAG = 4,
                   SEQ_VALID = 5, FLAG_UNARMED = 6, VALID_NOPEAK = 7, PK_MOVED = 8,
                   PK_NOT_PEAK = 9, CONSISTENCY = 10, TAC = 11, RST_CLEAR = 12, LOST = 13,
                   VALID_STOP = 14;
    localparam int N_KINDS = 14;
    localparam int K_FAST = 0, K_RAMP = 1, K_EARLY = 2, K_RST_MID = 3, K_STOP_BEFORE = 4,
                   K_STOP_AFTER = 5, K_SECOND = 6, K_SHORT = 7, K_LONG = 8, K_FLAG = 9,
                   K_VALID = 10, K_PF_UNARMED = 11, K_DISC_PF = 12, K_UNARMED = 13;
    int n_kind[N_KINDS];
    bit early_next;             // the next sequence's charge comes early, after a short RST
    int seed, n_seq, tp_i;
    real leak;
    int seq;                    // present sequence, -1 before the first
    int failures, checks;
    bit [N_CHECKS-1:0] failed;  // checks failed in the present sequence

    function automatic string check_name(input int id);
        case (id)
            SEQ_TRK: return "seq_trk";
            SEQ_HLD: return "seq_hld";
            SEQ_RUN: return "seq_tac_run";
            SEQ_CLR: return "seq_clr";
            SEQ_FLAG: return "seq_flag";
            SEQ_VALID: return "seq_valid";
            FLAG_UNARMED: return "flag_unarmed";
            VALID_NOPEAK: return "valid_nopeak";
            PK_MOVED: return "pk_moved";
            PK_NOT_PEAK: return "pk_not_peak";
            CONSISTENCY: return "consistency";
            TAC: return "tac";
            RST_CLEAR: return "rst_clear";
            LOST: return "lost";
            default: return "valid_stop";
        endcase
    endfunction

    // one evaluation of check id; ok = 0 fails it (once a sequence)
    task automatic check(input int id, input bit ok, input string why);
        checks++;
        if (!ok && !failed[id] && seq >= 0) begin
            failed[id] = 1'b1;
            failures++;
            $display("FAIL seq %0d at %0.1f ns: %s: %s", seq, $realtime, check_name(id), why);
        end
    endtask

    // uniform in [lo, hi) from the run's seed
    function automatic real urand(input real lo, input real hi);
        int unsigned r;
        r = $random(seed);
        return lo + (hi - lo) * (r % 1000000) / 1.0e6;
    endfunction

    // ------------------------------------------------------------------ intended behaviour
    // rtl/sequencer.sv's header, on the model's disc and pf and the bench's STOP and RST.
    logic r_armed, r_found, r_stopped, r_valid;
    always @(posedge rst) {r_armed, r_found, r_stopped, r_valid} = 4'b0000;
    always @(posedge dut.disc) if (rst === 1'b0 && dut.pf === 1'b0) r_armed = 1'b1;
    always @(posedge dut.pf) if (rst === 1'b0 && r_armed) r_found = 1'b1;
    always @(posedge stop) if (rst === 1'b0) begin
        r_stopped = 1'b1;
        r_valid = r_found;
    end

    // event times for the edge checks
    real t_pf_rise, t_stop_rise, t_flag_rise, t_rst_fall;
    bit armed_edge;             // a disc edge with pf low since RST fell
    bit flag_at_stop;           // FLAG was high at the last STOP edge
    initial begin
        t_pf_rise = -1.0; t_stop_rise = -1.0; t_flag_rise = -1.0; t_rst_fall = 0.0;
        armed_edge = 0; flag_at_stop = 0;
    end
    always @(posedge dut.disc) if (rst === 1'b0 && dut.pf === 1'b0) armed_edge = 1;
    always @(posedge dut.disc)
        if (rst === 1'b0 && dut.pf === 1'b1 && !r_armed && seq >= 0) n_kind[K_DISC_PF]++;
    always @(posedge dut.pf) begin
        t_pf_rise = $realtime;
        if (rst === 1'b0 && !r_armed && seq >= 0) n_kind[K_PF_UNARMED]++;
    end
    always @(posedge stop) begin
        t_stop_rise = $realtime;
        flag_at_stop = (flag === 1'b1);
    end
    always @(posedge rst) armed_edge = 0;
    always @(negedge rst) t_rst_fall = $realtime;

    always @(posedge flag) begin
        t_flag_rise = $realtime;
        check(FLAG_UNARMED, armed_edge && t_pf_rise == $realtime && rst === 1'b0,
              "FLAG rose without a pf edge after an armed disc edge");
    end
    always @(posedge valid)
        check(VALID_NOPEAK, t_stop_rise == $realtime && flag_at_stop && rst === 1'b0,
              "VALID rose other than on a STOP edge after FLAG");

    // ------------------------------------------------------------------ checks every ns
    real pk_ref, vsh_max, vtac_prev, tac_level;
    bit pk_ref_set, tac_level_set, sampling;
    real t_rst_rise;
    always @(posedge rst) t_rst_rise = $realtime;
    real t_arm;
    initial t_arm = -1.0;
    always @(negedge dut.trk) begin     // arming: the peak detector starts to hold
        vsh_max = dut.vsh;
        t_arm = $realtime;
    end

    initial begin
        sampling = 0; pk_ref_set = 0;
        #0.75;
        vtac_prev = dut.vtac;
        forever begin
            #1;
            if (sampling) sample();
            vtac_prev = dut.vtac;
        end
    end

    task automatic sample();
        logic e_trk, e_hld, e_run, e_flag;
        e_trk = ~r_armed;
        e_hld = r_found;
        e_run = r_found & ~r_stopped;
        e_flag = r_found;
        check(SEQ_TRK, dut.trk === e_trk, $sformatf("trk %b, intended %b", dut.trk, e_trk));
        check(SEQ_HLD, dut.hld === e_hld, $sformatf("hld %b, intended %b", dut.hld, e_hld));
        check(SEQ_RUN, dut.tac_run === e_run,
              $sformatf("tac_run %b, intended %b", dut.tac_run, e_run));
        check(SEQ_CLR, dut.clr === rst, $sformatf("clr %b with RST %b", dut.clr, rst));
        check(SEQ_FLAG, flag === e_flag, $sformatf("FLAG %b, intended %b", flag, e_flag));
        check(SEQ_VALID, valid === r_valid, $sformatf("VALID %b, intended %b", valid, r_valid));
        check(CONSISTENCY, !(dut.hld === 1'b1 && dut.trk === 1'b1) &&
                           !(dut.tac_run === 1'b1 && dut.hld !== 1'b1) &&
                           !(valid === 1'b1 && dut.tac_run === 1'b1) &&
                           !(valid === 1'b1 && flag !== 1'b1) && dut.clr === rst,
              $sformatf("trk %b hld %b tac_run %b clr %b FLAG %b VALID %b RST %b", dut.trk,
                        dut.hld, dut.tac_run, dut.clr, flag, valid, rst));
        if (rst === 1'b1 && $realtime - t_rst_rise > 5.0)
            check(RST_CLEAR, dut.trk === 1'b1 && dut.clr === 1'b1 && dut.hld === 1'b0 &&
                             dut.tac_run === 1'b0 && flag === 1'b0 && valid === 1'b0,
                  "an output not cleared in RST");
        // TAC: still unless running or reset; never down while running (the model's top clips)
        if (dut.tac_run !== 1'b1 && dut.clr !== 1'b1 && rst !== 1'b1)
            check(TAC, dut.vtac - vtac_prev < 1e-6 && vtac_prev - dut.vtac < 1e-6,
                  $sformatf("TAC moved %.3g V in 1 ns at rest", dut.vtac - vtac_prev));
        if (dut.tac_run === 1'b1)
            check(TAC, dut.vtac >= vtac_prev, "TAC fell while running");
        // the peak detector's highest input since arming, and the held amplitude
        if (dut.trk === 1'b0 && dut.hld !== 1'b1 && dut.vsh > vsh_max) vsh_max = dut.vsh;
        if (flag === 1'b1 && rst === 1'b0 && $realtime - t_flag_rise >= 200.0) begin
            if (!pk_ref_set) begin
                pk_ref = pk_out;
                pk_ref_set = 1;
                check(PK_NOT_PEAK, pk_out - vsh_max < 6e-3 && vsh_max - pk_out < 6e-3,
                      $sformatf("PK_OUT %.4f V, vsh's highest since arming %.4f V", pk_out,
                                vsh_max));
            end else
                check(PK_MOVED, pk_out - pk_ref < 1e-3 && pk_ref - pk_out < 1e-3,
                      $sformatf("PK_OUT %.4f V, held %.4f V", pk_out, pk_ref));
        end
        if (rst === 1'b1) pk_ref_set = 0;
    endtask

    // ------------------------------------------------------------------ stimulus
    task automatic charge(input real q_fc, input bit ramp);
        if (ramp) begin
            in_a = leak + q_fc * 1e-15 / 500e-9;
            #500;
        end else begin
            in_a = leak + q_fc * 1e-6;
            #1;
        end
        in_a = leak;
    endtask

    task automatic pulse_rst(input bit long_rst);
        real w;
        w = long_rst ? $rtoi(urand(300.0, 2000.0)) : $rtoi(urand(20.0, 50.0));
        rst = 1'b1;
        #(w);
        if (long_rst)
            check(TAC, dut.vtac - tac_level < 1e-3 && tac_level - dut.vtac < 1e-3,
                  $sformatf("TAC %.4f V at the end of a %0.0f ns RST, reset level %.4f V",
                            dut.vtac, w, tac_level));
        rst = 1'b0;
    endtask

    // whole ns from now on, so the bench's edges fall between the model's samples
    task automatic align();
        #($ceil($realtime) - $realtime);
    endtask

    task automatic one_sequence();
        real q1, q2, t_q;
        bit ramp1, ramp2, stop_before, second, rst_mid, long_rst, early;
        string what;
        real t_early, t_mid;
        int k;
        q1 = $exp(urand(0.0, $ln(120.0)));    // 1 to 120 fC, as many small as large
        ramp1 = urand(0.0, 1.0) < 0.5;
        stop_before = urand(0.0, 1.0) < 0.25;
        second = urand(0.0, 1.0) < 0.35;
        q2 = $exp(urand(0.0, $ln(120.0)));
        ramp2 = urand(0.0, 1.0) < 0.5;
        rst_mid = urand(0.0, 1.0) < 0.2;
        long_rst = urand(0.0, 1.0) < 0.5;
        early = early_next;
        early_next = urand(0.0, 1.0) < 0.35;
        if (early_next) long_rst = 0;
        t_early = $rtoi(urand(20.0, 200.0));
        if (early) ramp1 = 0;
        t_mid = $rtoi(urand(0.0, 1.5) * (tp ? 900.0 : 450.0));
        // ready: disc low, and RST low for 1.5 us (the peak detector back at vsh); an early
        // charge comes 20 to 200 ns after RST, while the peak detector may still come down
        wait (dut.disc === 1'b0);
        align();
        while ($realtime - t_rst_fall < (early ? t_early : 1500.0)) #1;
        failed = '0;
        seq++;
        n_kind[K_RAMP] += ramp1;
        n_kind[K_FAST] += !ramp1;
        n_kind[K_EARLY] += early;
        n_kind[K_RST_MID] += rst_mid;
        n_kind[K_STOP_BEFORE] += !rst_mid && stop_before;
        n_kind[K_STOP_AFTER] += !rst_mid && !stop_before;
        n_kind[K_SECOND] += !rst_mid && second;
        n_kind[K_LONG] += long_rst;
        n_kind[K_SHORT] += !long_rst;
        what = $sformatf("seq %0d at %0.1f ns: %.2f fC", seq, $realtime, q1);
        what = {what, ramp1 ? " ramp" : " fast"};
        if (early) what = {what, $sformatf(", %0.0f ns after RST", t_early)};
        if (rst_mid) what = {what, $sformatf(", RST %0.0f ns into the pulse", t_mid)};
        if (!rst_mid && stop_before) what = {what, ", STOP before the peak"};
        if (!rst_mid && second) what = {what, $sformatf(", then %.2f fC", q2)};
        what = {what, long_rst ? ", long RST" : ", short RST"};
        $display("%s", what);
        t_q = $realtime;
        fork
            charge(q1, ramp1);
        join_none
        if (rst_mid) begin
            #(t_mid);
            pulse_rst(long_rst);
            return;
        end
        if (stop_before) begin
            #($rtoi(urand(50.0, 300.0)));
            stop = 1'b1;
            #100 stop = 1'b0;
        end
        for (k = 0; k < 3000 && flag !== 1'b1; k++) #1;
        if (t_arm >= t_q)
            check(LOST, flag === 1'b1, $sformatf("armed, no FLAG 3 us after %.2f fC", q1));
        else if (q1 >= 2.0 && !early)
            n_kind[K_UNARMED]++;
        n_kind[K_FLAG] += flag === 1'b1;
        if (flag === 1'b1 && second) begin
            #($rtoi(urand(300.0, 1500.0)));
            fork
                charge(q2, ramp2);
            join_none
        end
        if (!stop_before) begin
            if (flag === 1'b1) begin
                #($rtoi(urand(50.0, 3500.0)));
            end
            stop = 1'b1;
            #100 stop = 1'b0;
            #1;
            if (r_found) check(VALID_STOP, valid === 1'b1, "no VALID after a STOP after FLAG");
            n_kind[K_VALID] += valid === 1'b1;
        end else
            check(VALID_STOP, valid === 1'b0, "VALID after a STOP before the peak");
        #($rtoi(urand(100.0, 1000.0)));
        if (early_next) begin       // the held peak stands well above vsh's tail at RST
            wait (dut.disc === 1'b0);
            align();
        end
        pulse_rst(long_rst);
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "logic_tb: no +seed");
        if (!$value$plusargs("sequences=%d", n_seq)) $fatal(1, "logic_tb: no +sequences");
        if (!$value$plusargs("tp=%d", tp_i)) $fatal(1, "logic_tb: no +tp");
        if (!$value$plusargs("leak_a=%f", leak)) $fatal(1, "logic_tb: no +leak_a");
        seq = -1; failures = 0; checks = 0; failed = '0; early_next = 0;
        for (int i = 0; i < N_KINDS; i++) n_kind[i] = 0;
        vblr = 0.70;
        vth = 0.706;        // 1 fC over VBLR at 6 mV/fC, as in the function bench
        tp = tp_i[0];
        tau = 3'd3;
        trim = 4'd8;
        in_a = leak;
        stop = 1'b0;
        rst = 1'b1;
        $display("logic bench: seed %0d, %0d sequences, TP %0d, leakage %.3g A", seed, n_seq,
                 tp_i, leak);
        // the first RST, long: clears the sequencer and sets the TAC's reset level
        #1000;
        tac_level = dut.vtac;
        tac_level_set = 1;
        rst = 1'b0;
        sampling = 1;
        repeat (n_seq) one_sequence();
        wait (dut.disc === 1'b0);
        #2000;
        $display("kinds: fast %0d, ramp %0d, early %0d, RST in the pulse %0d, STOP before the peak %0d, STOP after it %0d, second charge %0d, short RST %0d, long RST %0d; FLAG %0d, VALID %0d, pf edges while unarmed %0d, disc edges with pf high while unarmed %0d, charges of 2 fC or more not armed %0d",
                 n_kind[K_FAST], n_kind[K_RAMP], n_kind[K_EARLY], n_kind[K_RST_MID],
                 n_kind[K_STOP_BEFORE], n_kind[K_STOP_AFTER], n_kind[K_SECOND], n_kind[K_SHORT],
                 n_kind[K_LONG], n_kind[K_FLAG], n_kind[K_VALID], n_kind[K_PF_UNARMED],
                 n_kind[K_DISC_PF], n_kind[K_UNARMED]);
        $display("logic bench done: sequences %0d, checks %0d, failures %0d", seq + 1, checks,
                 failures);
        $finish;
    end
endmodule
