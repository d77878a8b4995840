# Targets not yet met

The one list of what kudu-pulse still owes: every target of `targets.toml` that
its measurement misses, written by `kudu-pulse targets` from the characterized
library and checked by `tests/test_targets.py`. `make release` refuses while a
row remains.

| target | figure | goal | measured | measured by |
|---|---|---|---|---|
| plat_mpw_tt | kp_plat_x1 min_pulse_width / sg13g2_dlhq_1 min pulse width on GATE, tt | at most 0.6 ratio | 1.83 ratio | `kudu-pulse char && kudu-pulse targets` |
| plat_mpw_ss | kp_plat_x1 min_pulse_width / sg13g2_dlhq_1 min pulse width on GATE, ss | at most 0.6 ratio | 2.061 ratio | `kudu-pulse char && kudu-pulse targets` |
| plat_clock_cap_tt | kp_plat_x1 P capacitance / sg13g2_dfrbp_1 CLK capacitance, tt | at most 0.35 ratio | 0.5977 ratio | `kudu-pulse char && kudu-pulse targets` |
| plat_area | kp_plat_x1 area / sg13g2_dfrbpq_1 area | at most 0.25 ratio | 0.2963 ratio | `kudu-pulse targets` |
| div2_fmax_tt | kp_tspc_div2_x1 fmax after extraction, tt | at least 8 GHz | 4.73 GHz | `kudu-pulse char && kudu-pulse targets` |
| div2_fmax_ss | kp_tspc_div2_x1 fmax after extraction, ss | at least 4.5 GHz | 2.941 GHz | `kudu-pulse char && kudu-pulse targets` |
| shift_rate_k4_tt | shift rate of paper 000's K=4 register from the Liberty, 1 / (Tcp + 4 x Tdelay + Tcq), tt | at least 1.2 GHz | 0.3667 GHz | `kudu-pulse char && kudu-pulse targets` |
