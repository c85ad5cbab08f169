# citclk

citclk is a 400 MHz charge-pump PLL on SKY130 (sky130A, 1.8 V devices) that
clocks the core of an edge inference accelerator. It multiplies a 50 MHz
reference by 8 and is specified to lock within 2 us of its enable at every
corner of 1.62 to 1.98 V and -20 to 105 C. Its distinguishing technique is a
linearised V-to-I stage: a wide NMOS near threshold with res_high_po source
degeneration, whose current, mirrored, starves a five-stage ring oscillator,
so that the ring's frequency follows the control voltage linearly. The ring's
five nodes are five phases 72 deg apart; the divider is clocked through a phase
selector (psel) that can move it a fifth of a period earlier at a time, which
spreads CLK down by 0.5% when SSC_EN is high.

```
            +------+  UP   +------+  VCTRL  +------------------------- VCO core --+
 REF ------>|      |------>|      |----+----|  v2i -> ring (5 stages) -> taps    |---> CLK
            | pfd  |  DN   |  cp  |    |    +---^-------------------------+------+
      FB -->|      |------>|      |  +-+-+      | IFLOOR                  | P0..P4
            +--^---+       +--^---+  |lpf|    +-+------+   +--------+    v
               |RSTN          | NBCP +---+    | ibias  |-->| vstart |  psel (CK: one phase,
 EN, SSC_EN --> [ ctl ] --PDN, PRE, RSTN-->    | IBIAS  |   +--------+   |  a fifth earlier
               ^   | ADV ----------------------+--------+----------------+  per ADV)
               |   +--> LOCK                                            | CK
               +---------------------- FB, WIN <---- div8 (TSPC /2 x3) <-+
```

Ports: VDD, VSS (1.62 to 1.98 V); REF (50 MHz CMOS); EN (high runs; low powers
down with VCTRL precharged; hold it low at least 5 us before a rise); IBIAS
(10 uA into the pin); CLK (400 MHz, drives one sky130_fd_sc_hd__clkbuf_4 input
plus 50 fF); SSC_EN (high spreads CLK down by 0.5%, a triangle at 31.25 kHz,
while LOCK is high; low is the unspread mode that the specification judges);
LOCK (high while locked: 32 consecutive REF rises inside div8's 5 ns window
around FB's rise). The datasheet is [doc/datasheet.md](doc/datasheet.md).

## Results

The VCO core (v2i, ring, its five phase taps, the CLK driver), ibias, div2 and divwin are
drawn (layout/); every transistor figure below simulates their **extracted** netlists (Magic,
capacitance only) with the other blocks (pfd, cp, vstart, lpf, psel) as their **schematics**; the **model** figures come
from model/citclk_pll.sv with block figures simulated at the same corner in the model bench's
own run. `signoff run` in CI makes them all again (build/signoff/*/spec/table.md). The table
follows the datasheet ([doc/datasheet.md](doc/datasheet.md)), which names each figure's run:
the whole PLL's rows (function, lock time, ripple, phase offset) from the
supply runs (`signoff sim signoff/citclk.toml pll --corner C --samples 0` with the deck of
647df55; CI's run of 993ea34 printed the same), the supply current from the routed runs (the
same deck's current and benches/ctl_idd.sp's run on the control logic as routed at 3cba61e), the
model's (`signoff sim signoff/citclk.toml model --corner tt,ss_cold,ff_hot`, and the spread's
`ssc`) and `make test` at e6ce88f, `make flow` at 3cba61e, the other transistor rows from the CI run of commit f5b15eb; LOCK and the
deepest spread pattern on transistors from the recorded run `make deepest` at 62efa3f (not
finished: signoff/pending pll_deepest_pattern).

| row (locked) | figure | tt | ss_cold | ff_hot | limit | source |
|---|---|---|---|---|---|---|
| function_typical, function | pll.fout_mhz | 400.00 | 399.94 | 400.00 | 396 to 404 MHz | extracted leaves |
| lock_time_tt, _ss_cold, _ff_hot | pll.lock_ns | 703.6 | 1316.2 | 617.1 | at most 2000 ns | extracted leaves |
| vco_low_end | vco.f_at_0v4_mhz | 93.9 | 42.6 | 178.4 | at most 300 MHz | extracted |
| vco_high_end | vco.f_at_1v1_mhz | 827.0 | 555.5 | 1116.2 | at least 500 MHz | extracted |
| kvco_flatness | vco.kvco_dev_pct | 7.39 | 12.70 | 5.13 | at most 20% | extracted |
| ripple | pll.ripple_mv | 0.17 | 0.36 | 0.20 | at most 10 mV | extracted leaves |
| static_phase_offset | cp.spo_abs_ps | 27.7 worst of 30 at tt | | | at most 50 ps | schematic |
| *_mismatch (30 at tt) | vco f(0.4) / f(1.1) / dev | 82-107 / 802-862 / 6.7-7.5 | | | as above | extracted |
| supply_current | pll.idd_ua | 647.1 (the deck 630.2, the routed logic 16.9) | (603.2) | (811.9) | at most 650 uA at tt | extracted leaves; the routed control logic's kit cells as Magic extracts them, with its SPEF wiring |
| phase_margin | model.pm_deg | 55.6 | 54.2 | 55.3 | at least 50 deg | model |
| lock_every_start | model.unlocked_starts | 0 of 504 | 0 of 504 | 0 of 504 | 0 | model |
| model_lock_tt, _ss_cold, _ff_hot | model.lock_ns | 653.8 | 1340.3 | 594.4 | at most 2000 ns | model |
| goals model_lock_error_* | model against transistors | 0.071 | 0.018 | 0.037 | at most 0.2 | model, extracted leaves |
| vco_jitter (stretch) | jitter.period_rms_ps | 3.58 | 3.05 | 3.50 | under 5 ps | an estimate from .noise |
| logic_bench, logic_reset | ctl_bench.failures, unknown_outputs | 0, 0 | | | 0 | RTL around the model |
| logic_setup_slack, _hold_slack | ctl_flow.*_slack_ns | 0.266, 0.157 | | | at least 0 ns | routed (stock flow) |
| logic_routed | ctl_flow.violations | 0 | | | 0 | routed (stock flow) |

| row (the project's own) | figure | tt | ss_cold | ff_hot | limit | source |
|---|---|---|---|---|---|---|
| loop_phase_offset | pll.phase_offset_ps | -3.4 | +34.5 | -16.3 | -50 to 50 ps | extracted leaves |
| start_error | vstart.start_error_abs_mhz | 29.9 | 93.0 | 58.0 | at most 100 MHz | extracted leaves |
| div_lock_window | div.win_ok | 1 | 1 | 1 | 1 | extracted div2, divwin |
| model_no_false_lock | model.false_lock_starts | 0 of 504 | 0 of 504 | 0 of 504 | 0 | model |
| model_lock_on_ref_loss | model.refloss_lock_fall_fb | 7 | 7 | 7 | at most 8 FB periods | model |
| model_lock_held | model.lock_held_falls | 0 | 0 | 0 | 0 (the lock run and eleven reference-range runs) | model |
| model_lock_delay | model.lock_flag_delay_ns | 576.2 | 529.7 | 555.6 | at most 1000 ns | model |
| model_ref_range_low, _high | model.range_lock_ns_37500, _62500 | 1039, 648 | 708, 2636 | 907, 442 | at most 5000 ns | model |
| pll_lock_delay (recorded) | pll_lock.lock_flag_delay_ns | 537.9 | | | at most 1000 ns | extracted leaves, `make lockflag` at 11752b6 (before psel) |
| LOCK's delay on today's circuit | pll_deep.lock_flag_delay_ns | not measured yet (pending) | | | at most 1000 ns | extracted core, psel schematic, `make deepest` |
| ssc_depth | ssc.depth_pct | 0.501 | 0.500 | 0.502 | 0.45 to 0.55% | model, three profiles |
| ssc_ceiling | ssc.ceiling_pct | 0.040 | 0.031 | 0.050 | at most 0.1% | model |
| ssc_peak_reduction | ssc.peak_reduction_db | 10.40 | 10.47 | 10.38 | at least 9 dB (120 kHz RBW) | model |
| ssc_lock_held | ssc.lock_falls | 0 | 0 | 0 | 0 | model |
| psel phase_step (signoff/psel.toml), schematic | psel.psel_ok, step_err_ps | 1, 2.23 ps | 1, 5.77 ps | 1, 2.43 ps | 1 | psel schematic (`--schematic` at bba15f8) |
| psel phase_step, extracted (CI) | psel.psel_ok | no value (time-out in CI) | | | 1 | not met: signoff/pending psel:spec:phase_step |
| pll_deep_mean, _ceiling, _lock_held (recorded) | pll_deep.* | not measured: the deepest run has not finished (signoff/pending pll_deepest_pattern) | | | 397.801 to 398.199 MHz, 0.1%, 0 | extracted core, psel schematic, `make deepest` |
| vco_core, ibias, div2, divwin configurations | drc, lvs, pex and one row each; divwin's planted n-well fault | SIGNOFF PASS each (drc, lvs, pex, row; divwin's fault caught) | | | | extracted |
| drawn leaves, the kit's difftap.11 (`make layout_rules`, in make test; not a corner figure) | violations | 0 in each of the five | | | 0 | drawn GDS, make layout_rules |

The model (`model/`): its bench simulates the extracted core's f(VCTRL), the cp's currents
and charge per pulse with the pfd's reset width, the filter by .ac, the precharge and the
first FB rise after the release, then runs the model: phase margin, lock from EN, 504 start
states a corner with the lock detector cleared at each, the reference spur and REF lost for
5 us, LOCK's rise and its fall on REF loss, and the reference range from 37.5 to 62.5 MHz.
The spread's bench (`ssc`, the same model after its own block simulations) runs three whole
profiles with SSC_EN's two edges and the deepest pattern; measure/spread.tcl takes the depth,
the 8-period ceiling and the spectrum's peak at 120 kHz from CLK's edges.

The control logic's flow (`make flow`, or the ctl_flow bench: flow/ctl_flow.sh) runs
the kit's stock OpenROAD flow (ORFS, sky130hd) from rtl/citclk_ctl.sv (the wrapper of
citclk_seq.sv and citclk_ssc.sv) to the routed, OpenRCX-extracted design on a 90 um square
die (82 um core), repairing and timing it at the slow (ss, 1.60 V, 100 C) and fast (ff,
1.95 V, -40 C) Liberty corners with a 5% early and late derate, with REF (20 ns) and FB
(4.42 ns, the ring's fastest over 8) as asynchronous clocks (flow/ctl.sdc), clock trees of
clkbuf_2 on the gated clocks alone and no port buffers (flow/config.mk: REF and FB drive their
few ungated pins directly, so nothing toggles between them while locked); `make` runs the same
flow for the routed netlist whose current the pll bench counts (benches/ctl_idd.sp);
flow/ctl_slack.tcl then times 6_final.odb with its SPEF at both corners, each clock's
paths too, and counts the router's DRC and the antenna violations. The flow's `make lvs` is left out: it fails as installed, and LVS here
is Magic and Netgen.

Schematic against extracted (vco bench, sch and extracted runs at a8c84ae, the core with its
five phase taps; the schematic has no wire loads on the drawn core): f(1.1 V) 997.0 against
555.8 MHz at ss_cold, f(0.4 V) 190.9 against 93.9 MHz at tt, the core's current 321 against
478 uA at tt (doc/datasheet.md).
The review findings and the crossings are in [doc/review.md](doc/review.md).
Rows still open, each with its reason and best figure, are in
[signoff/pending](signoff/pending), which CI prints.

## Tools it needs

- `signoff`, the project's sign-off command (`signoff help`). Its last line is
  the verdict: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means that all
  that failed is on the pending list.
- ngspice 45, xschem, Magic and Netgen (layout, LVS), KLayout (DRC; signoff's deck does not hold the kit's
  difftap.11, which `make layout_rules` runs on each drawn leaf), Yosys (with read_slang), Icarus Verilog, tclsh 8.6,
  OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (the control logic's stock flow),
  GNU make, Python 3, and the sky130A kit under `$PDK_ROOT` (sky130_fd_pr,
  sky130_fd_sc_hd).

## Two commands

On a fresh machine of this project's kind, from the project's root:

```
make main      # builds everything and runs the whole PLL at typical: prints lock_ns and fout_mhz
make check     # the tests: builds, runs the tcltest cases, the logic's reset test and the kit's
               # difftap.11 on the drawn leaves (KLayout), then signoff run
```

`bash .ci/run` is what CI runs: it installs what it uses and calls `make check`,
then prints signoff/pending. A whole CI run took 67 minutes on 8 cores here (a fresh clone of 9fdfd5a with an empty HOME: SIGNOFF PASS for citclk, vco_core, ibias, div2 and divwin, OPEN for psel), against the project's 30-minute aim (signoff/pending ci_time): `make check` runs the citclk, vco_core, ibias, div2, divwin and psel configurations side by side, psel's, whose sign-off is open, at nice 5; on citclk the rows are bound by the three whole-PLL decks with psel (41 to 44 minutes each in that run, each with its control logic's current run beside it, 17 minutes) beside the 30 vco mismatch samples, then 11 minutes for its four planted faults; `make` first runs the stock flow for that routed netlist (about 3.5 minutes); psel's configuration spends two 30-minute time-outs in the same time (its extracted bench, then its fault). This machine's speed varies by up to about two times from hour to hour (signoff/pending ci_time), and CI's time with it; the landing's CI allows 120 minutes. While designing, `make sim BENCH=vco CORNER=ss_cold`
runs one bench at one corner; `make deepest` runs the whole PLL at tt at the deepest spread
pattern with the ctl's RTL (LOCK's delay too) and the model's same run (recorded, outside CI);
`make lockflag` runs the whole PLL at tt with the lock detector's RTL; `make starts CORNER=tt`
runs it from VCTRL = 0 and from VCTRL = VDD with EN held low 5 us first (recorded runs, outside
CI).

## Repository

```
xschem/      leaf cells (.sch, hand-written but psel.sch, typed out by tools/psel_sch.py; .sym generated
             by tools/mksym.py)
layout/      Magic Tcl, one script a drawn leaf (vco_core, ibias, div2, divwin, psel (drawn; its extracted form fails its row, and with ADV low it also stops passing CK within the VCO's locking range at slow corners, so a whole PLL built with it does not lock at ss_cold: the drawn psel is not usable yet; signoff/pending), primitives in draw.tcl
spice/       levels above the leaves: ring, vco_core, div8, citclk (top); citclk_seq.spice and
             citclk_ssc.spice are generated from rtl/ by flow/; the lock detector's input loads
             with ADV tied low (citclk_ssc_load.spice) and its RTL by d_cosim (citclk_ssc_cosim.spice)
benches/     ngspice decks, one per bench
measure/     Tcl measurement procedures (spread.tcl: the spread's figures) and each bench's post script
model/       the real-number model (SystemVerilog, Icarus), its bench and its decks
rtl/ flow/   control logic (SystemVerilog: citclk_seq, citclk_ssc under citclk_ctl), its synthesis
             to kit cells, its stock OpenROAD flow
tools/       mksym.py (symbols), psel_sch.py (psel's schematic), logic_ext.py (the control logic's
             kit cells as `signoff extract` gives them, renamed, with estimated wire loads, for the
             decks that judge its current: make logic_ext)
signoff/     citclk.limits.toml and vco_core.limits.toml (locked copies), one configuration a
             signed-off design (citclk, vco_core, ibias, div2, divwin, psel), starts.toml and
             crossings.toml (recorded runs), pending
tests/       tcltest cases; cases/ (own inputs), faults/ (planted test bugs)
doc/         datasheet, design_review.rst, review.md, failures.md, plots and layout pictures
```
