# citclk datasheet (preliminary)

400 MHz integer-N charge-pump PLL for SKY130 (sky130A, 1.8 V devices):
REF 50 MHz in, CLK = 8 x REF out.

**Status.** The tables below are still the first landing's **schematic**
figures (estimated wire loads, the old V-to-I stage and charge pump), from the
runs named at each table. Since then the VCO core is drawn and extracted and
the v2i, vstart and cp were resized: the current figures, with the extracted
core, are in the README's results table and in docs/review.md (the runs named
there); the plots (docs/plots.py) are from those extracted-core runs. The
datasheet is finished with the model (signoff/pending).

Corners: tt (tt, 1.8 V, 25 C); ss_cold (ss, 1.62 V, -20 C, resistors and
capacitors high); ff_hot (ff, 1.98 V, 105 C, resistors and capacitors low).

## Pins

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| REF | in | 50 MHz CMOS reference |
| EN | in | asynchronous enable, high = run. Low: power-down, VCTRL precharged. **Hold EN low at least 5 us before each rise** (the precharge needs it after power-on or after REF was lost). |
| IBIAS | in | 10 uA into the pin (the bench: a source with 1 Mohm and 1 pF); the one reference of every bias |
| CLK | out | 400 MHz; drives one sky130_fd_sc_hd__clkbuf_4 input plus 50 fF |

## Whole PLL

Run: `signoff sim signoff/citclk.toml pll --corner C` (benches/pll.sp; EN
low from the operating point, rising at 210 ns; 2.8 us). Lock time is from EN's
rise to the end of the last 8-CLK-period frequency average outside 396 to
404 MHz.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| fout_mhz (last 0.5 us) | 399.99 | 400.00 | 400.00 | 396 to 404 |
| lock_ns | 499.9 | 745.7 | 239.5 | at most 2000 |
| ripple_mv (VCTRL p-p within one REF period) | 0.14 | 0.11 | 0.29 | at most 10 |
| idd_ua (VDD + IBIAS, locked) | 256.8 | 240.4 | 338.5 | at most 650 (tt) |
| phase_offset_ps (REF to FB, mean of last 20) | +36.6 | -60.0 | +64.9 | (none; static_phase_offset is the cp bench's) |

Starts from the rails (`make starts`, benches/pll_starts.sp; EN low 5 us,
VCTRL starting at 0 or at VDD):

| start (EN low 5 us first) | tt | ss_cold | ff_hot |
|---|---|---|---|
| VCTRL from 0: lock_ns / fout_mhz | 512.5 / 399.99 | 750.7 / 400.00 | 241.9 / 399.99 |
| VCTRL from VDD: lock_ns / fout_mhz | 512.5 / 399.99 | 749.2 / 400.00 | 241.9 / 399.99 |

Run: `signoff sim signoff/starts.toml pll_starts --corner C` (schematic).

![lock](lock.png)

## VCO core (v2i, ring, vcobuf)

Run: `signoff sim signoff/citclk.toml vco --corner C` (benches/vco.sp; CKDIV
loaded by div8, CLK by the clkbuf_4 load; VCTRL in 5 mV steps across 300 to
500 MHz). The 30-sample fixed-seed mismatch run at tt is in the CI run's table.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| f_at_0v4_mhz | 101.4 | 81.9 | 80.7 | at most 300 |
| f_at_1v1_mhz | 1160 | 755 | 1579 | at least 500 |
| kvco_mhz_per_v (at 400 MHz) | 2111 | 1434 | 2340 | (plan: 1.0 to 2.2 GHz/V extracted) |
| kvco_dev_pct (over 300 to 500 MHz) | 6.5 | 2.8 | 14.75 | at most 20 (plan: 12 in the schematic) |
| fmax_mhz (VCTRL = VDD) | 1846 | 1174 | 2497 | |
| f_unstarved_mhz (ring alone) | 2556 | 1798 | 3125 | (plan: at least 1500 at ss_cold) |
| vds_margin_mv (v2i NMOS at 1.1 V) | 716 | 457 | 983 | (plan: at least 100) |
| lock_v (VCTRL at 400 MHz) | 0.696 | 0.829 | 0.660 | |
| i_core_ua (core at 400 MHz) | 186 | 170 | 250 | |

![VCO curve](vco_curve.png)

Jitter (an **estimate** from .noise, not a transient measurement;
benches/jitter.sp explains how it is formed): period_rms_ps 4.84 (tt), 4.36 (ss_cold), 4.31 (ff_hot); the stretch row asks under 5 ps.

## Charge pump and PFD

Run: `signoff sim signoff/citclk.toml cp --corner C` (benches/cp.sp). Static
phase offset from DC currents at the lock voltage and the reset width:
spo = t_rst (I_DN - I_UP) / I_UP.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| i_up_ua / i_dn_ua (DC, OUT at the lock voltage) | 9.16 / 8.97 | 8.56 / 8.57 | 9.60 / 9.17 |
| t_rst_ps (coincident UP/DN width) | 229 | 339 | 183 |
| spo_abs_ps (nominal; limit 50 at tt, worst of 30 samples: 29.5) | 4.9 | 0.5 | 8.1 |
| q_up_fc / q_dn_fc (charge per coincident pulse) | 1.75 / 2.01 | 3.24 / 2.94 | 1.48 / 1.69 |
| i_mismatch_max_pct (OUT 0.45 to 1.1 V; plan under 5) | 4.45 | 4.28 | 4.60 |
| buf_pm_deg (the steering buffer's phase margin) | 85.3 | 87.1 | 89.3 |

## Start and divider

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| vstart_v (precharged VCTRL) | 0.719 | 0.762 | 0.651 | vstart bench |
| start_error_mhz (worse of the starts from 0 and VDD) | +46.8 | -89.5 | -36.2 | vstart bench |
| fmax_ok (div8 at the ring's unstarved speed + 10%) | 1 (2.85 GHz) | 1 (2.0 GHz) | 1 (3.8 GHz) | div bench |

## Loop

Filter: R_P 7.4 kohm (res_high_po) in series with C_P 36 pF, C2 3.6 pF
(cap_mim_m3_1); I_CP about 9 uA (10 uA at IBIAS less what the bench's 1 Mohm
takes). Phase margin is judged on the model (not built yet); the plan's hand
check gives 54 to 56 degrees for K_VCO from 0.6 to 1.6 times 1.5 GHz/V.
