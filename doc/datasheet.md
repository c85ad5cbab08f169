# citclk datasheet

400 MHz integer-N charge-pump PLL for SKY130 (sky130A, 1.8 V devices): REF 50 MHz in,
CLK = 8 x REF out, lock within 2 us of EN at every corner of 1.62 to 1.98 V and -20 to
105 C. A linearised V-to-I stage (a wide NMOS near threshold with res_high_po source
degeneration) starves a five-stage ring, so that f follows VCTRL linearly.

**Sources and runs.** Every figure names its source: *extracted* (the VCO core drawn in
layout/vco_core.tcl and extracted by Magic, capacitance only, in a circuit whose other blocks
are schematics), *schematic* (no drawn block in the bench), or *model* (model/citclk_pll.sv
with block figures simulated at the same corner). The runs:

- **CI**: `signoff run signoff/citclk.toml` in `make check` (CI's `bash .ci/run`). The
  transistor figures were read from the CI run of commit 51fff4f (a fresh clone, empty HOME);
  every CI run repeats them (build/signoff/citclk/spec/table.md).
- **model**: the model bench, `signoff sim signoff/citclk.toml model --corner C`, read from
  the same CI run of 51fff4f (its spec phase runs the model bench at each corner).
- **sch**: `signoff sim signoff/citclk.toml vco --schematic --corner C` (the VCO core's
  schematic, no wiring), run for this datasheet at 8aeb713 and again by `make plots` at
  51fff4f (the same coarse-pass figures).
- **plots**: `make plots` (doc/plots.py) on the CI run of 51fff4f and the sch run beside it.
- **starts**: `make starts CORNER=C` (signoff/starts.toml, outside CI).
- **ctl**: the control logic's benches ctl_bench and ctl_flow (command benches in CI).

Corners: tt (tt, 1.8 V, 25 C); ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high);
ff_hot (ff, 1.98 V, 105 C, resistors and capacitors low). Mismatch: 30 fixed-seed samples at
tt on the cp and vco benches.

## Pins

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| REF | in | 50 MHz CMOS reference |
| EN | in | asynchronous enable, high = run. Low: power-down, VCTRL precharged. **Hold EN low at least 5 us before each rise** (the precharge needs it after power-on, and after REF was lost) |
| IBIAS | in | 10 uA into the pin (the benches: a source with 1 Mohm and 1 pF); the one reference of every bias |
| CLK | out | 400 MHz; drives one sky130_fd_sc_hd__clkbuf_4 input plus 50 fF |

## Modes

- **EN low (power-down).** Every flop of the control logic clears at once, without REF:
  PDN = 1 (v2i, ring and cp switches off), PRE = 1 (VCTRL tied to vstart's replica), RSTN = 0
  (pfd and div8 held). Only the ibias legs draw current. CLK is low.
- **EN rising.** Two REF flops synchronise it; PDN, PRE and RSTN are released together just
  after the second REF rise (ctl bench: no output moves at the first rise; all three within
  one clock-to-Q of the second). VCTRL starts from the precharge (model par_v_start_v 0.684 /
  0.750 / 0.595 V); the ring's first edges are slow while its bias lines slew, so the first FB
  rise comes 27.8 / 38.0 / 25.0 ns after PDN falls (pll bench, CI, extracted), 8.1 / 18.5 /
  5.2 ns after the next REF rise. Lock follows within 751 / 1174 / 614 ns of EN.
- **REF lost with EN high.** DN stays on and pulls VCTRL towards 0; the ring runs on its
  floor (66.5 / 40.3 / 36.0 MHz after 5 us without REF, model). When REF returns the loop
  acquires from there in 3.57 / 5.61 / 2.71 us (model refloss_lock_ns), longer than from EN's
  precharge: after a loss of REF, take EN low for at least 5 us and raise it again for a
  start within the specification's 2 us.
- **EN shorter than a REF period** releases nothing (ctl bench).

## The specification's rows

Every locked row (signoff/citclk.limits.toml), at each corner. "Limit" is the
specification's; the status of every row in a CI run is in build/signoff/citclk/spec/table.md.

| row | figure | tt | ss_cold | ff_hot | limit | source, run |
|---|---|---|---|---|---|---|
| function_typical, function | pll.fout_mhz | 400.00 | 399.99 | 400.00 | 396 to 404 MHz | extracted, CI |
| lock_time_tt / _ss_cold / _ff_hot | pll.lock_ns | 751.1 | 1174.2 | 614.1 | at most 2000 ns | extracted, CI |
| vco_low_end | vco.f_at_0v4_mhz | 126.7 | 51.1 | 182.6 | at most 300 MHz | extracted, CI |
| vco_high_end | vco.f_at_1v1_mhz | 916.9 | 589.3 | 1238.5 | at least 500 MHz | extracted, CI |
| kvco_flatness | vco.kvco_dev_pct | 5.49 | 9.89 | 6.95 | at most 20% | extracted, CI |
| ripple | pll.ripple_mv | 0.13 | 0.25 | 0.19 | at most 10 mV | extracted, CI |
| static_phase_offset (30 samples, tt) | cp.spo_abs_ps | 31.4 worst of 30 (7.6 nominal) | | | at most 50 ps | schematic, CI |
| vco_low_end_mismatch (30, tt) | vco.f_at_0v4_mhz | 83.4 to 162.9 | | | at most 300 MHz | extracted, CI |
| vco_high_end_mismatch (30, tt) | vco.f_at_1v1_mhz | 857.6 to 938.5 | | | at least 500 MHz | extracted, CI |
| kvco_flatness_mismatch (30, tt) | vco.kvco_dev_pct | 3.66 to 6.79 | | | at most 20% | extracted, CI |
| supply_current (tt) | pll.idd_ua | 303.0 | (303.4) | (384.6) | at most 650 uA at tt | extracted, CI |
| phase_margin | model.pm_deg | 56.0 | 54.6 | 55.9 | at least 50 deg | model |
| lock_every_start | model.unlocked_starts | 0 of 504 | 0 of 504 | 0 of 504 | 0 | model |
| model_lock_tt / _ss_cold / _ff_hot | model.lock_ns | 736.6 | 1173.0 | 601.9 | at most 2000 ns | model |
| goals model_lock_error_* | abs(model / transistors - 1) | 0.019 | 0.001 | 0.020 | at most 0.2 | model and extracted |
| vco_jitter (stretch) | jitter.period_rms_ps | 4.43 | 3.72 | 4.13 | under 5 ps | an estimate from .noise (schematic stage), CI |
| logic_bench | ctl_bench.failures | 0 | | | 0 | RTL around the model, ctl |
| logic_reset | ctl_bench.unknown_outputs | 0 | | | 0 | RTL around the model, ctl |
| logic_setup_slack | ctl_flow.setup_slack_ns | 7.510 (slow) | | | at least 0 ns | routed, ctl |
| logic_hold_slack | ctl_flow.hold_slack_ns | 0.218 (fast) | | | at least 0 ns | routed, ctl |
| logic_routed | ctl_flow.violations | 0 | | | 0 | routed, ctl |

The project's own rows: div_counts_above_ring (div8 counts at 1.1 x the core's fastest: 1 at
every corner, the core's fastest 1322 / 793 / 1887 MHz); cp_buffer_stability (the cp's
steering buffer, a unity-gain amplifier: buf_pm_deg 84.8 / 86.0 / 83.1, at least 60);
start_error (|f(VSTART) - 400 MHz| after 5 us of EN low from either rail: 86.4 / 76.0 / 85.0,
at most 100 MHz); loop_phase_offset (the locked PLL's REF to FB: -0.5 / +20.1 / -16.0 ps,
within 50). All CI, extracted core where the core is in the bench.

## Whole PLL (pll bench)

`benches/pll.sp`: EN low from the operating point, rising at 210 ns (mid REF period); 2.8 us,
20 ps step. Lock time is from EN's rise to the last 8-CLK-period mean outside 396 to 404 MHz.

| figure | tt | ss_cold | ff_hot | source, run |
|---|---|---|---|---|
| lock_ns | 751.1 | 1174.2 | 614.1 | extracted, CI |
| model lock_ns (same EN start, same procedure) | 736.6 | 1173.0 | 601.9 | model |
| fout_mhz (last 0.5 us) | 400.00 | 399.99 | 400.00 | extracted, CI |
| ripple_mv | 0.13 | 0.25 | 0.19 | extracted, CI |
| idd_ua (VDD + IBIAS, locked) | 303.0 | 303.4 | 384.6 | extracted, CI |
| phase_offset_ps (REF to FB, mean of the last 20) | -0.5 | +20.1 | -16.0 | extracted, CI |
| model phase_offset_ps | -15.0 | -5.9 | -27.3 | model |
| fb_first_ns (PDN's fall to the first FB rise) | 27.8 | 38.0 | 25.0 | extracted, CI |
| model fb_first_ns | 27.9 | 38.2 | 25.1 | model |

![lock](lock.png)

doc/lock.png (doc/plots.py): VCTRL and the 8-period frequency of the transistors (pll bench,
CI run of 51fff4f, extracted core) with the model's frequency dashed (model bench, same run),
EN rising at 0.21 us.

Starts from the rails after 5 us of EN low: the table "Starts from the rails" below.

## The model (model bench)

model/citclk_pll.sv is an event-driven real-number model (Icarus) that reads like the loop's
equations: the pfd's state machine with the measured reset width t_rst; the cp's settled
I_UP(VCTRL) and I_DN(VCTRL) from rail to rail, plus the rest of the measured charge per
coincident pulse at each reset; an exact update of the filter's two states between events;
the VCO's phase integrated along the measured f(VCTRL) of the extracted core; div8; the start
from the measured precharge with the release step, and the first FB rise's measured delay;
and the real rtl/citclk_ctl.sv. Its bench, model/run.tcl, simulates the blocks first, at the
same corner, in the same run (nothing is cached).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pm_deg (continuous-time loop gain at the lock point) | 56.0 | 54.6 | 55.9 |
| pm_sampled_deg (less w_c T_ref / 2) | 50.1 | 50.7 | 48.6 |
| fc_mhz (unity-gain frequency) | 1.66 | 1.10 | 2.04 |
| kvco_mhz_per_v (extracted curve, at 400 MHz) | 1329 | 802 | 1747 |
| icp_ua (mean of I_UP and I_DN at the lock point) | 9.03 | 8.65 | 9.39 |
| vlock_v | 0.618 | 0.840 | 0.540 |
| lock_ns | 736.6 | 1173.0 | 601.9 |
| step_check_pct (lock time, step 2.5 ns against 1.25 ns) | 0.00001 | 0.00001 | 0.00002 |
| unlocked_starts / starts | 0 / 504 | 0 / 504 | 0 / 504 |
| worst_start_lock_ns (slowest start state) | 7089 | 6430 | 6829 |
| spur_dbc (reference spur, 2 us locked record) | -99.3 | -107.1 | -91.7 |
| refloss_fmin_mhz / refloss_lock_ns (REF lost 5 us) | 66.5 / 3573 | 40.3 / 5606 | 36.0 / 2711 |
| block figures taken: t_rst_ps, R_P kohm, C_P pF, C2 pF | 227.4, 7.41, 36.0, 3.60 | 334.2, 8.21, 40.4, 4.04 | 181.9, 6.67, 31.8, 3.19 |
| v_start V, release step mV, ring hold d_rel ns | 0.684, -10.7, 11.2 | 0.750, -8.8, 13.8 | 0.595, -10.3, 8.5 |

- The start states are VCTRL from 0 to VDD in 21 steps, each of the 8 divider counts and each
  pfd state (both clear, UP set, DN set), placed mid REF period with EN high, each given 20 us;
  a start has locked once the lock procedure's 8-period mean has stayed in 396 to 404 MHz for
  1 us (50 REF periods). The slowest are the starts at VDD, where the ring runs near 1.3 GHz (tt) and the loop
  pulls VCTRL down by 1.2 V.
- The spur is 20 log10(K_VCO A / (2 f_ref)), A the REF-rate amplitude of the model's VCTRL
  (0.81 / 0.55 / 1.48 uV). The model carries the net charge of each coincident pulse but not
  its shape within the pulse, so its ripple is far below the transistors' 0.13 to 0.25 mV
  peak-to-peak (pll bench): the spur here is the loop's, not a bound on the circuit's.
- The lock procedure on the model's CLK rises is measure/'s meas::lock_ns (the pll bench's);
  the model bench's own transcription, used for the start sweep, must agree with it to 1 ps
  on every run.

![loop gain](loop_gain.png)

doc/loop_gain.png: the loop gain at each corner with I_CP and K_VCO at the lock point
(model bench's loop_gain.txt, CI run of 51fff4f).

## VCO core (v2i, ring, vcobuf)

`benches/vco.sp`: the VCO core loaded by div8 and the CLK load; VCTRL in 10 mV steps across
300 to 500 MHz, found by a coarse pass in the same deck.

| figure | tt | ss_cold | ff_hot | source, run |
|---|---|---|---|---|
| f_at_0v4_mhz | 126.7 | 51.1 | 182.6 | extracted, CI |
| f_at_1v1_mhz | 916.9 | 589.3 | 1238.5 | extracted, CI |
| kvco_mhz_per_v (at 400 MHz) | 1323 | 801 | 1752 | extracted, CI |
| kvco_dev_pct (300 to 500 MHz) | 5.49 | 9.89 | 6.95 | extracted, CI |
| fmax_mhz (VCTRL = VDD) | 1302 | 790 | 1808 | extracted, CI |
| lock_v (VCTRL at 400 MHz) | 0.618 | 0.840 | 0.540 | extracted, CI |
| i_core_ua (core at 400 MHz, whole CLK periods) | 227 | 231 | 298 | extracted, CI |
| vds_margin_mv (v2i NMOS at 1.1 V) | 568 | 319 | 827 | the schematic v2i at the extracted lock point, CI |
| gm_rvi_lock (v2i NMOS at lock) | 3.22 | 6.42 | 2.67 | the schematic v2i at the extracted lock point, CI |

Schematic against extracted (the schematic core has no wiring; its tt curve starts above
300 MHz at 0.4 V, so its figures come from the bench's 50 mV coarse pass):

| figure | tt sch / ext | ss_cold sch / ext | ff_hot sch / ext |
|---|---|---|---|
| f at 0.4 V (MHz) | 385.1 / 126.7 | 94.8 / 51.1 | 264.2 / 182.6 |
| f at 1.1 V (MHz) | 1463.8 / 916.9 | 934.2 / 589.3 | 2052.3 / 1238.5 |
| f at VDD (MHz) | 1997.8 / 1301.5 | 1231.2 / 789.6 | 2809.4 / 1808.0 |
| loss at 1.1 V | 37% | 37% | 40% |

The extraction adds 4.2 to 4.8 fF of wiring to each ring node (doc/review.md, R-1).

![VCO curve](vco_curve.png)

doc/vco_curve.png: the core's curve, extracted (vco bench, CI run of 51fff4f) and schematic
(sch run at 51fff4f, coarse steps).

Jitter (an **estimate** from .noise, not a transient measurement; benches/jitter.sp):
period_rms_ps 4.43 / 3.72 / 4.13 (CI); the stretch row asks under 5 ps.

## Charge pump, PFD and filter (cp bench, schematic)

`benches/cp.sp`. Every figure is the worst over OUT 0.45 to 1.05 V (every lock voltage of
every corner and crossing); the current match over 0.45 to 1.1 V.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| t_rst_ps (coincident UP/DN width) | 227.3 | 334.1 | 181.8 |
| i_up_ua / i_dn_ua (at the worst spo's OUT) | 9.11 / 8.80 | 8.52 / 8.68 | 9.54 / 9.16 |
| spo_abs_ps (nominal; row at tt: 31.4 worst of 30) | 7.6 | 6.1 | 7.1 |
| q_net_fc (charge into OUT per coincident pulse, worst) | 0.22 | 0.13 | 0.32 |
| spo_net_abs_ps (-q_net / I_UP) | 23.8 | 14.5 | 33.5 |
| i_mismatch_max_pct | 3.40 | 2.66 | 3.98 |
| buf_pm_deg (steering buffer) | 84.8 | 86.0 | 83.1 |
| lpf R_P kohm / C_P pF / C2 pF (.ac) | 7.41 / 36.0 / 3.60 | 8.21 / 40.4 / 4.04 | 6.67 / 31.8 / 3.19 |

## Start, precharge and divider

| figure | tt | ss_cold | ff_hot | source, run |
|---|---|---|---|---|
| vstart_v (VCTRL after 5 us of EN low) | 0.684 | 0.744 | 0.595 | extracted core, CI |
| start_error_mhz (worse of the starts from 0 and VDD) | +86.4 | -76.0 | +85.0 | extracted core, CI |
| div8 at 1.1 x the core's fastest (MHz tested) | 1 (1454) | 1 (872) | 1 (2075) | schematic div8, CI |

### Starts from the rails

The whole PLL after 5 us of EN low, VCTRL starting at 0 (power-on, or REF lost) and at VDD
(starts run, `make starts`, at e4e3d63: benches/pll_starts.sp, 7.6 us each, 20 ps step,
extracted core):

| start | tt | ss_cold | ff_hot |
|---|---|---|---|
| from 0: lock_ns / fout_mhz | 751.2 / 400.00 | 1159.0 / 400.00 | 614.1 / 400.00 |
| from VDD: lock_ns / fout_mhz | 753.6 / 400.00 | 907.9 / 400.00 | 616.6 / 400.00 |
| from 0 / from VDD: phase_offset_ps | -0.5 / -0.5 | +22.2 / +4.4 | -16.0 / -16.0 |

## Control logic

rtl/citclk_ctl.sv (four flops of the kit's sky130_fd_sc_hd, one per output after the
synchroniser's first stage). ctl_bench (tests/ctl_bench.sv, Icarus, around the model with the
tt block figures of tests/cases/model_params_tt.txt): failures 0, unknown_outputs 0
(ctl run). It checks the release after EN rises (nothing at the first REF rise; PDN, PRE and
RSTN together within 1 ns of the second; VCTRL held at the precharge and CLK still until then;
lock within 2.5 us, held 1 us), EN falling mid-acquisition, mid-lock and 0.1 ns into a pump
pulse, with REF running and held still (all three outputs back at once, CLK, FB, UP and DN low,
VCTRL at the precharge, then a new lock), 20 EN pulses shorter than a REF period (nothing
released), REF stopped with EN low and with EN high for 5 us (no spurious release or reset;
relock 3.59 us against a bound of 7.35 us from the model's own figures), and no X or Z on
PDN, PRE, RSTN, CLK, FB, UP or DN after the first reset. The planted logic fault (RSTN
released one REF period before PDN and PRE, tests/faults/ctl_rstn_early.patch) gives 42
failures. The reset test tests/ctl_reset_tb.sv runs in `make test` on the RTL and on the
synthesised netlist.

ctl_flow (flow/ctl_flow.sh): the kit's stock OpenROAD flow (platform sky130hd) to a routed
design, timed at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners
with a 5% derate, REF at 50 MHz: setup slack 7.510 ns (slow), hold slack 0.218 ns (fast),
violations 0 (routing DRC and antenna). The flow's own `make lvs` is left out: it fails as
installed.

## Power

Locked, VDD plus IBIAS: 303.0 / 303.4 / 384.6 uA (pll bench, CI; the limit is 650 uA at tt).
The VCO core alone at 400 MHz: 227 / 231 / 298 uA (vco bench, CI). In power-down only the ibias legs and
vstart's replica draw current.

## Layout

![VCO core layout](vco_core_layout.png)

doc/vco_core_layout.png (doc/layout_png.py): the VCO core drawn by layout/vco_core.tcl,
85 x 16.6 um; the five ring stages as identical tiles, the v2i's mirrors interdigitated with
dummies, R_vi as four unit strips with end dummies. DRC (KLayout and Magic), LVS (netgen)
and extraction pass in signoff/vco_core.toml.

## Open items

signoff/pending lists every figure not yet met, with its best figure and cause; CI prints it.
