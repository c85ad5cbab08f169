# citclk review table

The project's own table of the plan's review findings (design review DR-1 to
DR-6, "citclk design review of the plan"), each with the test or run that
answers it and its result now. The second review's three cases are in
[../doc/design_review.rst](../doc/design_review.rst). All figures are from the
schematic (transistors, junction areas, estimated wire loads), from the runs
named; none is from an extracted layout or from the model, which are not built
yet.

| finding | test or run | result now |
|---|---|---|
| DR-1 VCO misses 500 MHz at 1.1 V at ss_cold | vco bench at ss_cold (`signoff sim signoff/citclk.toml vco --corner ss_cold`): f_at_1v1_mhz, vds_margin_mv; cp bench at every corner: i_mismatch_max_pct over OUT 0.45 to 1.1 V | answered on the schematic: f_at_1v1_mhz 755 at ss_cold (plan: at least 650 before extraction; limit 500 extracted), vds_margin_mv 457 at ss_cold (at least 100); i_mismatch_max_pct 4.45 / 4.28 / 4.60 at tt / ss_cold / ff_hot (under 5). Open: the extracted VCO (layout not built); the crossings run reads 7.4% at ss 105 C and 5.9% at ff -20 C (pending) |
| DR-2 ring droop breaks K_VCO flatness | vco bench at every corner: kvco_dev_pct, f_unstarved_mhz, fmax_mhz | kvco_dev_pct 6.5 / 2.8 / 14.75 (limit 20 met; the plan's schematic budget of 12 is missed at ff_hot, pending with its cause); f_unstarved_mhz 2556 / 1798 / 3125 (at least 1500 at ss_cold); worst mismatch sample at tt 16.1 |
| DR-3 precharge neither aims right nor drives, shares IBIAS | vstart bench at every corner (starts from 0 and from VDD, 5 us of EN low): start_error_abs_mhz, own row start_error; `make starts` (recorded whole-PLL runs from VCTRL = 0 and VDD) | ISTART 32.5 uA into a two-copy replica at the lock point's current density, its own ibias leg, full transmission gate; start_error_mhz +46.8 / -89.5 / -36.2 (own row, at most 100), both starts settled within 1 mV at tt and ff_hot, 9 mV from VDD at ss_cold; whole-PLL starts from the rails: lock_ns 512 / 751 / 242 from VCTRL = 0 and 512 / 749 / 242 from VCTRL = VDD, EN low 5 us first (`signoff sim signoff/starts.toml pll_starts --corner C`) |
| DR-4 charge sharing swamps the wanted charge | cp bench at every corner: i_up_ua, i_dn_ua, q_up_fc, q_dn_fc, q_net_fc; pll bench: phase_offset_ps, ripple_mv | current steering: sources always on, steered between OUT and a node held at OUT by a unity-gain buffer (phase margin 85 to 89 degrees, own row); spo from DC currents at the lock voltage; q_up / q_dn 1.75/2.01, 3.24/2.94, 1.48/1.69 fC (net under 0.5 fC); pll phase_offset_ps +36.6 / -60.0 / +64.9, ripple_mv 0.14 / 0.11 / 0.29. The first cut (rail-side switches) gave 2.2 fC of net UP charge and -362 ps in the loop (docs/failures.md) |
| DR-5 VCO low end unmeasurable below threshold | vco bench at ss_cold: f_at_0v4_mhz from real crossings (3 uA floor from ibias) | f_at_0v4_mhz 81.9 at ss_cold from real crossings (101.4 tt, 80.7 ff_hot): the floor keeps the ring running with the NMOS off. The plan's f(0.4 V) of 150 to 200 MHz at ff_hot is not reached (80.7): the v2i's threshold at ff_hot is higher than planned, which only widens the margin to the 300 MHz limit |
| DR-6 model and transistor lock times can differ by over 20% | goals model_lock_error_tt, _ss_cold, _ff_hot | not built: the model comes in a later issue; the three goals and the model rows stand in signoff/pending |

## Blocks against their current lines

The architecture's budget a block at typical, locked; a block above 120% of its
line is reported here. At tt: v2i 26 uA (line 60), ring 43 uA (45), vcobuf 113 uA (110), from a split-supply check run of the VCO core outside the committed benches; div8 24 uA (50) and ctl about 3 uA (10), from the div bench and a check run of the logic; ibias 15 uA locked (15), from its operating point; cp about 30 uA (line 25: **120%**, the steering buffer's 5 uA and a 5 uA NMOS diode leg; reported), from its operating points, not from a bench; pfd not measured alone. Whole PLL 256.8 uA at tt (IBIAS counted) of the 650 uA limit. At ff_hot the ring (74 uA) and vcobuf (141 uA) run above 120% of their typical lines; the budget is set at typical.

## Crossings (outside CI)

Each block's shortest bench, once, at the crossings that the specification's
ranges allow (signoff/crossings.toml, `signoff sim signoff/crossings.toml BENCH
--corner C`): ss at 1.62 V and 105 C, ff at 1.98 V and -20 C, and tt with the
passives high and low. Results (schematic):

| bench | ss 1.62 V 105 C | ff 1.98 V -20 C | tt passives high | tt passives low |
|---|---|---|---|---|
| vco f_at_0v4 / f_at_1v1 / kvco_dev_pct | 107 / 964 / 2.4 | 90 / 1431 / 10.1 | 101 / 1089 / 6.6 | 101 / 1250 / 9.4 |
| vco f_unstarved_mhz | 1783 | 3446 | 2556 | 2556 |
| cp spo_abs_ps / i_mismatch_max_pct | 6.7 / **7.4** | 9.7 / **5.9** | 5.4 / 4.4 | 4.3 / 4.5 |
| cp t_rst_ps / buf_pm_deg | 320 / 87.6 | 176 / 99.6 | 229 / 86.0 | 229 / 84.5 |
| vstart start_error_mhz | +42.9 | +41.1 | +45.4 | +47.6 |
| div fmax_ok | 1 (2.0 GHz) | 1 (3.8 GHz) | 1 (2.85 GHz) | 1 (2.85 GHz) |

Two cases moved a bench: the vco bench could not measure ss at 105 C (its fine
window started above the 300 MHz point; mended, docs/failures.md), and the div
bench's 1.98 V clock now also covers ff at -20 C (3.45 GHz unstarved, 3.8 GHz
clock). One case misses a plan target and stays listed in signoff/pending: the
cp's current match over OUT 0.45 to 1.1 V reaches 7.4% at ss 105 C and 5.9% at
ff -20 C (plan: under 5%); the static phase offset at tt is unaffected.
