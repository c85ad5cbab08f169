# citclk review table

The project's own table of the review findings: the plan's (design review
DR-1 to DR-6, "citclk design review of the plan") and the review of the first
landing (R-1 to R-7), each with the test or run that answers it and its result
now. The second review's three cases are in
[design_review.rst](design_review.rst).

Source of each figure: **extracted** means the drawn VCO core
(layout/vco_core.tcl, Magic's capacitance-only extraction through `signoff`)
with every other block as its schematic; **schematic** means the xschem
netlists (junction areas; estimated wire loads on the blocks not drawn).
"scratch" marks a sizing deck outside the repository. No figure is from the
model, which is not built yet. Runs are `signoff sim CONFIG BENCH --corner C
--samples 0` unless named otherwise.

## Plan review (DR-1 to DR-6)

| finding | test or run | result now |
|---|---|---|
| DR-1 VCO misses 500 MHz at 1.1 V at ss_cold | vco bench on vco_core.toml and citclk.toml at ss_cold: f_at_1v1_mhz, vds_margin_mv; cp bench: i_mismatch_max_pct over OUT 0.45 to 1.1 V | answered, extracted: f_at_1v1_mhz 589 at ss_cold (limit 500; the review's 600 target missed by 11 MHz, pending plan_vco_high_end_margin), vds_margin_mv 319 (at least 100; from the schematic v2i at the extracted lock voltage); i_mismatch_max_pct 3.40 / 2.66 / 3.98 (under 5); the crossings read 5.88 at ss 105 C and 5.11 at ff -20 C (pending crossing_cp_window) |
| DR-2 ring droop breaks K_VCO flatness | vco bench at every corner: kvco_dev_pct, fmax_mhz; div bench: the divider at 1.1 x the core's fastest | kvco_dev_pct 5.76 / 9.34 / 7.26 extracted (limit 20, plan 12); fmax_mhz 1296 / 787 / 1809 extracted; the divider counts at 1.1 x the core's fastest at every corner and crossing (div bench). The separate unstarved-ring run is gone: the extracted core is one flat cell, and VCTRL = VDD is the fastest the core can run |
| DR-3 precharge neither aims right nor drives, shares IBIAS | vstart bench (starts from 0 and VDD after 5 us of EN low), own row start_error; `make starts` | extracted core: start_error_mhz +85.6 / -72.1 / +87.9 (own row, at most 100); whole-PLL starts from the rails below (R-2) |
| DR-4 charge sharing swamps the wanted charge | cp bench: q_up_fc, q_dn_fc, q_net_fc, spo_net_ps over OUT 0.45 to 1.05 V; pll bench: phase_offset_ps, ripple_mv | balanced steering (R-3): worst q_net 0.22 / 0.13 / 0.32 fC (at OUT 0.45 V); pll phase_offset_ps -0.5 / +20.1 / -16.0 ps and ripple_mv 0.13 / 0.25 / 0.19 (extracted core) |
| DR-5 VCO low end unmeasurable below threshold | vco bench at ss_cold: f_at_0v4_mhz from real crossings | f_at_0v4_mhz 51.1 at ss_cold from real crossings (126.7 tt, 182.6 ff_hot), extracted |
| DR-6 model and transistor lock times can differ by over 20% | goals model_lock_error_tt, _ss_cold, _ff_hot: the model bench (model/run.tcl) takes VSTART, the release step, the first FB rise's delay, t_rst, the charge per coincident pulse, the cp currents and the filter from its own block runs at each corner, and reads its CLK rises with the pll bench's lock procedure, EN rising at 210 ns in both | answered: model lock_ns 736.6 / 1173.0 / 601.9 against the transistors' 751.1 / 1174.2 / 614.1 (extracted core), errors 1.9% / 0.1% / 2.0% (goal at most 20%); model bench `signoff sim signoff/citclk.toml model --corner tt,ss_cold,ff_hot` and pll bench both from the CI run of 51fff4f |

## Review of the first landing (R-1 to R-7)

| finding | test or run | result now |
|---|---|---|
| R-1 the VCO's top end at ss_cold may not survive extraction | one ring_stage tile drawn and extracted alone (`signoff extract`, layout/vco_core.tcl with VCO_TILE=1); the core's extraction; vco bench on vco_core.toml at ss_cold | the tile adds 3.7 fF of wiring to a ring node (the core's five nodes: 4.2 to 4.8 fF) on about 6.3 fF of devices, so the schematic's 1.5 fF estimate was low by 2.5x. Sized with 4 fF a node before the rest was drawn: extracted f_at_1v1_mhz 589 at ss_cold, 18% over the limit (the 20% target, 600, is missed by 11 MHz; four recorded sizing attempts in signoff/pending plan_vco_high_end_margin). Loss: the schematic without wiring reads 934 MHz there, so extraction costs 37% |
| R-2 vstart aims at the schematic ring | vstart bench with the extracted core at every corner and crossing; `signoff sim signoff/starts.toml pll_starts --corner tt,ss_cold,ff_hot` (the make starts run) | one replica at 2/3 scale of the new leg, ISTART 32.5 uA, aimed at 48.8 uA of leg current: start_error_mhz +85.6 / -72.1 / +87.9 (own row met). Whole PLL from VCTRL = 0: lock_ns 751 / 1159 / 614; from VCTRL = VDD: 754 / 908 / 617 (EN low 5 us first, extracted core, `make starts` at e4e3d63). At ff 1.62 V 105 C and ff 1.98 V -20 C the start error is +143 and +136 MHz (pending crossing_start_error); the PLL there still locks (892 ns at the first) |
| R-3 the loop's phase offset is not the one the cp row computes | cp bench: spo_net_ps = -q_net / I_UP (q_net, the whole charge into OUT per coincident pulse, already holds (I_UP - I_DN) t_rst); own row loop_phase_offset on pll.phase_offset_ps, at most 50 ps either way at every corner | the steering gates became a PMOS pair (UP) and an NMOS pair (DN), each driven make-before-break by the same NAND latch: worst q_net over OUT 0.45 to 1.05 V 0.22 / 0.13 / 0.32 fC (it was -0.75 to +0.60 fC), spo_net_abs_ps 23.8 / 14.5 / 33.5. Whole PLL (extracted core, 20 ps step): phase_offset_ps -0.5 / +20.1 / -16.0 (was +36.6 / -60.0 / +64.9). Mismatch at tt: spo_abs_ps 28.7 worst of 30 (locked row met); spo_net_abs_ps 75.7 worst of 30 (pending cp_net_offset_mismatch). The pll deck's step went from 50 to 20 ps: 50 ps read the offset some 20 ps off |
| R-4 the cp bench judges the wrong operating point; benches tell the corner from {vdd} | cp, vco, div and jitter decks: no corner from {vdd} | cp: every figure the worst over OUT 0.45 to 1.05 V (the extracted core locks at 0.49 V with ff at 1.62 V 105 C, and at 0.84 V at ss_cold), the buffer's .ac at five points from 0.55 to 1.05 V (buf_pm_deg 84.8 / 86.0 / 83.1); at 0.45 V its loop gain is 1.9 dB with slow silicon cold and under 0 dB in 3 of 30 tt mismatch samples, so the .ac does not judge it there (pending cp_buffer_low_out). vco: a coarse pass in the same deck places the 10 mV window. div: the core at VCTRL = VDD, then div8 alone at 1.1 x that. jitter: coarse and fine passes find the 400 MHz VCTRL |
| R-5 the V-to-I stage's degeneration is light | vco bench prints gm_rvi_lock (the schematic v2i beside the core, at the core's extracted lock voltage); 30 mismatch samples at ff_hot (`signoff sim signoff/citclk.toml vco --corner ff_hot --samples 30`, outside CI) | M1 nfet_01v8_lvt W 160, R_vi four W 1.41 strips (4.0 kohm), mirror ratio 0.71 (the leg at 2.5 x its old current for the same ring current): gm R_vi at lock above 3 at tt and ss_cold, about 2.7 at ff_hot (2.48 to 2.97 over the 30 samples; pending plan_gm_rvi_ff_hot). Flatness: kvco_dev_pct 5.76 / 9.34 / 7.26 (was 6.5 / 2.8 / 14.75), worst ff_hot mismatch sample 8.14% (f_at_0v4 157 to 201, f_at_1v1 1196 to 1274 MHz) |
| R-6 two of the specification's crossings were not run | signoff/crossings.toml: ff_hot_lowv (ff, 1.62 V, 105 C), ss_rclow (ss, passives low), ff_rchigh (ff, passives high); each block's bench and the whole PLL | table below: the PLL locks at all three new crossings (892 / 864 / 694 ns); two start errors over 100 MHz (pending) |
| R-7 the release costs a wrong-way pump | pll bench: fb_first_ns (PDN's fall to FB's first rise) and fb_first_lag_ns (that rise less the first REF rise after PDN's fall) | extracted core: fb_first_ns 27.8 / 38.0 / 25.0, fb_first_lag_ns 8.1 / 18.5 / 5.2. Not mended: PB and NB slew through the starvers' gates (PB about 56 fF of wiring and 440 fF of gates, charged by the leg's 40 uA) and the ring's first edges are slow; the model must reproduce these delays. Answered in the model: model/start_char.sp (the start path with the loop open) measures the first FB rise after the release and the model holds its ring for d_rel = 11.2 / 13.8 / 8.5 ns after PDN falls, so that its first FB rise comes where the transistors put it: the model's fb_first_ns 27.9 / 38.2 / 25.1 against the pll bench's 27.8 / 38.0 / 25.0 (model and pll benches, CI run of 51fff4f) |

## LOCK and the drawing plan (DR-8 to DR-11, R-8, R-9)

Each answered in [design_review.rst](design_review.rst) with its run and result:

| finding | test or run | result now |
|---|---|---|
| DR-8 the new logic as kit cells overruns CI | the logic as citclk_seq (kit cells in every deck) and citclk_ssc (observes: input loads in CI's decks, its RTL by d_cosim in the recorded `make lockflag`); CI's time | pll bench 508 MOSFETs in citclk; CI 31.4 minutes; LOCK on transistors recorded, lock_flag_delay_ns 537.9 at tt (pending pll_lock_delay) |
| DR-9 the lock window | div bench win_ok and WIN's edges at 400 MHz, every corner (drawn divwin); ctl_bench at +-0.77% and +-0.85% | win_ok 1 at every corner; LOCK rises at +-0.77%, never at +-0.85% |
| DR-10 no false LOCK | model bench: 504 starts a corner with the detector cleared; REF lost | false_lock_starts 0 at every corner; LOCK falls in FB period 7 (at most 8) |
| DR-11 minor | spice/citclk.spice's wire loads between blocks; psel and the lpf array not built | wire loads in; FB's driver resized for them (loop_phase_offset -8.7 / +6.4 / -18.0 at tt / ss_cold / ff_hot, CI ps) |
| R-8 one documentation folder | docs/ moved into doc/ | done |
| R-9 headers | every file this change touched | done |

## The spread spectrum (DR-7, DR-8, DR-11 again)

Each answered in [design_review.rst](design_review.rst) with its run and result:

| finding | test or run | result now |
|---|---|---|
| DR-7 whole-period steps are tracked, not spread | psel on the ring's five phases; model rows ssc_depth, ssc_ceiling, ssc_peak_reduction, ssc_lock_held (ssc bench, every corner, three profiles); psel bench (phase_step); the deepest pattern on transistors (`make deepest`) | model, every corner (CI of 9486b78): depth 0.501 / 0.500 / 0.502%, ceiling 0.040 / 0.031 / 0.050%, peak reduction 10.40 / 10.47 / 10.38 dB, LOCK held; psel's schematic steps a fifth within 2.2 / 5.8 / 2.4 ps, its drawn layout does not (pending psel:spec:phase_step); the deepest pattern on transistors not measured yet (pending pll_deepest_pattern) |
| DR-8 the new logic as kit cells overruns CI | citclk_ssc (2642 MOSFETs as kit cells) as input loads with ADV tied low in CI's decks, as RTL by d_cosim in the recorded runs; psel (221 MOSFETs) in every whole-PLL deck; CI's time | pll bench 843 MOSFETs in citclk (psel 221); CI 90 minutes at f5b15eb (over the aim: pending ci_time); the deepest pattern on transistors recorded, not measured yet (pending pll_deepest_pattern) |
| DR-11 psel's CK into div8 with real edges; wire loads | psel bench clocked from the extracted core's phases, div8 running on CK; CK and ADV wire loads in spice/citclk.spice | psel's schematic passes phase_step at every corner (1.1 x pass-through with div8 dividing); its drawn layout fails it (signoff/pending psel:spec:phase_step) |

## Blocks against their current lines

The architecture's budget a block at typical, locked; a block above 120% of its
line is reported here. div8's WIN was planned at no current: divwin draws 10.8 uA at tt
drawn (divwin bench; 5.5 uA in the schematic), and div2's FB driver about 8 uA more; div8
with divwin 68 uA at 400 MHz (tt, scratch deck), above its 50 uA line (136%). From the first landing (schematic, not rerun): ibias 15 uA (15),
div8 24 uA (50), ctl about 3 uA (10), cp about 30 uA (25: 120%; the first landing's cp, before its steering latches). VCO core,
extracted, at 400 MHz: i_core_ua 227 at tt (v2i 60 + ring 45 + vcobuf 110 = 215
planned; the leg now runs at 2.5 x its old current, R-5), 231 at ss_cold,
298 at ff_hot (vco bench, CI run of 51fff4f). Whole PLL 303 uA at tt (IBIAS counted) of the
650 uA limit (pll bench, extracted core). Today's circuit: the control logic as routed (the
stock flow's netlist and SPEF, its kit cells as Magic extracts them, clock trees on the gated
clocks alone, no port buffers; citclk_ssc, which the plan's ctl line did not hold, among it)
adds 16.9 uA at tt locked to the deck's 630.2, and the whole of citclk draws 647.1 uA of the
650 uA limit (pll bench at tt, the routed run of 3cba61e).

## Crossings (outside CI)

Each block's shortest bench and the whole PLL, once, at the crossings that the
specification's ranges allow (signoff/crossings.toml, `signoff sim
signoff/crossings.toml BENCH --corner C --samples 0`), with the extracted VCO
core. The pll row was run at the three new crossings only.

| bench | ss 1.62 V 105 C | ff 1.98 V -20 C | ff 1.62 V 105 C | tt passives high | tt passives low | ss passives low | ff passives high |
|---|---|---|---|---|---|---|---|
| vco f_at_0v4 / f_at_1v1 / kvco_dev_pct | 159 / 737 / 10.8 | 121 / 1153 / 3.0 | 245 / 1103 / 3.7 | 124 / 853 / 6.0 | 130 / 982 / 5.1 | 51 / 689 / 9.1 | 160 / 1050 / 6.0 |
| vco lock_v / gm_rvi_lock | 0.634 / 3.37 | 0.591 / 2.88 | 0.489 / 2.05 | 0.640 / 3.65 | 0.596 / 2.76 | 0.768 / 4.87 | 0.592 / 3.53 |
| cp spo_abs_ps / spo_net_abs_ps / i_mismatch_max_pct | 13.1 / 13.3 / **5.88** | 8.7 / 41.8 / **5.11** | 9.7 / 25.3 / 4.12 | 7.7 / 23.8 / 3.43 | 7.5 / 23.9 / 3.36 | 8.3 / 14.4 / 3.25 | 7.3 / 33.4 / 4.10 |
| cp t_rst_ps / buf_pm_deg | 317 / 85.8 | 174 / 83.7 | 240 / 83.5 | 227 / 85.5 | 227 / 84.0 | 334 / 84.6 | 182 / 84.8 |
| vstart start_error_mhz | +51.1 | **+136.3** | **+143.4** | +82.7 | +87.6 | -68.3 | +83.2 |
| div fmax_ok (test clock) | 1 (1038 MHz) | 1 (2047 MHz) | 1 (1534 MHz) | 1 (1384 MHz) | 1 (1534 MHz) | 1 (979 MHz) | 1 (1893 MHz) |
| pll lock_ns / phase_offset_ps | | | 892 / -12.9 | | | 864 / -10.4 | 694 / -16.5 |

What stopped working or missed a target there stays listed in
signoff/pending: the start error at both fast-silicon crossings
(crossing_start_error), the cp's current match at the two temperature
crossings (crossing_cp_window), and gm R_vi with fast silicon hot at 1.62 V
(plan_gm_rvi_ff_hot).
