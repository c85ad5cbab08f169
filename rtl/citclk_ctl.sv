// citclk_ctl: enable sequencing of citclk.
//
// EN low (asynchronous): every flop is cleared at once; PDN = 1 (v2i, ring and cp switches
// off), PRE = 1 (VCTRL tied to vstart), RSTN = 0 (pfd and div8 held).
// EN high: its rise is synchronised by two REF flops (en_s1, then the output flops), so
// PDN, PRE and RSTN are released together, just after the second REF rise after EN.
// The three outputs come from their own flops, clocked by the same REF edge, so they
// change within one clock-to-Q of each other and no output is a gate of another.
// EN falling returns all three at once, without REF.
module citclk_ctl (
    input  logic REF,   // 50 MHz reference
    input  logic EN,    // asynchronous enable, high = run
    output logic PDN,   // high = power-down
    output logic PRE,   // high = precharge VCTRL
    output logic RSTN   // low = reset of pfd and div8
);

  logic en_s1;          // first synchroniser flop of EN's rise

  always_ff @(posedge REF or negedge EN)
    if (!EN) en_s1 <= 1'b0;
    else     en_s1 <= 1'b1;

  // Second synchroniser stage, one flop per output. PDN and PRE hold equal values, and
  // synthesis would merge their flops into one (the stock flow's did): keep stops it, so
  // the project's netlist (flow/synth.tcl) and the routed one (flow/ctl_flow.sh) both
  // have the four flops, and no output drives another's load.
  logic pdn_q, pre_q, rstn_q;

  (* keep *)
  always_ff @(posedge REF or negedge EN)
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
