`timescale 1ns / 1fs

module ctl_bench;
  // ------------------------------------------------------------------ bounds (ns)
  localparam real T_REF = 20.0;      // REF period (50 MHz)
  // A release or return within D_OUT of its cause: the RTL has no clock-to-Q (the model counts
  // its release delays from the REF rise), and 1 ns would also hold a kit flop's clock-to-Q.
  localparam real D_OUT = 1.0;
  // The three outputs' change times may differ by no more than this: one edge moves all three.
  localparam real D_SKEW = 0.1;
  localparam real T_LOCK = 2500.0;   // lock within 2.5 us of EN's rise: the 2 us row plus margin
  localparam real T_HOLD = 1000.0;   // and the 8-period mean inside the band for 1 us after it
  localparam real F_LO = 396.0, F_HI = 404.0;   // MHz, the lock band (400 MHz within 1%)
  localparam real T_LOW = 5000.0;    // the datasheet's least EN low before a rise
  localparam real T_REFLOSS = 5000.0;// REF stopped with EN high
  localparam real V_TOL = 1e-6;      // V: VCTRL "at the precharge" (the model sets it exactly)
  localparam real T_END = 400000.0;  // watchdog: the timeline takes about 140 us
  localparam real T_LOCK_FLAG = 1000.0;  // LOCK rises at most this long after the lock time
  localparam int  N_FB_LOSS = 8;     // LOCK falls by this FB rise after REF's last rise

  // ------------------------------------------------------------------ the model
  // the control logic (rtl/citclk_ctl.sv: citclk_seq, citclk_ssc) inside the PLL's real-number
  // model (model/citclk_pll.sv)
  logic REF = 1'b0;
  logic EN;                          // unknown until power-up drives it low at 1 ns
  logic SSC_EN = 1'b0;               // spreading: low until the timeline's spread runs
  bit   ref_on = 1'b1;               // REF runs; cleared, REF stays at its level (held still)
  wire  CLK, FB, UP, DN, PDN, PRE, RSTN, WIN, LOCK, ADV;
  real  VCTRL;

  citclk_pll dut (.REF(REF), .EN(EN), .SSC_EN(SSC_EN), .CLK(CLK), .FB(FB), .UP(UP), .DN(DN),
                  .PDN(PDN), .PRE(PRE), .RSTN(RSTN), .WIN(WIN), .LOCK(LOCK), .ADV(ADV), .VCTRL(VCTRL));
  // ADV against the spread profile at every REF rise, and its form (ssc_check, below)
  ssc_check #(.NAME("model")) chk (.REF(REF), .EN(EN), .SSC_EN(SSC_EN), .LOCK(LOCK), .ADV(ADV));

  // REF falls at 10 ns and rises at 20 ns in every period of the 20 ns grid while ref_on
  always begin
    #(T_REF / 2) if (ref_on) REF = 1'b0;
    #(T_REF / 2) if (ref_on) REF = 1'b1;
  end

  real v_pre;                        // the precharge voltage, the model's v_start

  // ------------------------------------------------------------------ counting
  int failures = 0;
  int unknown_outputs = 0;
  bit check_x = 1'b0;                // set once the first reset has been checked

  task automatic fail(input string check, input string what);
    failures++;
    $display("FAIL %s at %0.3f ns: %s (PDN %b PRE %b RSTN %b LOCK %b CLK %b UP %b DN %b VCTRL %0.4f V)",
             check, $realtime, what, PDN, PRE, RSTN, LOCK, CLK, UP, DN, VCTRL);
  endtask

  function automatic bit held();     // EN low: power-down, precharge, reset
    return PDN === 1'b1 && PRE === 1'b1 && RSTN === 1'b0;
  endfunction
  function automatic bit running();  // released
    return PDN === 1'b0 && PRE === 1'b0 && RSTN === 1'b1;
  endfunction
  function automatic bit at_pre();
    return VCTRL - v_pre <= V_TOL && v_pre - VCTRL <= V_TOL;
  endfunction

  // ------------------------------------------------------------------ monitors (run throughout)
  // every change of each ctl output: count and time of the latest
  int  n_pdn = 0, n_pre = 0, n_rstn = 0;
  real t_pdn = -1.0, t_pre = -1.0, t_rstn = -1.0;
  always @(PDN)  begin n_pdn++;  t_pdn  = $realtime; end
  always @(PRE)  begin n_pre++;  t_pre  = $realtime; end
  always @(RSTN) begin n_rstn++; t_rstn = $realtime; end
  function automatic int n_ctl(); return n_pdn + n_pre + n_rstn; endfunction

  // REF's edges, and rises of CLK, UP, DN and FB
  real t_ref_edge = -1.0;
  int  n_ref_rise = 0, n_clk = 0, n_up = 0, n_dn = 0, n_fb = 0;
  real t_clk = -1.0;
  int  n_fb_at_ref = 0;               // n_fb at REF's latest rise
  real t_ref_rise = -1.0;
  always @(REF) if (REF !== 1'bx) begin
    t_ref_edge = $realtime;
    if (REF === 1'b1) begin n_ref_rise++; n_fb_at_ref = n_fb; t_ref_rise = $realtime; end
  end
  always @(posedge UP) n_up++;
  always @(posedge DN) n_dn++;
  always @(posedge FB) n_fb++;

  // LOCK: its rises and falls, the latest of each, and FB's rises since REF's latest rise at
  // its latest fall
  int  n_lock_rise = 0, n_lock_fall = 0, lock_fall_fb = -1;
  real t_lock_rise = -1.0, t_lock_fall = -1.0;
  // (from 0 to 1 and back only: the first clear from X is neither)
  logic lock_was = 1'bx;
  always @(LOCK) begin
    if (lock_was === 1'b0 && LOCK === 1'b1) begin n_lock_rise++; t_lock_rise = $realtime; end
    if (lock_was === 1'b1 && LOCK === 1'b0) begin
      n_lock_fall++; t_lock_fall = $realtime; lock_fall_fb = n_fb - n_fb_at_ref;
    end
    lock_was = LOCK;
  end

  // The 8-period mean CLK frequency at each CLK rise (from the 9th rise after CLK starts); at
  // each LOCK rise it must lie inside the lock band (no false LOCK).
  real f8_ring [0:8];
  int  f8_n = 0;
  real f8 = 0.0;
  always @(PDN) f8_n = 0;
  always @(posedge CLK) begin
    f8_ring[f8_n % 9] = $realtime;
    if (f8_n >= 8) f8 = 8.0 / ($realtime - f8_ring[(f8_n - 8) % 9]) * 1e3;   // MHz
    f8_n++;
  end
  always @(posedge LOCK) if (LOCK === 1'b1 && check_x) begin
    #0;
    if (f8_n < 9) fail("no false LOCK", $sformatf("LOCK rose %0d CLK rises after CLK started", f8_n));
    else if (f8 < F_LO || f8 > F_HI)
      fail("no false LOCK", $sformatf("LOCK rose with the 8-period mean at %0.3f MHz", f8));
  end

  // The three outputs agree (PDN = PRE = !RSTN) D_OUT after any change of any of them.
  task automatic agree_later();
    fork
      begin
        #(D_OUT);
        if (check_x && !(held() || running())) fail("agreement", "PDN, PRE, RSTN disagree 1 ns after a change");
      end
    join_none
  endtask
  always @(PDN or PRE or RSTN) agree_later();

  // Unknowns on the logic outputs, at every change and every ns once the first reset is in.
  task automatic sample_x();
    if (check_x && ($isunknown(PDN) || $isunknown(PRE) || $isunknown(RSTN) || $isunknown(LOCK) ||
                    $isunknown(CLK) || $isunknown(FB) || $isunknown(UP) || $isunknown(DN) ||
                    $isunknown(ADV))) begin
      unknown_outputs++;
      if (unknown_outputs <= 20)
        $display("UNKNOWN at %0.3f ns: PDN %b PRE %b RSTN %b LOCK %b CLK %b FB %b UP %b DN %b ADV %b",
                 $realtime, PDN, PRE, RSTN, LOCK, CLK, FB, UP, DN, ADV);
    end
  endtask
  always @(PDN or PRE or RSTN or LOCK or CLK or FB or UP or DN or ADV) sample_x();
  always #1 sample_x();

  // VCTRL at the precharge while pre_watch is set: at every change of VCTRL and every ns
  bit  pre_watch = 1'b0;
  int  n_pre_dev = 0;
  real v_dev = 0.0;
  task automatic sample_pre();
    if (pre_watch && !at_pre()) begin n_pre_dev++; v_dev = VCTRL; end
  endtask
  always @(VCTRL) sample_pre();
  always #1 sample_pre();
  task automatic pre_watch_on(); pre_watch = 1'b1; n_pre_dev = 0; endtask
  task automatic pre_watch_off(input string check, input string when);
    pre_watch = 1'b0;
    if (n_pre_dev != 0) fail(check, $sformatf("VCTRL left the precharge %0.4f V %s (read %0.4f V)", v_pre, when, v_dev));
  endtask

  // The lock procedure (measure/ lock_ns, as model_tb writes it): at each CLK rise from t0 on, the
  // mean frequency over the last 8 periods; a rise with fewer than 8 periods behind it, or with
  // the mean outside 396-404 MHz, is "outside"; the lock time is the last rise outside.
  bit  lk_on = 1'b0;
  int  lk_n;
  real lk_t0, lk_out, lk_f;
  real lk_ring [0:8];
  always @(posedge CLK) begin
    n_clk++;
    t_clk = $realtime;
    if (lk_on) begin
      lk_ring[lk_n % 9] = $realtime;
      if (lk_n >= 8) begin
        lk_f = 8.0 / ($realtime - lk_ring[(lk_n - 8) % 9]) * 1e3;   // MHz
        if (lk_f < F_LO || lk_f > F_HI) lk_out = $realtime;
      end else lk_out = $realtime;
      lk_n++;
    end
  end

  // ------------------------------------------------------------------ the checks
  // Lock from t0: lock_arm(t0) at t0 (before any CLK rise that counts), lock_judge after it.
  // The last rise outside the band must come at most bound after t0, the mean stay inside the
  // band from then to bound + T_HOLD, and CLK still run there (its last rise within one period
  // at 396 MHz, 2.53 ns, of the end).
  task automatic lock_arm(input real t0);
    if (t_clk > t0) fail("lock watch", "CLK rose between the lock's start and its watch");
    lk_on = 1'b1; lk_n = 0; lk_t0 = t0; lk_out = t0; lk_f = 0.0;
  endtask

  // LOCK: high at the watch's end, its latest rise at most T_LOCK_FLAG after the lock time
  // (the last rise outside the band) and after the watch's start, no fall since that rise.
  task automatic lock_judge(input string check, input real bound);
    real lock_ns;
    #(lk_t0 + bound + T_HOLD - $realtime);
    lk_on = 1'b0;
    lock_ns = lk_out - lk_t0;
    $display("# %s: lock %0.1f ns (bound %0.1f ns), 8-period mean %0.3f MHz at %0.1f ns; LOCK rose %0.1f ns after the lock time",
             check, lock_ns, bound, lk_f, $realtime, t_lock_rise - lk_out);
    if (LOCK !== 1'b1 || t_lock_rise < lk_t0)
      fail(check, "LOCK did not rise for the locked loop");
    else begin
      if (t_lock_rise - lk_out > T_LOCK_FLAG)
        fail(check, $sformatf("LOCK rose %0.1f ns after the lock time (at most %0.0f)", t_lock_rise - lk_out, T_LOCK_FLAG));
      if (t_lock_fall > t_lock_rise) fail(check, "LOCK fell while the loop was locked");
    end
    if (lk_n < 9) fail(check, $sformatf("CLK rose %0d times in %0.0f ns", lk_n, bound + T_HOLD));
    else if (lock_ns > bound)
      fail(check, $sformatf("not locked %0.0f ns after its start (last outside the band %0.1f ns after it)", bound, lock_ns));
    else if ($realtime - t_clk > 1e3 / F_LO)
      fail(check, $sformatf("CLK stopped (last rise %0.3f ns ago)", $realtime - t_clk));
    if (!running()) fail(check, "not released while locking");
  endtask

  // Release after EN's rise (EN has just risen): nothing moves at the first REF rise; all three
  // outputs move together within D_OUT of the second, none before it; VCTRL at the precharge
  // and no CLK rise until then. With ref_still_ns > 0, REF is stopped at the call and stays so
  // that long first (nothing may move while it is still). The lock watch starts at EN's rise
  // (arm = ARM_EN) or at the first REF rise (ARM_REF), or not (ARM_NONE). Returns the first and
  // second REF rises' times.
  localparam int ARM_NONE = 0, ARM_EN = 1, ARM_REF = 2;
  task automatic check_release(input string check, input real ref_still_ns, input int arm,
                               output real t1, output real t2);
    int  n0, c0, r0;
    real t_en;
    t_en = $realtime;
    n0 = n_ctl();
    c0 = n_clk;
    if (arm == ARM_EN) lock_arm(t_en);
    pre_watch_on();
    if (ref_still_ns > 0.0) begin
      r0 = n_ref_rise;
      #(ref_still_ns);
      if (n_ref_rise != r0) fail(check, "REF rose while it was to be stopped");
      if (n_ctl() != n0 || !held()) fail(check, "an output moved with EN high and REF stopped");
      ref_on = 1'b1;
    end
    @(posedge REF);
    t1 = $realtime;
    if (arm == ARM_REF) lock_arm(t1);
    #(D_OUT);
    if (n_ctl() != n0 || !held()) fail(check, "an output moved at the first REF rise after EN rose");
    @(posedge REF);
    t2 = $realtime;
    if (n_clk != c0) fail(check, "CLK ran before the release");
    if (t_pdn > t_en && t_pdn < t2 || t_pre > t_en && t_pre < t2 || t_rstn > t_en && t_rstn < t2)
      fail(check, "an output moved before the second REF rise after EN rose");
    pre_watch_off(check, "before the release");
    #(D_OUT);
    if (!running()) fail(check, "not released 1 ns after the second REF rise after EN rose");
    // every change time is at most now (t2 + D_OUT); one before t2 is an output not released here
    if (t_pdn < t2 || t_pre < t2 || t_rstn < t2)
      fail(check, "an output was not released at the second REF rise");
    else begin
      real hi, lo;
      hi = t_pdn; lo = t_pdn;
      if (t_pre > hi) hi = t_pre;   if (t_pre < lo) lo = t_pre;
      if (t_rstn > hi) hi = t_rstn; if (t_rstn < lo) lo = t_rstn;
      if (hi - lo > D_SKEW) fail(check, $sformatf("PDN, PRE, RSTN released %0.3f ns apart", hi - lo));
    end
    if (n_ctl() != n0 + 3) fail(check, $sformatf("%0d output changes at the release, not 3", n_ctl() - n0));
    $display("# %s: EN rose at %0.1f ns, REF rises at %0.1f and %0.1f ns, released at %0.3f ns",
             check, t_en, t1, t2, t_pdn);
  endtask

  // EN falls: PDN, PRE, RSTN return at once with no REF edge; LOCK, CLK, FB, UP and DN low 1 ns
  // later; VCTRL back at the precharge. How EN falls (how):
  //   FALL_RUN    REF running, EN falling 5 ns after a REF rise (5 ns from each edge);
  //   FALL_STILL  REF held still (high) since 3 ns before, and for 200 ns after (checked with EN
  //               low); it stays still until the caller sets ref_on again;
  //   FALL_PUMP   REF running, EN falling 0.1 ns into the next UP or DN pulse (both are at least
  //               t_rst, 0.2 ns, wide), so that a pump pulse is cut; the next REF edge is at
  //               least D_OUT away (a pulse started by an FB rise 1 ns or less before a REF
  //               edge is passed over for the next).
  //   FALL_ADV    REF running, spreading: EN falling 5 ns into an ADV pulse.
  localparam int FALL_RUN = 0, FALL_STILL = 1, FALL_PUMP = 2, FALL_ADV = 3;
  task automatic check_fall(input string check, input int how);
    int  p0, q0, s0;
    real t_fall;
    bit  pulse;
    if (how == FALL_PUMP) begin
      // the first pump pulse whose first 0.1 ns + D_OUT holds no REF edge (REF edges 10 ns apart)
      bit got;
      pulse = 1'b0;
      got = 1'b1;
      for (int k = 0; k < 100 && got && !pulse; k++) begin
        got = 1'b0;
        fork : wait_pulse
          begin @(posedge UP or posedge DN); got = 1'b1; disable wait_pulse; end
          begin #(2000.0); disable wait_pulse; end
        join
        #0.1;
        pulse = got && $realtime - t_ref_edge <= T_REF / 2 - D_OUT;
      end
      if (!pulse) fail(check, "no UP or DN pulse clear of REF's edges (bench)");
    end else begin
      if (how == FALL_ADV)
        fork : wait_adv
          begin @(posedge ADV); disable wait_adv; end
          begin #(200 * T_REF); disable wait_adv; end
        join
      else @(posedge REF);
      #(T_REF / 4);
      if (how == FALL_STILL) begin ref_on = 1'b0; #3; end
    end
    p0 = n_pdn; q0 = n_pre; s0 = n_rstn;
    t_fall = $realtime;
    $display("# %s: EN falls at %0.1f ns (UP %b DN %b LOCK %b ADV %b, VCTRL %0.4f V)", check, t_fall, UP, DN, LOCK, ADV, VCTRL);
    if (how == FALL_PUMP && UP !== 1'b1 && DN !== 1'b1) fail(check, "no pump pulse when EN fell (bench)");
    if (how == FALL_ADV && ADV !== 1'b1) fail(check, "ADV not high when EN fell (bench)");
    EN = 1'b0;
    #(D_OUT);
    if (t_ref_edge >= t_fall) fail(check, "a REF edge came inside the window (bench)");
    if (!held()) fail(check, "not held 1 ns after EN fell");
    if (LOCK !== 1'b0) fail(check, "LOCK not low 1 ns after EN fell");
    if (ADV !== 1'b0) fail(check, "ADV not low 1 ns after EN fell");
    if (n_pdn != p0 + 1 || n_pre != q0 + 1 || n_rstn != s0 + 1 ||
        t_pdn != t_fall || t_pre != t_fall || t_rstn != t_fall)
      fail(check, "PDN, PRE, RSTN did not return once each, at EN's fall");
    if (CLK !== 1'b0) fail(check, "CLK not low 1 ns after EN fell");
    if (FB !== 1'b0) fail(check, "FB not low 1 ns after EN fell");
    if (UP !== 1'b0 || DN !== 1'b0) fail(check, "UP or DN not low 1 ns after EN fell");
    if (!at_pre()) fail(check, $sformatf("VCTRL %0.4f V, not the precharge, 1 ns after EN fell", VCTRL));
    if (how == FALL_STILL) check_low(check, 200.0);
  endtask

  // EN stays low for t: nothing moves; LOCK stays low; no CLK, FB, UP, DN or ADV rise; VCTRL
  // stays at the precharge.
  task automatic check_low(input string check, input real t);
    int n0, c0, u0, d0, f0, l0, a0;
    n0 = n_ctl(); c0 = n_clk; u0 = n_up; d0 = n_dn; f0 = n_fb; l0 = n_lock_rise; a0 = chk.n_adv;
    pre_watch_on();
    #(t);
    if (n_ctl() != n0 || !held()) fail(check, $sformatf("an output moved with EN low (%0.0f ns)", t));
    if (n_lock_rise != l0 || LOCK !== 1'b0) fail(check, "LOCK rose with EN low");
    if (n_clk != c0 || n_fb != f0) fail(check, $sformatf("CLK or FB ran with EN low (%0d CLK rises)", n_clk - c0));
    if (n_up != u0 || n_dn != d0 || UP !== 1'b0 || DN !== 1'b0) fail(check, "UP or DN pulsed with EN low");
    if (chk.n_adv != a0 || ADV !== 1'b0) fail(check, "ADV pulsed with EN low");
    pre_watch_off(check, "with EN low");
  endtask

  // EN pulses shorter than a REF period release nothing: widths 0.5 to 19.5 ns, each starting
  // 2, 8, 13 or 16.5 ns after a REF rise (no EN edge coincides with a REF edge); a pulse with
  // start + width past 20 ns spans the next REF rise (its first synchroniser stage sets).
  task automatic check_pulses(input string check);
    real w [0:4];
    real p [0:3];
    int  i, j, n0, c0, spans, r0, l0;
    w[0] = 0.5; w[1] = 3.0; w[2] = 9.0; w[3] = 14.0; w[4] = 19.5;
    p[0] = 2.0; p[1] = 8.0; p[2] = 13.0; p[3] = 16.5;
    spans = 0;
    for (i = 0; i < 5; i++)
      for (j = 0; j < 4; j++) begin
        @(posedge REF);
        #(p[j]);
        n0 = n_ctl(); c0 = n_clk; r0 = n_ref_rise; l0 = n_lock_rise;
        pre_watch_on();
        EN = 1'b1;
        #(w[i]);
        EN = 1'b0;
        if (n_ref_rise != r0) spans++;
        repeat (3) @(posedge REF);
        #(D_OUT);
        if (n_ctl() != n0 || !held() || n_clk != c0 || n_lock_rise != l0 || LOCK !== 1'b0)
          fail(check, $sformatf("EN pulse of %0.1f ns, %0.1f ns after a REF rise, released an output", w[i], p[j]));
        pre_watch_off(check, $sformatf("after an EN pulse of %0.1f ns", w[i]));
      end
    $display("# %s: 20 EN pulses, %0d of them over a REF rise", check, spans);
    if (spans == 0) fail(check, "no pulse spanned a REF rise (bench)");
  endtask

  // The model's VCTRL for f (Hz) on its VCO table, by bisection (the table rises with VCTRL)
  function automatic real v_at_f(input real f);
    real lo, hi, m;
    lo = 0.0; hi = dut.vdd;
    if (dut.f_vco(lo) > f || dut.f_vco(hi) < f) return -1.0;
    repeat (60) begin
      m = 0.5 * (lo + hi);
      if (dut.f_vco(m) < f) lo = m; else hi = m;
    end
    return 0.5 * (lo + hi);
  endfunction

  // REF stops (low) with EN high for T_REFLOSS and returns: no output moves from the stop to the
  // end of the relock (no reset), LOCK falls once, by FB's N_FB_LOSS-th rise after REF's last
  // rise, and rises again in the relock, and the loop relocks from REF's first rise within
  //   bound = 2 C (v_lock - v_ret) / I_UP,min + 2 us,
  // from the model's own figures: C = C_P + C2, v_ret the VCTRL that DN has left at REF's return,
  // v_lock the VCO table's VCTRL at 400 MHz, I_UP,min the least UP current between the two;
  // the factor 2 takes the PFD's UP duty, which is at least one half on the mean while FB runs
  // slower than REF (its phase error sweeps 0 to 2 pi a slip), and the 2 us the lock row's time
  // from a start within the start error of 400 MHz.
  task automatic check_refloss(input string check);
    int  n0, k;
    real t_ret, v_ret, v_lock, i_min, i, c, bound;
    int  f0;
    @(negedge REF);
    #(T_REF / 4);
    ref_on = 1'b0;
    n0 = n_ctl();
    f0 = n_lock_fall;
    $display("# %s: REF stops at %0.1f ns (VCTRL %0.4f V)", check, $realtime, VCTRL);
    if (LOCK !== 1'b1) fail(check, "LOCK not high when REF stopped");
    #(T_REFLOSS);
    // LOCK fell once, by FB's N_FB_LOSS-th rise after REF's last rise, and stayed low
    $display("# %s: LOCK fell %0.1f ns after REF's last rise, %0d FB rises after it",
             check, t_lock_fall - t_ref_rise, lock_fall_fb);
    if (n_lock_fall != f0 + 1 || LOCK !== 1'b0)
      fail(check, $sformatf("LOCK fell %0d times while REF was stopped, and is %b", n_lock_fall - f0, LOCK));
    else if (lock_fall_fb > N_FB_LOSS)
      fail(check, $sformatf("LOCK fell %0d FB rises after REF's last rise (at most %0d)", lock_fall_fb, N_FB_LOSS));
    ref_on = 1'b1;
    @(posedge REF);
    t_ret = $realtime;
    lock_arm(t_ret);
    #0.001;
    v_ret = VCTRL;
    if (n_ctl() != n0 || !running()) fail(check, "an output moved while REF was stopped");
    v_lock = v_at_f(400e6);
    if (v_lock < 0.0) begin
      fail(check, "the model's VCO table does not reach 400 MHz: no relock bound");
      bound = 0.0;
    end else begin
      c = dut.c_p + dut.c2;
      i_min = 1.0;
      for (k = 0; k <= 100; k++) begin
        i = dut.i_up(v_ret + (v_lock - v_ret) * k / 100.0);
        if (i < i_min) i_min = i;
      end
      if (i_min <= 0.0) begin
        fail(check, "no UP current between VCTRL at REF's return and the lock point: no relock bound");
        bound = 0.0;
      end else begin
        bound = (2.0 * c * (v_lock - v_ret) / i_min) * 1e9;
        if (bound < 0.0) bound = 0.0;
        bound = bound + 2000.0;
      end
    end
    $display("# %s: REF returns at %0.1f ns; VCTRL %0.4f V (lock point %0.4f V, least UP current %0.3f uA)",
             check, t_ret, v_ret, v_lock, i_min * 1e6);
    lock_judge(check, bound);
    if (n_ctl() != n0) fail(check, "an output moved while the loop relocked");
  endtask

  // Spreading with the loop locked, LOCK high and SSC_EN low: SSC_EN rises mid REF period; from
  // the third REF rise after it (SSC_EN synchronised) one whole profile, 1600 REF periods: 160
  // ADV, and CK has lost 32 CK periods, so CLK rises 8 x 1600 - 32 times (within one: the loop's
  // phase at the two ends). Then 400 REF periods on (k = 400, rising), SSC_EN falls: the
  // run-down to d = 0 in at most 403 REF periods, then no ADV for 400. LOCK never falls.
  task automatic check_spread(input string check);
    int  l0, a0, c0, r0, k0, i, n_adv, n_clk_p;
    bit  up0;
    real fmin, fmax;
    if (LOCK !== 1'b1 || SSC_EN !== 1'b0) fail(check, "not locked with SSC_EN low at the start (bench)");
    l0 = n_lock_fall;
    @(negedge REF);
    #3;
    SSC_EN = 1'b1;
    repeat (3) @(posedge REF);
    c0 = n_clk; a0 = chk.n_adv;
    fmin = 1e9; fmax = 0.0;
    repeat (1600) begin
      @(posedge REF);
      if (f8 < fmin) fmin = f8;
      if (f8 > fmax) fmax = f8;
    end
    n_adv = chk.n_adv - a0;
    n_clk_p = n_clk - c0;
    $display("# %s: one profile: %0d ADV, %0d CLK periods in 1600 REF periods (8 x 1600 - ADV / 5 = %0d); 8-period mean %0.3f to %0.3f MHz at REF rises",
             check, n_adv, n_clk_p, 12800 - n_adv / 5, fmin, fmax);
    if (n_adv != 160) fail(check, $sformatf("%0d ADV in one whole profile, not 160", n_adv));
    if (n_clk_p - (12800 - n_adv / 5) > 1 || n_clk_p - (12800 - n_adv / 5) < -1)
      fail(check, $sformatf("CLK rose %0d times in the profile, not 8 x 1600 - %0d", n_clk_p, n_adv / 5));
    repeat (400) @(posedge REF);
    #(T_REF / 2);
    r0 = chk.n_rise_ref;
    a0 = chk.n_adv;
    k0 = chk.k;
    up0 = chk.up;
    if (k0 < 398 || k0 > 402 || !up0) fail(check, "SSC_EN's fall not at k = 400 rising (bench)");
    SSC_EN = 1'b0;
    for (i = 0; i < 500 && chk.spreading; i++) begin
      @(posedge REF);
      #(1.0);
    end
    $display("# %s: SSC_EN fell at k = %0d rising; stopped %0d REF rises later (k + 5 = %0d), %0d ADV in the run-down",
             check, k0, chk.n_rise_ref - r0, run_down(k0, up0), chk.n_adv - a0);
    if (chk.spreading || chk.n_rise_ref - r0 != run_down(k0, up0))
      fail(check, $sformatf("the run-down took %0d REF periods, not %0d", chk.n_rise_ref - r0, run_down(k0, up0)));
    a0 = chk.n_adv;
    repeat (400) @(posedge REF);
    if (chk.n_adv != a0) fail(check, "ADV after the run-down's stop");
    if (n_lock_fall != l0 || LOCK !== 1'b1) fail(check, "LOCK fell while spreading or at SSC_EN's edges");
  endtask

  // SSC_EN high through a start: the profile starts at LOCK's rise (from d = 0, its first ADV
  // 89 REF periods after it); 400 REF periods on, LOCK has not fallen.
  task automatic check_spread_start(input string check);
    int l0, a0;
    real t_lk;
    l0 = n_lock_fall;
    if (LOCK !== 1'b1 || chk.n_adv != 0 && t_lock_rise < 0.0) fail(check, "not locked (bench)");
    t_lk = t_lock_rise;
    a0 = chk.n_adv;
    repeat (400) @(posedge REF);
    $display("# %s: LOCK rose at %0.1f ns, the first ADV %0.0f REF periods later, %0d ADV in all",
             check, t_lk, (chk.t_first - t_lk) / T_REF, chk.n_adv - a0);
    if (chk.t_first - t_lk > 89 * T_REF + 0.01 || chk.t_first - t_lk < 89 * T_REF - 0.01)
      fail(check, "the first ADV not 89 REF periods after LOCK's rise");
    if (n_lock_fall != l0 || LOCK !== 1'b1) fail(check, "LOCK fell while spreading");
  endtask

  // A start: EN rises 7 ns after a REF rise (mid period, clear of both edges), the release is
  // checked, then the lock within T_LOCK of EN's rise (with lock set).
  task automatic start(input string check, input bit lock, output real t_rel);
    real t_en, t1;
    @(posedge REF);
    #7;
    t_en = $realtime;
    EN = 1'b1;
    check_release(check, 0.0, lock ? ARM_EN : ARM_NONE, t1, t_rel);
    if (lock) lock_judge(check, T_LOCK);
  endtask

  // ------------------------------------------------------------------ LOCK alone
  // Five citclk_ctl instances (syn[g]), each with its own REF (20 ns, rising on the 20 ns grid
  // from 100 ns) and EN (low at 1 ns, high at 90 ns), and FB and WIN from a synthetic divider:
  // a clock at 8 x 50 MHz x (1 + e) whose count c = k mod 8 at its k-th rise sets WIN high at
  // c = 7 and 0 and FB high over c = 0 to 3, as div8; c = 0 first at 101.5 ns (REF inside the
  // window, FB 1.5 ns after REF). Runs alongside the timeline above.
  // With a window of T_REF / 4 and 32 samples in a row, LOCK can rise only while
  // 31 x e x T_REF < T_REF / 4, |e| < 1/124 = 0.806%.
  localparam int  N_SYN = 5;
  localparam int  N_SYN_RUN = 520;    // REF periods a run: 4 passes of the phase at 0.77% (130)
  // Each run's frequency error: at +-0.77% LOCK must rise at each pass of the phase through the
  // window and fall after it; at +-0.85% it must never rise; at +0.05% it must hold, fall by FB's
  // 8th rise after REF stops and stay low through REF's return.
  function automatic real e_syn(input int g);
    case (g)
      0: return 0.0077;  1: return -0.0077;  2: return 0.0085;  3: return -0.0085;
      default: return 0.0005;
    endcase
  endfunction
  localparam real T_SYN0 = 101.5;     // the divider's first count 0 (FB rise), ns
  bit syn_x = 1'b0;                   // set once every syn EN is low
  int syn_done = 0;

  for (genvar g = 0; g < N_SYN; g++) begin : syn
    logic sref = 1'b0, sfb = 1'b0, swin = 1'b0, sen, slock, sadv;
    real  t_ck;
    int   n_rise = 0, n_fall = 0, n_fb = 0, fb_at_ref = 0, fall_fb = -1, n_ref = 0;
    real  t_ref_rise = -1.0, t_fall = -1.0, t_rise = -1.0;
    citclk_ctl u (.REF(sref), .FB(sfb), .EN(sen), .SSC_EN(1'b0), .WIN(swin), .LOCK(slock), .ADV(sadv),
                  .PDN(), .PRE(), .RSTN());
    // SSC_EN low: no ADV ever
    always @(posedge sadv) fail($sformatf("syn e = %+0.2f%%", e_syn(g) * 100), "ADV rose with SSC_EN low");

    always @(posedge sref) begin n_ref++; fb_at_ref = n_fb; t_ref_rise = $realtime; end
    always @(posedge sfb) n_fb++;
    logic was = 1'bx;                 // rises and falls from 0 to 1 and back only
    always @(slock) begin
      if (was === 1'b0 && slock === 1'b1) begin n_rise++; t_rise = $realtime; end
      if (was === 1'b1 && slock === 1'b0) begin n_fall++; t_fall = $realtime; fall_fb = n_fb - fb_at_ref; end
      was = slock;
    end
    always #1 if (syn_x && ($isunknown(slock) || $isunknown(sadv))) begin
      unknown_outputs++;
      if (unknown_outputs <= 20) $display("UNKNOWN at %0.3f ns: syn e = %0.2f%% LOCK %b ADV %b", $realtime, e_syn(g) * 100, slock, sadv);
    end

    // the divider: its k-th clock rise at T_SYN0 + k t_ck, computed from k each time
    initial begin
      int k;
      t_ck = T_REF / 8.0 / (1.0 + e_syn(g));
      k = 0;
      forever begin
        #(T_SYN0 + k * t_ck - $realtime);
        swin = (k % 8 == 7 || k % 8 == 0);
        if (k % 8 == 0) sfb = 1'b1;
        if (k % 8 == 4) sfb = 1'b0;
        k++;
      end
    end

    task automatic ref_cycles(input int n);   // n REF periods, each rising then falling
      repeat (n) begin sref = 1'b1; #(T_REF / 2); sref = 1'b0; #(T_REF / 2); end
    endtask

    initial begin
      string name;
      real   t_next, t_ret;
      int    r0;
      name = $sformatf("syn e = %+0.2f%%", e_syn(g) * 100);
      #1 sen = 1'b0;
      #89 sen = 1'b1;
      #10;                              // 100 ns: REF's first rise
      if (e_syn(g) > 0.008 || e_syn(g) < -0.008) begin
        ref_cycles(N_SYN_RUN);
        $display("# %s: LOCK rose %0d times in %0d REF periods", name, n_rise, N_SYN_RUN);
        if (n_rise != 0) fail(name, $sformatf("LOCK rose %0d times above the detector's limit (first at %0.1f ns)", n_rise, t_rise));
      end else if (e_syn(g) > 0.005 || e_syn(g) < -0.005) begin
        ref_cycles(N_SYN_RUN);
        $display("# %s: LOCK rose %0d times and fell %0d times in %0d REF periods", name, n_rise, n_fall, N_SYN_RUN);
        // at least two whole passes of the phase through the window in 520 periods
        if (n_rise < 2 || n_fall < 2)
          fail(name, $sformatf("LOCK rose %0d and fell %0d times below the detector's limit (2 each at least)", n_rise, n_fall));
      end else begin
        // held: REF stops after 75 periods (LOCK high from about the 34th), for 1 us
        ref_cycles(75);
        if (slock !== 1'b1 || n_fall != 0) fail(name, "LOCK not held high with REF running");
        #(1000.0);
        $display("# %s: REF stopped; LOCK fell %0.1f ns after REF's last rise, %0d FB rises after it",
                 name, t_fall - t_ref_rise, fall_fb);
        if (slock !== 1'b0 || n_fall != 1) fail(name, "LOCK not low once after REF stopped");
        else if (fall_fb > N_FB_LOSS)
          fail(name, $sformatf("LOCK fell %0d FB rises after REF's last rise (at most %0d)", fall_fb, N_FB_LOSS));
        // REF returns with its first rise 5 ps before an FB fall (count 4), the case where the
        // watchdog's flag would fall before the REF side had cleared: the watchdog sees that rise
        // at its third FB fall, 2 FB periods later, before REF's third rise
        t_next = T_SYN0 + 4 * t_ck;
        while (t_next < $realtime + T_REF) t_next = t_next + 8 * t_ck;
        #(t_next - 0.005 - $realtime);
        t_ret = $realtime;
        r0 = n_rise;
        ref_cycles(40);
        $display("# %s: REF returned at %0.3f ns; LOCK rose %0d times in 40 REF periods", name, t_ret, n_rise - r0);
        if (n_rise != r0 || slock !== 1'b0)
          fail(name, $sformatf("LOCK rose within 40 REF periods of REF's return (at %0.3f ns)", t_rise));
      end
      // EN falls: LOCK low 1 ns later, and stays low with REF running
      #(T_REF / 4);
      r0 = n_rise;
      sen = 1'b0;
      #(D_OUT);
      if (slock !== 1'b0) fail(name, "LOCK not low 1 ns after EN fell");
      ref_cycles(40);
      if (slock !== 1'b0 || n_rise != r0) fail(name, "LOCK rose with EN low");
      syn_done++;
    end
  end
  initial #2 syn_x = 1'b1;

  // ------------------------------------------------------------------ spreading alone
  // citclk_ctl (u_sp) on a locked synthetic divider: REF rising every 20 ns from 20 ns, CK at
  // exactly 400 MHz with its count 0 (FB's rise) 1.5 ns after each REF rise, WIN over counts 7
  // and 0 (as div8); sp_win_kill holds WIN low (misses, so LOCK falls), sp_ref_on stops REF
  // (held at its level). The same inputs drive u_spf, a citclk_ssc built with FULL_DEPTH = 1.
  // chk_sp judges u_sp's ADV at every REF rise against the profile (ssc_check). The timeline: two whole
  // profiles (four halves, each count against its sum); SSC_EN falling in a rising half and
  // rising again in the run-down; SSC_EN falling in a falling half: the run-down to d = 0, then
  // no ADV; a new profile from its stop; LOCK falling while spreading (WIN held low), and its
  // return; REF lost in an ADV pulse; EN falling in an ADV pulse. Runs alongside the model's.
  logic sp_ref = 1'b0, sp_fb = 1'b0, sp_win = 1'b0, sp_en, sp_ssc = 1'b0;
  wire  sp_lock, sp_adv, spf_lock, spf_adv;
  bit   sp_ref_on = 1'b1, sp_win_kill = 1'b0, sp_done = 1'b0;
  citclk_ctl u_sp (.REF(sp_ref), .FB(sp_fb), .EN(sp_en), .SSC_EN(sp_ssc), .WIN(sp_win),
                   .LOCK(sp_lock), .ADV(sp_adv), .PDN(), .PRE(), .RSTN());
  citclk_ssc #(.FULL_DEPTH(1'b1)) u_spf (.REF(sp_ref), .FB(sp_fb), .EN(sp_en), .SSC_EN(sp_ssc),
                   .WIN(sp_win), .LOCK(spf_lock), .ADV(spf_adv));
  ssc_check #(.NAME("sp")) chk_sp (.REF(sp_ref), .EN(sp_en), .SSC_EN(sp_ssc), .LOCK(sp_lock), .ADV(sp_adv));

  always begin
    #(T_REF / 2) if (sp_ref_on) sp_ref = 1'b0;
    #(T_REF / 2) if (sp_ref_on) sp_ref = 1'b1;
  end
  initial begin
    int c;
    c = 0;
    forever begin
      #(21.5 + 2.5 * c - $realtime);
      sp_win = (c % 8 == 7 || c % 8 == 0) && !sp_win_kill;
      if (c % 8 == 0) sp_fb = 1'b1;
      if (c % 8 == 4) sp_fb = 1'b0;
      c++;
    end
  end

  // u_spf (FULL_DEPTH): while spf_watch, each ADV rise 5 REF periods (100 ns) after the last
  int  spf_n = 0, spf_bad = 0;
  real spf_t = -1.0;
  bit  spf_watch = 1'b0;
  always @(posedge spf_adv) begin
    if (spf_watch && spf_t >= 0.0 && ($realtime - spf_t > 5 * T_REF + 0.01 || $realtime - spf_t < 5 * T_REF - 0.01)) begin
      spf_bad++;
      if (spf_bad <= 5) fail("sp FULL_DEPTH", $sformatf("ADV %0.3f ns after the last, not 5 REF periods", $realtime - spf_t));
    end
    if (spf_watch) spf_n++;
    spf_t = $realtime;
  end
  always @(spf_adv or spf_lock) #0.01 if (spf_adv === 1'b1 && spf_lock !== 1'b1) fail("sp FULL_DEPTH", "ADV high while LOCK is low");
  always #1 if (syn_x && ($isunknown(sp_lock) || $isunknown(spf_lock) || $isunknown(spf_adv))) begin
    unknown_outputs++;
    if (unknown_outputs <= 20) $display("UNKNOWN at %0.3f ns: sp LOCK %b, FULL_DEPTH LOCK %b ADV %b",
                                        $realtime, sp_lock, spf_lock, spf_adv);
  end

  // the profile's position as the reference has it, to place the timeline's events
  // (read 1 ns after a REF rise, once the reference has stepped), then mid period
  task automatic sp_until_k(input string what, input int k, input bit up);
    int i;
    for (i = 0; i < 4000 && !(chk_sp.k == k && chk_sp.up == up && chk_sp.spreading); i++) begin
      @(posedge sp_ref);
      #(1.0);
    end
    #(T_REF / 2 - 1.0);
    if (!(chk_sp.k == k && chk_sp.up == up)) fail("sp", $sformatf("%s: k = %0d never came", what, k));
  endtask

  // REF rises from SSC_EN's fall mid period, before the step at k, to the stop (the step at
  // k = 0 with SSC_EN low): in a rising half the first two rises still see SSC_EN high (its
  // synchroniser) and step k, k + 1; from k + 2 down to 1 is k + 2 more, and the stop one more:
  // k + 5. In a falling half: k steps down, then the stop: k + 1.
  function automatic int run_down(input int k, input bit up);
    return up ? k + 5 : k + 1;
  endfunction

  real sp_t_lock = -1.0;             // LOCK's latest rise
  always @(posedge sp_lock) if (sp_lock === 1'b1) sp_t_lock = $realtime;

  // LOCK's next rise: the first ADV 89 REF rises after it (the profile from d = 0 with its sum
  // cleared: 16 x 89 x 90 / 2 = 64080 is the first sum to reach 64000)
  task automatic sp_first_adv(input string what);
    real t_lk;
    int i;
    for (i = 0; i < 200 && sp_lock !== 1'b1; i++) #(T_REF);
    t_lk = sp_t_lock;
    for (i = 0; i < 200 && !(sp_adv === 1'b1 && chk_sp.t_adv_rise > t_lk); i++) #(T_REF);
    if (!(sp_adv === 1'b1 && chk_sp.t_adv_rise > t_lk)) begin
      fail("sp", $sformatf("%s: no ADV within 200 REF periods of LOCK's rise", what));
      return;
    end
    $display("# sp: %s: LOCK rose at %0.1f ns, the first ADV %0.0f REF periods later", what, t_lk,
             (chk_sp.t_adv_rise - t_lk) / T_REF);
    if (chk_sp.t_adv_rise - t_lk > 89 * T_REF + 0.01 || chk_sp.t_adv_rise - t_lk < 89 * T_REF - 0.01)
      fail("sp", $sformatf("%s: the first ADV %0.3f ns after LOCK's rise, not 89 REF periods", what, chk_sp.t_adv_rise - t_lk));
  endtask

  // the next rise of ADV, within 200 REF periods; then t into its pulse
  task automatic sp_in_adv(input string what, input real t);
    fork : wait_adv
      begin @(posedge sp_adv); disable wait_adv; end
      begin #(200 * T_REF); disable wait_adv; end
    join
    if (sp_adv !== 1'b1) fail("sp", $sformatf("%s: no ADV within 200 REF periods", what));
    #(t);
  endtask

  initial begin
    int  r0, a0, k0, i;
    #1 sp_en = 1'b0;
    #89 sp_en = 1'b1;
    #5 sp_ssc = 1'b1;                  // SSC_EN high before LOCK: the profile starts at LOCK's rise
    // two whole profiles from LOCK's rise (FULL_DEPTH: an ADV every 5 REF periods throughout)
    for (i = 0; i < 100 && sp_lock !== 1'b1; i++) @(posedge sp_ref);
    spf_watch = 1'b1;
    for (i = 0; i < 3300 && chk_sp.halves < 4; i++) @(posedge sp_ref);
    spf_watch = 1'b0;
    $display("# sp: %0d whole half profiles, %0d ADV (the profile gives %0d); FULL_DEPTH: %0d ADV in %0d REF periods",
             chk_sp.halves, chk_sp.n_adv, chk_sp.n_exp, spf_n, i);
    if (chk_sp.halves != 4) fail("sp", $sformatf("%0d whole half profiles in two profiles' time, not 4", chk_sp.halves));
    if (spf_n < i / 5 - 1) fail("sp FULL_DEPTH", $sformatf("%0d ADV in %0d REF periods", spf_n, i));

    // SSC_EN falls in a rising half (k = 400) and rises again in the run-down (k = 200): the
    // triangle goes on down to 0 and up again
    sp_until_k("SSC_EN's fall in a rising half", 400, 1'b1);
    sp_ssc = 1'b0;
    sp_until_k("SSC_EN's rise in the run-down", 200, 1'b0);
    sp_ssc = 1'b1;
    $display("# sp: SSC_EN fell at k = 400 rising, rose again at k = 200 falling");
    // SSC_EN falls in a falling half (k = 300): down to d = 0 at the profile's slope, stop, no ADV
    sp_until_k("the next rising half", 10, 1'b1);
    sp_until_k("SSC_EN's fall in a falling half", 300, 1'b0);
    k0 = chk_sp.k;
    r0 = chk_sp.n_rise_ref;
    a0 = chk_sp.n_adv;
    sp_ssc = 1'b0;
    for (i = 0; i < 400 && chk_sp.spreading; i++) begin
      @(posedge sp_ref);
      #(1.0);
    end
    $display("# sp: SSC_EN fell at k = %0d falling; stopped %0d REF rises later (k + 1 = %0d), %0d ADV in the run-down",
             k0, chk_sp.n_rise_ref - r0, run_down(k0, 1'b0), chk_sp.n_adv - a0);
    if (chk_sp.spreading || chk_sp.n_rise_ref - r0 != run_down(k0, 1'b0))
      fail("sp", $sformatf("the run-down from k = %0d took %0d REF periods, not %0d", k0, chk_sp.n_rise_ref - r0, run_down(k0, 1'b0)));
    a0 = chk_sp.n_adv;
    repeat (400) @(posedge sp_ref);
    #(1.0);
    if (chk_sp.n_adv != a0 || sp_adv !== 1'b0) fail("sp", "ADV after the run-down's stop");

    // a new profile from its stop: SSC_EN rises (the reference starts again from d = 0)
    sp_ssc = 1'b1;
    sp_until_k("the new profile's k = 500", 500, 1'b1);

    // LOCK falls while spreading (WIN held low: the 4th miss), and comes back: the profile
    // from d = 0, its first ADV 89 REF periods after LOCK's rise
    sp_win_kill = 1'b1;
    for (i = 0; i < 20 && sp_lock === 1'b1; i++) @(posedge sp_ref);
    #(1.0);
    if (sp_lock !== 1'b0 || sp_adv !== 1'b0) fail("sp", "LOCK or ADV not low after WIN's misses");
    a0 = chk_sp.n_adv;
    repeat (20) @(posedge sp_ref);
    #(1.0);
    if (chk_sp.n_adv != a0) fail("sp", "ADV with LOCK low");
    sp_win_kill = 1'b0;
    sp_first_adv("after LOCK's fall");

    // REF lost 5 ns into an ADV pulse: ADV falls with LOCK (the watchdog), never after it
    sp_in_adv("REF's loss", T_REF / 4);
    sp_ref_on = 1'b0;                  // REF stays high
    for (i = 0; i < 100 && sp_lock === 1'b1; i++) #(10.0);
    #(0.1);
    $display("# sp: REF lost in an ADV pulse; LOCK fell %0.1f ns later, ADV %b", i * 10.0, sp_adv);
    if (sp_lock !== 1'b0 || sp_adv !== 1'b0) fail("sp", "LOCK or ADV not low with REF lost");
    #(1000.0);
    sp_ref_on = 1'b1;
    sp_first_adv("after REF's return");

    // EN falls 5 ns into an ADV pulse: ADV and LOCK low at once, in both builds; EN back after
    // 100 ns: the profile from d = 0 again
    sp_in_adv("EN's fall", T_REF / 4);
    sp_en = 1'b0;
    #(D_OUT);
    if (sp_adv !== 1'b0 || sp_lock !== 1'b0 || spf_adv !== 1'b0 || spf_lock !== 1'b0)
      fail("sp", "ADV or LOCK not low 1 ns after EN fell while spreading");
    #(100.0);
    sp_en = 1'b1;
    sp_first_adv("after EN's fall");
    repeat (200) @(posedge sp_ref);
    sp_en = 1'b0;
    #(D_OUT);
    $display("# sp: %0d REF rises judged against the profile, %0d ADV (the profile gives %0d)",
             chk_sp.n_rise_ref, chk_sp.n_adv, chk_sp.n_exp);
    sp_done = 1'b1;
  end

  // ------------------------------------------------------------------ the run
  // The figures, always printed last: failures (each failed check has its own FAIL line) and
  // unknown_outputs (samples with an X or Z on PDN, PRE, RSTN, LOCK, CLK, FB, UP or DN, or on a
  // synthetic run's LOCK).
  task automatic report();
    // the spread checkers' own counts
    failures = failures + chk.fails + chk_sp.fails;
    unknown_outputs = unknown_outputs + chk.unknown + chk_sp.unknown;
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
  endtask

  initial begin
    real t_rel, t1, t2;
    // the model's parameters (tests/ctl_bench.sh gives a model bench run at tt); without them the
    // bench cannot run: its only $fatal
    if (!$test$plusargs("params=")) $fatal(1, "ctl_bench: +params=FILE is not given");
    // The timeline: REF rising every 20 ns while it runs; each EN rise after the datasheet's
    // least 5 us of EN low (T_LOW), except the power-up start, where the model holds VCTRL
    // precharged from time zero as the pll bench's operating point does.
    // S1: power-up. EN is driven low at 1 ns; the outputs hold with no REF edge (REF's first
    // rise comes at 20 ns).
    #1 EN = 1'b0;
    #(D_OUT);
    v_pre = dut.v_start;
    $display("# precharge %0.4f V, VDD %0.3f V (model parameters)", v_pre, dut.vdd);
    if (!held()) fail("power-up", "outputs not held 1 ns after EN went low, before any REF edge");
    if (!at_pre()) fail("power-up", "VCTRL not at the precharge");
    check_x = 1'b1;
    check_low("power-up", 200.0);
    #(210.0 - $realtime);          // EN rises at 210 ns, as in the pll bench: release, lock
    EN = 1'b1;
    check_release("S1 release", 0.0, ARM_EN, t1, t_rel);
    lock_judge("S1 lock", T_LOCK);

    // F1: EN falls mid-lock, REF running; S2: release, then F2 about 300 ns later, mid-acquisition
    // in a pump pulse; S3: release and lock
    check_fall("F1 mid-lock, REF running", FALL_RUN);
    check_low("F1 low", T_LOW);
    start("S2 release", 1'b0, t_rel);
    #(t_rel + 295.0 - $realtime);
    check_fall("F2 mid-acquisition, REF running, in a pump pulse", FALL_PUMP);
    check_low("F2 low", T_LOW);
    start("S3 after F2", 1'b1, t_rel);

    // F3: EN falls mid-lock, REF held still; S4: release, then F4 about 300 ns later,
    // mid-acquisition, REF held still; then the short EN pulses
    check_fall("F3 mid-lock, REF still", FALL_STILL);
    ref_on = 1'b1;
    check_low("F3 low", T_LOW);
    start("S4 release", 1'b0, t_rel);
    #(t_rel + 295.0 - $realtime);
    check_fall("F4 mid-acquisition, REF still", FALL_STILL);
    ref_on = 1'b1;
    check_low("F4 low", 1000.0);
    check_pulses("short EN pulses");
    check_low("pulses low", T_LOW);

    // S5: REF stops while EN is low (held low after a fall), EN rises 200 ns later with REF
    // still stopped; nothing moves for 300 ns, nor at REF's first rise; release at its second.
    @(negedge REF);
    #(T_REF / 4);
    ref_on = 1'b0;
    check_low("S5 REF stopped, EN low", 200.0);
    EN = 1'b1;
    check_release("S5 EN rises with REF stopped", 300.0, ARM_REF, t1, t2);
    lock_judge("S5 lock from REF's first rise", T_LOCK);

    check_refloss("R REF lost with EN high");     // 5 us, then its return: no reset, relock

    // F5: EN falls with REF held still, which stays still through the 5 us of EN low and EN's
    // rise; REF returns 300 ns later: release at its second rise (no flop kept EN's old high).
    check_fall("F5 mid-lock after the relock, REF still", FALL_STILL);
    check_low("F5 low, REF still", T_LOW);
    EN = 1'b1;
    check_release("S6 after F5, EN rises with REF still", 300.0, ARM_REF, t1, t2);
    lock_judge("S6 lock from REF's first rise", T_LOCK);

    // SS: spreading in the model (chk judges ADV at every REF rise against the profile)
    check_spread("SS spreading, locked");
    // F6: EN falls 5 ns into an ADV pulse; S7: EN rises with SSC_EN high: lock, then the profile
    // from d = 0 at LOCK's rise
    SSC_EN = 1'b1;
    repeat (700) @(posedge REF);
    check_fall("F6 while spreading", FALL_ADV);
    check_low("F6 low", T_LOW);
    start("S7 with SSC_EN high", 1'b1, t_rel);
    check_spread_start("S7 spreading from LOCK's rise");
    SSC_EN = 1'b0;

    #100;
    wait (sp_done);
    if (syn_done != N_SYN) fail("syn", $sformatf("%0d of the %0d synthetic runs ended", syn_done, N_SYN));
    report();
    $finish;
  end

  // the timeline must end; if it does not, the figures are still printed
  initial begin
    #(T_END);
    fail("watchdog", "the bench's timeline did not end");
    report();
    $finish;
  end
endmodule

// ssc_check: the spread profile's reference, against which one ctl's ADV is judged at every REF
// rise (bit-true), and ADV's form. From the architecture: the position k steps by one each REF
// period, 0 up to 800 and back, while LOCK and SSC_EN (as sampled at the REF rise two before)
// are high; with SSC_EN low it runs down at the same slope to 0 and stops there; LOCK low (or
// EN low) returns it to 0. Each REF period loses k / 4000 fifths of a CK period: with S the sum
// of 16 k over the REF rises since the profile left its stop (or LOCK rose), an ADV follows the
// rise at which floor(S / 64000) grows. A half profile (k from one end to the other) holds
// floor(S_end / 64000) - floor(S_start / 64000) ADV pulses, to the pulse.
module ssc_check #(parameter NAME = "ctl") (
    input logic REF, EN, SSC_EN, LOCK, ADV
);
  localparam longint M = 64000;
  localparam int     K_TOP = 800;
  localparam real    T_S = 0.5;     // ns after a REF rise at which ADV and LOCK are read

  int     k = 0;                    // the reference's position
  bit     up = 1'b1;
  longint s = 0;                    // the sum of 16 k since the profile left its stop
  bit     h1 = 1'b0, h2 = 1'b0;     // SSC_EN at the last two REF rises
  bit     spreading = 1'b0;         // the reference's profile is away from its stop

  int     fails = 0;                // failed checks (each prints a FAIL line, the first 20)
  int     n_adv = 0;                // ADV's rises
  int     n_exp = 0;                // ADV pulses the reference expects
  int     n_rise_ref = 0;           // REF rises
  real    t_ref_rise = -1.0;
  int     halves = 0;               // whole half profiles judged
  int     seg_len = 0, seg_adv0 = 0;
  longint seg_s0 = 0;
  int     seg_k0 = 0;
  bit     quiet = 1'b0;             // no per-half line (the bench's long runs)

  task automatic fail(input string what);
    fails++;
    if (fails <= 20) $display("FAIL %s at %0.3f ns: %s (k %0d, LOCK %b, SSC_EN %b, ADV %b)",
                              NAME, $realtime, what, k, LOCK, SSC_EN, ADV);
  endtask

  task automatic clear();
    k = 0; up = 1'b1; s = 0; h1 = 1'b0; h2 = 1'b0; spreading = 1'b0;
    seg_len = 0; seg_adv0 = n_adv; seg_s0 = 0; seg_k0 = 0;
  endtask

  always @(negedge EN) clear();

  always @(posedge REF) begin
    bit sp, lk, exp_adv;
    int k_now;
    longint s_prev;
    n_rise_ref++;
    t_ref_rise = $realtime;
    if (EN === 1'b1) begin
      sp = h2; h2 = h1; h1 = (SSC_EN === 1'b1);
      #(T_S);
      if (EN === 1'b1) begin
        lk = (LOCK === 1'b1);
        exp_adv = 1'b0;
        if (!lk) begin
          // LOCK low (or falling at this rise): no ADV, the profile back at 0; a half cut short
          // is not judged
          k = 0; up = 1'b1; s = 0; spreading = 1'b0;
          seg_len = 0; seg_adv0 = n_adv; seg_s0 = 0; seg_k0 = 0;
        end else begin
          k_now = k;
          s_prev = s;
          s = s + 16 * k_now;
          exp_adv = (s / M) != (s_prev / M);
          seg_len++;
          // the next position
          if (k_now == 0) begin
            if (sp) begin k = 1; spreading = 1'b1; end
            else spreading = 1'b0;
            up = 1'b1;
          end else if (up && sp) begin
            k = k_now + 1;
            if (k == K_TOP) up = 1'b0;
          end else begin
            k = k_now - 1;
            up = 1'b0;
          end
          // a half ends at a step with k at either end: its ADV count against its sum
          if (k_now == K_TOP || k_now == 0) begin
            if (seg_len > 1) begin
              if (!quiet)
                $display("# %s: half profile k %0d to %0d, %0d REF periods: %0d ADV, floor(S / M) gives %0d",
                         NAME, seg_k0, k_now, seg_len, n_adv - seg_adv0, s / M - seg_s0 / M);
              if (n_adv - seg_adv0 != s / M - seg_s0 / M)
                fail($sformatf("%0d ADV pulses over the half profile k %0d to %0d, its sum gives %0d",
                               n_adv - seg_adv0, seg_k0, k_now, s / M - seg_s0 / M));
              else if (seg_k0 != k_now) halves++;
            end
            // stopped: the sum starts again from 0 with the next profile
            if (k_now == 0 && !sp) s = 0;
            seg_len = 0; seg_adv0 = n_adv; seg_s0 = s; seg_k0 = k_now;
          end
        end
        if (exp_adv) n_exp++;
        if (ADV !== exp_adv)
          fail($sformatf("ADV %b after the REF rise at %0.1f ns, the profile gives %b", ADV, t_ref_rise, exp_adv));
      end
    end else if (ADV !== 1'b0) begin
      #(T_S);
      if (ADV !== 1'b0) fail("ADV not low at a REF rise with EN low");
    end
  end

  // ADV's form: it rises at a REF rise (from a flop) and falls at the next, one REF period
  // later, unless LOCK's fall cuts it (then with LOCK); it is never high while LOCK is low,
  // nor unknown once EN has been driven.
  real t_adv_rise = -1.0;
  int  r_adv_rise = 0;
  real t_first = -1.0;              // the first ADV rise since EN's last rise
  always @(posedge EN) t_first = -1.0;
  always @(posedge ADV) if (ADV === 1'b1) begin
    n_adv++;
    if (t_first < 0.0) t_first = $realtime;
    t_adv_rise = $realtime;
    r_adv_rise = n_rise_ref;
    if ($realtime - t_ref_rise > 0.01 || t_ref_rise < 0.0) fail("ADV rose away from a REF rise");
  end
  always @(negedge ADV) if (ADV === 1'b0 && t_adv_rise >= 0.0) begin
    #0;
    if (LOCK === 1'b1 || (n_rise_ref == r_adv_rise + 1 && $realtime - t_ref_rise <= 0.01)) begin
      if (n_rise_ref != r_adv_rise + 1 || $realtime - t_ref_rise > 0.01)
        fail($sformatf("ADV fell %0.3f ns after its rise, not at the next REF rise", $realtime - t_adv_rise));
    end
  end
  task automatic adv_vs_lock();
    if (ADV === 1'b1 && LOCK !== 1'b1) fail("ADV high while LOCK is low");
  endtask
  always @(ADV or LOCK) #0.01 adv_vs_lock();
  always #1 adv_vs_lock();
  int unknown = 0;
  bit armed = 1'b0;
  always @(EN) if (EN === 1'b0) armed = 1'b1;
  always #1 if (armed && $isunknown(ADV)) unknown++;
endmodule
