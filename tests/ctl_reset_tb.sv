`timescale 1ns / 1ps

module ctl_reset_tb;
  logic REF = 1'b0;
  logic EN;                 // unknown until power-up drives it low at 1 ns
  logic FB, WIN;            // unknown until 6 ns, then a locked divider's
  logic SSC_EN;             // unknown until 6 ns, then low until the second start
  logic ref_run = 1'b1;
  wire PDN, PRE, RSTN, LOCK, ADV;
  int failures = 0;
  int unknown_outputs = 0;
  bit check_x = 1'b0;

  citclk_ctl dut (.REF(REF), .FB(FB), .EN(EN), .SSC_EN(SSC_EN), .WIN(WIN), .LOCK(LOCK), .ADV(ADV),
                  .PDN(PDN), .PRE(PRE), .RSTN(RSTN));

  // ADV's rises
  int n_adv = 0;
  always @(posedge ADV) if (ADV === 1'b1) n_adv++;

  // REF: 50 MHz, rising at every multiple of 20 ns while ref_run is set.
  always begin
    #10 if (ref_run) REF = 1'b0;
    #10 if (ref_run) REF = 1'b1;
  end

  // FB and WIN as div8 gives them in lock: FB rises 0.5 ns after each 20 ns mark (REF's rises)
  // and falls 10 ns later; WIN is high from 2.0 ns before the mark to 3.0 ns after (one 2.5 ns
  // CK period either side of FB's rise). They run on whether REF runs or not, as FB does on the
  // ring's floor when REF stops.
  initial begin
    #6 FB = 1'b0; WIN = 1'b0; SSC_EN = 1'b0;
    #12 WIN = 1'b1;           // 18 ns
    forever begin
      #2.5 FB = 1'b1;         // 20.5 ns
      #2.5 WIN = 1'b0;        // 23 ns
      #7.5 FB = 1'b0;         // 30.5 ns
      #7.5 WIN = 1'b1;        // 38 ns
    end
  end

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %t: %s (PDN=%b PRE=%b RSTN=%b LOCK=%b ADV=%b)", $time, what, PDN, PRE, RSTN, LOCK, ADV);
  endtask

  // Held state: PDN = 1, PRE = 1, RSTN = 0.  Running state: PDN = 0, PRE = 0, RSTN = 1.
  function automatic bit held();
    return PDN === 1'b1 && PRE === 1'b1 && RSTN === 1'b0;
  endfunction
  function automatic bit running();
    return PDN === 1'b0 && PRE === 1'b0 && RSTN === 1'b1;
  endfunction

  // From the first reset's check on, no output (LOCK and ADV too) is ever X or Z: sampled at
  // every REF edge, every EN, LOCK or ADV change and every nanosecond.
  task automatic sample_x();
    if (check_x && ($isunknown(PDN) || $isunknown(PRE) || $isunknown(RSTN) || $isunknown(LOCK) ||
                    $isunknown(ADV))) begin
      unknown_outputs++;
      $display("UNKNOWN at %t: PDN=%b PRE=%b RSTN=%b LOCK=%b ADV=%b", $time, PDN, PRE, RSTN, LOCK, ADV);
    end
  endtask
  always @(REF or EN or LOCK or ADV) sample_x();
  always #1 sample_x();

  // LOCK and ADV low whenever EN has been low 2 ns, and ADV low whenever LOCK has been low 2 ns
  // (the gate-level netlist's two outputs change one gate delay apart): checked every ns, once
  // EN (LOCK) was low at three samples in a row.
  int en_low = 0, lock_low = 0;
  always #1 begin
    en_low = EN === 1'b0 ? en_low + 1 : 0;
    lock_low = LOCK === 1'b0 ? lock_low + 1 : 0;
    if (check_x && en_low >= 3 && (LOCK !== 1'b0 || ADV !== 1'b0)) fail("LOCK or ADV not low with EN low");
    if (check_x && lock_low >= 3 && ADV !== 1'b0) fail("ADV not low with LOCK low");
  end

  // The three outputs move together: PDN = PRE = !RSTN 1 ns after any of them changes.
  always @(PDN or PRE or RSTN) begin
    #1;
    if (check_x && !(held() || running())) fail("outputs disagree 1 ns after a change");
  end

  // Wait for the next rising REF edge, then d ns.
  task automatic after_ref_rise(input realtime d);
    @(posedge REF);
    #(d);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    // Power-up: EN unknown at time zero, driven low at 1 ns; the outputs must settle to the held
    // state and LOCK to 0 within 4 ns, without any REF edge and with FB and WIN still unknown.
    ref_run = 1'b0;
    #1 EN = 1'b0;
    #4;
    if (!$isunknown(FB) || !$isunknown(WIN)) fail("FB and WIN not unknown at 5 ns (bench)");
    if (LOCK !== 1'b0) fail("LOCK not low 4 ns after EN went low, FB and WIN unknown");
    if (ADV !== 1'b0) fail("ADV not low 4 ns after EN went low, FB, WIN and SSC_EN unknown");
    if (!held()) fail("outputs not held 4 ns after EN went low, no REF edge");
    check_x = 1'b1;
    ref_run = 1'b1;

    // EN rises at 210 ns, mid REF period (REF rises at 220 and 240 ns): no output moves at the
    // first REF rise; all three are released within 2 ns after the second.
    #(210 - $time);
    EN = 1'b1;
    after_ref_rise(0.5);           // first REF rise after EN: 220 ns
    if ($time < 220 || $time > 221) fail("REF edges out of place");
    if (!held()) fail("released at the first REF rise after EN");
    #(19.0);
    if (!held()) fail("released before the second REF rise after EN");
    after_ref_rise(2.0);           // second REF rise: 240 ns
    if (!running()) fail("not released 2 ns after the second REF rise after EN");
    #(100);
    if (!running()) fail("not still released 100 ns later");

    // EN falls at mid period with REF held still: everything returns at once (within 2 ns).
    ref_run = 1'b0;
    #(7);
    EN = 1'b0;
    #(2);
    if (!held()) fail("not held 2 ns after EN fell, REF still");
    #(20);
    if (!held()) fail("not held 22 ns after EN fell, REF still");
    ref_run = 1'b1;

    // EN high over a single REF rise: nothing is released.
    @(negedge REF);
    EN = 1'b1;
    after_ref_rise(3.0);
    if (!held()) fail("released after a single REF rise");
    EN = 1'b0;
    #(2);
    if (!held()) fail("not held after a short EN pulse");
    repeat (3) after_ref_rise(1.0);
    if (!held()) fail("released after a short EN pulse had ended");

    // EN rises while REF is stopped: nothing until two REF rises have come.
    @(negedge REF);
    ref_run = 1'b0;
    #(3);
    EN = 1'b1;
    #(200);
    if (!held()) fail("released with REF stopped");
    ref_run = 1'b1;
    after_ref_rise(2.0);
    if (!held()) fail("released at the first REF rise after REF restarted");
    after_ref_rise(2.0);
    if (!running()) fail("not released at the second REF rise after REF restarted");

    // EN falls with REF running, at mid period.
    @(negedge REF);
    #(3);
    EN = 1'b0;
    #(2);
    if (!held()) fail("not held 2 ns after EN fell, REF running");
    repeat (4) after_ref_rise(1.0);
    if (!held()) fail("released while EN is low");

    // A second start from a long hold, as in use, with SSC_EN high (the spread profile waits for
    // LOCK). LOCK, with FB and WIN as a locked divider gives them, is low until the 34th REF rise
    // after EN's rise (WIN twice synchronised, then 32 hits), and high 2 ns after it.
    if (n_adv != 0) fail("ADV rose with SSC_EN low");
    @(negedge REF);
    SSC_EN = 1'b1;
    EN = 1'b1;
    after_ref_rise(2.0);
    if (!held()) fail("second start: released at the first REF rise");
    after_ref_rise(2.0);
    if (!running()) fail("second start: not released at the second REF rise");
    repeat (31) after_ref_rise(2.0);
    if (LOCK !== 1'b0) fail("LOCK high before the 34th REF rise after EN rose");
    after_ref_rise(2.0);
    if (LOCK !== 1'b1) fail("LOCK not high 2 ns after the 34th REF rise after EN rose");
    // The profile starts at LOCK's rise from d = 0: the sum of 16 k (k = 0, 1, 2, ... at the REF
    // rises from LOCK's) first reaches the modulus 64000 at k = 89 (16 x 89 x 90 / 2 = 64080),
    // then 128000 at k = 126 (16 x 126 x 127 / 2 = 128016): ADV high over exactly those two REF
    // periods.
    if (ADV !== 1'b0 || n_adv != 0) fail("ADV before LOCK's rise or at it");
    repeat (88) after_ref_rise(2.0);
    if (ADV !== 1'b0 || n_adv != 0) fail("ADV before the 89th REF rise after LOCK's");
    after_ref_rise(2.0);
    if (ADV !== 1'b1) fail("ADV not high 2 ns after the 89th REF rise after LOCK's");
    after_ref_rise(2.0);
    if (ADV !== 1'b0) fail("ADV not low 2 ns after the 90th REF rise after LOCK's");
    repeat (35) after_ref_rise(2.0);
    if (ADV !== 1'b0 || n_adv != 1) fail("ADV between the 90th and the 126th REF rise after LOCK's");
    after_ref_rise(2.0);
    if (ADV !== 1'b1) fail("ADV not high 2 ns after the 126th REF rise after LOCK's");
    after_ref_rise(2.0);
    if (ADV !== 1'b0 || n_adv != 2) fail("ADV not low 2 ns after the 127th REF rise after LOCK's");

    // REF stops with EN high: LOCK low within 8 FB periods of REF's last rise. That rise was
    // 10 ns before this REF fall, FB's 8th rise after it comes 130.5 ns after the fall.
    @(negedge REF);
    ref_run = 1'b0;
    #(134);
    if (LOCK !== 1'b0) fail("LOCK not low 2 ns after FB's 8th rise after REF's last rise");
    if (!running()) fail("an output of the sequencer moved with REF stopped");
    #(500);
    // REF returns: LOCK low through 32 REF rises, then high again by the 40th (the watchdog's
    // flag falls after the third REF rise is seen, and the count starts once it has crossed).
    ref_run = 1'b1;
    repeat (32) after_ref_rise(2.0);
    if (LOCK !== 1'b0) fail("LOCK high within 32 REF rises of REF's return");
    repeat (8) after_ref_rise(2.0);
    if (LOCK !== 1'b1) fail("LOCK not high again 40 REF rises after REF's return");

    // EN falls with REF running, LOCK high, 3 ns into an ADV pulse (the profile started again
    // from d = 0 at LOCK's new rise): LOCK and ADV low within 2 ns.
    fork : wait_adv
      begin @(posedge ADV); disable wait_adv; end
      begin #(200 * 20); disable wait_adv; end
    join
    if (ADV !== 1'b1) fail("no ADV within 200 REF periods of LOCK's return");
    #(3);
    EN = 1'b0;
    #(2);
    if (!held() || LOCK !== 1'b0 || ADV !== 1'b0) fail("not held, LOCK and ADV low, 2 ns after EN fell with LOCK and ADV high");
    #(50);

    // the figures; a non-zero one ends the run through $fatal (exit non-zero)
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0 || unknown_outputs != 0) $fatal(1, "citclk_ctl reset test failed");
    $finish;
  end
endmodule
