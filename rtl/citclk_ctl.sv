// citclk_ctl: citclk's control logic, the EN sequencer and the lock detector side by side.
module citclk_ctl (
    input  logic REF,   // 50 MHz reference
    input  logic FB,    // div8's output
    input  logic EN,    // asynchronous enable, high = run
    input  logic WIN,   // div8's window around FB's rise
    output logic LOCK,  // high while CLK is locked
    output logic PDN,   // high = power-down
    output logic PRE,   // high = precharge VCTRL
    output logic RSTN   // low = reset of pfd and div8
);

  citclk_seq u_seq (.REF(REF), .EN(EN), .PDN(PDN), .PRE(PRE), .RSTN(RSTN));
  citclk_ssc u_ssc (.REF(REF), .FB(FB), .EN(EN), .WIN(WIN), .LOCK(LOCK));

endmodule
