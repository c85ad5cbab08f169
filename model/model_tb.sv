// model_tb: the model bench's runs of citclk_pll (Icarus), one run a +mode=:
//
//   lock    EN low from time zero (VCTRL precharged), rising at 210 ns (mid REF period), as in
//           the pll bench; 10 us (the pll bench's 2.8 us, and room for a loop that locks late,
//           such as the C2 = C_P fault's, to be measured rather than void the bench). Writes every CLK rise (s) to clk.txt and every REF and FB
//           rise to ref.txt and fb.txt; prints the lock time by this bench's transcription of
//           the lock procedure (sv_lock_ns; model/run.tcl checks it against measure/'s own
//           procedure on clk.txt).
//   starts  every start state: VCTRL from 0 to VDD in nv steps (+nv=, default 21), every
//           divider count (8) and each PFD state (both clear, UP set, DN set), each placed
//           mid REF period with EN high and given 20 us. A start has locked once the 8-CLK
//           mean frequency of the lock procedure has stayed inside 396-404 MHz for 1 us (50
//           REF periods, 5 or more of the closed loop's time constants), and ends there; one
//           that has not by 20 us is unlocked. Prints
//           starts, unlocked_starts, and the slowest start's lock time (worst_start_lock_ns,
//           the procedure's last exit from the band).
//   spur    the lock run, held to 6 us; VCTRL sampled every 20 ps over REF rises 4 to 6 us
//           (100 periods), its REF-rate Fourier amplitude A, and
//           spur_dbc = 20 log10(K_VCO A / (2 f_ref)) (architecture: Model).
//   refloss the lock run; REF stops at 3 us for 5 us and returns at 8 us; 10 us more. Writes
//           CLK rises after REF's return to clk_refloss.txt; prints the frequency at REF's
//           return (refloss_fmin_mhz, VCTRL having run down) and the lock time and frequency
//           after it (refloss_lock_ns, refloss_fout_mhz).
//   pm      the continuous-time loop gain at the lock point (f = 400 MHz on the table):
//           L(s) = I_CP K_VCO Z(s) / (N s), I_CP the mean of I_UP and I_DN there, K_VCO the
//           table's slope; prints pm_deg, pm_sampled_deg (less w_c T_ref / 2), fc_mhz,
//           kvco_mhz_per_v, icp_ua, vlock_v, and writes loop_gain.txt (Hz, dB, deg).
`timescale 1ns / 1fs

module model_tb;
  localparam real TREF = 20.0;       // ns
  localparam int  N = 8;

  logic REF = 1'b0, EN = 1'b0;
  bit   ref_on = 1'b1;
  wire  CLK, FB, UP, DN, PDN, PRE, RSTN;
  real  vctrl;

  citclk_pll dut (.REF(REF), .EN(EN), .CLK(CLK), .FB(FB), .UP(UP), .DN(DN),
                  .PDN(PDN), .PRE(PRE), .RSTN(RSTN), .VCTRL(vctrl));

  // REF: rises at every multiple of 20 ns while ref_on
  always begin
    #(TREF / 2) REF = 1'b0;
    #(TREF / 2) if (ref_on) REF = 1'b1;
  end

  // ------------------------------------------------ the lock procedure (measure/measure.tcl
  // meas::lock_ns): at each CLK rise from t_en on, the mean frequency over the last 8 periods;
  // the lock time is the last rise at which it lay outside 396-404 MHz (or the 8th rise).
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
      if (f_last < 396.0 || f_last > 404.0) last_out_ns = $realtime;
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
        if (f_last < 396.0 || f_last > 404.0) last_out_ns = $realtime;
      end
      if (nrise == 8) ring_first_end = $realtime;
      nrise++;
    end
  end

  // the mean has lain inside the band at every rise of the last 1 us
  function automatic bit held_1us();
    real since;
    if (nrise < 9 || f_last < 396.0 || f_last > 404.0) return 1'b0;
    since = (last_out_ns < 0.0) ? ring_first_end : last_out_ns;
    return $realtime - since >= 1000.0;
  endfunction

  // lock time (ns) after t_en, or -1 when the record ends outside the band
  function automatic real lock_result();
    if (nrise < 9) return -1.0;
    if (f_last < 396.0 || f_last > 404.0) return -1.0;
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

  // EN rise at 210 ns, as the pll bench
  task automatic en_start();
    EN = 1'b0;
    #(210.0);
    EN = 1'b1;
    watch_from(210.0);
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
    pm_s_deg = pm_deg - w * TREF * 1e-9 / 2.0 * 180.0 / 3.14159265358979;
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
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: +mode= is not given");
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
        #(10000.0 - 210.0);
        lk = lock_result();
        if (lk < 0.0) $display("sv_lock_ns = unlocked");
        else $display("sv_lock_ns = %.4f", lk);
        $fclose(fd_clk); $fclose(fd_ref); $fclose(fd_fb);
        $finish;
      end
      else if (mode == "spur") begin
        real ar, ai, v, t, w, a, k_lock;
        int n;
        en_start();
        #(4000.0 - 210.0);
        ar = 0.0; ai = 0.0; n = 0;
        w = 2.0 * 3.14159265358979 / TREF;        // rad/ns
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
        $display("spur_dbc = %.4f", 20.0 * $log10(k_lock * a / (2.0 * 50e6)));
        $finish;
      end
      else if (mode == "refloss") begin
        real fmin;
        en_start();
        #(3000.0 - 210.0);
        @(posedge REF); #1;
        ref_on = 1'b0;
        #(4800.0);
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
        #(9500.0);
        mean_freq_window($realtime, $realtime + 500.0);
        #(500.0);
        lk = lock_result();
        if (lk < 0.0) $display("refloss_lock_ns = unlocked");
        else $display("refloss_lock_ns = %.4f", lk);
        $display("refloss_fout_mhz = %.4f", mean_freq());
        $fclose(fd_clk);
        $finish;
      end
      else if (mode == "starts") begin
        int nv, kv, kd, ks, unlocked, total, tw;
        real v0, worst;
        if (!$value$plusargs("nv=%d", nv)) nv = 21;
        EN = 1'b1;
        #(100.0);
        unlocked = 0; total = 0; worst = 0.0;
        for (kv = 0; kv < nv; kv++)
          for (kd = 0; kd < 8; kd++)
            for (ks = 0; ks < 3; ks++) begin
              v0 = dut.vdd * kv / (nv - 1);
              @(posedge REF); #(TREF / 2);
              dut.set_state(v0, kd, ks);
              watch_from($realtime);
              // the start ends once the mean has stayed inside the band for 1 us, else at 20 us
              for (tw = 0; tw < 200 && !held_1us(); tw++) #(100.0);
              lk = lock_result();
              total++;
              if (!held_1us()) begin
                unlocked++;
                $display("# unlocked start: VCTRL %.3f V, divider %0d, pfd %0d (lock %.1f ns, last %.2f MHz)",
                         v0, kd, ks, lk, f_last);
              end else if (lk > worst) worst = lk;
            end
        $display("starts = %0d", total);
        $display("unlocked_starts = %0d", unlocked);
        $display("worst_start_lock_ns = %.4f", worst);
        $finish;
      end
      else $fatal(1, "model_tb: unknown mode %s", mode);
  end
endmodule
