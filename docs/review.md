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
| DR-1 VCO misses 500 MHz at 1.1 V at ss_cold | vco bench at ss_cold (`signoff sim signoff/citclk.toml vco --corner ss_cold`): f_at_1v1_mhz, vds_margin_mv; cp bench at every corner: i_mismatch_max_pct over OUT 0.45 to 1.1 V | DR1_RESULT |
| DR-2 ring droop breaks K_VCO flatness | vco bench at every corner: kvco_dev_pct, f_unstarved_mhz, fmax_mhz | DR2_RESULT |
| DR-3 precharge neither aims right nor drives, shares IBIAS | vstart bench at every corner (starts from 0 and from VDD, 5 us of EN low): start_error_abs_mhz, own row start_error; `make starts` (recorded whole-PLL runs from VCTRL = 0 and VDD) | DR3_RESULT |
| DR-4 charge sharing swamps the wanted charge | cp bench at every corner: i_up_ua, i_dn_ua, q_up_fc, q_dn_fc, q_net_fc; pll bench: phase_offset_ps, ripple_mv | DR4_RESULT |
| DR-5 VCO low end unmeasurable below threshold | vco bench at ss_cold: f_at_0v4_mhz from real crossings (3 uA floor from ibias) | DR5_RESULT |
| DR-6 model and transistor lock times can differ by over 20% | goals model_lock_error_tt, _ss_cold, _ff_hot | not built: the model comes in a later issue; the three goals and the model rows stand in signoff/pending |

## Blocks against their current lines

The architecture's budget a block at typical, locked; a block above 120% of its
line is reported here. BUDGET_RESULT

## Crossings (outside CI)

Each block's shortest bench, once, at the crossings that the specification's
ranges allow (signoff/crossings.toml, `signoff sim signoff/crossings.toml BENCH
--corner C`): ss at 1.62 V and 105 C, ff at 1.98 V and -20 C, and tt with the
passives high and low. CROSSINGS_RESULT
