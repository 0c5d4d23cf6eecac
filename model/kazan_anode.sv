// Kazan-Anode: real-number model of the channel (Icarus Verilog, iverilog -g2012).
//
// The IP's pins, the blocks' equations, and the RTL event sequencer (rtl/sequencer.sv) inside.
// The analog part is a set of state equations integrated at a fixed step: the outer step is
// 1 ns (inputs sampled half a step after each whole ns, so a source that changes on whole ns
// is read without a race), and each outer step is NSUB Heun (second-order) sub-steps: at two
// (0.5 ns) the 50 fC event's vsh peak is within 4 uV of that at ten.
//
// Parameters come from a file (plusarg +kazan_params=FILE), written by the model bench
// (measure/model.py) from the blocks' simulations at one corner, or model/params_design.txt
// (design values). A missing file, an unknown or repeated name, a value that does not read as a
// number, a missing name or a value outside its range stops the run ($fatal, exit status 1).
//
// Front end (vsh - VBLR for a charge Q, positive for electrons on the anode):
//   csa      Cf dvcsa/dt = i_in - i_f,  i_f = I_L exp(vcsa / nVt)       (saturated reset Mf)
//   PZ1, A1  C1 dv1/dt = -N (Cf dvcsa/dt + i_f) - v1/R1 = -N i_in - v1/R1
//            (N copies of Cf and Mf: Mf's decay cancels; A1's own R1 C1 = tau_1 stays)
//   real pole, PZ2 and the CR (A2, summing node at VBLR, Cd/Cfb = g_cr):
//            tau_d dvd/dt = v1 - vd                          (vd across Cd, tau_d = Rd Cd)
//            da2/dt = -g_cr [(v1 - vd)/tau_d + v1/(tau_1 - tau_d)] - (a2 + u_blh)/tau_cr
//            ((Rz + Rd) Cd = tau_1: PZ2 cancels A1's decay; tau_cr = Rf Cfb)
//   section 1  o1'' = w1^2 (K1 a2 - o1) - (w1/Q1) o1'        (Sallen-Key, gain K1)
//   section 2  y2'' = w2^2 (o1 - y2) - (w2/Q2) y2'           (Sallen-Key, unity)
//   amplifiers' delay  vsh(t) = VBLR + y2(t - t_del) + vsh_offset
//   baseline holder  tau_blh du_blh/dt = y2 / K1 (vsh's move before the delay), at most
//            BLH_SLEW
// Every shaper time constant is the design's at time-constant factor F times fe_scale (the
// block runs' fit), F = 0.63 (1 + 0.12 b0 + 0.2544 b1)(1 + 0.5393 b2) at TP=1 and 0.395 times
// that at TP=0; t_del does not scale. The front end's gain is set so that vsh's peak for a
// fast charge is fe_gain (V/fC) at each speed: the model finds its own unit peak at the
// present TP and TAU and scales the charge into A1 by the ratio.
// Discriminator: disc rises when vsh > vth + (trim - 8) lsb + offset, falls when vsh drops
//   below that less the hysteresis; both edges disc_delay late.
// Peak detector: trk=1 tracks (vh follows vsh up through Mh, comes down on the proportional
//   sink, first order tau_down, at most i_down/Ch); trk=0 hld=0 peak mode (Mh only charges Ch);
//   hld=1 holds (vh steps by the held error, then droops at pkd_droop). Mh's current
//   i_h = Ch dvh/dt plus the small sink while tracking; pf_raw = i_h < I_PF (so a small pulse
//   fires it earlier before its peak: I_PF / Ch over the pulse's curvature); pf is pf_raw's
//   rise pkd_pf_delay late (the loop's lag) and its fall at once.
// TAC: clr=1 pulls vtac to its reset level (tau 2 ns); tac_run ramps it at tac_slope up to its
//   top; otherwise it stays.
// Output buffers: out = buf_offset + buf_gain v, first order tau_buf (PK_OUT from vh, TAC_OUT
//   from vtac).
// What it leaves out: noise, mismatch, the amplifiers' slew and clipping, the csa's and the
// shaper's swing limits, supply and temperature (a parameter file is one corner).
`timescale 1ns/1ps

module kazan_anode_model (
  input  real        in_a,    // sensor current at IN, A, positive for an anode's signal and
                              // leakage (the fixtures' Ifast and Ileak): 50 fC is 50 uA for 1 ns
  input  real        vblr,    // baseline reference, V
  input  real        vth,     // absolute threshold, V
  input  logic       tp,      // 0: 0.5 us, 1: 1 us
  input  logic [2:0] tau,     // time-constant trim code
  input  logic [3:0] trim,    // threshold trim, code 8 zero
  input  logic       rst, stop,
  output real        pk_out, tac_out,   // V
  output logic       flag, valid
);
  localparam real DT = 1e-9;          // outer step, s
  localparam int  NSUB = 2;           // Heun sub-steps an outer step
  localparam real H = DT / NSUB;

  // ---- design values (cells/*.spice; doc/shaper_plan.md) ----
  localparam real N_PZ = 4.0;         // PZ1 legs
  localparam real CF = 0.5e-12;       // csa feedback capacitor
  localparam real C1 = 1.33e-12;      // A1's feedback capacitor
  localparam real TAU_1 = 20e-6;      // R1 C1
  localparam real G_CR = 5.0;         // Cd / Cfb
  localparam real K1 = 1.746;         // section 1's gain
  localparam real Q1 = 0.53, Q2 = 0.66;
  // time constants at factor 1, TP=1: plan's poles in units of 1/tp (CR 4.170, real pole
  // 4.170, w0 4.795 and 5.421), every resistor x0.92
  localparam real TU = 0.92e-6;
  localparam real TAU_CR0 = TU / 4.170, TAU_D0 = TU / 4.170;
  localparam real W1_0 = 4.795 / TU, W2_0 = 5.421 / TU;
  localparam real K_TP0 = 0.395;      // TP=0 scales every time constant
  localparam real I_PF = 25e-9;       // pf threshold on Mh's current
  localparam real I_SMALL = 40e-9;    // small tracking sink
  localparam real TAU_CLR = 2e-9;     // TAC reset through its switch
  // BLH's largest correction rate in A2's output volts (V/s): its 34 nA tail on 20 pF slews
  // 1.7 mV/us, which through Rb 0.8 MOhm into the summing node and Rf 110 kOhm is 230 V/s
  localparam real BLH_SLEW = 230.0;

  // ---- parameters from the file ----
  real fe_gain_tp1, fe_scale_tp1, fe_tdel_tp1;   // V/fC at vsh's peak, x design, s
  real fe_gain_tp0, fe_scale_tp0, fe_tdel_tp0;
  real fe_tau_code;                              // code the fit was made at (informative)
  real vsh_offset, csa_nvt, blh_tau;
  real disc_offset, disc_lsb, disc_hyst, disc_delay;
  real pkd_ch, pkd_held_err, pkd_pf_delay, pkd_tau_down, pkd_i_down, pkd_droop;
  real buf_gain, buf_offset, buf_tau;
  real tac_reset, tac_slope, tac_top;

  // ---- exposed internal nodes (read hierarchically) ----
  real vcsa;          // csa output less its rest level, V
  real v1;            // A1's output less its rest level, V
  real vd, a2, u_blh; // voltage across Cd; A2's output and BLH's correction, from VBLR, V
  real o1, o1d, y2, y2d, vs;   // vs: y2 delayed
  real vsh;           // shaper output, V
  real vh;            // peak detector's hold node, V
  real vtac;          // TAC integrator output, V
  real i_h;           // Mh's current, A
  real q_in;          // charge delivered to IN since time 0, C
  logic disc, pf, pf_raw, disc_raw;
  logic trk, hld, tac_run, clr;
  real gcorr;         // charge scale into A1 from the gain fit
  real i_leak0;       // IN's current at time 0 (leakage), A
  logic started;
  // working state
  real tau_cr, tau_d, w1, w2, t_del;     // present time constants (s), w0s (rad/s)
  real vs_hist[0:1023];                  // y2 at each outer step, for the delay
  int hist_i;
  logic tp_now;
  logic [2:0] tau_now;
  real unit_pk;                          // vsh's peak for 1 fC with gcorr = 1
  real xs[6], xu[6], xp[6], dx[6], k1[6];
  real t_pf_raw, vth_eff, dvh;

  sequencer u_seq (.disc(disc), .pf(pf), .stop(stop), .rst(rst), .trk(trk), .hld(hld),
                   .tac_run(tac_run), .clr(clr), .flag(flag), .valid(valid));

  // ---------------------------------------------------------------- parameter file
  localparam int NP = 26;
  string pname[NP];
  real   plo[NP], phi[NP], pval[NP];
  bit    pseen[NP];

  task automatic declare(input int k, input string n, input real lo, input real hi);
    pname[k] = n; plo[k] = lo; phi[k] = hi; pseen[k] = 0;
  endtask

  task automatic read_params();
    string path, line, name, rest, extra;
    int fd, found, nread;
    real v;
    declare(0, "fe_gain_tp1_v_per_fc", 1e-3, 20e-3);
    declare(1, "fe_scale_tp1", 0.3, 3.0);
    declare(2, "fe_tdel_tp1_s", 0.0, 500e-9);
    declare(3, "fe_gain_tp0_v_per_fc", 1e-3, 20e-3);
    declare(4, "fe_scale_tp0", 0.3, 3.0);
    declare(5, "fe_tdel_tp0_s", 0.0, 500e-9);
    declare(6, "fe_tau_code", 0.0, 7.0);
    declare(7, "vsh_offset_v", -0.05, 0.05);
    declare(8, "csa_nvt_v", 0.02, 0.08);
    declare(9, "blh_tau_s", 1e-6, 10e-3);
    declare(10, "disc_offset_v", -0.05, 0.05);
    declare(11, "disc_lsb_v", 0.2e-3, 10e-3);
    declare(12, "disc_hyst_v", 0.0, 20e-3);
    declare(13, "disc_delay_s", 0.0, 500e-9);
    declare(14, "pkd_ch_f", 0.2e-12, 20e-12);
    declare(15, "pkd_held_err_v", -0.05, 0.05);
    declare(16, "pkd_pf_delay_s", 0.0, 1e-6);
    declare(17, "pkd_tau_down_s", 1e-9, 10e-6);
    declare(18, "pkd_i_down_a", 0.1e-6, 50e-6);
    declare(19, "pkd_droop_v_per_s", -1e3, 1e3);
    declare(20, "buf_gain", 0.8, 1.2);
    declare(21, "buf_offset_v", -0.2, 0.2);
    declare(22, "buf_tau_s", 0.1e-9, 1e-6);
    declare(23, "tac_reset_v", 0.3, 1.2);
    declare(24, "tac_slope_v_per_s", 0.02e6, 1e6);
    declare(25, "tac_top_v", 0.8, 2.0);
    if (!$value$plusargs("kazan_params=%s", path))
      $fatal(1, "kazan_anode_model: no parameter file (+kazan_params=FILE)");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "kazan_anode_model: cannot open parameter file %s", path);
    while ($fgets(line, fd)) begin
      // strip a comment
      for (int i = 0; i < line.len(); i++) if (line[i] == "#") begin
        line = line.substr(0, i - 1); break;
      end
      nread = $sscanf(line, "%s %s %s", name, rest, extra);
      if (nread <= 0) continue;
      if (nread != 2)
        $fatal(1, "kazan_anode_model: %s: expected `name value`: %s", path, line);
      if (!is_number(rest))
        $fatal(1, "kazan_anode_model: %s: %s = %s is not a number", path, name, rest);
      v = rest.atoreal();
      found = -1;
      for (int i = 0; i < NP; i++) if (pname[i] == name) found = i;
      if (found < 0) $fatal(1, "kazan_anode_model: %s: unknown parameter %s", path, name);
      if (pseen[found]) $fatal(1, "kazan_anode_model: %s: %s given twice", path, name);
      if (v < plo[found] || v > phi[found])
        $fatal(1, "kazan_anode_model: %s: %s = %g outside %g .. %g", path, name, v,
               plo[found], phi[found]);
      pval[found] = v; pseen[found] = 1;
    end
    $fclose(fd);
    for (int i = 0; i < NP; i++)
      if (!pseen[i]) $fatal(1, "kazan_anode_model: %s: no value for %s", path, pname[i]);
    fe_gain_tp1 = pval[0];  fe_scale_tp1 = pval[1]; fe_tdel_tp1 = pval[2];
    fe_gain_tp0 = pval[3];  fe_scale_tp0 = pval[4]; fe_tdel_tp0 = pval[5];
    fe_tau_code = pval[6];  vsh_offset = pval[7];   csa_nvt = pval[8];  blh_tau = pval[9];
    disc_offset = pval[10]; disc_lsb = pval[11];    disc_hyst = pval[12]; disc_delay = pval[13];
    pkd_ch = pval[14]; pkd_held_err = pval[15]; pkd_pf_delay = pval[16];
    pkd_tau_down = pval[17]; pkd_i_down = pval[18]; pkd_droop = pval[19];
    buf_gain = pval[20]; buf_offset = pval[21]; buf_tau = pval[22];
    tac_reset = pval[23]; tac_slope = pval[24]; tac_top = pval[25];
  endtask

  // A number as C's strtod reads it, whole: sign, digits, point, exponent.
  function automatic bit is_number(input string s);
    int i, nd;
    i = 0; nd = 0;
    if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
    while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
    if (i < s.len() && s[i] == ".") begin
      i++;
      while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
    end
    if (nd == 0) return 0;
    if (i < s.len() && (s[i] == "e" || s[i] == "E")) begin
      i++; nd = 0;
      if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
      while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
      if (nd == 0) return 0;
    end
    return i == s.len();
  endfunction

  // ---------------------------------------------------------------- shaper time constants
  function automatic real tau_factor(input logic [2:0] c);
    return 0.63 * (1.0 + 0.12 * c[0] + 0.2544 * c[1]) * (1.0 + 0.5393 * c[2]);
  endfunction

  task automatic set_speed();
    real f;
    if ((^{tp, tau}) === 1'bx)
      $fatal(1, "kazan_anode_model: TP or TAU unknown at %0.1f ns (drive them from time 0)",
             $realtime);
    f = tau_factor(tau) * (tp ? fe_scale_tp1 : K_TP0 * fe_scale_tp0);
    tau_cr = TAU_CR0 * f;
    tau_d = TAU_D0 * f;
    w1 = W1_0 / f;
    w2 = W2_0 / f;
    t_del = tp ? fe_tdel_tp1 : fe_tdel_tp0;
    tp_now = tp;
    tau_now = tau;
    unit_peak();
    gcorr = (tp ? fe_gain_tp1 : fe_gain_tp0) / unit_pk;
  endtask

  // ---------------------------------------------------------------- state equations
  // Shaping states after A1: x[0..5] = vd, a2, o1, o1', y2, y2'; v1 and u_blh are inputs.
  // deriv() writes dx/dt of the state array sel (0: xs, the run's; 1: xu, unit_peak's; 2: xp,
  // the Heun predictor) into dx.
  task automatic deriv(input int sel, input real v1_, input real u_);
    real x[6];
    for (int i = 0; i < 6; i++) x[i] = sel == 0 ? xs[i] : (sel == 1 ? xu[i] : xp[i]);
    dx[0] = (v1_ - x[0]) / tau_d;
    dx[1] = -G_CR * ((v1_ - x[0]) / tau_d + v1_ / (TAU_1 - tau_d)) - (x[1] + u_) / tau_cr;
    dx[2] = x[3];
    dx[3] = w1 * w1 * (K1 * x[1] - x[2]) - (w1 / Q1) * x[3];
    dx[4] = x[5];
    dx[5] = w2 * w2 * (x[2] - x[4]) - (w2 / Q2) * x[5];
  endtask

  // One Heun step of H on state array sel (0 or 1), v1 going from v1a to v1b, BLH at u_.
  task automatic heun(input int sel, input real v1a, input real v1b, input real u_);
    deriv(sel, v1a, u_);
    for (int i = 0; i < 6; i++) begin
      k1[i] = dx[i];
      xp[i] = (sel == 0 ? xs[i] : xu[i]) + H * dx[i];
    end
    deriv(2, v1b, u_);
    for (int i = 0; i < 6; i++)
      if (sel == 0) xs[i] = xs[i] + 0.5 * H * (k1[i] + dx[i]);
      else xu[i] = xu[i] + 0.5 * H * (k1[i] + dx[i]);
  endtask

  // vsh's peak (V) for 1 fC at the present settings and gcorr = 1, integrated as in the run
  task automatic unit_peak();
    real v, vn, peak, t;
    for (int i = 0; i < 6; i++) xu[i] = 0.0;
    v = -N_PZ * 1e-15 / C1;      // A1's step for 1 fC
    peak = 0.0;
    t = 0.0;
    while (t < 12.0 * tau_cr + 2e-6) begin
      vn = v - H * v / TAU_1;
      heun(1, v, vn, 0.0);
      v = vn;
      if (xu[4] > peak) peak = xu[4];
      t = t + H;
    end
    unit_pk = peak;
  endtask

  // ---------------------------------------------------------------- one outer step
  task automatic start_state();
    real v1dc, a2dc;
    i_leak0 = in_a > 1e-12 ? in_a : 1e-12;
    vcsa = 0.0;
    // DC operating point at the leakage of time 0: v1 = -N I_L R1, the BLH cancels A2's DC
    v1dc = -N_PZ * gcorr * in_a * TAU_1 / C1;
    v1 = v1dc;
    a2dc = -G_CR * tau_cr * v1dc / (TAU_1 - tau_d);
    u_blh = a2dc;
    for (int i = 0; i < 6; i++) xs[i] = 0.0;
    xs[0] = v1dc;
    vd = v1dc; a2 = 0.0; o1 = 0.0; o1d = 0.0; y2 = 0.0; y2d = 0.0; vs = 0.0;
    for (int i = 0; i < 1024; i++) vs_hist[i] = 0.0;
    hist_i = 0;
    vsh = vblr + vsh_offset;
    vh = vsh;
    vtac = tac_reset;
    pk_out = buf_offset + buf_gain * vh;
    tac_out = buf_offset + buf_gain * vtac;
    q_in = 0.0;
    i_h = I_SMALL;
  endtask

  task automatic front_end_step();
    real i_f, v1n, du, nd, fr;
    int k;
    for (int s = 0; s < NSUB; s++) begin
      // csa (exposed only; A1 sees the charge through the PZ legs)
      i_f = i_leak0 * $exp((vcsa > 0.9 ? 0.9 : vcsa) / csa_nvt);
      vcsa = vcsa + H * (in_a - i_f) / CF;
      q_in = q_in + H * in_a;
      // PZ1 and A1
      v1n = v1 + H * (-N_PZ * gcorr * in_a / C1 - v1 / TAU_1);
      heun(0, v1, v1n, u_blh);
      v1 = v1n;
      // baseline holder: its integrator slews at BLH_SLEW at most (34 nA tail on 20 pF)
      du = xs[4] / (K1 * blh_tau);
      u_blh = u_blh + H * (du > BLH_SLEW ? BLH_SLEW : (du < -BLH_SLEW ? -BLH_SLEW : du));
    end
    vd = xs[0]; a2 = xs[1]; o1 = xs[2]; o1d = xs[3]; y2 = xs[4]; y2d = xs[5];
    // the delay: vs from t_del ago, between the two outer steps around it
    hist_i = (hist_i + 1) % 1024;
    vs_hist[hist_i] = xs[4];
    nd = t_del / DT;
    k = $rtoi(nd);
    fr = nd - k;
    vs = (1.0 - fr) * vs_hist[(hist_i - k + 1024) % 1024]
         + fr * vs_hist[(hist_i - k - 1 + 1024) % 1024];
    vsh = vblr + vs + vsh_offset;
  endtask

  task automatic pkd_step();
    real vh0;
    vh0 = vh;
    if (hld === 1'b1) begin
      vh = vh + DT * pkd_droop;
    end else begin
      // Mh charges Ch towards vsh (its loop is taken as fast against the shaping)
      if (vsh > vh) vh = vsh;
      else if (trk === 1'b1) begin
        // proportional sink: zero until vh is 3 mV above vsh, then first order, limited
        dvh = (vh - vsh - 3e-3) / pkd_tau_down;
        if (dvh * pkd_ch > pkd_i_down) dvh = pkd_i_down / pkd_ch;
        if (dvh < 0.0) dvh = 0.0;
        vh = vh - DT * dvh - DT * I_SMALL / pkd_ch;
        if (vh < vsh) vh = vsh;
      end
    end
    i_h = (hld === 1'b1) ? 0.0 : pkd_ch * (vh - vh0) / DT + (trk === 1'b1 ? I_SMALL : 0.0);
    if (vh - vh0 < 0.0 && hld !== 1'b1) i_h = 0.0;   // coming down: Mh off
  endtask

  always @(posedge hld) vh = vh + pkd_held_err;   // the held error, at the hold

  initial begin
    read_params();
    disc = 0; pf = 0; pf_raw = 0; disc_raw = 0; started = 0;
    #0.5;
    set_speed();
    start_state();
    started = 1;
    forever begin
      if (tp !== tp_now || tau !== tau_now) set_speed();
      if ((^trim) === 1'bx) $fatal(1, "kazan_anode_model: TRIM unknown at %0.1f ns", $realtime);
      front_end_step();
      pkd_step();
      // discriminator
      vth_eff = vth + ($itor(trim) - 8.0) * disc_lsb + disc_offset - (disc_raw ? disc_hyst : 0.0);
      if (vsh > vth_eff && !disc_raw) begin disc_raw = 1; disc <= #(disc_delay * 1e9) 1'b1; end
      else if (vsh <= vth_eff && disc_raw) begin disc_raw = 0; disc <= #(disc_delay * 1e9) 1'b0; end
      // peak found
      if (i_h < I_PF && !pf_raw) begin pf_raw = 1; t_pf_raw = $realtime; end
      else if (i_h >= I_PF) pf_raw = 0;
      pf = pf_raw && ($realtime - t_pf_raw) * 1e-9 >= pkd_pf_delay - 0.5 * DT;
      // TAC
      if (clr === 1'b1) vtac = vtac + (tac_reset - vtac) * (1.0 - $exp(-DT / TAU_CLR));
      else if (tac_run === 1'b1) vtac = (vtac + DT * tac_slope > tac_top) ? tac_top
                                                                         : vtac + DT * tac_slope;
      // output buffers
      pk_out = pk_out + (buf_offset + buf_gain * vh - pk_out) * (1.0 - $exp(-DT / buf_tau));
      tac_out = tac_out + (buf_offset + buf_gain * vtac - tac_out) * (1.0 - $exp(-DT / buf_tau));
      #1;
    end
  end
endmodule
