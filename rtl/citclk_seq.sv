// citclk_seq: citclk's EN sequencer, which releases PDN, PRE and RSTN together after EN's rise.
module citclk_seq (
    input  logic REF,   // 50 MHz reference
    input  logic EN,    // asynchronous enable, high = run
    output logic PDN,   // high = power-down of v2i, ring and cp switches
    output logic PRE,   // high = VCTRL tied to vstart
    output logic RSTN   // low = pfd and div8 held
);

  // EN low clears every flop at once, without REF; EN's rise is taken by en_s1, then by the
  // output flops at the next REF rise, so the three outputs change together.
  logic en_s1;
  logic pdn_q, pre_q, rstn_q;

  // Once released (en_s1 high, PDN and PRE low, RSTN high) no flop changes until EN falls, which
  // clears them without a clock, so their clock is gated then: a latch open while REF is low
  // passes the enable, and REF AND the latch's output clocks all four, so that no REF high is
  // ever cut short and the four share one clock.
  logic run_en, run_en_l, ref_run;
  assign run_en = ~(en_s1 & ~pdn_q & ~pre_q & rstn_q);
  always_latch if (!REF) run_en_l = run_en;
  assign ref_run = REF & run_en_l;

  always_ff @(posedge ref_run or negedge EN)
    if (!EN) en_s1 <= 1'b0;
    else     en_s1 <= 1'b1;

  // One flop per output, so no output is a gate of another and all three move within one
  // clock-to-Q. PDN and PRE hold equal values and synthesis would merge their flops: keep
  // stops it, in the project's netlist (flow/synth.tcl) and the routed one (flow/ctl_flow.sh).
  (* keep *)
  always_ff @(posedge ref_run or negedge EN)
    if (!EN) begin
      pdn_q  <= 1'b1;
      pre_q  <= 1'b1;
      rstn_q <= 1'b0;
    end else begin
      pdn_q  <= ~en_s1;
      pre_q  <= ~en_s1;
      rstn_q <= en_s1;
    end

  assign PDN  = pdn_q;
  assign PRE  = pre_q;
  assign RSTN = rstn_q;

endmodule
