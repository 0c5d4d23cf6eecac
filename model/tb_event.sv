// Kazan-Anode model: one event, read as the channel benches read the transistors.
//
// RST high until rst_ns, a fast charge of q_fc (1 ns at q_fc uA) at t_q_ns over a steady
// leakage leak_a, STOP for 200 ns at stop_ns, end at end_ns; VBLR 0.70 V, VTH vth (default
// 0.706 V), TP tp, TAU tau, TRIM trim. Plusargs (all optional but the parameter file):
//   +kazan_params=FILE +q_fc=50 +t_q_ns=3000 +leak_a=1e-9 +rst_ns=1000 +stop_ns=5500
//   +end_ns=6900 +tp=1 +tau=3 +trim=8 +vth=0.706 +ramp_ns=0 (a ramp of that length, not a
//   1 ns pulse) +wave=FILE (time, vsh, vh, pk_out, tac_out and the logic every 10 ns)
//   +q2_fc=0 +t_q2_ns (a second charge, same shape) +rst2_ns +rst2_len_ns=300 (a second RST)
//   +probe (an event that is not found is reported, not an error)
// Prints `name = number`: model_disc, model_armed and model_found (1 if disc was high, the
// sequencer armed, FLAG rose (pf while armed), after the charge); for a found event
// model_t_pf_ns (FLAG's first rise, after the charge) and, if the record reaches it,
// model_held_v (PK_OUT 2 us after that rise less PK_OUT at the charge);
// model_vsh_peak_v (vsh's largest rise over its level at the charge), model_t_peak_ns,
// model_tac_v (TAC_OUT at the end), model_flag and model_valid at the end, model_flag_rises.
// Without +probe, an event not found, or a read past the end, stops with an error.
`timescale 1ns/1ps

module tb_event;
  real in_a, vblr, vth, pk_out, tac_out;
  logic tp, rst, stop, flag, valid;
  logic [2:0] tau;
  logic [3:0] trim;
  real q_fc, leak_a, t_q_ns, rst_ns, stop_ns, end_ns, ramp_ns, q2_fc, t_q2_ns, rst2_ns,
       rst2_len_ns;
  bit probe, disc_seen;
  int flag_rises;
  int tp_i, tau_i, trim_i, wfd;
  string wave;
  real pk_q, vsh_q, vsh_pk, t_pk, t_pf, held;
  bit armed_seen, pf_seen;

  kazan_anode_model dut (.in_a(in_a), .vblr(vblr), .vth(vth), .tp(tp), .tau(tau), .trim(trim),
                         .rst(rst), .stop(stop), .pk_out(pk_out), .tac_out(tac_out),
                         .flag(flag), .valid(valid));

  function automatic real rarg(input string name, input real dflt);
    real v;
    string fmt;
    fmt = {name, "=%f"};
    if ($value$plusargs(fmt, v)) return v;
    return dflt;
  endfunction

  initial begin
    q_fc = rarg("q_fc", 50.0);
    leak_a = rarg("leak_a", 1e-9);
    t_q_ns = rarg("t_q_ns", 3000.0);
    rst_ns = rarg("rst_ns", 1000.0);
    stop_ns = rarg("stop_ns", 5500.0);
    end_ns = rarg("end_ns", 6900.0);
    ramp_ns = rarg("ramp_ns", 0.0);
    vth = rarg("vth", 0.706);
    q2_fc = rarg("q2_fc", 0.0);
    t_q2_ns = rarg("t_q2_ns", 0.0);
    rst2_ns = rarg("rst2_ns", 0.0);
    rst2_len_ns = rarg("rst2_len_ns", 300.0);
    probe = $test$plusargs("probe");
    if (!$value$plusargs("tp=%d", tp_i)) tp_i = 1;
    if (!$value$plusargs("tau=%d", tau_i)) tau_i = 3;
    if (!$value$plusargs("trim=%d", trim_i)) trim_i = 8;
    vblr = 0.70;
    tp = tp_i[0];
    tau = tau_i[2:0];
    trim = trim_i[3:0];
    rst = 1;
    stop = 0;
    in_a = leak_a;
    wfd = 0;
    if ($value$plusargs("wave=%s", wave)) begin
      wfd = $fopen(wave, "w");
      if (wfd == 0) $fatal(1, "tb_event: cannot write %s", wave);
      $fdisplay(wfd, "time vsh vh pk tac disc pf trk hld flag valid");
    end
  end

  // a charge of q fC on top of the leakage: over ramp_ns, or in 1 ns if ramp_ns is 0
  task automatic inject(input real q);
    if (ramp_ns > 0) begin
      in_a = leak_a + q * 1e-15 / (ramp_ns * 1e-9);
      #(ramp_ns);
    end else begin
      in_a = leak_a + q * 1e-6;
      #1;
    end
    in_a = leak_a;
  endtask

  // sources on whole ns (the model samples half a ns later), after the plusargs are read
  initial begin
    #0.1;
    fork
      begin
        #(rst_ns - 0.1) rst = 0;
      end
      begin
        #(t_q_ns - 0.1);
        pk_q = pk_out;
        vsh_q = dut.vsh;
        inject(q_fc);
      end
      begin
        #(stop_ns - 0.1) stop = 1;
        #200 stop = 0;
      end
      if (q2_fc > 0) begin
        #(t_q2_ns - 0.1);
        inject(q2_fc);
      end
      if (rst2_ns > 0) begin
        #(rst2_ns - 0.1) rst = 1;
        #(rst2_len_ns) rst = 0;
      end
      begin
        #(end_ns - 0.1);
        finish_run();
      end
    join
  end

  initial begin
    armed_seen = 0; pf_seen = 0; vsh_pk = -1.0; t_pk = 0.0; disc_seen = 0; flag_rises = 0;
  end
  always #1 if ($realtime > t_q_ns && dut.disc === 1'b1) disc_seen = 1;
  always @(posedge flag) flag_rises++;
  always @(negedge dut.trk) if ($realtime > t_q_ns) armed_seen = 1;
  // found: FLAG's first rise (the sequencer's pf while armed)
  always @(posedge flag) if (!pf_seen) begin
    pf_seen = 1;
    t_pf = $realtime;
    #2000 held = pk_out - pk_q;
  end
  always #1 if ($realtime > t_q_ns && dut.vsh - vsh_q > vsh_pk) begin
    vsh_pk = dut.vsh - vsh_q;
    t_pk = $realtime;
  end
  always #10 if (wfd != 0)
    $fdisplay(wfd, "%.1f %.6f %.6f %.6f %.6f %b %b %b %b %b %b", $realtime, dut.vsh, dut.vh,
              pk_out, tac_out, dut.disc, dut.pf, dut.trk, dut.hld, flag, valid);

  task automatic finish_run();
    if (!pf_seen && !probe) $fatal(1, "tb_event: no pf after arming");
    if (pf_seen && t_pf + 2000 > end_ns && !probe)
      $fatal(1, "tb_event: the read 2 us after pf is past the end");
    $display("model_disc = %0d", disc_seen);
    $display("model_armed = %0d", armed_seen);
    $display("model_found = %0d", pf_seen);
    if (pf_seen) $display("model_t_pf_ns = %.3f", t_pf - t_q_ns);
    if (pf_seen && t_pf + 2000 <= end_ns) $display("model_held_v = %.6e", held);
    $display("model_vsh_peak_v = %.6e", vsh_pk);
    $display("model_t_peak_ns = %.3f", t_pk - t_q_ns);
    $display("model_flag_rises = %0d", flag_rises);
    $display("model_tac_v = %.6e", tac_out);
    $display("model_flag = %0d", flag);
    $display("model_valid = %0d", valid);
    if (wfd != 0) $fclose(wfd);
    wfd = 0;
    $finish;
  endtask
endmodule
