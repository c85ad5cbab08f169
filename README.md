# citclk

citclk is a 400 MHz charge-pump PLL on SKY130 (sky130A, 1.8 V devices) that
clocks the core of an edge inference accelerator. It multiplies a 50 MHz
reference by 8 and is specified to lock within 2 us of its enable at every
corner of 1.62 to 1.98 V and -20 to 105 C. Its distinguishing technique is a
linearised V-to-I stage: a wide NMOS near threshold with res_high_po source
degeneration, whose current, mirrored, starves a five-stage ring oscillator,
so that the ring's frequency follows the control voltage linearly.

```
            +------+  UP   +------+  VCTRL  +------------------------- VCO core --+
 REF ------>|      |------>|      |----+----|  v2i -> ring (5 stages) -> vcobuf  |---> CLK
            | pfd  |  DN   |  cp  |    |    +---^-------------------------+------+
      FB -->|      |------>|      |  +-+-+      | IFLOOR                  | CKDIV
            +--^---+       +--^---+  |lpf|    +-+------+   +--------+    |
               |RSTN          | NBCP +---+    | ibias  |-->| vstart |--> VCTRL (while PRE)
 EN --> [ ctl ] --PDN, PRE, RSTN-->   +--------| IBIAS  |   +--------+    |
               ^                               +--------+                 |
               +---------------------- FB <------ div8 (TSPC /2 x3) <----+
```

Ports: VDD, VSS (1.62 to 1.98 V); REF (50 MHz CMOS); EN (high runs; low powers
down with VCTRL precharged; hold it low at least 5 us before a rise); IBIAS
(10 uA into the pin); CLK (400 MHz, drives one sky130_fd_sc_hd__clkbuf_4 input
plus 50 fF). The datasheet is [docs/datasheet.md](docs/datasheet.md).

## Results

The VCO core (v2i, ring, vcobuf) is drawn (layout/vco_core.tcl) and every
figure below simulates its **extracted** netlist (Magic, capacitance only),
with every other block as its **schematic**; `signoff run` in CI makes them all
again (build/signoff/*/spec/table.md). Runs: `signoff sim signoff/citclk.toml
BENCH --corner tt,ss_cold,ff_hot --samples 0` (vco also on
signoff/vco_core.toml); the mismatch rows come from the CI run's 30 fixed-seed
samples at tt. No figure is from the model (not built yet).

| row (locked) | figure | tt | ss_cold | ff_hot | limit | source |
|---|---|---|---|---|---|---|
| function_typical, function | pll.fout_mhz | 400.00 | 399.99 | 400.00 | 396 to 404 MHz | extracted core |
| lock_time_tt, _ss_cold, _ff_hot | pll.lock_ns | 751 | 1174 | 614 | at most 2000 ns | extracted core |
| vco_low_end | vco.f_at_0v4_mhz | 126.7 | 51.1 | 182.6 | at most 300 MHz | extracted |
| vco_high_end (both configurations) | vco.f_at_1v1_mhz | 914.7 | 589.2 | 1251.4 | at least 500 MHz | extracted |
| kvco_flatness | vco.kvco_dev_pct | 5.76 | 9.34 | 7.26 | at most 20% | extracted |
| ripple | pll.ripple_mv | 0.13 | 0.25 | 0.19 | at most 10 mV | extracted core |
| static_phase_offset | cp.spo_abs_ps | 7.6 nominal (CI: worst of 30 samples) | | | at most 50 ps | schematic |
| supply_current | pll.idd_ua | 303 | | | at most 650 uA | extracted core |
| vco_jitter (stretch) | jitter.period_rms_ps | 4.43 | 3.72 | 4.13 | under 5 ps | an estimate from .noise (schematic stage) |
| loop_phase_offset (own) | pll.phase_offset_ps | -0.5 | +20.1 | -16.0 | -50 to 50 ps | extracted core |
| start_error (own) | vstart.start_error_abs_mhz | 85.6 | 72.1 | 87.9 | at most 100 MHz | extracted core |
| phase_margin, lock_every_start, model_lock_* | model.* | | | | | model not built: pending |
| logic_* | ctl_bench.*, ctl_flow.* | | | | | not built: pending |

The control logic's flow (`make flow`, or the ctl_flow bench: flow/ctl_flow.sh) runs
the kit's stock OpenROAD flow (ORFS, sky130hd) from rtl/citclk_ctl.sv to the routed,
OpenRCX-extracted design on a 50 um square die, repairing and timing it at the
slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5%
early and late derate (flow/ctl.sdc); flow/ctl_slack.tcl then times 6_final.odb
with its SPEF at both corners and counts the router's DRC and the antenna
violations. The flow's `make lvs` is left out: it fails as installed, and LVS here
is Magic and Netgen. Run `signoff sim signoff/citclk.toml ctl_flow --corner tt
--samples 0` (extracted, the flow about 1 minute on 2 threads): setup_slack_ns 7.473
(slow; 9.121 fast), hold_slack_ns 0.213 (fast; 0.701 slow), violations 0. The
stock synthesis merges the equal PDN and PRE flops into one (3 flops, each output
through its own port buffer), where flow/synth.tcl keeps them apart for the SPICE
netlist.

Schematic against extracted (vco bench; the schematic has no wire loads on the
drawn core): f(1.1 V) 934 against 589 MHz at ss_cold (a 37% loss), f(0.4 V)
385 against 127 MHz at tt; the extraction adds 4.2 to 4.8 fF to each ring node.
The review findings and the crossings are in [docs/review.md](docs/review.md).
Rows still open, each with its reason and best figure, are in
[signoff/pending](signoff/pending), which CI prints.

## Tools it needs

- `signoff`, the project's sign-off command (`signoff help`). Its last line is
  the verdict: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means that all
  that failed is on the pending list.
- ngspice 45, xschem, Magic and Netgen (layout, LVS), KLayout (DRC), Yosys (with read_slang), Icarus Verilog, tclsh 8.6,
  GNU make, Python 3, and the sky130A kit under `$PDK_ROOT` (sky130_fd_pr,
  sky130_fd_sc_hd).

## Two commands

On a fresh machine of this project's kind, from the project's root:

```
make main      # builds everything and runs the whole PLL at typical: prints lock_ns and fout_mhz
make check     # the tests: builds, runs the tcltest cases and the logic's reset test, then signoff run
```

`bash .ci/run` is what CI runs: it installs what it uses and calls `make check`,
then prints signoff/pending. A whole CI run took 21 minutes on 8 cores here (a fresh clone with an empty
HOME; the whole PLL about 8 minutes a corner on one thread at its 20 ps step,
the vco bench about 2 to 3 minutes a run). While designing, `make sim BENCH=vco CORNER=ss_cold`
runs one bench at one corner; `make starts CORNER=tt` runs the whole PLL from
VCTRL = 0 and from VCTRL = VDD with EN held low 5 us first (a recorded run,
outside CI).

## Repository

```
xschem/      leaf cells (.sch, hand-written; .sym generated by tools/mksym.py)
layout/      vco_core.tcl: the drawn VCO core (Magic Tcl, the kit's device generators)
spice/       levels above the leaves: ring, vco_core, div8, citclk (top);
             citclk_ctl.spice is generated from rtl/ by flow/
benches/     ngspice decks, one per bench
measure/     Tcl measurement procedures and each bench's post script
rtl/ flow/   control logic (SystemVerilog) and its synthesis to kit cells
signoff/     citclk.limits.toml (locked copy), citclk.toml, starts.toml, pending
tests/       tcltest cases; cases/ (own inputs), faults/ (planted test bugs)
docs/        datasheet, failures.md, review.md, plots
doc/         design_review.rst (the second review's cases)
```
