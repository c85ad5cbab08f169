# citclk datasheet

400 MHz integer-N charge-pump PLL for SKY130 (sky130A, 1.8 V devices): REF 50 MHz in,
CLK = 8 x REF out, lock within 2 us of EN at every corner of 1.62 to 1.98 V and -20 to
105 C, and a LOCK output. A linearised V-to-I stage (a wide NMOS near threshold with
res_high_po source degeneration) starves a five-stage ring, so that f follows VCTRL linearly.

**Sources and runs.** Every figure names its source: *extracted* (the drawn leaves, Magic's
capacitance-only extraction: the VCO core, ibias, div2 and divwin, in a circuit whose other
blocks are schematics), *schematic* (no drawn block in the bench), or *model*
(model/citclk_pll.sv with block figures simulated at the same corner). The runs:

- **CI**: `signoff run` on signoff/citclk.toml, vco_core.toml, ibias.toml, div2.toml and
  divwin.toml in `make check` (CI's `bash .ci/run`). Every transistor figure below was read
  from the CI run of commit 17112ab (a fresh clone, empty HOME); every CI run repeats them
  (build/signoff/NAME/spec/table.md).
- **model**: the model bench, `signoff sim signoff/citclk.toml model --corner C`, read from
  the same CI run (its spec phase runs the model bench at each corner).
- **lockflag**: `make lockflag` (signoff/starts.toml, bench pll_lock: the pll bench's deck
  with the lock detector's RTL by d_cosim), at tt, recorded at 11752b6 (the circuit of 17112ab;
  later commits changed comments and the div2 bench only).
- **sch**: `signoff sim signoff/citclk.toml vco --schematic --corner C` (the VCO core's
  schematic, no wiring), run for this datasheet at 8aeb713, by `make plots` at 51fff4f, and
  for the plot again on 17112ab's circuit (doc/vco_curve.png; the schematic-against-extracted
  table below keeps the figures of 51fff4f).
- **plots**: doc/plots.py on the CI run of 17112ab and that sch run (as `make plots` runs it).
- **starts**: `make starts CORNER=C` (signoff/starts.toml, outside CI), at e4e3d63.
- **ctl**: the control logic's benches ctl_bench and ctl_flow (command benches in CI).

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
  0.684 / 0.754 / 0.591 V); the first FB rise comes 28.6 / 38.8 / 25.9 ns after PDN falls
  (pll bench, CI, extracted), 8.9 / 19.3 / 6.1 ns after the next REF rise. Lock follows
  within 753 / 1146 / 616 ns of EN, LOCK about 0.55 us later (below).
- **REF lost with EN high.** DN stays on and pulls VCTRL towards 0; the ring runs on its
  floor (63.8 / 39.7 / 34.6 MHz after 5 us without REF, model). LOCK falls in the 7th FB
  period after REF's last rise (model). When REF returns the loop acquires from there in
  3613 / 5408 / 2776 ns (model refloss_lock_ns), longer than from EN's precharge, and LOCK
  rises again 4160 / 5940 / 3320 ns after REF's return: after a loss of REF, take EN low for
  at least 5 us and raise it again for a start within the specification's 2 us.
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
  after REF's last rise. It rises again only after REF has been back for 3 rises and 32 new
  hits.
- **EN low** clears it at once, without a clock.

| figure | tt | ss_cold | ff_hot | source, run |
|---|---|---|---|---|
| lock_flag_ns (EN's rise to LOCK's rise) | 1290 | 1510 | 1150 | model |
| lock_flag_delay_ns (LOCK's rise after lock_ns; row at most 1000) | 550.9 | 514.7 | 548.1 | model |
| the same on transistors | 537.9 (LOCK at 1291 ns, lock_ns 753.2) | | | extracted, lockflag |
| false_lock_starts (of 504, detector cleared at each) | 0 | 0 | 0 | model |
| starts_without_lock_flag | 0 | 0 | 0 | model |
| refloss_lock_fall_fb (FB period of LOCK's fall after REF's last rise; row at most 8) | 7 | 7 | 7 | model |
| refloss_lock_fall_ns | 158 | 145 | 169 | model |
| WIN's rise before FB's rise / fall after it (CK periods, 400 MHz) | 0.958 / 1.077 | 0.905 / 1.174 | 0.981 / 1.034 | extracted divwin and div2, CI |

The transistor run (lockflag) is a recorded run outside CI: the whole-PLL deck with the
detector's RTL costs about 16% more a corner, and CI's work already exceeds what 8 cores do in
30 minutes (signoff/pending, pll_lock_delay). In CI the detector is judged by the model
bench at every corner and by ctl_bench.

## Reference range

CLK = 8 x REF for REF from 37.5 to 62.5 MHz (300 to 500 MHz, the VCO's specified span). The
model bench locks the loop from EN at 2.5 MHz steps across the range at every corner; the
project's rows ask lock within 1% of 8 x REF by 5 us at both ends.

| REF | tt | ss_cold | ff_hot |
|---|---|---|---|
| 37.5 MHz: lock_ns / LOCK ns | 1219 / 1960 | 892 / 1613 | 857 / 1587 |
| 50 MHz | 739 / 1290 | 995 / 1510 | 602 / 1150 |
| 62.5 MHz | 394 / 808 | 2162 / 2568 | 298 / 728 |

![reference range](ref_range.png)

doc/ref_range.png (doc/plots.py): the model's lock time and LOCK's rise across the range at
each corner (model bench, CI run of 17112ab). The precharge aims at 400 MHz, so a start at
either end begins about 100 MHz off; the slowest is the 500 MHz end at ss_cold (2162 ns),
where the VCO runs near its top. The specification's 2 us is promised at 50 MHz only.

## The specification's rows

Every locked row (signoff/citclk.limits.toml), at each corner. "Limit" is the
specification's; the status of every row in a CI run is in build/signoff/citclk/spec/table.md.

| row | figure | tt | ss_cold | ff_hot | limit | source, run |
|---|---|---|---|---|---|---|
| function_typical, function | pll.fout_mhz | 400.00 | 400.00 | 400.00 | 396 to 404 MHz | extracted, CI |
| lock_time_tt / _ss_cold / _ff_hot | pll.lock_ns | 753.2 | 1146.0 | 616.3 | at most 2000 ns | extracted, CI |
| vco_low_end | vco.f_at_0v4_mhz | 125.5 | 50.5 | 181.4 | at most 300 MHz | extracted, CI |
| vco_high_end | vco.f_at_1v1_mhz | 916.6 | 589.0 | 1244.2 | at least 500 MHz | extracted, CI |
| kvco_flatness | vco.kvco_dev_pct | 5.84 | 9.47 | 6.09 | at most 20% | extracted, CI |
| ripple | pll.ripple_mv | 0.14 | 0.22 | 0.17 | at most 10 mV | extracted, CI |
| static_phase_offset (30 samples, tt) | cp.spo_abs_ps | 27.7 worst of 30 (7.6 nominal) | | | at most 50 ps | schematic, CI |
| vco_low_end_mismatch (30, tt) | vco.f_at_0v4_mhz | 84.7 to 165.9 | | | at most 300 MHz | extracted, CI |
| vco_high_end_mismatch (30, tt) | vco.f_at_1v1_mhz | 863.8 to 939.2 | | | at least 500 MHz | extracted, CI |
| kvco_flatness_mismatch (30, tt) | vco.kvco_dev_pct | 3.72 to 6.66 | | | at most 20% | extracted, CI |
| supply_current (tt) | pll.idd_ua | 363.6 | (357.7) | (454.5) | at most 650 uA at tt | extracted, CI |
| phase_margin | model.pm_deg | 56.0 | 54.8 | 55.9 | at least 50 deg | model |
| lock_every_start | model.unlocked_starts | 0 of 504 | 0 of 504 | 0 of 504 | 0 | model |
| model_lock_tt / _ss_cold / _ff_hot | model.lock_ns | 739.1 | 995.3 | 601.9 | at most 2000 ns | model |
| goals model_lock_error_* | abs(model / transistors - 1) | 0.019 | 0.132 | 0.023 | at most 0.2 | model and extracted (see below) |
| vco_jitter (stretch) | jitter.period_rms_ps | 4.42 | 3.72 | 4.12 | under 5 ps | an estimate from .noise (schematic stage), CI |
| logic_bench | ctl_bench.failures | 0 | | | 0 | RTL around the model, ctl |
| logic_reset | ctl_bench.unknown_outputs | 0 | | | 0 | RTL around the model, ctl |
| logic_setup_slack | ctl_flow.setup_slack_ns | 1.772 | | | at least 0 ns | routed, ctl |
| logic_hold_slack | ctl_flow.hold_slack_ns | 0.175 | | | at least 0 ns | routed, ctl |
| logic_routed | ctl_flow.violations | 0 | | | 0 | routed, ctl |

The model's lock time at ss_cold, 995 ns against the transistors' 1146 ns, is 13% short (it
agreed within 0.1% before ibias, div2 and divwin were drawn and FB's driver resized). In
doc/lock.png the transistors' frequency first reaches the band near 0.45 us, falls back to
about 360 MHz near 0.55 us (VCTRL dips), then overshoots to about 413 MHz and comes down
more slowly than the model's (still up to 407 MHz from 1.25 to 1.5 us, the model's up to
403 MHz; CI's pll and model records). The model shows no such dip; its cause is not found
yet. The goal (at most 20%) holds.

The project's own rows, all CI (extracted leaves where the bench holds them):

| row | figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| div_counts_above_ring | div.fmax_ok (div8 at 1.1 x the core's fastest) | 1 (1454 MHz) | 1 (872) | 1 (2075) | 1 |
| div_lock_window | div.win_ok (WIN around FB's rise at 400 MHz) | 1 | 1 | 1 | 1 |
| cp_buffer_stability | cp.buf_pm_deg | 84.8 | 86.0 | 83.1 | at least 60 deg |
| start_error | vstart.start_error_abs_mhz | 84.1 | 70.8 | 79.6 | at most 100 MHz |
| loop_phase_offset | pll.phase_offset_ps | -8.7 | +6.4 | -18.0 | -50 to 50 ps |
| model_no_false_lock | model.false_lock_starts | 0 | 0 | 0 | 0 |
| model_lock_flag_every_start | model.starts_without_lock_flag | 0 | 0 | 0 | 0 |
| model_lock_on_ref_loss | model.refloss_lock_fall_fb | 7 | 7 | 7 | at most 8 |
| model_lock_delay | model.lock_flag_delay_ns | 550.9 | 514.7 | 548.1 | at most 1000 ns |
| model_ref_range_low | model.range_lock_ns_37500 | 1219 | 892 | 857 | at most 5000 ns |
| model_ref_range_high | model.range_lock_ns_62500 | 394 | 2162 | 298 | at most 5000 ns |
| pll_lock_delay (signoff/starts.toml, recorded) | pll_lock.lock_flag_delay_ns | 537.9 (lockflag) | | | at most 1000 ns |

The drawn leaves' own configurations (kind analog, CI): vco_core's locked vco_high_end
(916.2 / 590.2 / 1236.1 MHz, at least 500), ibias's leg_ratio
(2.74 / 4.36 / 3.18%, at most 5), div2's divides_above_ring (1 / 1 / 1) and
divwin's window_at_400m (1 / 1 / 1), each with DRC, LVS and extraction passed.

## Whole PLL (pll bench)

`benches/pll.sp`: EN low from the operating point, rising at 210 ns (mid REF period); 2.8 us,
20 ps step; 508 MOSFETs in citclk (554 in the deck), about 16 (tt) to 22 (ss_cold) minutes a
corner on one thread.
The lock detector's input loads stand in for it (it only observes); estimated wire loads sit
on the nets between blocks (spice/citclk.spice). Lock time is from EN's rise to the last
8-CLK-period mean outside 396 to 404 MHz.

| figure | tt | ss_cold | ff_hot | source, run |
|---|---|---|---|---|
| lock_ns | 753.2 | 1146.0 | 616.3 | extracted, CI |
| model lock_ns (same EN start, same procedure) | 739.1 | 995.3 | 601.9 | model |
| fout_mhz (last 0.5 us) | 400.00 | 400.00 | 400.00 | extracted, CI |
| ripple_mv | 0.14 | 0.22 | 0.17 | extracted, CI |
| idd_ua (VDD + IBIAS, locked) | 363.6 | 357.7 | 454.5 | extracted, CI |
| phase_offset_ps (REF to FB, mean of the last 20) | -8.7 | +6.4 | -18.0 | extracted, CI |
| model phase_offset_ps | -15.0 | -5.6 | -27.6 | model |
| fb_first_ns (PDN's fall to the first FB rise) | 28.6 | 38.8 | 25.9 | extracted, CI |
| model fb_first_ns | 28.5 | 38.6 | 25.8 | model |

![lock](lock.png)

doc/lock.png (doc/plots.py): VCTRL and the 8-period frequency of the transistors (pll bench,
CI run of 17112ab) with the model's frequency dashed (model bench, same run), EN rising at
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
| pm_deg (continuous-time loop gain at the lock point) | 56.0 | 54.8 | 55.9 |
| pm_sampled_deg (less w_c T_ref / 2) | 50.1 | 50.8 | 48.6 |
| fc_mhz (unity-gain frequency) | 1.66 | 1.11 | 2.02 |
| kvco_mhz_per_v (extracted curve, at 400 MHz) | 1328 | 801 | 1750 |
| icp_ua (mean of I_UP and I_DN at the lock point) | 9.03 | 8.79 | 9.24 |
| vlock_v | 0.619 | 0.840 | 0.541 |
| lock_ns | 739.1 | 995.3 | 601.9 |
| lock_flag_ns / lock_flag_delay_ns (LOCK) | 1290 / 550.9 | 1510 / 514.7 | 1150 / 548.1 |
| step_check_pct (lock time, step 2.5 ns against 1.25 ns) | 0.00001 | 0.00001 | 0.00003 |
| unlocked_starts / false_lock_starts / starts | 0 / 0 / 504 | 0 / 0 / 504 | 0 / 0 / 504 |
| worst_start_lock_ns (slowest start state) | 7049 | 6249 | 6910 |
| spur_dbc (reference spur, 2 us locked record) | -99.3 | -107.3 | -91.7 |
| refloss_fmin_mhz / refloss_lock_ns (REF lost 5 us) | 63.8 / 3613 | 39.7 / 5408 | 34.6 / 2776 |
| block figures taken: t_rst_ps, R_P kohm, C_P pF, C2 pF | 227.4, 7.41, 36.0, 3.60 | 334.2, 8.21, 40.4, 4.04 | 181.9, 6.67, 31.8, 3.19 |
| v_start V, release step mV, ring hold d_rel ns | 0.684, -10.5, 11.8 | 0.754, -8.8, 14.5 | 0.591, -10.0, 9.0 |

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
(model bench's loop_gain.txt, CI run of 17112ab).

## VCO core (v2i, ring, vcobuf)

`benches/vco.sp`: the VCO core loaded by div8 and the CLK load; VCTRL in 10 mV steps across
300 to 500 MHz, found by a coarse pass in the same deck.

| figure | tt | ss_cold | ff_hot | source, run |
|---|---|---|---|---|
| f_at_0v4_mhz | 125.5 | 50.5 | 181.4 | extracted, CI |
| f_at_1v1_mhz | 916.6 | 589.0 | 1244.2 | extracted, CI |
| kvco_mhz_per_v (at 400 MHz) | 1324 | 802 | 1750 | extracted, CI |
| kvco_dev_pct (300 to 500 MHz) | 5.84 | 9.47 | 6.09 | extracted, CI |
| fmax_mhz (VCTRL = VDD) | 1301 | 788 | 1815 | extracted, CI |
| lock_v (VCTRL at 400 MHz) | 0.619 | 0.840 | 0.541 | extracted, CI |
| i_core_ua (core at 400 MHz, whole CLK periods) | 231 | 236 | 302 | extracted, CI |
| vds_margin_mv (v2i NMOS at 1.1 V) | 568 | 319 | 827 | the schematic v2i at the extracted lock point, CI |
| gm_rvi_lock (v2i NMOS at lock) | 3.22 | 6.42 | 2.68 | the schematic v2i at the extracted lock point, CI |

Schematic against extracted (the schematic core has no wiring; its tt curve starts above
300 MHz at 0.4 V, so its figures come from the bench's 50 mV coarse pass; sch at 51fff4f
against the CI run of 51fff4f, the core unchanged since):

| figure | tt sch / ext | ss_cold sch / ext | ff_hot sch / ext |
|---|---|---|---|
| f at 0.4 V (MHz) | 385.1 / 126.7 | 94.8 / 51.1 | 264.2 / 182.6 |
| f at 1.1 V (MHz) | 1463.8 / 916.9 | 934.2 / 589.3 | 2052.3 / 1238.5 |
| f at VDD (MHz) | 1997.8 / 1301.5 | 1231.2 / 789.6 | 2809.4 / 1808.0 |
| loss at 1.1 V | 37% | 37% | 40% |

The extraction adds 4.2 to 4.8 fF of wiring to each ring node (doc/review.md, R-1).

![VCO curve](vco_curve.png)

doc/vco_curve.png: the core's curve, extracted (vco bench, CI run of 17112ab) and schematic
(sch run, coarse steps).

Jitter (an **estimate** from .noise, not a transient measurement; benches/jitter.sp):
period_rms_ps 4.42 / 3.72 / 4.12 (CI); the stretch row asks under 5 ps.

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
| start_error_mhz (worse of the starts from 0 and VDD) | +84.1 | -70.8 | +79.6 | extracted core and ibias, CI |
| div8 at 1.1 x the core's fastest (MHz tested) | 1 (1454) | 1 (872) | 1 (2075) | drawn div2 and divwin, CI |
| div8's CK rise to FB rise (ps) | 1186 | 1773 | 908 | drawn div2 and divwin, CI |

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
blocks and is in every transistor deck as kit cells (spice/citclk_seq.spice, 123 MOSFETs with
its tie cell). citclk_ssc (rtl/citclk_ssc.sv, the lock detector: 15 dfrtp and 9 dfrtn flops
and 52 gates, 910 MOSFETs as kit cells in spice/citclk_ssc.spice) only observes; the CI decks
carry its input loads, the recorded lockflag run its RTL by d_cosim.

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
synthesised netlists.

ctl_flow (flow/ctl_flow.sh): the kit's stock OpenROAD flow (platform sky130hd) to a routed
design on a 50 um die (42 um core), timed at the slow (ss, 1.60 V, 100 C) and fast (ff,
1.95 V, -40 C) Liberty corners with a 5% derate, REF at 50 MHz and FB at 4.42 ns (the ring's
fastest over 8, ff_hot) as asynchronous clocks: setup slack 1.772 ns, hold slack
0.175 ns, violations 0 (routing DRC and antenna). The flow's own `make lvs` is left out:
it fails as installed.

## Power

Locked, VDD plus IBIAS: 363.6 / 357.7 / 454.5 uA (pll bench, CI; the limit is 650 uA at tt).
The VCO core alone at 400 MHz: 231 / 236 / 302 uA (vco bench, CI). divwin draws about 11 uA
at tt drawn (divwin bench), and div2's FB driver about 8 uA more than its first size. In
power-down only the ibias legs and vstart's replica draw current.

## Drawn blocks

| block | script | size (um) | area (um2) | matching | own configuration, its row |
|---|---|---|---|---|---|
| vco_core (v2i, ring, vcobuf) | layout/vco_core.tcl | 84.97 x 16.60 | 1427.4 | ring stages as identical tiles, v2i mirrors interdigitated with dummies, R_vi one serpentine body with end dummies | signoff/vco_core.toml, vco_high_end (locked) |
| ibias | layout/ibias.tcl | 42.66 x 13.75 | 596.6 | every leg a count of one unit (NMOS 1/4, PMOS 2/2), one row a polarity on one gate line, the diodes' units in common centroid, a dummy at each end | signoff/ibias.toml, leg_ratio |
| div2 | layout/div2.tcl | 13.95 x 8.68 | 125.4 | one TSPC tile; CK in west, Q out east at one height, so three abut | signoff/div2.toml, divides_above_ring |
| divwin | layout/divwin.tcl | 15.48 x 8.68 | 138.9 | div2's heights; each gate one group, NMOS under PMOS | signoff/divwin.toml, window_at_400m |

Each is DRC clean (KLayout and Magic), LVS matched (netgen) and extracted (capacitance) in its
own configuration in CI, and every bench that holds it simulates its extraction. pfd, cp,
vstart and lpf are schematics with estimated wire loads.

![VCO core layout](vco_core_layout.png)

doc/vco_core_layout.png, doc/ibias_layout.png, doc/div2_layout.png and doc/divwin_layout.png
(doc/layout_png.py, `make layout_png`, from the GDS of 17112ab).

![ibias layout](ibias_layout.png) ![div2 layout](div2_layout.png) ![divwin layout](divwin_layout.png)

## Open items

signoff/pending lists every figure not yet met, every part not built, and the row judged
outside CI, with its best figure and cause; CI prints it.
