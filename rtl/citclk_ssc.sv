// citclk_ssc: citclk's lock detector, and the spread profile whose accumulator steps psel by ADV.
module citclk_ssc #(
    // 1 freezes the profile at full depth (d = 0.005, an ADV every 5 REF periods) while LOCK
    // and SSC_EN are high: set only in the deepest-pattern run's own build, never in the product
    parameter bit FULL_DEPTH = 1'b0
) (
    input  logic REF,   // 50 MHz reference
    input  logic FB,    // div8's output, CLK / 8
    input  logic EN,    // asynchronous enable: low clears the detector and the modulator
    input  logic SSC_EN,// high spreads CLK down by 0.5%; asynchronous, synchronised to REF here
    input  logic WIN,   // div8's window: high from one CK period before FB's rise to one after
    output logic LOCK,  // high while CLK is locked
    output logic ADV    // one REF period high at each accumulator overflow: psel's step
);

  localparam int N_HIT  = 32;  // consecutive REF rises inside the window that raise LOCK
  localparam int N_MISS = 4;   // consecutive REF rises outside it that lower LOCK
  // FB periods with no new REF rise seen, after which the watchdog lowers LOCK. The last REF
  // rise is seen at the third FB fall after it (t1, t2, then t2 against t3), so the flag rises
  // at the (N_WD + 3)-th FB fall: inside the 7th FB period after REF's last rise, one short of
  // the 8 allowed.
  localparam int N_WD   = 4;
  // REF rises seen after a loss before the watchdog's flag falls: the REF domain clears lock_r
  // only at the third REF rise after REF's return (lost_r1 and lost_r2 kept the low they had
  // before the stop), and the third rise is seen in the FB domain at least two FB falls after
  // it, so LOCK cannot pulse however fast FB runs.
  localparam int N_BACK = 3;

  // ---- REF domain
  // WIN sampled at each REF rise, then once more: WIN moves freely against REF while the loop
  // acquires, so the first flop may go metastable and only the second is read.
  logic win_s1, win_s2;
  logic ref_tog;                 // toggles at every REF rise: the watchdog's sign of life
  logic lost_r1, lost_r2;        // the watchdog's flag, synchronised into REF
  logic [5:0] hits;              // consecutive samples inside the window, held at N_HIT
  logic [2:0] misses;            // consecutive samples outside it, held at N_MISS
  logic lock_r;
  logic lock_d;                  // lock_r's next value, which the modulator reads too
  logic lost_f;                  // the watchdog's flag (FB domain)

  always_ff @(posedge REF or negedge EN)
    if (!EN) begin
      win_s1 <= 1'b0; win_s2 <= 1'b0; ref_tog <= 1'b0; lost_r1 <= 1'b0; lost_r2 <= 1'b0;
    end else begin
      win_s1 <= WIN; win_s2 <= win_s1; ref_tog <= ~ref_tog; lost_r1 <= lost_f; lost_r2 <= lost_r1;
    end

  // The counts and lock_r hold still once locked (every sample a hit, hits at N_HIT, misses 0),
  // so their clock is gated then: a latch open while REF is low passes the enable, and REF AND
  // the latch's output clocks them, so that no REF high is ever cut short. The enable is taken
  // from the state that the next REF rise would act on.
  logic det_en, det_en_l, ref_det;
  assign det_en = lost_r2 | ~win_s2 | (hits != 6'(N_HIT)) | (misses != '0);
  always_latch if (!REF) det_en_l = det_en;
  assign ref_det = REF & det_en_l;

  always_ff @(posedge ref_det or negedge EN)
    if (!EN) begin
      hits <= '0; misses <= '0;
    end else if (lost_r2) begin
      // REF was lost: start the count again once it is back
      hits <= '0; misses <= '0;
    end else if (win_s2) begin
      misses <= '0;
      if (hits != N_HIT) hits <= hits + 1'b1;
    end else begin
      hits <= '0;
      if (misses != N_MISS) misses <= misses + 1'b1;
    end

  // LOCK rises at the N_HIT-th hit in a row and falls at the N_MISS-th miss in a row, or when
  // REF was lost
  always_comb
    if (lost_r2)     lock_d = 1'b0;
    else if (win_s2) lock_d = (hits == N_HIT - 1) ? 1'b1 : lock_r;
    else             lock_d = (misses == N_MISS - 1) ? 1'b0 : lock_r;

  always_ff @(posedge ref_det or negedge EN)
    if (!EN) lock_r <= 1'b0;
    else     lock_r <= lock_d;

  // ---- REF domain: the spread profile and its accumulator
  // Down-spread by d, a triangle from 0 to 0.005 and back in 1600 REF periods: the divider must
  // lose 8 d of a CK period each REF period, 40 d fifths, and psel moves CK one fifth earlier
  // per ADV. The profile position k steps by one each REF period, 0 up to 800 and back, so
  //   d = 0.005 k / 800,  and the fraction to lose each REF period is  40 d = k / 4000 (0 to 0.2).
  // A first-order accumulator of modulus M = 64000 (16 bits) adds 16 k each REF period and sends
  // ADV at each overflow: exactly k / 4000 per period at every k, the peak's 0.2 too (12800 =
  // M / 5: an ADV every 5 REF periods), which no binary modulus gives (0.2 x 2^16 is not whole).
  // M and every step are multiples of 16, so the sum's four low bits stay 0 and synthesis keeps
  // no flop for them. Over one profile the steps add to 16 x 640000 = 160 M: 160 fifths, 32 CK
  // periods in 1600 x 8, the mean d of 0.0025.
  localparam int M_ACC = 64000;
  localparam int K_TOP = 800;    // the profile's peak, d = 0.005
  logic ssc_s1, ssc_s2;          // SSC_EN synchronised to REF (it may change at any time)
  logic [9:0]  k;                // the profile position, 0 to K_TOP
  logic        up;               // k rises (the profile's first half)
  logic [15:0] acc;              // the accumulator, 0 to M_ACC - 1
  logic [16:0] sum;              // acc + 16 k, at most 63999 + 12800 < 2^17
  logic        ovf;              // the sum reaches M: one fifth to lose
  logic        adv_q;            // ADV's flop

  assign sum = {1'b0, acc} + {3'b0, k, 4'b0};
  assign ovf = sum >= 17'(M_ACC);

  always_ff @(posedge REF or negedge EN)
    if (!EN) begin
      ssc_s1 <= 1'b0; ssc_s2 <= 1'b0;
    end else begin
      ssc_s1 <= SSC_EN; ssc_s2 <= ssc_s1;
    end

  // The profile is idle at d = 0 with SSC_EN low (k 0, rising, the accumulator and ADV clear),
  // and stays so at every REF rise whether LOCK is high or low, so its 24 flops are clocked
  // only while it runs or SSC_EN is high: a clock gate as the detector's.
  logic mod_en, mod_en_l, ref_mod;
  assign mod_en = ssc_s2 | (k != '0) | ~up | (acc != '0) | adv_q;
  always_latch if (!REF) mod_en_l = mod_en;
  assign ref_mod = REF & mod_en_l;

  always_ff @(posedge ref_mod or negedge EN)
    if (!EN) begin
      k <= '0; up <= 1'b1; acc <= '0; adv_q <= 1'b0;
    end else if (!lock_d) begin
      // LOCK low, or falling at this REF rise: no ADV from this rise on, and the profile resets
      // to d = 0 with the accumulator cleared, so that it starts again from d = 0 (no frequency
      // step) once LOCK is back; psel keeps the phase it has
      k <= '0; up <= 1'b1; acc <= '0; adv_q <= 1'b0;
    end else begin
      // this REF period's step, from the position k now
      acc   <= ovf ? 16'(sum - 17'(M_ACC)) : sum[15:0];
      adv_q <= ovf;
      // the next position
      if (FULL_DEPTH && ssc_s2) begin
        k <= 10'(K_TOP); up <= 1'b0;           // frozen at the peak (the deepest-pattern build)
      end else if (k == 0) begin
        // d = 0: the profile starts (or goes on) rising while SSC_EN is high; otherwise it
        // stays stopped, its accumulator cleared as after EN
        if (ssc_s2) k <= 10'd1;
        else        acc <= '0;
        up <= 1'b1;
      end else if (up && ssc_s2) begin
        k <= k + 1'b1;                         // the rising half, to the peak
        if (k == K_TOP - 1) up <= 1'b0;
      end else begin
        // the falling half, or SSC_EN low: down to d = 0 at the profile's own slope, so that
        // a mode change is never a frequency step; SSC_EN back high meanwhile lets the triangle
        // go on from d = 0
        k <= k - 1'b1;
        up <= 1'b0;
      end
    end

  // ADV is the flop's pulse, one REF period from rise to rise. The flop rises only where lock_r
  // stays high, and LOCK's asynchronous fall (the watchdog, REF lost) cuts it at once, so ADV
  // is never high while LOCK is low.
  assign ADV = adv_q & ~lost_f;

  // ---- FB domain: the watchdog. When REF stops the pfd holds DN and FB runs on at the
  // ring's floor, so FB clocks the count of periods since the last REF rise. It runs on FB's
  // fall, half a period from REF's rise once locked, so ref_tog is never sampled as it changes
  // and no toggle is lost while FB and REF rise together.
  logic t1, t2, t3;              // ref_tog synchronised into FB (t1, t2) and t2 one FB fall before
  logic [2:0] wd;                // FB periods since a REF rise was last seen, held at N_WD
  logic [1:0] back;              // REF rises seen since the flag rose

  always_ff @(negedge FB or negedge EN)
    if (!EN) begin
      t1 <= 1'b0; t2 <= 1'b0; t3 <= 1'b0; wd <= '0; back <= '0; lost_f <= 1'b0;
    end else begin
      t1 <= ref_tog; t2 <= t1; t3 <= t2;
      if (t2 != t3) begin
        wd <= '0;
        if (lost_f) begin
          if (back == N_BACK - 1) begin lost_f <= 1'b0; back <= '0; end
          else back <= back + 1'b1;
        end
      end else begin
        if (wd != N_WD) wd <= wd + 1'b1;
        if (wd == N_WD - 1) begin lost_f <= 1'b1; back <= '0; end
      end
    end

  // The REF domain cannot lower LOCK once REF has stopped, so the watchdog's own flop gates it.
  // When REF returns, lock_r is cleared at its third rise, and the flag stays high until after
  // it (N_BACK): LOCK does not pulse.
  assign LOCK = lock_r & ~lost_f;

endmodule
