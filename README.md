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

Every figure below is from the **schematic** (transistors, with junction areas
and estimated wire loads), simulated by ngspice through `signoff`, on the runs
named under the table; `signoff run signoff/citclk.toml` in CI makes them all
again and writes them to build/signoff/citclk/spec/table.md. No figure here is
from an extracted layout or from the model: the VCO core's layout and the model
are not built yet (see signoff/pending).

| row (locked) | figure | tt | ss_cold | ff_hot | limit | status |
|---|---|---|---|---|---|---|
| function_typical, function | pll.fout_mhz | 399.99 | 400.00 | 400.00 | 396 to 404 MHz | met (schematic) |
| lock_time_tt, _ss_cold, _ff_hot | pll.lock_ns | 499.9 | 745.7 | 239.5 | at most 2000 ns | met on the schematic; the row asks for the extracted VCO core (pending) |
| vco_low_end | vco.f_at_0v4_mhz | 101.4 | 81.9 | 80.7 | at most 300 MHz | met on the schematic; extracted pending |
| vco_high_end | vco.f_at_1v1_mhz | 1160 | 755 | 1579 | at least 500 MHz | met on the schematic; extracted pending |
| kvco_flatness | vco.kvco_dev_pct | 6.5 | 2.8 | 14.75 | at most 20% | met on the schematic; extracted pending |
| ripple | pll.ripple_mv | 0.14 | 0.11 | 0.29 | at most 10 mV | met (schematic) |
| static_phase_offset | cp.spo_abs_ps | 29.5 (worst of 30 samples) | | | at most 50 ps | met (schematic) |
| *_mismatch (vco, 30 samples at tt) | vco.* | f(0.4) 77 to 159, f(1.1) 1109 to 1209, dev 4.9 to 16.1% | | | as above | met (schematic) |
| supply_current | pll.idd_ua | 256.8 | | | at most 650 uA | met (schematic) |
| vco_jitter (stretch) | jitter.period_rms_ps | 4.84 | 4.36 | 4.31 | under 5 ps | an estimate from .noise; gates nothing |
| phase_margin, lock_every_start, model_lock_* | model.* | | | | | model not built: pending |
| logic_* | ctl_bench.*, ctl_flow.* | | | | | not built: pending |

Runs: `signoff sim signoff/citclk.toml BENCH --corner C` for pll, vco, cp and
jitter at each corner (schematic), and the fixed-seed mismatch runs of the cp
and vco benches at tt (`--samples 30`). The project's own rows (start error,
the cp buffer's phase margin, the divider's speed) and every other figure are
in the [datasheet](docs/datasheet.md).

Rows still open, each with its reason and best figure, are in
[signoff/pending](signoff/pending), which CI prints.

## Tools it needs

- `signoff`, the project's sign-off command (`signoff help`). Its last line is
  the verdict: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means that all
  that failed is on the pending list.
- ngspice 45, xschem, Yosys (with read_slang), Icarus Verilog, tclsh 8.6,
  GNU make, Python 3, and the sky130A kit under `$PDK_ROOT` (sky130_fd_pr,
  sky130_fd_sc_hd).

## Two commands

On a fresh machine of this project's kind, from the project's root:

```
make main      # builds everything and runs the whole PLL at typical: prints lock_ns and fout_mhz
make check     # the tests: builds, runs the tcltest cases and the logic's reset test, then signoff run
```

`bash .ci/run` is what CI runs: it installs what it uses and calls `make check`,
then prints signoff/pending. A whole CI run took 14.6 minutes on 8 cores here
(108 CPU-minutes: the whole PLL about 4.5 minutes a corner on one thread, the
vco bench about 2 minutes a run with 30 mismatch samples at tt). While designing, `make sim BENCH=vco CORNER=ss_cold`
runs one bench at one corner; `make starts CORNER=tt` runs the whole PLL from
VCTRL = 0 and from VCTRL = VDD with EN held low 5 us first (a recorded run,
outside CI).

## Repository

```
xschem/      leaf cells (.sch, hand-written; .sym generated by tools/mksym.py)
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
