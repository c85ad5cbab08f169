// model_tb: the model bench's runs of citclk_pll, one run a +mode= (pm, lock, starts, spur, refloss, ssc, deep).
`timescale 1ns / 1fs

module model_tb;
  localparam int  N = 8;
  // REF's period (ns): 20 (50 MHz), or +fref_khz= for the reference range's runs; the lock band
  // is 8 x REF within 1% (MHz)
  real  tref = 0.0, f_lo, f_hi;

  logic REF = 1'b0, EN = 1'b0, SSC_EN = 1'b0;
  bit   ref_on = 1'b1;
  wire  CLK, FB, UP, DN, PDN, PRE, RSTN, WIN, LOCK, ADV;
  real  vctrl;

  // +mode=deep: the ctl's profile frozen at full depth, in this bench's own build alone
  // (model/run.tcl compiles it apart with -DFULL_DEPTH); the product's default is 0
  citclk_pll dut (.REF(REF), .EN(EN), .SSC_EN(SSC_EN), .CLK(CLK), .FB(FB), .UP(UP), .DN(DN),
                  .PDN(PDN), .PRE(PRE), .RSTN(RSTN), .WIN(WIN), .LOCK(LOCK), .ADV(ADV), .VCTRL(vctrl));
`ifdef FULL_DEPTH
  defparam dut.u_ctl.u_ssc.FULL_DEPTH = 1'b1;
`endif

  // REF: rises at every multiple of tref while ref_on
  always begin
    wait (tref > 0.0);
    #(tref / 2) REF = 1'b0;
    #(tref / 2) if (ref_on) REF = 1'b1;
  end

  // ------------------------------------------------ the lock procedure (measure/measure.tcl
  // meas::lock_ns): at each CLK rise from t_en on, the mean frequency over the last 8 periods;
  // the lock time is the last rise at which it lay outside the band (or the 8th rise).
  real ring [0:8];
  real ring_first_end;
  int  nrise;
  real t_en_ns, last_out_ns, f_last;
  bit  watch = 1'b0;
  int  fd_clk = 0;

  bit  fb_only;           // +fb_only: the model makes no CLK edges; the procedure reads FB
  task automatic watch_from(input real t);
    t_en_ns = t; nrise = 0; last_out_ns = -1.0; f_last = 0.0; watch = 1'b1;
  endtask

  // With +fb_only the same procedure at every FB rise (every 8th CLK rise), where the mean
  // over the last 8 CLK periods is 8 / the FB period.
  real fb_prev;
  always @(posedge FB) if (fb_only && watch && $realtime >= t_en_ns) begin
    if (nrise >= 8) begin
      f_last = 8.0 / ($realtime - fb_prev) * 1e3;
      if (f_last < f_lo || f_last > f_hi) last_out_ns = $realtime;
      if (nrise == 8) ring_first_end = $realtime;
    end
    fb_prev = $realtime;
    nrise = nrise + 8;
  end

  always @(posedge CLK) if (!fb_only) begin
    if (fd_clk != 0) $fdisplay(fd_clk, "%.15e", $realtime * 1e-9);
    if (watch && $realtime >= t_en_ns) begin
      ring[nrise % 9] = $realtime;
      if (nrise >= 8) begin
        f_last = 8.0 / ($realtime - ring[(nrise - 8) % 9]) * 1e3;   // MHz
        if (f_last < f_lo || f_last > f_hi) last_out_ns = $realtime;
      end
      if (nrise == 8) ring_first_end = $realtime;
      nrise++;
    end
  end

  // the mean has lain inside the band at every rise of the last 1 us
  function automatic bit held_1us();
    real since;
    if (nrise < 9 || f_last < f_lo || f_last > f_hi) return 1'b0;
    since = (last_out_ns < 0.0) ? ring_first_end : last_out_ns;
    return $realtime - since >= 1000.0;
  endfunction

  // lock time (ns) after t_en, or -1 when the record ends outside the band
  function automatic real lock_result();
    if (nrise < 9) return -1.0;
    if (f_last < f_lo || f_last > f_hi) return -1.0;
    if (last_out_ns < 0.0) return ring_first_end - t_en_ns;
    return last_out_ns - t_en_ns;
  endfunction

  int fd_ref = 0, fd_fb = 0;
  always @(posedge REF) if (fd_ref != 0) $fdisplay(fd_ref, "%.15e", $realtime * 1e-9);
  always @(posedge FB)  if (fd_fb != 0)  $fdisplay(fd_fb, "%.15e", $realtime * 1e-9);

  // mean CLK frequency (MHz) over [a, b] ns from the CLK rises inside it
  real m_first, m_last;
  int  m_n;
  bit  m_on = 1'b0;
  real m_a, m_b;
  always @(posedge CLK) if (m_on && $realtime >= m_a && $realtime <= m_b) begin
    if (m_n == 0) m_first = $realtime;
    m_last = $realtime;
    m_n++;
  end
  task automatic mean_freq_window(input real a, input real b);
    m_a = a; m_b = b; m_n = 0; m_on = 1'b1;
  endtask
  function automatic real mean_freq();
    if (m_n < 2) return 0.0;
    return (m_n - 1) / (m_last - m_first) * 1e3;
  endfunction

  // EN low from time zero (VCTRL precharged), rising mid REF period: at 210 ns at 50 MHz, as
  // the pll bench
  real t_en;
  task automatic en_start();
    t_en = 10.5 * tref;
    EN = 1'b0;
    #(t_en);
    EN = 1'b1;
    watch_from(t_en);
  endtask

  // ------------------------------------------------ LOCK
  // its first rise after t_lk0 (ns, -1 while none), and the times it fell after rising
  real t_lk0 = 1e30, lock_rise = -1.0;
  int  lock_falls = 0;
  always @(posedge LOCK) if ($realtime >= t_lk0 && lock_rise < 0.0) lock_rise = $realtime;
  always @(negedge LOCK) if ($realtime >= t_lk0 && lock_rise >= 0.0) lock_falls++;
  task automatic lock_watch_from(input real t);
    t_lk0 = t; lock_rise = -1.0; lock_falls = 0;
  endtask

  // A LOCK rise is false when the 8-period mean frequency at the last counted rise lies outside
  // the band (review DR-10: its rise is judged, with the detector cleared at each start).
  int  false_locks = 0;
  always @(posedge LOCK) if (watch && (nrise < 9 || f_last < f_lo || f_last > f_hi)) begin
    false_locks++;
    $display("# false LOCK at %.1f ns: %.3f MHz over the last 8 periods", $realtime, f_last);
  end

  // the lock detector alone back to the state EN low leaves it in, the sequencer untouched
  // (forcing the detector's EN port would force EN itself: Icarus joins a port to its net)
  task automatic clear_detector();
    dut.u_ctl.u_ssc.win_s1 = 1'b0; dut.u_ctl.u_ssc.win_s2 = 1'b0;
    dut.u_ctl.u_ssc.ref_tog = 1'b0;
    dut.u_ctl.u_ssc.hits = '0; dut.u_ctl.u_ssc.misses = '0; dut.u_ctl.u_ssc.lock_r = 1'b0;
    dut.u_ctl.u_ssc.t1 = 1'b0; dut.u_ctl.u_ssc.t2 = 1'b0; dut.u_ctl.u_ssc.t3 = 1'b0;
    dut.u_ctl.u_ssc.wd = '0; dut.u_ctl.u_ssc.back = '0; dut.u_ctl.u_ssc.lost_f = 1'b0;
    dut.u_ctl.u_ssc.busy = 1'b0;
  endtask

  // ------------------------------------------------ the loop gain
  real pm_deg, pm_s_deg, fc_hz, kvco, icp, vlock;
  function automatic real v_at_f(input real f);
    int k;
    for (k = 1; k < dut.tn[0]; k++)
      if (dut.ty[0][k] >= f && dut.ty[0][k-1] < f)
        return dut.tx[0][k-1] + (f - dut.ty[0][k-1]) * (dut.tx[0][k] - dut.tx[0][k-1])
               / (dut.ty[0][k] - dut.ty[0][k-1]);
    $fatal(1, "model_tb: the VCO table does not reach %.1f MHz", f * 1e-6);
  endfunction

  // |L(jw)| and its phase (deg), with the filter's measured R_P, C_P, C2
  task automatic loop_gain(input real w, output real mag, output real ph);
    real c, wz, wp, zre, zim, num, den;
    c = dut.c_p + dut.c2;
    wz = 1.0 / (dut.r_p * dut.c_p);
    wp = c / (dut.r_p * dut.c_p * dut.c2);
    // |Z| = sqrt(1 + (w/wz)^2) / (w C sqrt(1 + (w/wp)^2)); L = I_CP K_VCO Z / (N s)
    mag = icp * kvco * $sqrt(1.0 + (w / wz) ** 2) / (w * c * $sqrt(1.0 + (w / wp) ** 2)) / (N * w);
    ph = -180.0 + ($atan(w / wz) - $atan(w / wp)) * 180.0 / 3.14159265358979;
  endtask

  task automatic run_pm();
    real lo, hi, w, mag, ph, f;
    int fd, k;
    vlock = v_at_f(400e6);
    kvco = dut.k_vco(vlock);
    icp = 0.5 * (dut.i_up(vlock) + dut.i_dn(vlock));
    // |L| falls monotonically in w: bisect for |L| = 1 between 1 kHz and 1 GHz (rad/s x 2 pi)
    lo = 2.0 * 3.14159265358979 * 1e3;
    hi = 2.0 * 3.14159265358979 * 1e9;
    for (k = 0; k < 200; k++) begin
      w = $sqrt(lo * hi);
      loop_gain(w, mag, ph);
      if (mag > 1.0) lo = w; else hi = w;
    end
    loop_gain(w, mag, ph);
    fc_hz = w / (2.0 * 3.14159265358979);
    pm_deg = 180.0 + ph;
    pm_s_deg = pm_deg - w * tref * 1e-9 / 2.0 * 180.0 / 3.14159265358979;   // the pfd's sampling, w_c T_ref / 2
    fd = $fopen("loop_gain.txt", "w");
    $fdisplay(fd, "f_hz mag_db phase_deg");
    for (k = 0; k <= 160; k++) begin
      f = 10.0 ** (4.0 + k * 0.025);     // 10 kHz to 100 MHz
      loop_gain(2.0 * 3.14159265358979 * f, mag, ph);
      $fdisplay(fd, "%.6e %.6f %.6f", f, 20.0 * $log10(mag), ph);
    end
    $fclose(fd);
    $display("pm_deg = %.4f", pm_deg);
    $display("pm_sampled_deg = %.4f", pm_s_deg);
    $display("fc_mhz = %.4f", fc_hz * 1e-6);
    $display("kvco_mhz_per_v = %.2f", kvco * 1e-6);
    $display("icp_ua = %.4f", icp * 1e6);
    $display("vlock_v = %.5f", vlock);
  endtask

  // ------------------------------------------------ the runs
  string mode;
  initial begin
    real lk;
    int fk;
    tref = 20.0;
    if ($value$plusargs("fref_khz=%d", fk)) tref = 1e6 / fk;
    f_hi = 8e3 / tref * 1.01;
    f_lo = 8e3 / tref * 0.99;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: +mode= is not given");
    // EN falls once at time 0, after every process waits on it (#0), so that every flop's
    // asynchronous clear takes it: EN's low from its declaration is no event, and a clock gate's
    // latch is unknown until its flops are cleared
    EN = 1'b1;
    #0 EN = 1'b0;
    fb_only = $test$plusargs("fb_only");
    if (fb_only && mode != "starts") $fatal(1, "model_tb: +fb_only serves the starts alone");
    if (mode == "pm") begin
        #1;
        run_pm();
        $finish;
      end
      else if (mode == "lock") begin
        fd_clk = $fopen("clk.txt", "w");
        fd_ref = $fopen("ref.txt", "w");
        fd_fb = $fopen("fb.txt", "w");
        en_start();
        lock_watch_from(t_en);
        #(10000.0 - t_en);
        lk = lock_result();
        if (lk < 0.0) $display("sv_lock_ns = unlocked");
        else $display("sv_lock_ns = %.4f", lk);
        // LOCK: its first rise after EN's, and how often it fell after that in the record
        if (lock_rise < 0.0) $display("lock_flag_ns = none");
        else $display("lock_flag_ns = %.4f", lock_rise - t_en);
        $display("lock_flag_falls = %0d", lock_falls);
        $fclose(fd_clk); $fclose(fd_ref); $fclose(fd_fb);
        $finish;
      end
      else if (mode == "spur") begin
        real ar, ai, v, t, w, a, k_lock;
        int n;
        en_start();
        #(4000.0 - t_en);
        ar = 0.0; ai = 0.0; n = 0;
        w = 2.0 * 3.14159265358979 / tref;        // rad/ns
        repeat (100000) begin                      // 2 us in 20 ps samples
          dut.advance();
          t = $realtime;
          v = vctrl;
          ar += v * $cos(w * t); ai += v * $sin(w * t);
          n++;
          #0.02;
        end
        a = 2.0 * $sqrt(ar * ar + ai * ai) / n;   // amplitude of the REF-rate component, V
        k_lock = dut.k_vco(v_at_f(400e6));
        $display("spur_vctrl_uv = %.6f", a * 1e6);
        // the filter's REF-rate ripple A through K_VCO: sidebands 20 log10(K_VCO A / (2 f_ref))
        $display("spur_dbc = %.4f", 20.0 * $log10(k_lock * a / (2.0 * 1e9 / tref)));
        $finish;
      end
      else if (mode == "refloss") begin
        real fmin, t_stop;
        int nfb;
        en_start();
        lock_watch_from(t_en);
        #(4000.0 - t_en);
        // REF stops once LOCK is high (at 4 us, or up to 20 us later for a loop that locks
        // slowly, as with a planted filter fault): the run judges LOCK's fall, not its rise
        for (nfb = 0; nfb < 200 && LOCK !== 1'b1; nfb++) #(100.0);
        @(posedge REF);
        t_stop = $realtime;
        #1;
        ref_on = 1'b0;
        if (!LOCK) $display("refloss_lock_at_stop = 0");
        else begin
          // the FB period after REF's last rise in which LOCK falls: 1 + the FB rises between
          nfb = 1;
          fork
            begin : count_fb
              forever @(posedge FB) nfb++;
            end
            begin
              @(negedge LOCK);
              disable count_fb;
            end
          join
          $display("refloss_lock_fall_fb = %0d", nfb);
          $display("refloss_lock_fall_ns = %.4f", $realtime - t_stop);
          #(t_stop + 1.0 + 4800.0 - $realtime);
        end
        mean_freq_window($realtime, $realtime + 200.0);
        #(200.0);
        fmin = mean_freq();
        // REF returns: its first rise is the start of the lock time
        ref_on = 1'b1;
        $display("refloss_fmin_mhz = %.4f", fmin);
        @(posedge REF);
        fd_clk = $fopen("clk_refloss.txt", "w");
        $fdisplay(fd_clk, "# REF returns at %.6e", $realtime * 1e-9);
        watch_from($realtime);
        lock_watch_from($realtime);
        #(9500.0);
        mean_freq_window($realtime, $realtime + 500.0);
        #(500.0);
        lk = lock_result();
        if (lk < 0.0) $display("refloss_lock_ns = unlocked");
        else $display("refloss_lock_ns = %.4f", lk);
        $display("refloss_fout_mhz = %.4f", mean_freq());
        if (lock_rise < 0.0) $display("refloss_lock_flag_ns = none");
        else $display("refloss_lock_flag_ns = %.4f", lock_rise - t_lk0);
        $fclose(fd_clk);
        $finish;
      end
      else if (mode == "starts") begin
        int nv, kv, kd, ks, unlocked, total, tw, no_flag, false_starts, fl0;
        real v0, worst;
        if (!$value$plusargs("nv=%d", nv)) nv = 21;
        EN = 1'b1;
        #(100.0);
        unlocked = 0; total = 0; worst = 0.0; no_flag = 0; false_starts = 0;
        for (kv = 0; kv < nv; kv++)
          for (kd = 0; kd < 8; kd++)
            for (ks = 0; ks < 3; ks++) begin
              v0 = dut.vdd * kv / (nv - 1);
              @(posedge REF); #(tref / 2);
              watch = 1'b0;
              clear_detector();
              dut.set_state(v0, kd, ks);
              watch_from($realtime);
              lock_watch_from($realtime);
              fl0 = false_locks;
              // the start ends once the mean has stayed inside the band for 1 us and LOCK is
              // high, else at 20 us
              for (tw = 0; tw < 200 && !(held_1us() && LOCK); tw++) #(100.0);
              lk = lock_result();
              total++;
              if (lock_rise < 0.0) no_flag++;
              if (false_locks != fl0) false_starts++;
              if (!held_1us()) begin
                unlocked++;
                $display("# unlocked start: VCTRL %.3f V, divider %0d, pfd %0d (lock %.1f ns, last %.2f MHz)",
                         v0, kd, ks, lk, f_last);
              end else if (lk > worst) worst = lk;
            end
        $display("starts = %0d", total);
        $display("unlocked_starts = %0d", unlocked);
        $display("worst_start_lock_ns = %.4f", worst);
        $display("false_lock_starts = %0d", false_starts);
        $display("starts_without_lock_flag = %0d", no_flag);
        $finish;
      end
      else if (mode == "ssc") begin
        // The spread over three whole profiles: lock from EN, LOCK's rise, 1 us more, then 24 us
        // unspread (the carrier's reference), then SSC_EN rises mid REF period; three whole
        // profiles and half of a fourth later (its deepest point) SSC_EN falls mid REF period,
        // and the profile runs down to d = 0 at its own slope (800 REF periods), then 4 us more.
        // clk_ssc.txt holds every CLK rise from the unspread window on; the times printed mark
        // the windows (ns).
        real t_u, t_on, t_off, t_end;
        int n_adv;
        en_start();
        lock_watch_from(t_en);
        for (n_adv = 0; n_adv < 200 && LOCK !== 1'b1; n_adv++) #(100.0);
        if (LOCK !== 1'b1) begin
          $display("ssc_lock = none");
          $finish;
        end
        #(1000.0);
        t_u = $realtime;
        fd_clk = $fopen("clk_ssc.txt", "w");
        #(24000.0);
        // SSC_EN rises half a REF period after a REF rise
        @(posedge REF); #(tref / 2);
        t_on = $realtime;
        SSC_EN = 1'b1;
        n_adv = 0;
        fork
          begin : count_adv
            forever @(posedge ADV) n_adv++;
          end
        join_none
        #(3.5 * 1600 * tref);
        t_off = $realtime;
        SSC_EN = 1'b0;
        #(800 * tref + 4000.0);
        t_end = $realtime;
        disable count_adv;
        $fclose(fd_clk);
        fd_clk = 0;
        $display("ssc_t_unspread_ns = %.4f", t_u);
        $display("ssc_t_on_ns = %.4f", t_on);
        $display("ssc_t_off_ns = %.4f", t_off);
        $display("ssc_t_end_ns = %.4f", t_end);
        $display("ssc_tref_ns = %.6f", tref);
        $display("ssc_adv = %0d", n_adv);
        $display("ssc_lock_falls = %0d", lock_falls);
        $display("ssc_lock_at_end = %0d", LOCK);
        $finish;
      end
      else if (mode == "deep") begin
        // The deepest pattern (the ctl built with FULL_DEPTH: an ADV every 5 REF periods once
        // LOCK is high): SSC_EN high from EN on, 8 us; VCTRL at every REF rise and the ADV rises
        // to deep.txt, CLK's rises to clk_deep.txt.
        int fd;
        en_start();
        SSC_EN = 1'b1;
        lock_watch_from(t_en);
        fd_clk = $fopen("clk_deep.txt", "w");
        fd = $fopen("deep.txt", "w");
        $fdisplay(fd, "# REF rises: time (s), VCTRL (V); ADV rises: adv time (s)");
        fork
          begin : log_deep
            fork
              forever @(posedge REF) begin dut.advance(); $fdisplay(fd, "%.15e %.9f", $realtime * 1e-9, vctrl); end
              forever @(posedge ADV) $fdisplay(fd, "adv %.15e", $realtime * 1e-9);
            join
          end
        join_none
        #(8000.0 - t_en);
        disable log_deep;
        $fclose(fd); $fclose(fd_clk);
        fd_clk = 0;
        $display("deep_lock_falls = %0d", lock_falls);
        if (lock_rise < 0.0) $display("deep_lock_flag_ns = none");
        else $display("deep_lock_flag_ns = %.4f", lock_rise - t_en);
        $finish;
      end
      else $fatal(1, "model_tb: unknown mode %s", mode);
  end
endmodule
