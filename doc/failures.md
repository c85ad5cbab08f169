# Design failures

Each failure met while designing citclk, with its cause and its fix (or what is
still open). Newest last within each block. Figures are from `signoff sim` runs of
the schematic unless a line says otherwise.

## ibias and vstart

- **vstart aimed 190 mV high.** The first replica was one copy of the v2i leg fed
  with 40 uA, on the plan's guess of the v2i's lock current. The v2i NMOS carries
  only about 15 uA at the 400 MHz point (tt), so VSTART was 0.888 V against a lock
  voltage of 0.696 V: the ring started near 800 MHz and the whole PLL took 1570 ns
  to lock at tt. Fix: two copies of the v2i leg in parallel fed with 32.5 uA
  (16 uA each, the lock point's current density); start error +25 MHz at tt
  (vstart bench), lock 502 ns.
- **The ibias mirror ratios came out 15-20% low with W-scaled devices.** Legs of
  W 3 and W 8 against diodes of W 10 and W 4 (all L 2) gave 2.45 uA for 3 and
  7.7 uA for 10 (tt, scratch operating point). Cause: narrow-width effects differ
  between widths. Fix: every leg is a count of one unit device (NMOS 1/2, PMOS
  2/2); the legs now read 2.9 and 9.2 uA of 9.3 uA in.
- **The second start of the vstart bench did not run.** `alterparam vc0={vdd}`
  failed ("Undefined parameter [vdd]"): the parameter that the control language
  re-evaluates can't name the deck's supply parameter there. Fix: the start
  voltage is `{vc0frac*vdd}` and the second run sets `vc0frac=1`.

## Measurement

- **A correct run lost every figure.** pll_post's phase offset paired the last FB
  edge of the record (2.7998 us) with a REF edge 19.8 ns away, because its own REF
  edge (2.8 us) lay just past the record's end; the pairing check failed, the post
  exited non-zero and signoff dropped all five figures of the run. Fix: a feedback
  edge more than half a period past the last reference edge is left out; a tcltest
  case keeps it (spo-4b).

## pfd, cp and lpf

- pfd: reset pulse too long. Cause: the first cut drew the reset path (NAND of UP and DN, NAND with RSTN,
  the flop's X discharge, QB rise, output inverter) at minimum widths with L = 1 um keepers, whose gates loaded
  UP and DN; t_rst came out at 394 ps at tt (target 150 to 250 ps). Fix: widened the NANDs (N stack 1.26, RST
  pull-up 2/0.15), QB pull-up (1.68), output inverter (2/1.26), keepers shortened to 0.42/0.5; t_rst 219 ps at tt
  (174 ps ff_hot, 326 ps ss_cold).
- cp: charge per coincident pulse well above I_CP t_rst. Cause: with the switches on the rail side the source's
  drain stays at OUT, but its source node (between switch and long-L source) sinks about 0.3 V while off, and the
  source passes that charge on to OUT after turn-off, a tail of several ns. With an 8/1 PMOS source, q_up was
  7.5 fC and q_dn 4.0 fC against I_CP t_rst = 2.6 fC (tt), q_net 3.5 fC a pulse. Fix (partial): PMOS source and
  its diodes 8/1 -> 4/1 (the tail scales with the source node's capacitance): q_up 5.9 fC, q_dn 3.6 fC, q_net
  2.2 fC at tt. Still open: about 2 fC of net UP charge a cycle, about 0.2 ns of in-loop phase offset.
- cp: a shorter source (L = 0.5 um, same W/L) to cut that tail broke the output window: |I_UP - I_DN| / I_CP
  reached 6.2% at OUT = 0.45 V at ss_cold (limit 5%). Cause: channel-length modulation of the 0.5 um devices.
  Fix: kept L = 1 um and narrowed only the PMOS (4/1); the window holds 3.8% worst (ss_cold).
- bench (scratch deck): a .param named ln (and lp) for the sink's length clashed with ngspice's ln() function and
  voided the run ("Expression err: ln"). Fix: other names. Not in a project file.

## cp, second pass (current steering)

- cp: about 2.2 fC more charge per UP pulse than per DN pulse (q_up 5.9, q_dn 3.6 fC at tt; -362 ps of locked
  phase offset in the pll). Cause: with the switches on the rail side, the long-L source's own source node
  sinks about 0.3 V while off and drains into OUT as a tail of several ns; the charge goes as W L of the source,
  and the PMOS's is the larger. Fix: current steering. The source and the sink stay on; transmission gates steer
  each current into OUT or into a dummy node VD that a unity-gain buffer (low-threshold NMOS pair, 5 uA)
  holds at V(OUT). q_net is -0.26 / +0.30 / -0.21 fC at tt / ss_cold / ff_hot (cp bench).
- cp: steering gates of standard devices (N 0.42/0.15, P 0.42/0.15) did not conduct at OUT = 1.0 V, 1.62 V,
  ss_cold: the gates dropped 0.39 V each (pu 1.29 V, nu 0.52 V with VD 0.91 V). Cause: the standard PMOS has
  |V_T| near 1 V at ss, -20 C, and the NMOS had only 0.62 V of V_GS. Fix: low-threshold gates
  (nfet_01v8_lvt 0.42/0.15, pfet_01v8_lvt 0.42/0.35).
- cp buffer: at ss_cold the loop gain never reached 0 dB (the .ac measure found no crossing). Cause: its
  standard 1/1 PMOS mirror needed 1.2 V of V_SG at ss, -20 C (oa at 0.32 V) and pushed the pair into triode.
  Fix: pfet_01v8_lvt 4/1 mirror and a 4/1 pair; phase margin 85 to 89 degrees at the three corners.
- cp: wider steering gates made the charge balance worse, not better: q_net at tt went from -0.6 (0.42 um)
  to -1.1 (1 um) to -2.0 fC (2 um) in scratch runs. Cause: channel charge and the break-before-make gap of a
  transmission gate at mid-rail (both of its devices are off while the gate voltage lies between
  V_node - |V_TP| and V_node + V_TN) grow with the width. Fix: the smallest gates that still carry 10 uA.
- cp: |I_UP - I_DN| / I_CP reached 5.7% at OUT = 1.1 V, ss_cold (limit 5%) once the sink's diode leg was
  halved to 5 uA. Cause: I_DN rises and I_UP falls with OUT, and the window was centred at 0.6 V, not at the
  window's middle. Fix: NMOS diode MN1 1.52/1 against the sink's 2 x 1.5/1 (the sink 1.3% low): 4.4 / 4.3 / 4.6%.
- cp bench: the charge of the second coincident pulse (230 ns) was 0.5 fC off the steady value. Cause: the
  bench holds DN on for 70 ns before, the buffer (5 uA) cannot sink the 10 uA that UP steers into VD, VD rises
  to 1.4 V and slews back at 20 mV/ns. Fix: five coincident pulses (210 .. 290 ns); the charge is read on the
  last two, the width on the last three; they agree to 1 aC.
- cp bench: with the trapezoidal rule the current of the source that holds OUT rang by +-0.13 uA from step to
  step. Fix: `.options method=gear` in the deck.
- scratch: plain ngspice runs of the signoff run.sp (without the kit's .spiceinit, so without the hsa
  compatibility mode) gave the buffer a different offset (-7.6 mV instead of +9.7 mV at tt) and q_net -0.55
  instead of -0.30 fC. Cause: the compatibility mode changes how the kit's models are read. Fix: decisions
  taken on signoff sim runs only; no project file affected.
- open: t_rst at ss_cold is 339 ps (plan 150 to 250 ps; 229 ps tt, 183 ps ff_hot). The gate-delay spread
  from ss_cold to ff_hot is 1.85x, more than the 1.67x that the plan's window allows, so scaling the
  pfd's reset path cannot put all three corners inside; the pfd is unchanged in this pass.

## div8 and control logic

- div2 (TSPC) failed at low frequency at ff_hot. Cause: a, b and s are dynamic for half a CK
  period; at ff, 1.98 V, 105 C leakage moved a floating node by about 40 mV/ns (a held low by nothing
  while CK is high, with M2 leaking from x1 = VDD), so the divider miscounted at 50 MHz and below (first FB
  after 2 or 4 CK rises, i.e. FB too fast: in the PLL that pumps down to the floor and stalls). Fix:
  keepers M17-M26, one per floating state; three pairs gated so they never fight, two weak ones
  (clock device L 0.5). Now divides at 1 MHz ff_hot. A first try with L = 1 weak inverters on s and b
  loaded the critical nodes with 3.6 fF gates each and broke 2 GHz at ss_cold; replaced by the gated set.
- div2 keepers cost speed: fmax at ss_cold 3.75 -> 2.75 GHz (sharp source), tt 5.5 -> 4.0, ff 6.5 -> 5.0 GHz;
  400 MHz current 17 -> 24 uA. Upsizing the stage 1.5x bought only 2.75 -> 2.9 GHz; not taken.
- div bench, edge attribution: walking back from FB's first rise through Q2, Q1 to "the last CK rise
  before" assumed each stage's latency under its input period; at ss_cold 3 GHz CK -> Q1 rise took
  353 ps > T = 333 ps, so a correct divider read as div_first_fb_periods = 9. Fix: walk back to the
  first stage's state node s (its latency must be under T whenever the stage divides) and count the
  transitions of s.
- div bench, clock source: pulse -> clkbuf_1 -> clkbuf_4 swung only 0.36 to 1.78 V at 3 GHz ss_cold, and
  fmax_ok = 0 blamed the divider. Fix: pulse -> clkbuf_4, and the post script exits non-zero when CK does
  not swing 10%/90% of VDD after the release (the source fails, not the divider).
- ctl synthesis: Yosys merged the equal PDN and PRE flops (opt_merge), leaving PRE = PDN, which write_spice
  turns into a zero-volt source between two ports; (* keep *) on the wires did not stop it. Fix:
  setattr keep on the flop cells after proc (read_slang makes $aldff), before synth. Yosys's Tcl mode
  also took `proc` as Tcl's and `$adff` as a variable: use `yosys proc` and braces.
- ctl write_spice: Yosys's write_spice takes pin order from Liberty (CLK D Q RESET_B) and drops power pins.
  Fix: flow/ctl_to_spice.py reads the JSON netlist and the kit's .subckt port order.
- ctl RTL test: EN initialised to 0 at time zero gives no negedge, so the async-clear flops stayed X in
  RTL simulation. Fix (test): EN starts unknown and is driven low at 1 ns (power-up); the hardware clear is
  level-sensitive and the gate-level run with the kit's models passes the same test.

## VCO core

- **Ring too slow unstarved with small starvers.** First sizing (PMOS starver 10 um, NMOS 4 um,
  L 0.5) gave an unstarved ring of about 1.5 GHz at ss (scratch, nominal resistors): no margin on
  the 3 x 500 MHz rule, and the stage's own series resistance set the droop. Halving them dropped
  it to 1.2 GHz, which showed the starvers, not the inverter, set the unstarved speed. Fix: PMOS
  starver 25 um (5 x 5 um, lvt, 1.25 x the 20 um diode), NMOS starver 10 um; unstarved 1.80 GHz
  at ss_cold, 2.56 GHz tt, 3.12 GHz ff_hot.
- **v2i NMOS short of V_DS at ss_cold with a 10 um PMOS diode.** With a 10 um lvt diode and
  100 uA of leg current at VCTRL = 1.1 V, PB sat near 0.74 V and M1 kept under 100 mV above
  V_DSsat (scratch estimate). Fix: the diode widened to 20 um (lvt, L 0.5); vds_margin_mv is
  457 at ss_cold.
- **The floor current never reached PB.** The first scratch v2i joined IFLOOR to PB with a
  zero-valued current source (an open), so the floor did nothing and the ring stalled at
  VCTRL = 0.4 V. Fix: IFLOOR joins PB through R2 (res_high_po, about 0.5 kohm; a subcircuit
  cannot short two ports), and the bench measures f(0.4 V) from real crossings.
- **Scattered 5 mV slopes with a free time step.** With `tran 100p` the staircase's points
  scattered by 1-2% and kvco_dev_pct read 38% at ss_cold (true about 3%): a 5 mV step moves f
  by 2.5%, so a 1% error in f is a 40% error in the slope. Fix: the staircase run caps the step
  at 20 ps (40 ps still scattered the slopes by about 3%); the floor and unstarved runs, which
  need only their frequency, keep freer steps.
- **Scratch and signoff disagreed by 3-5% in frequency.** Plain ngspice without the kit's
  compatibility mode gave f(0.65 V) = 324 MHz where signoff's runs (compatibility mode hs a)
  give 307 MHz at tt. Cause: the kit's expressions are evaluated differently without it. Fix:
  every figure reported is from `signoff sim`; scratch decks need `set ngbehavior=hsa` in a
  .spiceinit to compare.
- **ngspice control language read `<` and `>` as redirections.** `if vddc < 1.7` and
  `(k > 0)` in the staircase builder failed with invalid-RHS errors; the comparisons are
  written `lt`, `gt`, `le`, `eq`. Vectors made in one plot are not visible after the next
  analysis: figures are carried across analyses in `set` variables.
- **The first jitter estimate held the stage at its DC switching point.** With IN at V_M and
  OUT held at VDD/2, the stage's current was the crowbar current (2.4 uA at ss_cold, 13 uA tt),
  not the starved charging current, and the estimate read 16 ps at ss_cold. Fix: OUT held at
  VDD/2 with IN at either rail (the charging and the discharging half of an edge), current
  22-40 uA; the estimate is 4.4-4.8 ps.
- **First 5 mV step read low, and one mismatch sample ran out of window.** In the first 30-sample
  run, sample 30's first fine step (straight after the power-down start) read 278 MHz against
  about 298 MHz on the trend, so its slope came out at 5.6 GHz/V and kvco_dev_pct at 167%; and
  sample 11's curve moved 30 mV, so the tt window (0.61-0.765 V) ended at 499 MHz and the post
  failed. Cause: settling from power-down took longer than the first step's 20 ns, and the windows
  had 25 mV of margin where mismatch moves the curve by up to 30 mV. Fix: a 50 ns lead-in step that
  is not measured, windows with 45 mV or more each side, and each step sized for 5.5 periods at
  80 MHz below the corner's line, after 6 ns of settling. The rerun measured all 30 samples
  (kvco_dev_pct 4.9 to 16.1%).

## Benches

- **The vco bench could not measure slow silicon hot.** Its 5 mV window is chosen
  from the supply alone, and at 1.62 V it started at 0.715 V, the ss_cold 300 MHz
  point less 45 mV; at ss, 1.62 V, 105 C (the crossings run) the ring already ran
  461 MHz there, so the post script found no fine step at or below 300 MHz and
  exited non-zero. Fix: at 1.62 V the window starts at 0.555 V (300 MHz near
  0.61 V at ss, 105 C); kvco_dev_pct 2.4% there.
- **The div bench clocked below the ring's unstarved speed plus 10% at tt and
  ff_hot.** Its clocks (2.7 and 3.3 GHz) were set before the ring was measured
  (2.56 and 3.12 GHz unstarved, so 2.81 and 3.44 GHz needed). Fix: 2.85 GHz at
  1.8 V and 3.8 GHz at 1.98 V (also above fast silicon cold, 3.45 GHz); fmax_ok
  is 1 at both.

## Measurement tests

- **Unsorted times gave a wrong figure instead of an error.** A test's current
  record built out of time order made `meas::mean` return 0; `meas::crossings`,
  `meas::value_at`, `meas::mean` and `meas::ripple_mv` did not check that times
  increase, and `meas::value_at` extrapolated past the record's end. Fix: both
  checks in measure/measure.tcl, with tcltest cases cross-6 and value-1.
- **A known-answer curve sat exactly on the 300 MHz edge** and rounding decided
  whether the span took one more slope. Fix: the test curve is offset so that no
  point sits on 300 or 500 MHz.

## Build

- **Committed symbols reordered the leaf cells' ports.** The first symbols from
  tools/mksym.py listed the input pins first and then the outputs; xschem orders
  a subcircuit's ports as its symbol's pins, so once the .sym files were committed
  a clean build netlisted ring_stage as `IN PB NB SETLO SETHIB OUT VDD VSS`
  against the levels' `IN OUT PB NB ...`: the ring did not run (ngspice: timestep
  too small) and the pll bench saw no FB edge. Work trees built before the
  symbols existed did not show it. Fix: the symbol's pins come in the schematic's
  port order, and every netlist is checked against the schematic's port order
  (`tools/mksym.py --check`, in the netlist rule).

## VCO core drawn and extracted (review R-1 to R-7)

Figures marked "scratch" are from a sizing deck outside the repository (the core's
schematic with a capacitor added to each ring node, VCTRL held, frequency from CLK's
crossings), not from a committed bench.

- **The drawn ring node carries 70% more than the schematic's devices.** One ring_stage
  tile drawn and extracted alone (layout/vco_core.tcl with VCO_TILE=1, `signoff extract`)
  gave 3.7 fF of wiring a node (OUT 2.92 + the next stage's IN 0.81) where the schematic's
  estimate had been 1.5 fF; in the whole core the five nodes read 4.2 to 4.8 fF, on about
  6.3 fF of device capacitance. Cause: each stage wire is two tile pitches of metal 3 with
  stubs over the devices (the row's order 1 5 2 4 3 makes every wire equal). With the old
  V-to-I stage (M1 nfet_01v8 W 20, R_vi 4.7 kohm, mirror 1.25) and 4 fF a node, the
  scratch deck put f(1.1 V) at ss_cold near 506 MHz, against the 600 MHz target and the
  500 MHz limit. Fix: below (the V-to-I stage), sized with 4 fF a node before the rest was
  drawn.
- **gm R_vi near 1.3 at tt and ff_hot.** The old leg carried 13 uA at tt's lock point
  (schematic): gm 0.27 mS against R_vi 4.6 kohm (scratch .op), so 1/gm was nearly R_vi and
  K_VCO grew with current (kvco_dev_pct 14.75% at ff_hot). First tries (scratch, 4 fF a
  node): an nfet_01v8_lvt M1 of W 40 with a mirror of 0.625 locked tt on M1's exponential
  tail with no added capacitance (kvco_dev 20%) and left ss_cold at 512 MHz with it;
  smaller switches (MP2 2, MN2 1) raised the high end but dropped gm R to 2.1 to 2.4 at tt
  and ff_hot; wider starvers raised the charge-sharing boost at tt and ff and moved their
  lock points down the exponential tail (gm R 1.4). The spread of the ring's lock current
  between corners (ss_cold needs 1.45 x tt's) is what sets the trade: gm R at ff_hot
  wants a high leg current, the high end at ss_cold a low one. Fix: M1 nfet_01v8_lvt
  W 160 (lower V_GS and more gm a uA for both), R_vi four W 1.41 strips of L 3.0
  (4.0 kohm), mirror 25/35 = 0.71: scratch figures gm R 3.7 / 6.4 / 3.1 and f(1.1 V)
  at ss_cold 600 MHz.
- **The vstart replica no longer matched the leg.** A copy of the old leg aims at the old
  lock voltage. Fix: one replica at 2/3 scale of the new leg (M1 at 2/3 width, six
  strips), 32.5 uA, aimed at 48.8 uA of leg current (between tt's and ss_cold's lock
  currents).
- **An NB mirror on two finger widths.** M5 (one 4 um finger) fed MN1 (two 5 um fingers);
  a ratio across widths rides on the narrow-width effect. Fix: M5 2 x 2 and MN1 5 x 2.
- **The vco bench's window was typed per corner.** With the wire loads out of the
  schematic it read "no fine step at or below 300 MHz" at tt. Cause: the fine window was
  chosen from {vdd}. Fix: a coarse pass in the same deck places the window (review R-4).
- **The first fine step was unsettled.** With a 50 ns lead-in the step at 0.46 V read
  241 against 292 MHz at tt: at low current the ring's first edge comes about 45 ns after
  PDN falls. Fix: 100 ns lead-in.
- **A fine step was too short at ss, 105 C.** Step lengths came from a straight line
  between the 300 and 500 MHz points, which overestimates on a flat curve. Fix: the length
  is interpolated from the coarse points.
- **`meas` in .control printed figures and errors.** Each result printed "name = value",
  which signoff took as figures, and a failed meas printed "Error:", which voids a run.
  Fix: crossings found on whole waveforms by the post scripts.
- **ngspice plots after transients.** A vector made in one transient's plot is not seen
  from the next, and the noise plots were not named noise1/noise3 after transients whose
  `save v(clk)` also emptied op and noise. Fix: the step table in the const plot, single
  values in `set` variables; `delete all` before the noise part and `setplot previous`
  after each noise run.
- **meas::ripple_mv's last window ended one rounding step past the record** and failed.
  Fix: clamped to the end of the span; tcltest case ripple-4.

## Layout (layout/vco_core.tcl)

- **A MOS generator centres its outline, not its gate.** With contacts on one side only,
  the gate moved by 0.155 to 0.18 um and MN1 came too close to the tap. Fix: each device
  is placed offset by half the difference of its two ends.
- **MP2's n-well covered its own gate contact** and came within 0.34 um of MN2. Fix: MP2
  drawn with no gate contact, its gate poly run down to MN2's contact.
- **MN2's gate poly touched MN1's NB contact poly:** no DRC rule flags touching poly, so it
  would have shorted IN to NB (LVS would). Fix: 0.52 um from the contact's centre to the
  next device, from the poly spacing rule.
- **Stretched finger pitch** (the generator's default for nf > 1 with L < 0.185) put gates
  off the 5 nm grid and made diffusion strips 0.325 um against the schematic's 0.29. Fix:
  `min_effl 0`.
- **Contacts 5 nm off the grid poked out of 0.23 um metal-1 bars** (notches). Fix: bars
  0.25 um tall.
- **The VDD rail touched the VSS guard ring.** Fix: the rail ends 0.5 um inside the ring.
- **Magic filled the gap between R_vi and R2 with the resistor implant**, narrower than its
  1.27 um minimum. Fix: 1.6 um between the two resistors.
- **IFLOOR's label sat on the resistor cell's own metal**, not the top cell's. Fix: a piece
  of metal 1 painted under the label in the top cell.

## cp, third pass (balanced steering, review R-3 and R-4)

- **UP lost charge per coincident pulse** (q_up 12-26% under I_UP t_rst, q_dn 1-11%; q_net
  -0.75 to +0.60 fC over the corners and OUT). Cause: transmission-gate steering; the N half
  of UP's gates and the P half of DN's are not source-coupled, so pu and nu floated while the
  gate pairs crossed mid-rail. Fix: a PMOS pair for the source and an NMOS pair for the sink.
- **Pair-only drive left a flat +0.5 fC** (UP +17%). Cause: the transmission-gate output
  moves before the NAND's, so UP had a gap at its rising edge and DN at its falling edge. Fix:
  each pair driven make-before-break through a cross-coupled latch.
- **A NOR latch for UP left -0.33 fC at ss_cold and +0.23 fC at ff_hot.** Cause: the NOR's
  series-PMOS rise took 150 ps at ss_cold against the NAND's 70 ps. Fix: the same NAND latch
  on both sides, an inverter on UP's outputs.
- **Scratch decks read currents up to 8% off** (I_DN 9.8 against 9.07 uA). Cause: they ran
  without signoff's .spiceinit (ngbehavior=hsa). Fix: that file in every scratch run.
- **buf_pm_deg read -291 deg.** Cause: `compose ... values` read negative phases as a
  subtraction. Fix: a vector filled by index; each meas result copied into a `set` variable.
- **Scratch mismatch samples did not reproduce the bench's.** Cause: the draws follow instance
  order. Fix: keep the bench's instance order.
- **Three of 30 tt mismatch samples voided the whole cp run in CI** ("ugf1v equals what?"),
  so static_phase_offset was not measured and the cp fault could catch nothing. Causes: the
  filter's test node had no DC path, so the operating point was singular and fell back to gmin
  stepping (one sample then had no buffer crossover at any OUT); and at OUT = 0.45 V the
  buffer's loop gain stays under 0 dB in three samples. Fix: 100 Gohm from the filter's node
  to ground; the buffer's .ac starts at 0.55 V; the low-OUT gain stays listed
  (signoff/pending cp_buffer_low_out). 30 of 30 samples then measured: spo_abs_ps 31.4 worst.
- **The pll deck read the loop's phase offset about 20 ps off** at a 50 ps step (-25.4 against
  -7.4 ps at tt with 20 ps). Fix: 20 ps step in pll.sp and pll_starts.sp.

## Model, its bench, and the control logic's flow

- **The model stepped at every VCO cycle took 1.2 s of Icarus per 20 us start**, 10 minutes for
  the 504 start states a corner. Cause: vvp spends about a microsecond a statement, and each
  CLK rise cost a prediction of Simpson panels. Fix: the filter's path is exact between events
  (v2 = A + B t + C exp(-t / tau)), the phase is integrated along f's chord over each step in
  closed form, the start sweep counts FB rises only (+fb_only) with a 10 ns step, and a start
  ends once it has held the band for 2 us: 171 s at a 2.5 ns step, 85 s at 10 ns (tt).
- **Icarus rejected the first model:** array arguments to functions and `case` on a string
  are not supported, and `$fscanf` into an element of a 2-D real array indexed by a
  localparam failed at run time. Fix: tables in module-level arrays read through scalars;
  `if` chains on the mode string.
- **The kit-cell extraction took the whole library as one cell.** Cause: in Tcl's regular
  expressions the first quantifier sets the whole match's greediness, so `.*?` up to `.ends`
  ran to the file's last `.ends`. Fix: the kit netlist split into cells line by line.
- **The REF-loss run never ended.** Cause: it waited for a falling REF edge while REF was
  stopped. Fix: REF restarted first, then its first rise awaited.
- **The stock flow merged the equal PDN and PRE flops** into one (yosys's opt_merge), so the
  routed netlist differed from the one the PLL simulates. Fix: `(* keep *)` on the output
  flops' always_ff in rtl/citclk_ctl.sv; both syntheses give four flops.
- **OpenSTA refused `set_timing_derate -early 0.95 -late 1.05`** in one command (STA-0110),
  stopping the flow at its first step. Fix: one command each.
- **The ctl bench counted every sample as unknown** (75034 in a clean run). Cause: Icarus 13's
  `$isunknown` on a concatenation returns 1 even when every bit is known. Fix: each output
  tested on its own.
- **A first flop without its asynchronous clear went unseen by the ctl bench.** Cause: EN fell
  and rose only while REF ran, so a REF rise cleared that flop anyway. Fix: a start where EN
  falls and rises with REF held still throughout.
- **The EN-fall check never cut a pump pulse.** Cause: falling 5 ns after a REF rise always
  found UP = DN = 0 once locked. Fix: one fall 0.1 ns into a pump pulse.
- **The C2 = C_P fault went uncaught at ss_cold, and CI took 31 minutes.** Cause: with C2 = C_P
  the model had not locked by the end of its 2.8 us record, so its lock time could not be
  measured and the bench voided the corner, phase margin included; and the model bench took
  5.7 minutes a corner (the vco bench's 5 mV window, a separate floor deck, starts held 2 us),
  run after the mismatch samples and again for the fault. Fix: a 10 us lock record; the model's
  own VCO deck (model/vco_char.sp: the range coarse, 300 to 520 MHz in 10 mV steps); a start
  ends after 1 us in band; the spur sampled every 20 ps: 3.5 minutes a corner, lock times
  within 2.5 ns of before.
- **CI took 34 minutes here and 37 on CI's own machine** (the aim is 30). Cause: the rows'
  phase was bound by the cores, and the 30 vco mismatch samples took half of them at about
  170 s a run, most of it the fine window's 5 mV steps at a 20 ps step; the faults' phase gave
  each fault two cores, so the C2 = C_P fault ran the model bench's three corners in two
  rounds of 4 to 6 minutes, its start sweep slower than normal (the faulty loop locks late);
  and vco_core's run came after citclk's. Fix: the vco bench's fine window in 10 mV steps
  (about 100 s a run; K_VCO at 400 MHz within 0.1%); the model bench's VCO deck in 20 mV
  steps, its start deck 40 ns shorter, its start sweep at a 20 ns step, and the model reading
  K_VCO only where the chord needs it (a quarter less time, the same figures); the two
  configurations run side by side (`make check`); CI then took 24 minutes here (a fresh clone of a02918e, empty
  HOME, 1450 s; the vco bench 2 to 2.7 minutes a run while the machine is full). The coarser
  window moved kvco_dev_pct from 5.69 / 9.68 / 7.24 to 5.49 / 9.89 / 6.95 (CI, extracted).
- **The core's current moved by 4 to 5% when the vco bench's steps changed** (i_core_ua 224 /
  230 / 309 to 224 / 240 / 294 uA at tt / ss_cold / ff_hot, CI run of a02918e). Cause: the
  mean ran over the step's window after its settling time, about 15 ns, which ends mid-period;
  at ss_cold the step nearest 400 MHz read 235 to 240 uA as the window's start moved by 4 to
  8 ns. Fix:
  vco_post takes the mean from the first to the last CLK rise in the window (whole periods;
  tests/posts.test vco-icore-1): 226.6 / 231.2 / 298.1 uA, the new post script on the same CI
  run's records, and 218.5 to 234.1 uA over its 30 mismatch samples; the CI run of 51fff4f
  (which took 1422 s here) printed the same three.
- **`make plots` stopped at its schematic vco run.** The schematic core at tt runs above
  300 MHz at 0.4 V, so the vco bench's post finds no fine step at or below 300 MHz there and
  `signoff sim ... --schematic` exits non-zero; the target ended before doc/plots.py, which
  reads only that run's coarse pass. Fix: the target goes on past the schematic run's missing
  rows and says so; plots.py still fails if a coarse-pass file is missing (run at 51fff4f).

## LOCK, the window, and ibias, div2 and divwin drawn

- **The model's starts restarted from the precharge** (model bench, starts run). Clearing the
  lock detector before each start state by forcing its EN port low forced EN itself: Icarus
  joins a port to the net it connects, so the sequencer saw EN fall, precharged VCTRL and
  released again, and every start began from the precharge (worst start 669 ns at tt against
  7129 ns). Found by comparing each start's lock time with the model before the detector.
  Fix: the bench writes the detector's flops to the values EN low leaves them in.
- **The watchdog lowered LOCK on FB's 9th rise after REF's last**, not within 8. Cause: the
  toggle's edge detector is a third flop after the two-flop synchroniser, which the count left
  out. Fix: N_WD 4, and the watchdog runs on FB's fall, half a period from REF's rise once
  locked, so a toggle is never sampled as it changes (model bench: LOCK falls in the 7th FB
  period; ctl_bench and the reset test check it).
- **LOCK could pulse when REF returned.** The REF-side synchroniser of the watchdog's flag
  keeps the low it had when REF stopped, so lock_r cleared only at REF's third rise back,
  while the flag could fall after two FB falls (a 30 ps pulse in ctl_bench's synthetic
  divider at +0.05%). Fix: the flag falls only after three REF rises are seen (N_BACK).
- **flow/ctl_to_spice.py gave every bit of a vector one net name**, which would have shorted
  the detector's counters in the SPICE netlist. Fix: bit i of w is w_i; the committed SPICE
  read back as Verilog passes the reset test (the old netlist: 2273 unknown samples).
- **divwin's first decode loaded Q1**, which also clocks div2 stage 2: NOR gates with 0.84 um
  PMOS stacks on Q1 (about 4 fF) cut its swing at 1.375 GHz at ss_cold from 1.39 to 1.19 V and
  div8's fastest by 5%. Fix: one minimum inverter a stage output, then a NAND decode.
- **WIN was not centred on FB's rise** in the first cut: it led by 1.15 CK periods at tt and
  1.23 at ss_cold (limit 1.25), because FB lags Q1 by the ripple of stages 2 and 3. Fix: two
  slow inverters (L 0.4) delay both of WIN's edges alike (div bench: lead / lag 1.002 / 1.033
  CK periods at tt, drawn).
- **Drawn leaves carry four to eight times the estimated wiring.** div2's inner nodes extract
  at 4 to 8 fF against 0.5 to 0.7 fF estimated; its fastest at ss_cold fell from 2.75 GHz
  (schematic) to about 1.45 GHz, still above the 0.87 GHz its job needs; divwin's inner nodes
  2.1 to 4.7 fF, which doubles its current (10.8 against 5.5 uA at tt).
- **ibias's ISTART leg judged at the wrong voltage.** Its first bench held ISTART in the VCTRL
  window, but vstart's input sits about 0.45 V above its output (1.22 V at ss_cold), leaving
  the leg's PMOS 0.40 V; a low-threshold 1/4 PMOS unit lost 9% of ISTART there (start error
  -81.5 MHz at ss_cold). Fix: the bench's span comes from the vstart bench, and the PMOS unit
  is back at 2/2.
- **ibias's NMOS legs at L = 2 drifted up to 7% from their ratios** at their loads' V_DS (NBCP
  sees 0.27 V at ss_cold). Fix: L = 4, every leg within 4.4% (ibias bench).
- **Layout traps.** The kit's MOS generator alternates gate contacts on short multi-finger
  devices unless given `min_allc 0`; end dummies with the gate on the row's gate line but
  drain and source on a rail were not dropped by LVS, so every terminal of a dummy is tied to
  the gate net.
- **ngspice forgets `let` vectors at a second `tran`** in one .control block: the div bench's
  third run failed with 'RHS "tck3/2 - tr" invalid' until its values were defined anew.
- **d_cosim does not restart after `reset`**: a second tran in one deck gave no LOCK. The
  starts bench therefore runs once a start (`--at vcfrac=0,1`).
- **The whole-PLL run grew from about 11.5 to about 16 minutes a corner** (tt, one thread,
  2.5 us): the extracted ibias, div2 and divwin add nodes, and the detector's d_cosim about
  16% (a 0.5 us run in 128 against 110 s without it); at ss_cold it took 21.5 minutes. With
  it CI's work grew past what 8 cores do in 30 minutes. A record cut to 2.5 us did not serve:
  at ss_cold the phase was still settling there (-124 ps over the last 20 FB rises, -85 ps at
  the last). Fix: the CI deck keeps 2.8 us and carries the detector's input loads alone
  (spice/citclk_ssc_load.spice); LOCK on transistors is the recorded run `make lockflag`.
- **FB's driver was sized for the pfd alone.** With FB's 12 fF of wire (DR-11) and its new
  inputs (divwin, the lock detector) on div2's 0.84/0.42 output inverter, FB rose in about
  500 ps at ss_cold against REF's 135 ps; the pfd switched late on it and the loop pulled FB's
  VDD/2 crossing early: the loop's phase offset read -124 ps at ss_cold (pll bench, settling
  towards about -80; +20 before) and -42.7 ps at ff_hot. Fix: div2's output inverter M15/M16
  3.78/1.68 in three fingers (M13/M14 1.26/0.56), FB's edge about 180 ps: -10.5 / -7.3 /
  -20.4 ps at ss_cold / tt / ff_hot (pll bench at 2.5 us, branch runs at 6f3aabf).
- **div2 had two stable states in reset at ss_cold.** With CK high, node a stayed near 0.48 V
  because the reset pull-up M5 (0.42) lost to a's keeper; with CK low, s stayed near 0.26 V
  because M12 (0.42) lost to s's keeper; either way Q was held at 0 and FB's first rise came
  after 4 CK rises, not 8 (found when the resized driver moved the operating point). Fix: M5
  0.84 and M12 1.26 (at least 0.48 and 0.68 needed at ss_cold); FB's first rise on the 8th CK
  rise at every corner (div bench).
- **div2's own configuration broke when div8 gained WIN**: its bench instantiated div8 with
  the old ports and did not list divwin (the helpers' runs of div2.toml came before the merge).
  Fix: the bench loads WIN as the div bench does, and div2.toml lists divwin; SIGNOFF PASS.
- **divwin's window moved off centre at ss_cold** when FB's driver grew (FB earlier after CK:
  the ripple 2139 to 1773 ps): WIN's rise 0.905 and fall 1.174 CK periods from FB's rise
  (win_ok holds, 0.75 to 1.25). Not mended: shorter slow inverters M27 to M30 would centre it.
- **CI took 31.4 minutes**, over the 30-minute aim (a fresh clone of 17112ab, 1884 s): the
  whole PLL at ss_cold, about 22 minutes on one thread with the drawn leaves extracted, holds
  citclk's rows for 22.2 minutes, and the four planted faults follow in 9 (the C2 = C_P
  fault's model bench at each corner beside the cp fault's 30 mismatch samples). Not mended:
  on signoff/pending (ci_time).

## Spread spectrum: the modulator, psel and the core's five phases

- **divwin's FB and RSTN inputs were drawn on each other's heights** against div2's Q and
  RSTN (tracks t4 and t5 assigned the wrong way round; each tile alone passes DRC and LVS, so
  only abutment shows it). Fix: FB on t5 (y 4.82, div2's Q), RSTN on t4 (4.27), and s7b with
  FB on t5; read from both GDS files, and the two tiles' metal-2 merged at x 13.95 now joins
  Q to FB and RSTN to RSTN alone.
- **The ctl's routed block no longer placed on its 70 um die** (DPL-0036 on 15 flops at 79%
  utilisation): the modulator grew the cells to about 2850 um^2. Fix: an 80 um die with a
  72 um core (flow/config.mk).
- **FULL_DEPTH passed through citclk_ctl broke the gate-level reset test**: the synthesised
  citclk_ssc has no parameter. Fix: the parameter lives on citclk_ssc alone, and the model's
  deepest-pattern build sets it by defparam (model/model_tb.sv under FULL_DEPTH).
- **A garbled edge outside the spectrum's window passed silently**: meas::edges_in compared a
  non-number as a string and left it out. Fix: spread.tcl checks the whole edge list before it
  cuts the window (tests/spread.test peak-7).
- **The first extraction of the five-phase core skewed the phase steps by up to +-26 ps** at
  400 MHz (5% of a step): the ring row's stage wires couple the nodes unequally (1.85 fF on
  node 1 against 1.03 fF on node 5), harmless with one output. Fix: m3 trims on nodes 1, 3, 4
  and 5 sized from the extracted steps (about 21 ps a fF a stage); the steps now within 3 ps of
  a fifth at tt (scratch deck) and the psel bench's phase_skew_ps a few ps.
- **The first trims sat beside P4's track and a shield**: DRC failures, 5 to 6 fF more load and
  the ring at 310 MHz. Fix: the trims in the clear gap below the lower tap row.
- **Unshielded phase tracks loaded P3** (the middle of three) 2.3 fF more than the others. Fix:
  a VSS shield between phase tracks.
- **With the v2i's diode at 6 fingers f(1.1 V) fell to 510 MHz at ss_cold** with the taps'
  load: near its unstarved speed the ring turns little extra current into speed. Fix: 5
  fingers (the starvers 1:1 with the leg): 555.8 MHz extracted.
- **The taps doubled the core's current** (231 to 477.5 uA at tt; the plan allowed 20 uA): each
  tap drives a shielded track, psel's input and an equal dummy for CLK's taper. Not mended
  (signoff/pending plan_core_tap_current).
- **psel's P0-to-P4 step arrived late**: a NAND2 ripple for the priority made that select wait
  about eight gates; at 500 MHz CK missed P4's rise. Fix: P4's select leaves P0 out, and P4's
  flop clears the P0-and-P4 state.
- **psel's shortened high half was too narrow** (0.28 T): the core's phases are high 0.46 to
  0.48 of a period. Fix: switch while both phases are low (the pointer flops on mb), 0.30 to
  0.34 T (0.299 at ff_hot: signoff/pending psel_short_half).
- **psel's synchroniser on CK left the step under half a period** to reach the pointer; at
  500 MHz ss_cold an edge moved 0.05 T and back. Fix: the synchroniser on mb.
- **psel's step error first counted the core's phase skew.** Fix: each step judged against the
  spacing measured at psel's inputs (step_err_ps psel's, phase_skew_ps the core's).
- **The psel bench lost its VCTRL values between runs** (ngspice starts a new plot at each
  tran) and its low staircase levels had not settled. Fix: the values carried as variables,
  20 ns levels, the staircase from 0.3 V.
- **psel's first layout coupled the phases** (P0..P4 on neighbouring 130 um m2 tracks: 14.5 fF
  between neighbours, 13.8 fF from P0 to the mux node). Fix: VSS shields (0.7 fF). The extracted
  psel still fails phase_step at every corner, cause not found (its internal nets carry 35 to
  95 fF, sized for a few): the whole PLL keeps psel's schematic (signoff/pending
  psel:spec:phase_step).
- **The whole PLL with psel ran past its 30-minute time-out at tt**: psel's 221 MOSFETs, its
  flops clocked every period, made the deck about 3.3 times slower (its first 0.6 us in 356 s
  against 107). Fix: the bench's time-out at 90 minutes; CI over its 30-minute aim
  (signoff/pending ci_time). KLU (`.options klu`, this build's default being Sparse 1.3) had
  taken about 13% off every transistor deck before; Gear integration was slower (402 s).
- **CI's run of 9486b78 ended red on the planted C2 = C_P fault**: with the five-phase core
  the loop locks later at ss_cold (model 1340 ns, 995 before), and with C2 = C_P (phase margin
  near 19 deg) LOCK was still low at 4 us when the model bench's REF-loss run stopped REF; the
  bench ended there, before printing its phase margin, so the fault's row had no value and the
  fault counted as not caught. Fix: the REF-loss run stops REF once LOCK is high (at 4 us as
  before, or up to 20 us later), so a slow loop is judged by its phase margin; the normal runs
  are unchanged (LOCK is high by 1.9 us at every corner).
- **citclk's supply current left out the control logic's own.** The whole-PLL deck carries
  citclk_ssc as input loads alone, so supply_current never counted its kit cells, which draw
  from citclk's one VDD: 26.4 uA at tt locked, 657.8 uA in all against 650 (supply run at
  ef770b6), from 50 flops clocked every REF or FB period though most hold still. Fix: the pll
  bench's post runs citclk_ssc's kit cells locked at the same corner (benches/ssc_idd.sp) and
  adds their current; clock gates stop the flops that hold still (the sequencer once released,
  the detector's counts once locked, the idle spread profile and accumulator): citclk_ssc
  11.8 uA, 641.6 uA in all (at be808da). A gate on the watchdog's FB flops as well (9.3 uA)
  failed the routed setup at the slow corner (-0.52 ns: the gated flops' late clock into the
  gate's latch within FB's 4.42 ns) and is not kept; the flow's 80 um die no longer held the
  gated clocks' trees (DPL-0036 in CTS), so it is 90 um.
- **CI's run of f5b15eb ended red on the planted C2 = C_P fault again**: with the clock gates
  the release comes 0.14 ns later (the sequencer's gate), and at ss_cold the faulty loop (phase
  margin 19 deg) now rings so that LOCK fell after rising in the 60 MHz reference-range run,
  where the model bench stopped before printing its phase margin. Fix: LOCK's falls in the lock
  run and the reference-range runs are a figure judged by a row (model_lock_held, 0 at every
  corner), not an end of the bench; with the fault at ss_cold the bench prints 19.29 deg and
  the new row reads 1.
- **supply_current passed on kit cells without junction or wiring capacitance.** The kit's
  cell netlists (which signoff's decks take for every sky130_fd_sc_hd cell) carry no drain or
  source areas and no wiring, so the control logic's flops drew well under half of their
  current (the kit's tt Liberty gives 3.05 uA for three clocked flops that the cell netlists
  ran at 1.27). Fix of the bench (647df55): the logic's kit cells as Magic extracts them from
  the kit's layouts (`signoff extract`, renamed ext_*), an estimated wire load on every net
  (a fit to the routed flow's SPEF), and ssc_idd.sp counting citclk_ssc's FB and WIN input
  charge less the pll deck's stand-in: 630.15 + 30.57 = 660.72 uA at tt against 650. Fix of
  the circuit: every flop that holds still while locked takes its clock through a gate
  (WIN's second flop, the watchdog's count, flag and back count on a gated FB clock with a
  flop of its own for the enable, SSC_EN's second flop), one gate serves the detector and the
  idle profile, and the watchdog's flag clears the REF side's detector without a clock in
  place of its two-flop REF synchroniser (N_BACK 5: in ctl_bench the relock after REF's
  return reads as before): 18.68 uA, 648.83 in all. Tried and left out: with the flag's synchroniser kept
  (650.66 uA); SSC_EN's first flop behind the modulator's gate with SSC_EN in its enable
  (ctl_bench: every ADV of a later profile one REF period late, 122 failures); the flag in
  the REF gate's enable (routed setup -1.142 ns: the latch's borrowing against an FB-domain
  arrival); the cp buffer's tail at 2.5 uA (its loop gain 1.4 dB lower, spo_net_abs_ps 14.3
  to 28.6 ps at ss_cold and 33.9 to 39.0 at ff_hot, a listed miss worse by over a tenth).
- **The model bench's flops were cleared by a race.** EN was low from its declaration, which
  is no event: a flop's asynchronous clear took EN's low only if its process happened to wait
  before the time-0 update, and the FB clock gate's latch stayed unknown with the flops behind
  it, so LOCK never rose in the ssc run. Fix: model_tb gives EN one fall at time 0 after every
  process waits (#0).
- **The routed control logic's clock trees were of clkbuf_16**: 18 on REF's and FB's ungated
  trees for 3 to 14 sinks each, about 4.6 uA each at 50 MHz by the tt Liberty, none of it in
  the simulated netlists. Fix: CTS_BUF_LIST clkbuf_2 (routed setup 0.683 ns, hold 0.160 ns);
  the trees' current stayed outside the simulated figure (next entry).
- **supply_current passed on the synthesised netlists, without the routed block's clock
  trees.** The pll bench counted the control logic as its synthesised kit cells, which have no
  clock tree, port buffer or routed wiring; the stock flow built REF's and FB's ungated clocks,
  for three flops and the clock gates each, as trees with delay chains that balanced the gated
  trees' latency, register sub-trees and dummy loads (23 clkbuf_2), and buffered the ports, all
  toggling at 50 MHz while locked. Fix of the bench (b7ddb32): the post runs the routed netlist
  with each net's SPEF capacitance (benches/ctl_idd.sp): 48.61 uA beyond what the deck counts,
  678.8 uA at tt against 650. Fix of the circuit (3cba61e, flow/config.mk): clock trees on the
  gated clocks alone (CTS_ARGS -clk_nets), no dummy loads, no port buffers: 16.93 uA, 647.1 uA;
  routed setup 0.266 ns (0.683 before). Tried and left out: `-no_insertion_delay` with no port
  buffers (six clkbuf_2 stay on REF and FB, about 11 uA by report_power at tt; setup -0.021 ns
  on FB's paths at the slow corner); `-delay_buffer_derate 0` (20 clkbuf_2 stay, the delay
  chains among them).
- **divwin's n-well stood 0.03 um from its guard ring's p-tap** (the kit's difftap.11 asks
  0.13): its west edge was taken 0.5 west of PA's diffusion, as in div2, but divwin's first
  group stands at x = 1.0, beside the ring. signoff's KLayout deck (sky130A_mr.drc) does not
  hold difftap.11, and Magic's rules passed it. Fix: the n-well's west edge at 0.65, 0.18 from
  the p-tap and 0.35 round PA, with the script checking PA's enclosure; `make layout_rules`
  (tests/difftap11.drc, in make test) runs the rule on every drawn leaf, and divwin's planted
  fault divwin_nwell_tap puts the old edge back to check that it fails.
- **CI did not finish within 120 minutes** (the landing's CI of 8f9365a; 136 minutes here):
  the configurations ran side by side with more runs than cores at the start, the whole-PLL
  decks took 75 to 90 minutes each on the loaded machine and each then ran its control logic's
  current run (benches/ctl_idd.sp) after it, about 15 more, on the rows' path, and psel's open
  configuration held three cores for an hour in runs to their 30-minute time-out, which fail
  either way. Fix: the pll deck starts the ctl_idd run beside itself on its own header and
  waits for it at its end (measure/pll_post.tcl -ctl-start, -ctl-wait: the same figure,
  ctl_idd_ua 16.9323 at tt), and `make check` runs psel's configuration at nice 5. Tried first
  and left out: the post waiting for a run that the deck left behind; signoff ends what a deck
  leaves running when the deck exits, so that run was cut off with no exit status.
