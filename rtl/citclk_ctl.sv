// citclk_ctl: citclk's control logic, the EN sequencer beside the lock detector and spread modulator.
module citclk_ctl (
    input  logic REF,   // 50 MHz reference
    input  logic FB,    // div8's output
    input  logic EN,    // asynchronous enable, high = run
    input  logic SSC_EN,// high = spread CLK down by 0.5% (asynchronous)
    input  logic WIN,   // div8's window around FB's rise
    output logic LOCK,  // high while CLK is locked
    output logic ADV,   // psel's step: CK one fifth of a period earlier per pulse
    output logic PDN,   // high = power-down
    output logic PRE,   // high = precharge VCTRL
    output logic RSTN   // low = reset of pfd and div8
);

  citclk_seq u_seq (.REF(REF), .EN(EN), .PDN(PDN), .PRE(PRE), .RSTN(RSTN));
  // citclk_ssc's FULL_DEPTH stays the product's here (the gate-level netlist has no parameter);
  // a deepest-pattern build sets it on citclk_ssc itself
  citclk_ssc u_ssc (.REF(REF), .FB(FB), .EN(EN), .SSC_EN(SSC_EN), .WIN(WIN), .LOCK(LOCK), .ADV(ADV));

endmodule
