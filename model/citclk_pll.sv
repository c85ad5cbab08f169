// citclk_pll: real-number, event-driven model of citclk, every figure from block simulations at one corner.
`timescale 1ns / 1fs

module citclk_pll (
    input  logic REF,
    input  logic EN,
    input  logic SSC_EN,
    output logic CLK,
    output logic FB,
    output logic UP,
    output logic DN,
    output logic PDN,
    output logic PRE,
    output logic RSTN,
    output logic WIN,
    output logic LOCK,
    output logic ADV,
    output real  VCTRL
);

  // ---------------------------------------------------------------- parameters (SI units)
  localparam int NMAX = 256;
  real vdd, t_rst, r_p, c_p, c2, v_start, dv_rel, d_rel;
  int  n_fb1;
  // tables, each piecewise linear in VCTRL and flat outside its ends:
  //   VCO f(VCTRL) Hz; cp settled I_UP and I_DN, A; charge into VCTRL per coincident pulse, C
  localparam int T_F = 0, T_IUP = 1, T_IDN = 2, T_Q = 3;
  real tx [0:3][0:NMAX-1];
  real ty [0:3][0:NMAX-1];
  int  tn [0:3];
  real h_max;                                          // longest step, s
  real c_tot, tau_f, k_dinf;   // the filter's C_P + C2, its R_P C_P C2 / C, and R_P C_P / C

  // each table resampled on a uniform VCTRL grid (DV steps from 0 V), for a look-up in one step
  localparam int  NG = 1024;
  localparam real DV = 2.5e-3;
  real g [0:3][0:NG-1];

  // the table as read: linear between its points, flat outside its ends
  function automatic real tab_raw(input int id, input real x);
    int k, n;
    n = tn[id];
    if (n == 1 || x <= tx[id][0]) return ty[id][0];
    if (x >= tx[id][n-1]) return ty[id][n-1];
    for (k = 1; k < n - 1 && x > tx[id][k]; k++) ;
    return ty[id][k-1] + (x - tx[id][k-1]) * (ty[id][k] - ty[id][k-1]) / (tx[id][k] - tx[id][k-1]);
  endfunction

  function real tab(input int id, input real x);
    int j;
    real u;
    u = x / DV;
    if (u <= 0.0) return g[id][0];
    if (u >= NG - 1) return g[id][NG-1];
    j = int'(u);            // a cast rounds to nearest; take it down to the floor
    if (j > u) j = j - 1;
    return g[id][j] + (u - j) * (g[id][j+1] - g[id][j]);
  endfunction

  function real f_vco(input real v);   return tab(T_F, v); endfunction
  function real i_up(input real v);    return tab(T_IUP, v); endfunction
  function real i_dn(input real v);    return tab(T_IDN, v); endfunction
  // K_VCO (Hz/V): the table's slope at v
  function real k_vco(input real v);
    return (f_vco(v + 5e-3) - f_vco(v - 5e-3)) / 10e-3;
  endfunction

  // read one "key value" line; a wrong key stops the run
  task automatic expect_key(input int fd, input string key, output real value);
    string k;
    int n;
    n = $fscanf(fd, " %s %f", k, value);
    if (n != 2 || k != key) $fatal(1, "citclk_pll: parameter file: expected '%s', read '%s'", key, k);
  endtask

  task automatic read_params(input string path);
    int fd, n, k;
    string key;
    real x, a, b, c;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "citclk_pll: no parameter file %s", path);
    // comment lines (# ...) at the top
    while (1) begin
      n = $fgetc(fd);
      if (n != "#") begin n = $ungetc(n, fd); break; end
      n = $fgets(key, fd);
    end
    expect_key(fd, "vdd", vdd);
    expect_key(fd, "t_rst", t_rst);
    expect_key(fd, "r_p", r_p);
    expect_key(fd, "c_p", c_p);
    expect_key(fd, "c2", c2);
    expect_key(fd, "v_start", v_start);
    expect_key(fd, "dv_rel", dv_rel);
    expect_key(fd, "d_rel", d_rel);
    expect_key(fd, "n_fb1", x);  n_fb1 = $rtoi(x);
    expect_key(fd, "vco", x);    n = $rtoi(x);
    if (n < 2 || n > NMAX) $fatal(1, "citclk_pll: vco table of %0d points", n);
    tn[T_F] = n;
    for (k = 0; k < n; k++)
    begin
      if ($fscanf(fd, " %f %f", a, b) != 2) $fatal(1, "citclk_pll: vco row %0d", k);
      tx[T_F][k] = a; ty[T_F][k] = b;
    end
    expect_key(fd, "cp", x);     n = $rtoi(x);
    if (n < 2 || n > NMAX) $fatal(1, "citclk_pll: cp table of %0d points", n);
    tn[T_IUP] = n; tn[T_IDN] = n;
    for (k = 0; k < n; k++) begin
      if ($fscanf(fd, " %f %f %f", a, b, c) != 3) $fatal(1, "citclk_pll: cp row %0d", k);
      tx[T_IUP][k] = a; ty[T_IUP][k] = b; tx[T_IDN][k] = a; ty[T_IDN][k] = c;
    end
    expect_key(fd, "q", x);      n = $rtoi(x);
    if (n < 1 || n > NMAX) $fatal(1, "citclk_pll: q table of %0d points", n);
    tn[T_Q] = n;
    for (k = 0; k < n; k++) begin
      if ($fscanf(fd, " %f %f", a, b) != 2) $fatal(1, "citclk_pll: q row %0d", k);
      tx[T_Q][k] = a; ty[T_Q][k] = b;
    end
    n = $fscanf(fd, " %s", key);
    if (n == 1 && key != "end") $fatal(1, "citclk_pll: parameter file: '%s' after the tables", key);
    $fclose(fd);
    for (n = 0; n < 4; n++)
      for (k = 1; k < tn[n]; k++)
        if (tx[n][k] <= tx[n][k-1]) $fatal(1, "citclk_pll: table %0d not increasing in VCTRL at row %0d", n, k);
    if (n_fb1 < 1 || n_fb1 > 8) $fatal(1, "citclk_pll: n_fb1 = %0d", n_fb1);
    if (r_p <= 0.0 || c_p <= 0.0 || c2 <= 0.0 || t_rst <= 0.0) $fatal(1, "citclk_pll: filter or t_rst not positive");
    for (n = 0; n < 4; n++)
      for (k = 0; k < NG; k++) g[n][k] = tab_raw(n, k * DV);
    c_tot = c_p + c2;
    tau_f = r_p * c_p * c2 / c_tot;
    k_dinf = r_p * c_p / c_tot;
  endtask

  // cp: I_UP(VCTRL) while UP, I_DN(VCTRL) while DN (the measured settled currents), and at each
  // reset the rest of the measured charge per coincident pulse, placed on VCTRL:
  //   q_x = q_net - (I_UP - I_DN) t_rst
  function automatic real q_extra(input real v);
    return tab(T_Q, v) - (i_up(v) - i_dn(v)) * t_rst;
  endfunction

  // ---------------------------------------------------------------- the control logic
  // rtl/citclk_ctl.sv itself, with no clock-to-Q: the release deck's delays are counted from
  // the REF rise that releases PDN, PRE and RSTN
  // (a full-depth run sets u_ctl.u_ssc.FULL_DEPTH = 1 by defparam from its bench)
  citclk_ctl u_ctl (.REF(REF), .FB(FB), .EN(EN), .SSC_EN(SSC_EN), .WIN(WIN), .LOCK(LOCK), .ADV(ADV),
                    .PDN(PDN), .PRE(PRE), .RSTN(RSTN));

  // ---------------------------------------------------------------- analog state
  real t_last;          // time the state below belongs to, s
  real v2, vp;          // VCTRL (on C2) and the voltage on C_P
  real phase;           // VCO cycles since the last counted edge (CLK rise, or FB rise with +fb_only)
  real t_run;           // the ring runs from this time on (PDN's release plus d_rel)
  bit  ring_on;         // PDN low
  bit  fb_only;         // +fb_only: no CLK edges, the phase runs to div8's next mark (model bench's starts)
  int  cnt;             // div8's count of CK rises; FB rises when it wraps to 0, falls at 4;
                        // WIN is high over counts 7 and 0, one CK period either side of FB's rise
  // psel: CK, div8's clock, is the ring's phase moved a fifth of a period earlier per step; CLK,
  // the output, is the ring's own. CK's next rise is due when the phase since CLK's last rise
  // reaches ck_due5 / 5 (5: with CLK's next rise). At a CK rise ck_due5 grows by 5 (one VCO
  // period), or by 4 when psel steps (0.8 of a period: CK one fifth earlier from then on); at
  // a CLK rise it drops by 5 with the phase. RSTN selects P0: ck_due5 = 5.
  int  ck_due5;
  bit  step_due;        // an ADV waits for psel: the step comes at the first CK rise at or after
  real t_step;          // t_step, two CK periods after ADV's rise (psel's synchroniser)
  int  gen;             // generation of the latest prediction; an older timer is ignored
  event edge_due;

  function real now_s(); return $realtime * 1e-9; endfunction

  // current into VCTRL at v, as the pfd and cp stand now
  function real i_cp(input real v);
    i_cp = 0.0;
    if (!PDN && UP) i_cp = i_cp + i_up(v);
    if (!PDN && DN) i_cp = i_cp - i_dn(v);
  endfunction

  // lpf: VCTRL on C2, and R_P in series with C_P. With I into VCTRL, over dt:
  //   Q = C2 v2 + C_P vp grows by I dt;
  //   d = v2 - vp relaxes to d_inf = I R_P C_P / C with tau = R_P C_P C2 / C (C = C_P + C2):
  //   d(dt) = d_inf + (d(0) - d_inf) exp(-dt / tau);  v2 = (Q + C_P d) / C,  vp = (Q - C2 d) / C.
  // The exact filter path over one interval with constant current i, from VCTRL a and C_P's b:
  //   v2(t) = A + B t + C exp(-t / tau),  A = (Q + C_P d_inf) / C,  B = i / C,
  //   C = C_P (d - d_inf) / C,  so that  int v2 = A t + B t^2 / 2 + C tau (1 - exp(-t / tau)).
  // Over one step the VCO's f(VCTRL) is taken along its chord from VCTRL's start to its end
  // (the table's curvature over a step's few mV is negligible), so the phase is exact on it:
  //   phase(t) = f(a) t + K_s (int v2 - a t),  K_s = (f(v2(t)) - f(a)) / (v2(t) - a).
  real s_a, s_b, s_A, s_B, s_C, s_i, s_fa;   // the current step's start and constants
  task step_start(input real a, input real b);
    real dinf;
    s_a = a; s_b = b;
    s_fa = f_vco(a);
    s_i = i_cp(a);
    dinf = s_i * k_dinf;
    s_A = (c2 * a + c_p * b + c_p * dinf) / c_tot;
    s_B = s_i / c_tot;
    s_C = c_p * ((a - b) - dinf) / c_tot;
  endtask

  // state after t of the current step: VCTRL (s_v2), C_P's voltage (s_vp), phase gained (s_ph)
  real s_v2, s_vp, s_ph, s_f;
  task step_to(input real t, input bit run);
    real e, iv, ks;
    e = $exp(-t / tau_f);
    s_v2 = s_A + s_B * t + s_C * e;
    // C_P's voltage from the charge: Q = C2 v2 + C_P vp
    s_vp = (c2 * s_a + c_p * s_b + s_i * t - c2 * s_v2) / c_p;
    if (run) begin
      iv = s_A * t + 0.5 * s_B * t * t + s_C * tau_f * (1.0 - e);
      s_f = f_vco(s_v2);
      if (s_v2 - s_a > 1e-9 || s_a - s_v2 > 1e-9) ks = (s_f - s_fa) / (s_v2 - s_a);
      else ks = k_vco(s_a);
      s_ph = s_fa * t + ks * (iv - s_a * t);
    end else s_ph = 0.0;
  endtask

  // bring the state to now, in steps of at most h_max (+hmax_ps=; halving it moves the lock time
  // by under 1%, which model/run.tcl prints as step_check_pct). vstart: while PRE, v2 = vp =
  // V_START, the measured precharge (EN low at least the datasheet's 5 us has reached it)
  task advance();
    real t, dt;
    bit run;
    t = now_s();
    if (PRE) begin
      v2 = v_start; vp = v_start;
      t_last = t;
    end
    while (t_last < t) begin
      dt = t - t_last;
      if (dt > h_max) dt = h_max;
      run = ring_on && t_last >= t_run;
      // a step ends where the ring starts
      if (ring_on && t_last < t_run && t_last + dt > t_run) dt = t_run - t_last;
      step_start(v2, vp);
      step_to(dt, run);
      v2 = s_v2; vp = s_vp; phase = phase + s_ph;
      if (v2 < 0.0) v2 = 0.0;
      if (v2 > vdd) v2 = vdd;
      t_last = t_last + dt;
      if (t - t_last < 1e-18) t_last = t;
    end
    VCTRL = v2;
  endtask

  // With +fb_only the counted edges are div8's marks alone: WIN's fall at count 1, its rise at
  // count 7, FB's rise at count 8 = 0.
  function int next_mark();
    if (cnt < 1) return 1;
    if (cnt < 7) return 7;
    return 8;
  endfunction

  // cycles from CLK's last rise (with +fb_only, from the last mark) to the next counted edge:
  // a CLK rise or a CK rise, whichever is first, or with +fb_only the next mark
  function real target();
    if (!fb_only) return ck_due5 < 5 ? ck_due5 / 5.0 : 1.0;
    return next_mark() - cnt;
  endfunction

  // Predict the next counted edge: from the state as it is (no other event meanwhile), step
  // by h_max until the phase would pass target(), then solve phase(x) = the rest inside that
  // step by Newton's method (phase rises with slope f > 0). Looks at most 50 ns ahead; a timer
  // then re-predicts. Each later event predicts again.
  task predict();
    real a, b, tt, rest, dt, x, fx;
    int my, k;
    bit hit;
    gen++;
    my = gen;
    tt = 0.0;
    hit = 1'b0;
    if (ring_on && !PRE && !(fb_only && !RSTN)) begin
      a = v2; b = vp;
      rest = target() - phase;
      if (now_s() < t_run) begin
        // the ring is still held: wake when it starts
        tt = t_run - now_s();
        hit = 1'b1;
      end
      while (!hit && tt < 50e-9) begin
        step_start(a, b);
        step_to(h_max, 1'b1);
        if (s_ph >= rest) begin
          x = rest / s_fa;
          if (x > h_max) x = h_max;
          for (k = 0; k < 8; k++) begin
            step_to(x, 1'b1);
            fx = s_ph - rest;
            if (fx < 1e-7 && fx > -1e-7) break;
            x = x - fx / s_f;
            if (x < 0.0) x = 0.0;
            if (x > h_max) x = h_max;
          end
          tt = tt + x;
          hit = 1'b1;
        end else begin
          a = s_v2; b = s_vp; rest = rest - s_ph;
          tt = tt + h_max;
        end
      end
    end else tt = 50e-9;
    if (tt < 1e-15) tt = 1e-15;
    fork
      begin
        #(tt * 1e9);
        if (gen == my) -> edge_due;
      end
    join_none
  endtask

  // ---------------------------------------------------------------- events
  // a counted edge came due (or the look-ahead ran out: then only re-predict)
  always @(edge_due) begin
    advance();
    if (ring_on && !PRE && now_s() >= t_run && !(fb_only && !RSTN) && phase >= target() - 1e-6) begin
      if (fb_only) begin
        phase = phase - target();
        if (phase < 0.0) phase = 0.0;
        cnt = next_mark() % 8;
        WIN = (cnt != 1);
        if (cnt == 0) begin
          FB = 1'b1;
          FB <= #(4.0e9 / f_vco(v2)) 1'b0;   // FB is high over counts 0 to 3
          pfd_fb();
        end
      end else begin
        // a CLK rise: the ring's phase completes a period
        if (phase >= 1.0 - 1e-6) begin
          phase = phase - 1.0;
          if (phase < 0.0) phase = 0.0;
          ck_due5 = ck_due5 - 5;
          CLK = 1'b1;
          CLK <= #(0.5e9 / f_vco(v2)) 1'b0;
        end
        // a CK rise (with CLK's when psel's steps add to whole periods): div8 counts it
        if (phase >= ck_due5 / 5.0 - 1e-6) begin
          if (step_due && RSTN && now_s() >= t_step) begin
            ck_due5 = ck_due5 + 4;      // the next CK rise 0.8 of a VCO period from this one
            step_due = 1'b0;
          end else ck_due5 = ck_due5 + 5;
          if (RSTN) begin
            cnt = (cnt + 1) % 8;
            WIN = (cnt == 7 || cnt == 0);
            if (cnt == 0) begin FB = 1'b1; pfd_fb(); end
            if (cnt == 4) FB = 1'b0;
          end
        end
      end
    end
    predict();
  end

  // pfd: two D = 1 flops, each set by its edge while RSTN is high; once both are set, both clear
  // t_rst later (the measured coincident UP/DN width)
  bit reset_due;
  task pfd_fb();
    if (RSTN && !DN && !reset_due) begin DN = 1'b1; pfd_check(); end
  endtask

  task pfd_check();
    if (UP && DN && !reset_due) begin
      reset_due = 1'b1;
      fork
        begin
          #(t_rst * 1e9);
          advance();
          UP = 1'b0; DN = 1'b0; reset_due = 1'b0;
          if (!PRE && !PDN) begin
            // the rest of the coincident pulse's charge, onto C2 at once
            v2 = v2 + q_extra(v2) / c2;
            VCTRL = v2;
          end
          predict();
        end
      join_none
    end
  endtask

  always @(posedge REF) begin
    advance();
    if (RSTN && !UP && !reset_due) begin UP = 1'b1; pfd_check(); end
    predict();
  end

  // the ctl's outputs
  // vco: the ring is held for d_rel after PDN's release, so that the first FB rise falls where
  // the transistors put it (the release deck's first FB rise, review R-7)
  always @(PDN) begin
    advance();
    ring_on = (PDN === 1'b0);
    if (ring_on) begin t_run = now_s() + d_rel; phase = 0.0; end
    else CLK = 1'b0;
    predict();
  end

  // at PRE's release VCTRL moves by the measured release step dv_rel
  always @(PRE) begin
    advance();
    if (PRE === 1'b0) begin v2 = v_start + dv_rel; vp = v_start + dv_rel; VCTRL = v2; end
    predict();
  end

  // div8: RSTN low holds it; FB's first rise comes on the n_fb1-th CLK rise after RSTN's release
  // (measured), then on every 8th. RSTN low also returns psel to P0 (CK with CLK).
  always @(RSTN) begin
    advance();
    if (RSTN !== 1'b1) begin
      UP = 1'b0; DN = 1'b0; FB = 1'b0; WIN = 1'b0;
      cnt = 8 - n_fb1;      // the n_fb1-th CLK rise after release wraps the count to 0
      ck_due5 = 5; step_due = 1'b0;
    end
    predict();
  end

  // psel: ADV's rise, synchronised to CK, moves CK a fifth of a period earlier at the first CK
  // rise at least two CK periods later, 2 / f(VCTRL) from now. With +fb_only (no CK edges, the
  // starts, where SSC_EN is low) the fifth is added to the phase at that time instead: the
  // marks after it come 0.2 of a period earlier, as the CK rises after the step would.
  always @(posedge ADV) begin
    advance();
    if (step_due) $fatal(1, "citclk_pll: ADV rose again before psel's last step");
    t_step = now_s() + 2.0 / f_vco(v2);
    if (!fb_only) step_due = 1'b1;
    else fork
      begin
        #(2.0e9 / f_vco(v2));
        advance();
        phase = phase + 0.2;
        predict();
      end
    join_none
  end

  // ---------------------------------------------------------------- start state (model bench)
  // VCTRL v (both filter states), divider count k (0..7: FB rises on the (8 - k)-th CLK
  // rise), PFD state s (0 both clear, 1 UP set, 2 DN set); the ring runs at once.
  task automatic set_state(input real v, input int k, input int s);
    advance();
    v2 = v; vp = v; VCTRL = v;
    cnt = k;
    ck_due5 = 5; step_due = 1'b0;
    FB = (k < 4);           // FB is high over counts 0 to 3
    WIN = (k == 7 || k == 0);
    UP = (s == 1); DN = (s == 2);
    phase = 0.0;
    t_run = now_s();
    predict();
  endtask

  initial begin
    string path;
    int hps;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "citclk_pll: +params=FILE is not given");
    read_params(path);
    h_max = 250e-12;
    if ($value$plusargs("hmax_ps=%d", hps)) h_max = hps * 1e-12;
    fb_only = $test$plusargs("fb_only");
    t_last = 0.0;
    v2 = v_start; vp = v_start; VCTRL = v_start;
    phase = 0.0; t_run = 0.0; ring_on = 1'b0; cnt = 8 - n_fb1; gen = 0; reset_due = 1'b0;
    ck_due5 = 5; step_due = 1'b0; t_step = 0.0;
    CLK = 1'b0; FB = 1'b0; UP = 1'b0; DN = 1'b0; WIN = 1'b0;
  end

endmodule
