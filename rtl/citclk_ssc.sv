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
  // REF rises seen after a loss before the watchdog's flag falls. The flag holds the REF
  // domain's detector cleared (WIN's second flop, the counts, lock_r) without a clock, so LOCK
  // cannot pulse when REF returns; the count starts again at the first REF rise after the flag
  // falls, which is at least two FB falls after the fifth rise back.
  localparam int N_BACK = 5;

  // ---- REF domain
  // WIN sampled at each REF rise, then once more: WIN moves freely against REF while the loop
  // acquires, so the first flop may go metastable and only the second is read.
  logic win_s1, win_s2;
  logic ref_tog;                 // toggles at every REF rise: the watchdog's sign of life
  logic [5:0] hits;              // consecutive samples inside the window, held at N_HIT
  logic [2:0] misses;            // consecutive samples outside it, held at N_MISS
  logic lock_r;
  logic lock_d;                  // lock_r's next value, which the modulator reads too
  logic lost_f;                  // the watchdog's flag (FB domain)
  logic ssc_s1, ssc_s2;          // SSC_EN synchronised to REF (it may change at any time)

  // WIN's and SSC_EN's first flops and the toggle take every REF rise.
  always_ff @(posedge REF or negedge EN)
    if (!EN) begin
      win_s1 <= 1'b0; ref_tog <= 1'b0; ssc_s1 <= 1'b0;
    end else begin
      win_s1 <= WIN; ref_tog <= ~ref_tog; ssc_s1 <= SSC_EN;
    end

  // WIN's second flop, the counts and lock_r hold still once locked (every sample a hit, hits at
  // N_HIT, misses 0), so they take REF through the clock gate (ref_g, below) whose enable det_en
  // is taken from the state that the next REF rise would act on: WIN's second flop moves only
  // when its first differs from it. EN low or the watchdog's flag clears them (det_rstn): the
  // flag is an FB flop's output, and a count that leaves the clear at a REF rise or the one
  // after is at 0 or 1 alike.
  logic det_en, det_rstn;
  logic ref_g;                   // REF through the clock gate: the detector's and modulator's clock
  assign det_en = (win_s1 ^ win_s2) | ~win_s2 | (hits != 6'(N_HIT)) | (misses != '0);
  assign det_rstn = EN & ~lost_f;

  always_ff @(posedge ref_g or negedge det_rstn)
    if (!det_rstn) win_s2 <= 1'b0;
    else           win_s2 <= win_s1;

  always_ff @(posedge ref_g or negedge det_rstn)
    if (!det_rstn) begin
      hits <= '0; misses <= '0;
    end else if (win_s2) begin
      misses <= '0;
      if (hits != N_HIT) hits <= hits + 1'b1;
    end else begin
      hits <= '0;
      if (misses != N_MISS) misses <= misses + 1'b1;
    end

  // LOCK rises at the N_HIT-th hit in a row and falls at the N_MISS-th miss in a row, or when
  // REF is lost (the flag, below)
  always_comb
    if (win_s2) lock_d = (hits == N_HIT - 1) ? 1'b1 : lock_r;
    else        lock_d = (misses == N_MISS - 1) ? 1'b0 : lock_r;

  always_ff @(posedge ref_g or negedge det_rstn)
    if (!det_rstn) lock_r <= 1'b0;
    else           lock_r <= lock_d;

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
  logic [9:0]  k;                // the profile position, 0 to K_TOP
  logic        up;               // k rises (the profile's first half)
  logic [15:0] acc;              // the accumulator, 0 to M_ACC - 1
  logic [16:0] sum;              // acc + 16 k, at most 63999 + 12800 < 2^17
  logic        ovf;              // the sum reaches M: one fifth to lose
  logic        adv_q;            // ADV's flop

  assign sum = {1'b0, acc} + {3'b0, k, 4'b0};
  assign ovf = sum >= 17'(M_ACC);

  // The profile is idle at d = 0 with SSC_EN low (k 0, rising, the accumulator and ADV clear),
  // and stays so at every REF rise whether LOCK is high or low, so its 24 flops and SSC_EN's
  // second flop need a clock only while it runs or SSC_EN's synchroniser holds a high (mod_en).
  // One gate clocks them and the detector's flops: a latch open while REF is low passes either
  // enable, and REF AND the latch's output is ref_g, so that no REF high is ever cut short.
  // Either group holds D equal to Q while its own enable is low (the idle profile is its own
  // next state, whatever lock_d), so a REF rise that the other's enable passes moves neither.
  logic mod_en, g_en_l;
  assign mod_en = ssc_s1 | ssc_s2 | (k != '0) | ~up | (acc != '0) | adv_q;
  always_latch if (!REF) g_en_l = det_en | mod_en;
  assign ref_g = REF & g_en_l;

  always_ff @(posedge ref_g or negedge EN)
    if (!EN) ssc_s2 <= 1'b0;
    else     ssc_s2 <= ssc_s1;

  always_ff @(posedge ref_g or negedge EN)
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
  logic [2:0] wd, wd_n;          // FB periods since a REF rise was last seen, held at N_WD
  logic [2:0] back, back_n;      // REF rises seen since the flag rose
  logic lost_n;
  logic busy;                    // wd not 0 or the flag high: the count's flops may move

  always_ff @(negedge FB or negedge EN)
    if (!EN) begin
      t1 <= 1'b0; t2 <= 1'b0; t3 <= 1'b0;
    end else begin
      t1 <= ref_tog; t2 <= t1; t3 <= t2;
    end

  always_comb begin
    wd_n = wd; back_n = back; lost_n = lost_f;
    if (t2 != t3) begin
      wd_n = '0;
      if (lost_f) begin
        if (back == N_BACK - 1) begin lost_n = 1'b0; back_n = '0; end
        else back_n = back + 1'b1;
      end
    end else begin
      if (wd != N_WD) wd_n = wd + 1'b1;
      if (wd == N_WD - 1) begin lost_n = 1'b1; back_n = '0; end
    end
  end

  // Once locked every FB fall sees a toggle with wd at 0 and the flag low, so the count's flops
  // hold still: their clock is gated as the REF domain's, for FB's fall (a latch open while FB
  // is high, and FB OR the latch's inverse, so that no FB low is cut short). busy is a flop of
  // its own, so that the enable is one gate from the gated flops within FB's shortest period.
  logic wd_en, wd_en_l, fb_wd;
  assign wd_en = (t2 == t3) | busy;
  always_latch if (FB) wd_en_l = wd_en;
  assign fb_wd = FB | ~wd_en_l;

  always_ff @(negedge fb_wd or negedge EN)
    if (!EN) begin
      wd <= '0; back <= '0; lost_f <= 1'b0; busy <= 1'b0;
    end else begin
      wd <= wd_n; back <= back_n; lost_f <= lost_n; busy <= (wd_n != '0) | lost_n;
    end

  // The REF domain cannot lower LOCK once REF has stopped, so the watchdog's own flop gates it,
  // and holds lock_r cleared until it falls (N_BACK): LOCK does not pulse.
  assign LOCK = lock_r & ~lost_f;

endmodule
