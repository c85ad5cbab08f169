# citclk datasheet

400 MHz integer-N charge-pump PLL for SKY130 (sky130A, 1.8 V devices): REF 50 MHz in,
CLK = 8 x REF out, lock within 2 us of EN at every corner of 1.62 to 1.98 V and -20 to
105 C, a LOCK output, and a 0.5% down-spread of CLK (SSC_EN). A linearised V-to-I stage (a
wide NMOS near threshold with res_high_po source degeneration) starves a five-stage ring, so
that f follows VCTRL linearly; the ring's five nodes are five phases, and the divider is clocked
through a phase selector (psel) that moves it a fifth of a period per spreading step.

**Sources and runs.** Every figure names its source: *extracted* (the drawn leaves, Magic's
capacitance-only extraction: the VCO core, ibias, div2 and divwin, in a circuit whose other
blocks, psel among them, are schematics), *schematic* (no drawn block in the bench), or *model*
(model/citclk_pll.sv with block figures simulated at the same corner). The runs:

- **CI**: `signoff run` on signoff/citclk.toml, vco_core.toml, ibias.toml, div2.toml,
  divwin.toml and psel.toml in `make check` (CI's `bash .ci/run`). The rows' other transistor
  figures were read from the CI run of commit f5b15eb (a fresh clone, empty HOME) or of 9486b78,
  on benches that hold no control logic and read the same in both; every CI run repeats them
  (build/signoff/NAME/spec/table.md). The whole PLL's figures and the model's lock figures
  come from the supply runs below, the supply current and Power from the routed runs.
- **model**: the model bench, `signoff sim signoff/citclk.toml model --corner C`, and the
  spread's model bench, `signoff sim signoff/citclk.toml ssc --corner C`, read from the same
  CI runs (its spec phase runs both at each corner).
- **deepest**: `make deepest` (signoff/starts.toml, bench pll_deep: the whole PLL with the
  ctl's RTL built with FULL_DEPTH by d_cosim, SSC_EN high, 4.6 us, and the ssc bench's model run
  beside it), at tt, recorded at 62efa3f (not finished: signoff/pending pll_deepest_pattern).
- **lockflag**: `make lockflag` (signoff/starts.toml, bench pll_lock: the pll bench's deck
  with the lock detector's RTL by d_cosim), at tt, recorded at 11752b6 (the circuit before the
  five phases and psel; the deepest run above carries LOCK on today's circuit).
- **sch**: `signoff sim signoff/vco_core.toml vco --schematic --corner C` (the VCO core's
  schematic, no wiring) against the same bench extracted, run at a8c84ae (the core with its
  five phases), and for doc/vco_curve.png on 9486b78's circuit (the same core).
- **plots**: doc/plots.py on the CI run of 9486b78 and that sch run (as `make plots` runs it).
- **starts**: `make starts CORNER=C` (signoff/starts.toml, outside CI), at e4e3d63 (the circuit
  before the five phases and psel; not run again).
- **ctl**: the control logic's benches ctl_bench and ctl_flow (command benches in CI); the
  figures below from `make test` at e6ce88f (the RTL unchanged since) and `make flow` at
  3cba61e.
- **supply**: `signoff sim signoff/citclk.toml pll --corner C --samples 0` with the whole-PLL
  deck of 647df55 (citclk_seq's kit cells as Magic extracts them, with estimated wire loads),
  each corner's post of e6ce88f (benches/ssc_idd.sp at that commit, on citclk_ssc's synthesised
  kit cells), which changes nothing in
  the deck; CI's run of 993ea34 printed the same figures. The model bench,
  `signoff sim signoff/citclk.toml model --corner tt,ss_cold,ff_hot`, and the ssc bench the same
  way, at e6ce88f.
- **routed**: the pll bench's post (`measure/pll_post.tcl -ctl`) with the control logic as the
  stock flow routes it at 3cba61e (benches/ctl_idd.sp on build/logic/ext/citclk_ctl_routed.spice):
  at tt on the deck of a supply run (the deck unchanged since 647df55); at ss_cold and ff_hot
  benches/ctl_idd.sp alone at the corner with the post's header, added to the deck's
  idd_deck_ua of CI's run of 993ea34. CI's run of af58bd4 printed the same figures at all three
  corners (idd_ua 647.079 / 603.163 / 811.863, the other pll figures as the supply runs'). In
  CI's run of 9fdfd5a the deck runs benches/ctl_idd.sp beside itself on its own header (the kit's
  models as signoff writes them for the deck's corner): ctl_idd_ua 16.932 / 15.191 / 20.146,
  idd_ua 647.079 / 603.163 / 811.846.

Corners: tt (tt, 1.8 V, 25 C); ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high);
ff_hot (ff, 1.98 V, 105 C, resistors and capacitors low). Mismatch: 30 fixed-seed samples at
tt on the cp and vco benches.

## Pins

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| REF | in | 50 MHz CMOS reference (37.5 to 62.5 MHz: see the reference range) |
| EN | in | asynchronous enable, high = run. Low: power-down, VCTRL precharged, LOCK cleared. **Hold EN low at least 5 us before each rise** (the precharge needs it after power-on, and after REF was lost) |
| IBIAS | in | 10 uA into the pin (the benches: a source with 1 Mohm and 1 pF); the one reference of every bias |
| CLK | out | 8 x REF, 400 MHz; drives one sky130_fd_sc_hd__clkbuf_4 input plus 50 fF |
| SSC_EN | in | high spreads CLK down by 0.5% (a triangle, one period per 1600 REF periods: 31.25 kHz at 50 MHz) while LOCK is high; may change at any time (two REF flops synchronise it); low is the unspread mode that the specification's rows judge |
| LOCK | out | high while CLK is locked (below); CMOS, drives one kit flop input plus 20 fF; asynchronous to CLK and REF |

## Modes

- **EN low (power-down).** Every flop of the control logic clears at once, without REF:
  PDN = 1 (v2i, ring and cp switches off), PRE = 1 (VCTRL tied to vstart's replica), RSTN = 0
  (pfd and div8 held), LOCK = 0. Only the ibias legs draw current. CLK is low.
- **EN rising.** Two REF flops synchronise it; PDN, PRE and RSTN are released together just
  after the second REF rise (ctl bench: no output moves at the first rise; all three within
  one clock-to-Q of the second). VCTRL starts from the precharge (model par_v_start_v
  0.684 / 0.754 / 0.591 V); the first FB
  rise comes 28.7 / 37.7 / 25.5 ns after PDN falls (pll bench, CI, extracted),
  9.1 / 18.2 / 5.8 ns after the next REF rise. Lock follows within 699 / 1344 /
  615 ns of EN, LOCK about 0.55 us later (below).
- **REF lost with EN high.** DN stays on and pulls VCTRL towards 0; the ring runs on its
  floor (37.8 / 33.9 / 32.8 MHz after 5 us without REF, model). LOCK falls
  in the 7th FB period after REF's last rise (model). When REF returns the loop acquires from
  there in 3758 / 5730 / 2763 ns (model refloss_lock_ns), longer than from EN's
  precharge, and LOCK rises again 4300 / 6260 / 3300 ns after REF's return: after a
  loss of REF, take EN low for at least 5 us and raise it again for a start within the
  specification's 2 us.
- **EN shorter than a REF period** releases nothing (ctl bench).
- **SSC_EN** (spread spectrum, below) starts the profile at d = 0 once LOCK is high; when it
  falls the profile runs down to d = 0 at its own slope (at most 800 REF periods, 16 us) and
  stops, so a mode change is never a frequency step. If LOCK falls the profile stops at once
  (ADV low) and restarts from d = 0; psel keeps its phase. EN low clears it.

## LOCK (the lock detector)

rtl/citclk_ssc.sv, in the control logic beside the EN sequencer (rtl/citclk_seq.sv). div8
decodes WIN (xschem/divwin.sch): high from one CK period before FB's rise to one after it,
5 ns at 400 MHz, set and cleared one Q1 fall after a CK rise, so two CK periods wide whatever
the gates' delays. The detector samples WIN at each REF rise (two flops: WIN moves freely
against REF while the loop acquires).

- **LOCK rises** once WIN was high at 32 consecutive REF rises. A steady frequency error e
  drifts FB against REF by about 20 e ns a REF period, so 32 samples fit in the window only
  while |e| < 1/124 (0.81%): LOCK does not rise while CLK is 1% or more from 8 x REF
  (ctl_bench: it rises at +-0.77% and never at +-0.85%; model: no false rise from any of the
  504 start states at any corner).
- **LOCK falls** after 4 consecutive misses, or when REF stops: a watchdog clocked by FB's
  fall (FB runs on at the ring's floor while the pfd holds DN) lowers it in the 7th FB period
  after REF's last rise, and holds the detector cleared until REF has been back for 5 rises;
  LOCK rises again after 32 new hits.
- **EN low** clears it at once, without a clock.

| figure | tt | ss_cold | ff_hot | source, run |
|---|---|---|---|---|
| lock_flag_ns (EN's rise to LOCK's rise) | 1210 | 1870 | 1150 | model |
| lock_flag_delay_ns (LOCK's rise after lock_ns; row at most 1000) | 558.8 | 529.7 | 555.6 | model |
| the same on transistors | not measured on the circuit with psel: the deepest run has not finished (signoff/pending pll_deepest_pattern, pll_lock_delay) | | | extracted core, psel schematic, deepest run |
| false_lock_starts (of 504, detector cleared at each) | 0 | 0 | 0 | model |
| starts_without_lock_flag | 0 | 0 | 0 | model |
| refloss_lock_fall_fb (FB period of LOCK's fall after REF's last rise; row at most 8) | 7 | 7 | 7 | model |
| refloss_lock_fall_ns | 155 | 144 | 165 | model |
| WIN's rise before FB's rise / fall after it (CK periods, 400 MHz) | 0.959 / 1.077 | 0.906 / 1.175 | 0.981 / 1.035 | extracted divwin and div2, CI |

LOCK on transistors is a recorded run outside CI: the deepest run (the whole PLL with the ctl's
citclk_ssc as RTL by d_cosim; its profile frozen at full depth acts only once LOCK is high, so
LOCK's rise is the product's). The lockflag run of 11752b6 read 537.9 ns on the circuit before
the five phases and psel. In CI the detector is judged by the model bench at every corner and
by ctl_bench.

## Reference range

CLK = 8 x REF for REF from 37.5 to 62.5 MHz (300 to 500 MHz, the VCO's specified span). The
model bench locks the loop from EN at 2.5 MHz steps across the range at every corner; the
project's rows ask lock within 1% of 8 x REF by 5 us at both ends.

| REF | tt | ss_cold | ff_hot |
|---|---|---|---|
| 37.5 MHz: lock_ns / LOCK ns | 1039 / 1773 | 687 / 1507 | 907 / 1640 |
| 50 MHz | 651 / 1210 | 1340 / 1870 | 594 / 1150 |
| 62.5 MHz | 648 / 1064 | 2636 / 3048 | 444 / 872 |

![reference range](ref_range.png)

doc/ref_range.png (doc/plots.py): the model's lock time and LOCK's rise across the range at
each corner (model bench, CI run of 9486b78). The precharge aims at 400 MHz, so the ends start
100 MHz off and lock later; the 2 us of the specification is promised at 50 MHz only.

## Spread spectrum (SSC_EN)

SSC_EN high spreads CLK down by 0.5%: the fraction d(t) rises from 0 to 0.005 and falls back
over 1600 REF periods (a triangle at 31.25 kHz), so CLK's mean is 0.25% below 8 x REF while
spreading. The divider loses 8 d of a CK period each REF period: a first-order accumulator in
the control logic (rtl/citclk_ssc.sv: modulus 64000, stepped by 16 k a REF period with k = 0
to 800 the profile's position, exact at the peak) sends ADV at each overflow, at most one every
5 REF periods, and psel then moves div8's clock one ring phase earlier, a fifth of a period
(about 5 fC on C2 each). Steps of whole periods would not spread this loop (review DR-7: the
loop, with f_c near 1.7 MHz, follows steps that come at most 2 MHz apart). The profile runs only
while LOCK and SSC_EN are high, starts at d = 0, and runs down to d = 0 at its own slope when
SSC_EN falls; LOCK's fall stops it at once (ADV low), and it restarts from d = 0.

Model (ssc bench, CI; each over three whole profiles after a locked start, SSC_EN rising mid
REF period and falling at the fourth profile's deepest point):

| figure (row) | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| depth_pct: lowest 1 us mean below 8 x REF (ssc_depth) | 0.501 | 0.500 | 0.502 | 0.45 to 0.55% |
| ceiling_pct: largest 8-period mean above 8 x REF, SSC_EN's rise to 4 us after the run-down (ssc_ceiling) | 0.040 | 0.031 | 0.050 | at most 0.1% |
| peak_reduction_db at 120 kHz RBW (ssc_peak_reduction) | 10.40 | 10.47 | 10.38 | at least 9 dB |
| lock_falls while spreading and at SSC_EN's edges (ssc_lock_held) | 0 | 0 | 0 | 0 |
| mean_spread_mhz over the three profiles | 399.002 | 399.002 | 399.002 | (399.0 ideal) |
| the spread's peak, offset from 400 MHz (MHz) | -1.826 | -1.828 | -1.825 | |
| adv_count (3.5 profiles and the run-down) | 640 | 640 | 640 | (640 ideal) |
| fout_after_mhz (the last 2 us, after the run-down) | 400.000 | 400.000 | 400.000 | |

The spectrum is measured in measure/spread.tcl from CLK's rising edges: CLK's fundamental as
exp(j 2 pi N(t)), N the cycle count, in Hann-windowed segments of 1.44 / RBW, half
overlapping, power averaged; a pure tone reads 0 dB, an ideal 0.5% triangle 10.3 dB down
(tests/spread.test). The unspread carrier is the same measurement over 24 us before SSC_EN
rises (-0.000 dB at tt).

![spectrum](spectrum.png)

doc/spectrum.png (doc/plots.py): CLK's spectrum at 120 kHz RBW with SSC_EN low (tt) and over
three profiles at each corner (ssc bench, model, CI run of 9486b78).

**The deepest pattern** (the ctl built with FULL_DEPTH = 1, set only in that run's own build:
an ADV every 5 REF periods once LOCK is high; whole patterns from 4 us on):

| figure | model tt | model ss_cold | model ff_hot | transistors tt (deepest run) |
|---|---|---|---|---|
| mean CLK over whole patterns (MHz; 398.0 within 0.05%) | 398.000 | 398.000 | 398.000 | not measured |
| largest 8-period mean above 8 x REF (%) | -0.371 | -0.428 | -0.319 | not measured |
| VCTRL's step per ADV (mV, peak-to-peak over a pattern) | 0.508 | 0.402 | 0.633 | not measured |
| LOCK's falls | 0 | 0 | 0 | not measured |

The transistor column is the recorded run `make deepest`; it has not finished: a 7 us record ran past its 90-minute time-out, and a 4.6 us record was stopped unfinished (signoff/pending pll_deepest_pattern). The model's figures are CI's.

## psel (the phase selector)

xschem/psel.sch (typed out by tools/psel_sch.py, 221 MOSFETs): CK is one of P0 to P4 through
five identical tiles (a TSPC pointer flop, a NAND look-ahead priority, a select gate and a
transmission gate onto the mux node); the pointer flops are clocked as the selected phase falls,
so a step switches while the old and the new phase are both low and shortens CK's low time;
ADV is synchronised by three flops and a one-shot, one step per pulse; RSTN selects P0; any
illegal pointer state (none, two, or P0 and P4 hot) is legal again within a few CK periods.
It is drawn (layout/psel.tcl, 144.5 x 27.7 um: one row, a common tile cell placed five times, P0 to P4 on equal tracks between VSS shields; DRC and LVS clean), but its extracted netlist fails the phase step at every corner (signoff/pending psel:spec:phase_step), so the whole PLL holds psel's schematic. With ADV low, its extracted netlist also stops passing CK within the VCO's locking range at slow corners, so a whole PLL built with it does not lock at ss_cold. The drawn psel is not usable yet.

psel bench (benches/psel.sp, every corner, the extracted VCO core's own phases at 300, 400 and
500 MHz, a running div8 on CK; row phase_step in signoff/psel.toml), on psel's **schematic**
(`signoff sim signoff/psel.toml psel --schematic`, at bba15f8, the circuit of 9486b78):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| step_err_ps: each step against T less the new phase's lead (worst of 15) | 2.23 | 5.77 | 2.43 |
| phase_skew_ps: the core's phase steps at psel's inputs, off a fifth | 4.68 | 6.81 | 2.74 |
| short_half_min: the shortened half, in periods | 0.321 | 0.336 | 0.299 |
| f_fast_mhz: CK passed at 1.1 x the ring's fastest, div8 dividing it (fast_ok 1) | 2143 | 1365 | 2873 |
| recovery from all-hot / none-hot / P0-and-P4 (CK periods) | 1 / 1 / 1 | 1 / 1 / 1 | 1 / 1 / 2 |
| i_psel_ua at 400 MHz (plan 30) | 56.65 | 47.66 | 70.42 |
| psel_ok | 1 | 1 | 1 |

On the **extracted** psel (CI, signoff/psel.toml): the bench ran past its 30-minute time-out at every corner in CI (no value), and run alone on the same layout it gave no value at tt and ss_cold (more steps than expected periods) and psel_ok 0 at ff_hot: the drawn psel does not step as its schematic does (signoff/pending psel:spec:phase_step; SIGNOFF OPEN psel with its pending rows). With ADV low, its extracted netlist also stops passing CK within the VCO's locking range at slow corners, so a whole PLL built with it does not lock at ss_cold. The drawn psel is not usable yet.

The 1.1 x pass-through cannot come from the core, which is then at its fastest: five ideal
phases at 1.1 x the measured fastest drive copies of the core's phase-driver chain. The
shortened half is the old phase's low time less a fifth, so the phases' own duty error sets
it: the row allows 0.29 (0.3 less 1% of a period). The planted fault
tests/faults/psel_wrong_way.patch (the pointer stepping the wrong way) fails phase_step.

## The specification's rows

Every locked row (signoff/citclk.limits.toml), at each corner. "Limit" is the
specification's; the status of every row in a CI run is in build/signoff/citclk/spec/table.md.

| row | figure | tt | ss_cold | ff_hot | limit | source, run |
|---|---|---|---|---|---|---|
| function_typical, function | pll.fout_mhz | 400.00 | 399.94 | 400.00 | 396 to 404 MHz | extracted, supply |
| lock_time_tt / _ss_cold / _ff_hot | pll.lock_ns | 703.6 | 1316.2 | 617.1 | at most 2000 ns | extracted, supply |
| vco_low_end | vco.f_at_0v4_mhz | 93.9 | 42.6 | 178.4 | at most 300 MHz | extracted, CI |
| vco_high_end | vco.f_at_1v1_mhz | 827.0 | 555.5 | 1116.2 | at least 500 MHz | extracted, CI |
| kvco_flatness | vco.kvco_dev_pct | 7.39 | 12.70 | 5.13 | at most 20% | extracted, CI |
| ripple | pll.ripple_mv | 0.17 | 0.36 | 0.20 | at most 10 mV | extracted, supply |
| static_phase_offset (30 samples, tt) | cp.spo_abs_ps | 27.7 worst of 30 (7.6 nominal) | | | at most 50 ps | schematic, CI |
| vco_low_end_mismatch (30, tt) | vco.f_at_0v4_mhz | 81.8 to 106.6 | | | at most 300 MHz | extracted, CI |
| vco_high_end_mismatch (30, tt) | vco.f_at_1v1_mhz | 802.4 to 861.6 | | | at least 500 MHz | extracted, CI |
| kvco_flatness_mismatch (30, tt) | vco.kvco_dev_pct | 6.65 to 7.55 | | | at most 20% | extracted, CI |
| supply_current (tt) | pll.idd_ua | 647.1 | (603.2) | (811.9) | at most 650 uA at tt | extracted, the routed logic's kit cells extracted with its SPEF, routed |
| phase_margin | model.pm_deg | 55.6 | 54.2 | 55.3 | at least 50 deg | model |
| lock_every_start | model.unlocked_starts | 0 of 504 | 0 of 504 | 0 of 504 | 0 | model |
| model_lock_tt / _ss_cold / _ff_hot | model.lock_ns | 653.8 | 1340.3 | 594.4 | at most 2000 ns | model |
| goals model_lock_error_* | abs(model / transistors - 1) | 0.071 | 0.018 | 0.037 | at most 0.2 | model and extracted (see below) |
| vco_jitter (stretch) | jitter.period_rms_ps | 3.58 | 3.05 | 3.50 | under 5 ps | an estimate from .noise (schematic stage), CI |
| logic_bench | ctl_bench.failures | 0 | | | 0 | RTL around the model, ctl |
| logic_reset | ctl_bench.unknown_outputs | 0 | | | 0 | RTL around the model, ctl |
| logic_setup_slack | ctl_flow.setup_slack_ns | 0.266 | | | at least 0 ns | routed, ctl |
| logic_hold_slack | ctl_flow.hold_slack_ns | 0.157 | | | at least 0 ns | routed, ctl |
| logic_routed | ctl_flow.violations | 0 | | | 0 | routed, ctl |

The model's lock time agrees with the transistors' within 8% at every corner: 653.8 / 1340.3 /
594.4 ns against 703.6 / 1316.2 / 617.1 ns (model_lock_error 0.071 / 0.018 / 0.037; the supply
runs; the goal is at most 0.2). In doc/lock.png, from the CI run of 9486b78 (the circuit
before the clock gates), the model's frequency at ss_cold follows the transistors' through the first approach, the fall near 0.65 us and the
overshoot above 400 MHz that follows.

The project's own rows, all CI (extracted leaves where the bench holds them):

| row | figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| div_counts_above_ring | div.fmax_ok (div8 at 1.1 x the core's fastest) | 1 (1260 MHz) | 1 (786) | 1 (1731) | 1 |
| div_lock_window | div.win_ok (WIN around FB's rise at 400 MHz) | 1 | 1 | 1 | 1 |
| cp_buffer_stability | cp.buf_pm_deg | 84.8 | 86.0 | 83.1 | at least 60 deg |
| start_error | vstart.start_error_abs_mhz | 29.9 | 93.0 | 58.0 | at most 100 MHz |
| loop_phase_offset | pll.phase_offset_ps | -3.4 | +34.5 | -16.3 | -50 to 50 ps (supply runs) |
| model_no_false_lock | model.false_lock_starts | 0 | 0 | 0 | 0 |
| model_lock_flag_every_start | model.starts_without_lock_flag | 0 | 0 | 0 | 0 |
| model_lock_on_ref_loss | model.refloss_lock_fall_fb | 7 | 7 | 7 | at most 8 |
| model_lock_held | model.lock_held_falls (LOCK's falls after its rise in the lock run and the eleven reference-range runs) | 0 | 0 | 0 | 0 |
| model_lock_delay | model.lock_flag_delay_ns | 576.2 | 529.7 | 555.6 | at most 1000 ns |
| model_ref_range_low | model.range_lock_ns_37500 | 1039 | 708 | 907 | at most 5000 ns |
| model_ref_range_high | model.range_lock_ns_62500 | 648 | 2636 | 442 | at most 5000 ns |
| pll_lock_delay (signoff/starts.toml, recorded) | pll_lock.lock_flag_delay_ns | 537.9 (lockflag, the circuit before psel) | | | at most 1000 ns |
| ssc_depth, ssc_ceiling, ssc_peak_reduction, ssc_lock_held | ssc.* (spread spectrum, above) | 0.501%, 0.040%, 10.40 dB, 0 | 0.500%, 0.031%, 10.47 dB, 0 | 0.502%, 0.050%, 10.38 dB, 0 | 0.45 to 0.55%, at most 0.1%, at least 9 dB, 0 |
| pll_deep_mean, _ceiling, _lock_held (signoff/starts.toml, recorded) | pll_deep.* | not measured: the deepest run has not finished (signoff/pending pll_deepest_pattern) | | | 397.801 to 398.199 MHz, at most 0.1%, 0 |

The drawn leaves' own configurations (kind analog, CI): vco_core's locked vco_high_end
(827.2 / 555.5 / 1116.2 MHz, at least 500), ibias's leg_ratio
(2.74 / 4.36 / 3.18%, at most 5), div2's divides_above_ring (1 / 1 / 1) and
divwin's window_at_400m (1 / 1 / 1), each with DRC, LVS and extraction passed; psel's phase_step
is met on psel's schematic (1 / 1 / 1, `--schematic` at bba15f8) and not on its extraction (CI: no value at any corner, the bench past its 30-minute time-out; SIGNOFF OPEN psel with its pending rows).

## Whole PLL (pll bench)

`benches/pll.sp`: EN low from the operating point, rising at 210 ns (mid REF period); 2.8 us,
20 ps step; 843 MOSFETs in citclk (psel 221, the VCO core 189, the EN sequencer 159 as Magic
extracts its kit cells, with estimated wire loads); at tt 3091 s on one thread here at one hour
(its first 0.5 us 243 s at a faster one), 41 to 44 minutes a corner in CI's run of 9fdfd5a.
Beside it the deck runs its control logic's current run (benches/ctl_idd.sp, the routed control
logic, 3475 MOSFETs, 17 minutes in that run) on its own header, and waits for it at its end.
The lock detector's input loads stand in for it (it only observes); estimated wire loads sit
on the nets between blocks (spice/citclk.spice). Lock time is from EN's rise to the last
8-CLK-period mean outside 396 to 404 MHz.

| figure | tt | ss_cold | ff_hot | source, run |
|---|---|---|---|---|
| lock_ns | 703.6 | 1316.2 | 617.1 | extracted, supply |
| model lock_ns (same EN start, same procedure) | 653.8 | 1340.3 | 594.4 | model |
| fout_mhz (last 0.5 us) | 400.00 | 399.94 | 400.00 | extracted, supply |
| ripple_mv | 0.17 | 0.36 | 0.20 | extracted, supply |
| idd_ua (VDD + IBIAS, locked: the deck's and the routed control logic's) | 647.1 | 603.2 | 811.9 | extracted, routed |
| idd_deck_ua, ctl_idd_ua (the two parts) | 630.2, 16.9 | 588.0, 15.2 | 791.7, 20.1 | extracted; the routed logic's kit cells extracted, routed |
| phase_offset_ps (REF to FB, mean of the last 20) | -3.4 | +34.5 | -16.3 | extracted, supply |
| model phase_offset_ps | -12.9 | -4.5 | -26.6 | model |
| fb_first_ns (PDN's fall to the first FB rise) | 28.7 | 37.6 | 25.5 | extracted, supply |
| model fb_first_ns | 28.7 | 37.6 | 25.5 | model |

![lock](lock.png)

doc/lock.png (doc/plots.py): VCTRL and the 8-period frequency of the transistors (pll bench,
CI run of 9486b78) with the model's frequency dashed (model bench, same run), EN rising at
0.21 us.

## The model (model bench)

model/citclk_pll.sv is an event-driven real-number model (Icarus) that reads like the loop's
equations: the pfd's state machine with the measured reset width t_rst; the cp's settled
I_UP(VCTRL) and I_DN(VCTRL) from rail to rail, plus the rest of the measured charge per
coincident pulse at each reset; an exact update of the filter's two states between events;
the VCO's phase integrated along the measured f(VCTRL) of the extracted core; div8 with WIN
(high over counts 7 and 0); the start from the measured precharge with the release step, and
the first FB rise's measured delay; and the real control logic, rtl/citclk_ctl.sv with
citclk_seq and citclk_ssc. Its bench, model/run.tcl, simulates the blocks first, at the same
corner, in the same run (nothing is cached).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pm_deg (continuous-time loop gain at the lock point) | 55.6 | 54.2 | 55.3 |
| pm_sampled_deg (less w_c T_ref / 2) | 50.1 | 50.4 | 48.6 |
| fc_mhz (unity-gain frequency) | 1.53 | 1.05 | 1.85 |
| kvco_mhz_per_v (extracted curve, at 400 MHz) | 1206 | 746 | 1581 |
| icp_ua (mean of I_UP and I_DN at the lock point) | 9.04 | 8.79 | 9.24 |
| vlock_v | 0.656 | 0.864 | 0.553 |
| lock_ns | 651.2 | 1340.3 | 594.4 |
| lock_flag_ns / lock_flag_delay_ns (LOCK) | 1210 / 558.8 | 1870 / 529.7 | 1150 / 555.6 |
| step_check_pct (lock time, step 2.5 ns against 1.25 ns) | 0.00002 | 0.00001 | 0.00003 |
| unlocked_starts / false_lock_starts / starts | 0 / 0 / 504 | 0 / 0 / 504 | 0 / 0 / 504 |
| worst_start_lock_ns (slowest start state) | 7009 | 6329 | 7070 |
| spur_dbc (reference spur, 2 us locked record) | -101.4 | -109.2 | -92.9 |
| refloss_fmin_mhz / refloss_lock_ns (REF lost 5 us) | 37.8 / 3758 | 33.9 / 5730 | 32.8 / 2763 |
| block figures taken: t_rst_ps, R_P kohm, C_P pF, C2 pF | 227.4, 7.41, 36.0, 3.60 | 334.2, 8.21, 40.4, 4.04 | 181.9, 6.67, 31.8, 3.19 |
| v_start V, release step mV, ring hold d_rel ns | 0.684, -10.7, 9.8 | 0.754, -9.2, 11.9 | 0.591, -10.4, 7.6 |

- The start states are VCTRL from 0 to VDD in 21 steps, each of the 8 divider counts and each
  pfd state (both clear, UP set, DN set), placed mid REF period with EN high and the lock
  detector cleared, each given 20 us; a start has locked once the lock procedure's 8-period
  mean has stayed in 396 to 404 MHz for 1 us (50 REF periods) and LOCK is high. Every LOCK
  rise is judged against the 8-period mean at the last FB rise (no false LOCK). The slowest
  are the starts at VDD, where the ring runs near 1.3 GHz (tt) and the loop pulls VCTRL down
  by 1.2 V.
- The spur is 20 log10(K_VCO A / (2 f_ref)), A the REF-rate amplitude of the model's VCTRL.
  The model carries the net charge of each coincident pulse but not its shape within the
  pulse, so its ripple is far below the transistors' (pll bench): the spur here is the
  loop's, not a bound on the circuit's.
- The lock procedure on the model's CLK rises is measure/'s meas::lock_ns (the pll bench's);
  the model bench's own transcription, used for the start sweep, must agree with it to 1 ps
  on every run.

![loop gain](loop_gain.png)

doc/loop_gain.png: the loop gain at each corner with I_CP and K_VCO at the lock point
(model bench's loop_gain.txt, CI run of 9486b78).

## VCO core (v2i, ring, vcobuf)

`benches/vco.sp`: the VCO core loaded by div8 and the CLK load; VCTRL in 10 mV steps across
300 to 500 MHz, found by a coarse pass in the same deck.

| figure | tt | ss_cold | ff_hot | source, run |
|---|---|---|---|---|
| f_at_0v4_mhz | 93.9 | 42.6 | 178.4 | extracted, CI |
| f_at_1v1_mhz | 827.0 | 555.5 | 1116.2 | extracted, CI |
| kvco_mhz_per_v (at 400 MHz) | 1198 | 748 | 1587 | extracted, CI |
| kvco_dev_pct (300 to 500 MHz) | 7.39 | 12.70 | 5.13 | extracted, CI |
| fmax_mhz (VCTRL = VDD) | 1141 | 710 | 1559 | extracted, CI |
| lock_v (VCTRL at 400 MHz) | 0.656 | 0.864 | 0.553 | extracted, CI |
| i_core_ua (core at 400 MHz, whole CLK periods) | 476 | 442 | 598 | extracted, CI |
| vds_margin_mv (v2i NMOS at 1.1 V) | 520 | 279 | 764 | the schematic v2i at the extracted lock point, CI |
| gm_rvi_lock (v2i NMOS at lock) | 3.78 | 6.83 | 2.82 | the schematic v2i at the extracted lock point, CI |

The core gives five phases, P0 to P4 (ring nodes 1, 3, 5, 2 and 4, each 72 deg after the one
before), each through the same tap: a restorer (0.84/0.42) on the ring node, a 2/1 inverter,
a 2/1 and a 4/2 driver onto a shielded m3 track to the core's east edge; node 5's tap also
feeds CLK's driver, and the other four carry an equal dummy load there, so every ring node
and every phase is loaded alike. The steps between phases are a fifth of a period within
4.7 / 6.8 / 2.7 ps at psel's inputs (psel bench, phase_skew_ps, extracted core, psel's schematic). The block
benches (vco, div, jitter, vstart and the model's block decks) load each phase with 10 fF
and clock div8 from P0 through a kit clkbuf_4, standing for psel's inputs and its CK driver;
the whole PLL holds psel itself.

Schematic against extracted (vco bench, sch run at a8c84ae, the schematic has no wiring):

| figure | tt sch / ext | ss_cold sch / ext | ff_hot sch / ext |
|---|---|---|---|
| f at 0.4 V (MHz) | 190.9 / 93.9 | 88.6 / 42.6 | 301.4 / 178.4 |
| f at 1.1 V (MHz) | 1507.5 / 826.9 | 997.0 / 555.8 | 2095.7 / 1116.3 |
| K_VCO at lock (MHz/V) | 2411 / 1197 | 1572 / 748 | 2564 / 1588 |
| kvco_dev_pct | 6.85 / 7.05 | 3.17 / 12.93 | 14.76 / 4.97 |
| i_core_ua | 321.1 / 477.5 | 290.0 / 443.1 | 444.9 / 598.8 |

The extraction adds the ring's wiring and the taps' risers and trims to each ring node, and
about 14 fF of shielded track to each phase.

![VCO curve](vco_curve.png)

doc/vco_curve.png: the core's curve, extracted (vco bench, CI run of 9486b78) and schematic
(sch run, coarse steps).

Jitter (an **estimate** from .noise, not a transient measurement; benches/jitter.sp):
period_rms_ps 3.58 / 3.05 / 3.50 (CI); the stretch row asks under 5 ps.

## Charge pump, PFD and filter (cp bench, schematic cp and pfd, drawn ibias)

`benches/cp.sp`. Every figure is the worst over OUT 0.45 to 1.05 V (every lock voltage of
every corner and crossing); the current match over 0.45 to 1.1 V.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| t_rst_ps (coincident UP/DN width) | 227.3 | 334.1 | 181.8 |
| spo_abs_ps (nominal; row at tt: worst of 30 above) | 7.6 | 6.5 | 7.1 |
| spo_net_abs_ps (-q_net / I_UP) | 23.8 | 14.3 | 33.9 |
| i_mismatch_max_pct | 3.40 | 2.79 | 4.01 |
| buf_pm_deg (steering buffer) | 84.8 | 86.0 | 83.1 |
| lpf R_P kohm / C_P pF / C2 pF (.ac, model bench) | 7.41 / 36.0 / 3.60 | 8.21 / 40.4 / 4.04 | 6.67 / 31.8 / 3.19 |

## Start, precharge and divider

| figure | tt | ss_cold | ff_hot | source, run |
|---|---|---|---|---|
| vstart_v (VCTRL after 5 us of EN low) | 0.684 | 0.748 | 0.591 | extracted core and ibias, CI |
| start_error_mhz (worse of the starts from 0 and VDD) | +29.9 | -93.0 | +58.0 | extracted core and ibias, CI |
| div8 at 1.1 x the core's fastest (MHz tested) | 1 (1260) | 1 (786) | 1 (1731) | drawn div2 and divwin, CI |
| div8's CK rise to FB rise (ps) | 1185 | 1774 | 906 | drawn div2 and divwin, CI |

### Starts from the rails

The whole PLL after 5 us of EN low, VCTRL starting at 0 (power-on, or REF lost) and at VDD
(starts run, `make starts`, at e4e3d63, before ibias, div2 and divwin were drawn and before
the lock detector: benches/pll_starts.sp, 7.6 us each, 20 ps step, extracted core; not run
again with the current circuit):

| start | tt | ss_cold | ff_hot |
|---|---|---|---|
| from 0: lock_ns / fout_mhz | 751.2 / 400.00 | 1159.0 / 400.00 | 614.1 / 400.00 |
| from VDD: lock_ns / fout_mhz | 753.6 / 400.00 | 907.9 / 400.00 | 616.6 / 400.00 |
| from 0 / from VDD: phase_offset_ps | -0.5 / -0.5 | +22.2 / +4.4 | -16.0 / -16.0 |

## Control logic

rtl/citclk_ctl.sv holds two modules. citclk_seq (rtl/citclk_seq.sv: four flops of the kit's
sky130_fd_sc_hd, one per output after the synchroniser's first stage) acts on the analog
blocks and is in every transistor deck as kit cells (spice/citclk_seq.spice, 159 MOSFETs with
its tie cell and clock gate). citclk_ssc (rtl/citclk_ssc.sv: the lock detector, and the
spread's profile, accumulator and ADV; 247 kit cells, 2771 MOSFETs in spice/citclk_ssc.spice)
only observes, or with SSC_EN low stays idle; the CI decks carry its input loads with ADV tied
low, the recorded runs (lockflag, deepest) its RTL by d_cosim (review DR-8), and the pll bench's
post runs its kit cells apart for their current (Power, below).

Flops that hold still take no clock. A clock gate (a latch open while REF is low, then REF AND
the latch's output, so no REF high is cut short) stops the sequencer's four flops once
released; a second one stops WIN's second flop, the detector's counts and lock_r once locked
(every sample a hit, the count at 32), and SSC_EN's second flop with the spread profile's and
accumulator's 24 flops while the profile is idle at d = 0 with SSC_EN low (either group holds D
equal to Q while its own enable is low, so one gate serves both). The watchdog's count, flag
and return count run on FB through a gate for FB's fall (a latch open while FB is high, then
FB OR its inverse), whose enable is a flop of its own, one gate from the gated flops within
FB's shortest period. Each enable is taken from the state that the next edge acts on, so the
logic moves as without the gates. The watchdog's flag clears the REF side's detector without
a clock and falls at the fifth REF rise seen after REF returns, so LOCK cannot pulse
(ctl_bench: after REF's return the loop relocks and LOCK rises 549.2 ns after the lock time). Locked
with SSC_EN low, 3 REF flops (WIN's and SSC_EN's first flops and REF's toggle), the watchdog's
3 FB flops (its synchroniser and the toggle's edge) and the three gates' latches are clocked.
In the routed block (flow/config.mk) only the three gated clocks have trees (clkbuf_2); REF
and FB drive their few ungated pins directly (REF 7, FB 5: the flops above, the gates' latches
and their AND or NAND), with no port buffers, so that nothing toggles between the pins and
those sinks; the gated trees' latency against the ungated flops is timed as any path (ctl_flow
below) and the hold repair puts two buffers on WIN's and SSC_EN's synchronisers, which hold
still while locked.

ctl_bench (tests/ctl_bench.sv, Icarus, around the model with the tt block figures of
tests/cases/model_params_tt.txt): failures 0, unknown_outputs 0 (ctl run). It checks the
release after EN rises (nothing at the first REF rise; PDN, PRE and RSTN together within 1 ns
of the second; VCTRL held at the precharge and CLK still until then; lock within 2.5 us, held
1 us), EN falling mid-acquisition, mid-lock and 0.1 ns into a pump pulse, with REF running
and held still, 20 EN pulses shorter than a REF period, REF stopped with EN low and with EN
high for 5 us, and no X or Z on PDN, PRE, RSTN, LOCK, CLK, FB, UP or DN after the first reset.
For LOCK: it rises within 1 us of every lock in the model (553 ns after the lock time) and
never while the 8-period mean lies outside 1%; it is low 1 ns after each EN fall; it falls
within 8 FB periods when REF stops and rises again after REF returns. On a synthetic divider
(FB and WIN from a clock at 8 x REF x (1 + e)): LOCK rises at e = +-0.77% and never at
+-0.85%, and does not pulse when REF returns. The planted logic faults: RSTN released one REF
period before PDN and PRE (tests/faults/ctl_rstn_early.patch), and a miss that does not clear
the count of hits (tests/faults/ctl_lock_hits.patch: LOCK then rises at +-0.85%); both fail
ctl_bench. The reset test tests/ctl_reset_tb.sv runs in `make test` on the RTL and on the two
synthesised netlists. For the spread: a reference profile checks ADV after every REF rise, in
the model's run and on a synthetic locked instance (each half profile's ADV count equal to the
floor of its accumulated sum over the modulus: 80 a half profile); SSC_EN falling mid-profile,
from rising and falling positions, runs down at its own slope to d = 0 and then gives no ADV;
ADV is never high while LOCK is low (after a LOCK fall, a REF loss or an EN fall); a FULL_DEPTH
instance gives an ADV every 5 REF periods exactly; the reset test covers ADV.

ctl_flow (flow/ctl_flow.sh): the kit's stock OpenROAD flow (platform sky130hd) to a routed
design on a 90 um die (82 um core), timed at the slow (ss, 1.60 V, 100 C) and fast (ff,
1.95 V, -40 C) Liberty corners with a 5% derate, REF at 50 MHz and FB at 4.42 ns (the ring's
fastest over 8, ff_hot) as asynchronous clocks, clock trees of clkbuf_2 on the gated clocks
alone and no port buffers: setup slack 0.266 ns (the slow corner, FB's paths), hold slack
0.157 ns, violations 0 (routing DRC and antenna; `make flow` at 3cba61e, recorded); 313 kit
cells, 1415.6 fF of routed wiring (6_final.spef). The flow's own `make lvs` is left out:
it fails as installed.

## Power

Locked, VDD plus IBIAS, SSC_EN low: 647.1 / 603.2 / 811.9 uA at tt / ss_cold / ff_hot (pll
bench, routed runs; the limit is 650 uA at tt): the whole-PLL deck's 630.2 / 588.0 / 791.7 uA
and the routed control logic's 16.9 / 15.2 / 20.1 uA beyond what the deck counts of it. The
deck holds citclk_seq's synthesised kit cells and citclk_ssc's input loads alone, so the pll
bench runs the control logic as the kit's stock flow routes it (`make logic_ext` runs
the flow: its 6_final.v and 6_final.spef, turned by tools/logic_ext.py into
build/logic/ext/citclk_ctl_routed.spice), locked at the same corner (benches/ctl_idd.sp: REF
and FB in phase, WIN around FB's rise, LOCK high, the sequencer released), beside what the deck
counts of it (citclk_seq and the stand-in), and adds the mean current of the one less the other
over ten REF periods (pll.ctl_idd_ua, pll.idd_deck_ua, pll.idd_ua): the routed block's own
current and the charge of its FB and WIN inputs, which div8 drives. Every kit cell is simulated
as Magic extracts it from the kit's layout (`signoff extract`: junction areas, each cell's own
wiring), each routed net with its SPEF capacitance (ground and coupling, grounded), and
citclk_seq in the deck with an estimated wire load on every net (3.3 fF and 1.5 fF a pin beyond
the first). The routed block has no clock tree on REF and FB and no port buffers (flow/config.mk):
with the flow's own trees (23 clkbuf_2 with delay chains, register sub-trees and dummy loads) and
port buffers the same bench reads 48.6 uA at tt, 678.8 uA in all. The deck's stand-in presents
one kit gate on FB, the routed block five pins and 6.7 fF of wire; the bench counts that charge,
while the deck's FB edge carries the lighter load. With spreading on: not
measured on transistors yet, since the deepest run has not finished (signoff/pending
pll_deepest_pattern); the steps, at most one every 5 REF periods, switch psel's pointer once
each, and citclk_ssc's profile and accumulator then take their clock every REF period.
The VCO core alone at 400 MHz: 476 / 442 / 598 uA (vco bench, CI), about twice the core's
before its five phase taps (the plan budgeted 20 uA for them): each tap drives a shielded
phase track and an equal dummy load. psel draws 57 uA at 400 MHz at tt (psel bench, schematic; plan 30). divwin
draws about 11 uA at tt drawn (divwin bench). In power-down only the ibias legs and vstart's
replica draw current.

## Drawn blocks

| block | script | size (um) | area (um2) | matching | own configuration, its row |
|---|---|---|---|---|---|
| vco_core (v2i, ring, five phase taps, CLK driver) | layout/vco_core.tcl | 74.85 x 33.94 | 2560.2 | ring stages as identical tiles; the five phase taps identical tiles in two rows, each ring node reaching its restorer by one riser of the same length, m3 trims evening the nodes' loads; P0 to P4 on equal m3 tracks between VSS shields; v2i mirrors interdigitated with dummies, R_vi one serpentine body with end dummies | signoff/vco_core.toml, vco_high_end (locked) |
| ibias | layout/ibias.tcl | 42.66 x 13.75 | 596.6 | every leg a count of one unit (NMOS 1/4, PMOS 2/2), one row a polarity on one gate line, the diodes' units in common centroid, a dummy at each end | signoff/ibias.toml, leg_ratio |
| div2 | layout/div2.tcl | 13.95 x 8.68 | 125.4 | one TSPC tile; CK in west, Q out east at one height, so three abut | signoff/div2.toml, divides_above_ring |
| divwin | layout/divwin.tcl | 15.48 x 8.68 | 138.9 | div2's heights (FB at Q's, RSTN at RSTN's, so it abuts the third div2); each gate one group, NMOS under PMOS | signoff/divwin.toml, window_at_400m |
| psel | layout/psel.tcl | 144.5 x 27.7 | 4040 | one row, a common tile (AOI22, pointer flop, select inverter, switch) placed five times with each tile's own gates beside it; P0 to P4 equally long from the west edge between VSS shields; 1243 fF of wiring. Its extracted form fails phase_step (signoff/pending psel:spec:phase_step, psel_area). With ADV low, its extracted netlist also stops passing CK within the VCO's locking range at slow corners, so a whole PLL built with it does not lock at ss_cold. The drawn psel is not usable yet. | signoff/psel.toml, phase_step (not met extracted) |

Each is DRC clean (KLayout and Magic), LVS matched (netgen) and extracted (capacitance) in its
own configuration in CI, and passes the kit's rule difftap.11 (a p+ tap 0.13 um or more from
n-well), which signoff's KLayout deck does not hold: `make layout_rules` (tests/difftap11.drc,
part of `make test`), whose catch divwin's planted fault divwin_nwell_tap checks in signoff/divwin.toml; and every bench that holds it simulates its extraction, but psel: its
extracted form fails its own row, so the whole PLL holds its schematic (signoff/pending). pfd,
cp, vstart and lpf are schematics with estimated wire loads.

![VCO core layout](vco_core_layout.png)

doc/vco_core_layout.png, doc/ibias_layout.png, doc/div2_layout.png, doc/divwin_layout.png and
doc/psel_layout.png (doc/layout_png.py, `make layout_png`, from the GDS of 9486b78; divwin's of 7915cb1).

![ibias layout](ibias_layout.png) ![div2 layout](div2_layout.png) ![divwin layout](divwin_layout.png)

![psel layout](psel_layout.png)

## Open items

signoff/pending lists every figure not yet met, every part not built, and the row judged
outside CI, with its best figure and cause; CI prints it.
