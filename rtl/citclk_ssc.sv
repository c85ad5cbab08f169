// citclk_ssc: citclk's lock detector, which judges FB's phase against REF through div8's window WIN.
module citclk_ssc (
    input  logic REF,   // 50 MHz reference
    input  logic FB,    // div8's output, CLK / 8
    input  logic EN,    // asynchronous enable: low clears the detector
    input  logic WIN,   // div8's window: high from one CK period before FB's rise to one after
    output logic LOCK   // high while CLK is locked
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
  logic lost_f;                  // the watchdog's flag (FB domain)

  always_ff @(posedge REF or negedge EN)
    if (!EN) begin
      win_s1 <= 1'b0; win_s2 <= 1'b0; ref_tog <= 1'b0; lost_r1 <= 1'b0; lost_r2 <= 1'b0;
    end else begin
      win_s1 <= WIN; win_s2 <= win_s1; ref_tog <= ~ref_tog; lost_r1 <= lost_f; lost_r2 <= lost_r1;
    end

  always_ff @(posedge REF or negedge EN)
    if (!EN) begin
      hits <= '0; misses <= '0; lock_r <= 1'b0;
    end else if (lost_r2) begin
      // REF was lost: start the count again once it is back
      hits <= '0; misses <= '0; lock_r <= 1'b0;
    end else if (win_s2) begin
      misses <= '0;
      if (hits != N_HIT) hits <= hits + 1'b1;
      if (hits == N_HIT - 1) lock_r <= 1'b1;
    end else begin
      hits <= '0;
      if (misses != N_MISS) misses <= misses + 1'b1;
      if (misses == N_MISS - 1) lock_r <= 1'b0;
    end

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
