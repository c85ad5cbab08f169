citclk: cases from the second review of the plan
=================================================

The second review read the plan and the specification and raised three cases.
Each is entered here in brief, with the simulation that showed whether it held
and what answers it now. Figures are from the schematic, simulated by ngspice
through ``signoff sim`` (bench and corner named); doc/review.md carries the
first review's findings (DR-1 to DR-6) in the same way.

Case 1: five microseconds of EN low could not precharge VCTRL at ss_cold
-------------------------------------------------------------------------

*Held for the plan.* With ISTART at 10 uA, 40 pF of filter needs 4 us to reach
1 V before the replica diode starts to take a share, and the plan's pll deck
started already precharged, so no bench ran the case.

*Answer.* ISTART is now 32.5 uA (ibias M5) and the replica in vstart is two
copies of the v2i leg at the lock point's current density, with a full
transmission gate. The vstart bench became dynamic: it starts VCTRL at 0 and,
in a second run, at VDD, holds PRE and PDN high for the least 5 us, then runs
the ring at the precharged voltage. It prints the precharge error against the
settled voltage for both starts and the worse start error, which a new own row
(``start_error``, at most 100 MHz, every corner) judges. The recorded
``make starts`` run (signoff/starts.toml) runs the whole PLL from VCTRL = 0 and
from VCTRL = VDD with EN low for 5 us. Results (schematic): after 5 us of EN low, VCTRL lies within 1 mV of its
settled value from either rail at tt and ff_hot, and within 9 mV (from VDD) at
ss_cold; the worse start error is +46.8 / -89.5 / -36.2 MHz at tt / ss_cold /
ff_hot (vstart bench). The whole PLL, started from VCTRL = 0 and from VCTRL =
VDD with EN low 5 us, locks in 512 / 751 / 242 ns from EN's rise (both starts
alike; ``signoff sim signoff/starts.toml pll_starts --corner C``).

Case 2: lock_ns took the last exit from the band, not the final return
-----------------------------------------------------------------------

*Held for the plan's wording.* A start that overshoots leaves the band early and
returns late; the last exit is the early time.

*Answer.* ``meas::lock_ns`` (measure/measure.tcl) averages the frequency over
the 8 CLK periods that end at each CLK rise after EN, and takes the end of the
last average outside 396 to 404 MHz; a record whose last average lies outside
the band is an error (the bench then exits non-zero), and a start that never
leaves the band locks at the end of its first average. tcltest cases lock-1 to
lock-5 (tests/measure.test) include the review's overshoot, which must read
about 2050 ns, not 900 ns.

Case 3: the K_VCO flatness figure skipped the ends of 300 to 500 MHz
--------------------------------------------------------------------

*Held for the plan's 25 mV steps* (at ff_hot about 55 MHz a step).

*Answer.* The vco bench steps VCTRL by 5 mV across the part of the curve that
holds 300 to 500 MHz (found from a coarse sweep), and judges every slope that
touches the range, including the two that straddle its ends, using the points
just outside (measure/vco_post.tcl; tcltest cases in tests/posts.test check
that the end slopes count). Results (schematic): 20 / 29 / 19 slopes judged at
tt / ss_cold / ff_hot, kvco_dev_pct 6.5 / 2.8 / 14.75 (limit 20); the window
at 1.62 V also covers ss at 105 C (2.4%).

Review of LOCK and the drawing plan (DR-8 to DR-11, R-8, R-9)
-----------------------------------------------------------------

The review of the plan beyond the specification (design-review DR-8 to DR-11) and two
findings from reading the landed design (R-8, R-9), each with the run that answers it and its
result. "CI" is the CI run of 17112ab (doc/datasheet.md), with ibias, div2, divwin and the VCO core
extracted.

- **DR-8 The new logic as kit cells overruns CI.** The control logic is two synthesised
  modules under rtl/citclk_ctl.sv: citclk_seq (EN sequencing; 123 MOSFETs as kit cells) acts
  on the analog blocks and is in every transistor deck; citclk_ssc (the lock detector; 910
  MOSFETs as kit cells) only observes and is in none of CI's. The pll bench holds 508 MOSFETs in
  citclk (554 in the deck) and takes about 16 (tt) to 22 (ss_cold) minutes a corner on one
  thread. Its first form carried the
  detector's RTL by d_cosim (16% more time) and CI's work then exceeded what 8 cores do in 30
  minutes, so LOCK on transistors is the recorded run ``make lockflag`` (the same deck with
  spice/citclk_ssc_cosim.spice; row pll_lock_delay in signoff/starts.toml, on
  signoff/pending). CI took 31.4 minutes (1884 s), over the 30-minute aim even so: the whole
  PLL at ss_cold holds the rows' phase for 22 minutes, and the faults follow. The detector's
  kit cells alone ran 1.1 us in 260 s in a scratch deck (LOCK at the 34th REF rise after EN,
  as its RTL).
- **DR-9 The lock window.** div8 gains WIN from a new leaf, divwin (xschem/divwin.sch, drawn in
  layout/divwin.tcl): a static NAND decode of the divider's states sets a latch in state 7 and
  clears it in state 1, both entered by Q1's fall alone, so WIN is two CK periods wide with no
  gate chain in its width and no glitch in the ripple at FB's rise. div bench (every corner,
  drawn divwin and div2, at 400 MHz): win_ok 1, WIN's rise 0.958 / 0.905 / 0.981 CK periods
  before FB's rise and its fall 1.077 / 1.174 / 1.034 after it (tt / ss_cold / ff_hot). ctl_bench, on a synthetic divider: LOCK rises at
  +-0.77% and never at +-0.85% (the detector's limit is 1/124 = 0.81%).
- **DR-10 No false LOCK.** The model bench clears the detector at each of the 504 start states
  and judges each LOCK rise against the 8-period mean: model_no_false_lock 0 / 0 / 0 starts at
  tt / ss_cold / ff_hot; LOCK rises in every start (model_lock_flag_every_start 0). REF lost
  with the loop locked: LOCK falls in the 7th FB period after REF's last rise at every corner
  (row model_lock_on_ref_loss, at most 8).
- **DR-11 Minor.** The phase selector is not built (the spread spectrum stands on
  signoff/pending) and the lpf's MIM array is not drawn yet (a later step of the plan). The
  nets between blocks carry estimated wire loads in spice/citclk.spice (FB 12 fF, CKDIV 14 fF,
  WIN 10 fF, and the rest), sized from the floorplan. With them, FB's driver (div2's output
  inverter, sized for the pfd's 3 to 5 fF) slowed FB's edge at ss_cold so that the loop's
  phase offset read -124 ps over the last 20 FB rises of a 2.5 us pll run (still settling
  towards about -80; +20 before). div2's output inverter grew to 3.78/1.68 in three fingers:
  the offset reads -8.7 / +6.4 / -18.0 ps at tt / ss_cold / ff_hot (CI; row
  loop_phase_offset, within 50).
- **R-8 One documentation folder.** docs/ moved into doc/; the README's links follow.
- **R-9 Headers.** Every file this change touched lost its header: RTL files open with one
  sentence, the model's equations stand beside the lines that compute them, and the
  measurement scripts' figures are described beside the lines that print them.

Review of the spread spectrum (DR-7, DR-8, DR-11 again)
--------------------------------------------------------

The spread (issue: SSC_EN, psel, the modulator) answers three findings of the design review.
"CI" is the CI run of 9486b78; "deepest" the recorded `make deepest` at 62efa3f.

- **DR-7 Whole-period divider steps are tracked by the loop, not spread.** The divider is
  clocked through psel on the ring's five phases; each accumulator overflow moves CK a fifth
  of a period earlier (rtl/citclk_ssc.sv: modulus 64000, 16 k a REF period, k the profile's
  position 0 to 800). Model (ssc bench, CI, three whole profiles a corner): depth
  0.501 / 0.500 / 0.502 % (row ssc_depth, 0.45 to 0.55), ceiling 0.040 / 0.031 / 0.050 % (ssc_ceiling, at most 0.1),
  peak reduction 10.40 / 10.47 / 10.38 dB at 120 kHz (ssc_peak_reduction, at least 9; the plan's linear model
  10.3 to 10.4 dB with fifths, an ideal triangle 10.3 dB by measure/spread.tcl), LOCK's falls
  0 / 0 / 0 (ssc_lock_held) at tt / ss_cold / ff_hot. psel bench (every corner, the extracted
  core's own phases at 300, 400 and 500 MHz, on psel's schematic: `signoff sim
  signoff/psel.toml psel --schematic` at bba15f8): each step within 2.23 / 5.77 / 2.43 ps of T
  less the new phase's lead, the shortened half at least 0.321 / 0.336 / 0.299 of a period, CK
  passed at 1.1 x the ring's fastest with div8 dividing it, every illegal pointer state legal
  within 2 CK periods, psel_ok 1. The drawn psel fails the row on its extraction
  (signoff/pending psel:spec:phase_step), so the whole PLL holds psel's schematic
  (row phase_step). Deepest pattern on transistors (deepest, tt): not measured yet: a 7 us record (the whole PLL of 9486b78) ran past its 90-minute time-out on one thread, and a 4.6 us record (62efa3f) was stopped unfinished to leave the cores to CI (signoff/pending pll_deepest_pattern); the model's same pattern (ssc bench, CI) gives a mean of 398.000 MHz over 39 whole patterns at every corner, no 8-period mean above 8 x REF, and VCTRL's step per ADV 0.508 / 0.402 / 0.633 mV.
- **DR-8 The new logic as kit cells overruns CI.** citclk_ssc grew with the modulator to 2642
  MOSFETs as kit cells (230 cells); the CI decks still carry only its input loads, with ADV
  tied low and SSC_EN low, and the recorded runs its RTL by d_cosim (`make deepest`, `make
  lockflag`). psel, an analog leaf of 221 MOSFETs, is in every whole-PLL deck: with it the pll
  bench holds 807 MOSFETs in citclk, and its first 0.6 us at tt ran in 356 s against 107 s
  before (a whole corner at tt 3091 s on one thread here at one hour, 41 to 44 minutes in CI's
  run of 9fdfd5a, each with its routed-logic run beside it; its time-out is 100 minutes). CI took
  67 minutes (a fresh clone of 9fdfd5a, rc 0; `make check` runs psel's open configuration at
  nice 5), over its 30-minute aim (signoff/pending ci_time);
  the deepest pattern on transistors is therefore the recorded run (pending
  pll_deepest_pattern); with about 790 MOSFETs in citclk its 7 us record ran past 90 minutes on
  one thread, and it is not measured yet.
- **Supply current.** The control logic simulates as routed (Magic-extracted kit cells, SPEF):
  678.8 uA at tt with the flow's clock trees on REF and FB; 647.1 with trees on gated clocks
  alone, no port buffers.
- **DR-11 Minor.** psel's output drives div8's first stage with real edges: the psel bench
  clocks psel from the extracted core's own phases and loads CK with a running div8 (the
  1.1 x pass-through from copies of the core's phase drivers, since the core itself is then at
  its fastest). The nets between blocks keep estimated loads in spice/citclk.spice (CK 3 fF,
  ADV 15 fF added; CKDIV's 14 fF gone with CKDIV). The lpf's array is not drawn yet (a later
  step of the plan).
