# Not met yet

The one list of what kudu-pulse still owes, written by `kudu-pulse targets` and
checked by `tests/test_targets.py`: every target figure of `targets.toml` that its
measurement on the characterized library misses, every promise of the specification
(`[[promise]]` in `targets.toml`) whose proving tests do not exist yet, and every
fault found and not fixed (`[[find]]`). `make release` refuses while any table
holds a row.

## Target figures not met

| target | figure | goal | measured | measured by |
|---|---|---|---|---|
| plat_mpw_tt | kp_plat_x1 min_pulse_width / sg13g2_dlhq_1 min pulse width on GATE, tt | at most 0.6 ratio | 1.83 ratio | `kudu-pulse char && kudu-pulse targets` |
| plat_mpw_ss | kp_plat_x1 min_pulse_width / sg13g2_dlhq_1 min pulse width on GATE, ss | at most 0.6 ratio | 2.068 ratio | `kudu-pulse char && kudu-pulse targets` |
| plat_clock_cap_tt | kp_plat_x1 P capacitance / sg13g2_dfrbp_1 CLK capacitance, tt | at most 0.35 ratio | 0.5964 ratio | `kudu-pulse char && kudu-pulse targets` |
| plat_area | kp_plat_x1 area / sg13g2_dfrbpq_1 area | at most 0.25 ratio | 0.2963 ratio | `kudu-pulse targets` |
| div2_fmax_tt | kp_tspc_div2_x1 fmax after extraction, tt | at least 8 GHz | 4.73 GHz | `kudu-pulse char && kudu-pulse targets` |
| div2_fmax_ss | kp_tspc_div2_x1 fmax after extraction, ss | at least 4.5 GHz | 2.931 GHz | `kudu-pulse char && kudu-pulse targets` |
| shift_rate_k4_tt | shift rate of the K=4 register of Low-Power and Area-Efficient Shift Register Using Digital Pulsed Latches (Section II.A), from the Liberty, 1 / (Tcp + 4 x Tdelay + Tcq), tt | at least 1.2 GHz | 0.3672 GHz | `kudu-pulse char && kudu-pulse targets` |
| test_time | make test pinned to 2 cores (taskset -c 0,1) | at most 30 min | 44.92 min | `make time` |

## Promised, not built yet

| promise | release | what | proved by (pytest) |
|---|---|---|---|
| r3_double_site | 3 | the double-height SITE kp_DoubleSite (7.56 um): VSS on both outer rails, shared VDD in the middle, placed with initialize_floorplan -additional_sites | `tests/test_double_height.py::test_double_site_in_lef`, `tests/test_double_height.py::test_rails_vss_outer_vdd_middle`, `tests/test_double_height.py::test_placed_with_additional_sites` |
| r3_slice4 | 3 | kp_slice4: a 4-bit sub-register of pulsed latches with its temporary latch, double height, DRC and LVS clean | `tests/test_slice4.py::test_slice4_drc_clean`, `tests/test_slice4.py::test_slice4_lvs_against_schematic` |
| r3_dpg4 | 3 | kp_dpg4: the K=4 delayed-pulse generator (K+1 non-overlapping pulses), double height, DRC and LVS clean | `tests/test_dpg4.py::test_dpg4_drc_clean`, `tests/test_dpg4.py::test_dpg4_lvs_against_schematic`, `tests/test_dpg4.py::test_pulses_do_not_overlap` |
| r3_presc45 | 3 | kp_presc45: the 4/5 dual-modulus TSPC prescaler, double height, DRC and LVS clean | `tests/test_presc45.py::test_presc45_drc_clean`, `tests/test_presc45.py::test_presc45_lvs_against_schematic` |
| r3_liberty | 3 | Liberty of kp_slice4, kp_dpg4 and kp_presc45: each latch level-sensitive with the pulse as enable, re-simulated | `tests/test_release3.py::test_slice4_latches_level_sensitive_on_their_pulse`, `tests/test_release3.py::test_release3_liberty_resimulated` |
| r3_datasheets | 3 | datasheets of the Release 3 cells with min pulse width at tt and ss | `tests/test_release3.py::test_release3_datasheets_min_pulse_width` |
| r3_proof_chain_patterns | 3 | proof on extracted netlists: a 3-slice chain shifts 100100100 and 111000111 intact at tt and ss | `tests/test_release3_proof.py::test_chain_shifts_patterns_intact` |
| r3_proof_ratios | 3 | proof on extracted netlists: every divider and prescaler ratio exact | `tests/test_release3_proof.py::test_every_ratio_exact` |
| r3_fault_forward_order | 3 | planted fault: pulses fired in forward order corrupt the chain's data | `tests/test_release3_proof.py::test_forward_order_corrupts_the_chain` |
| r3_fault_swapped_latch | 3 | planted fault: a latch of the chain with D and DB swapped corrupts the chain's data | `tests/test_release3_proof.py::test_swapped_latch_corrupts_the_chain` |
| r4_shuttle_block | 4 | the 64-bit K=4 shuttle block beside a kit flip-flop reference chain and the TSPC divider chain, placed and routed by OpenROAD, DRC and LVS clean | `tests/test_shuttle.py::test_shuttle_routed_drc_lvs_clean`, `tests/test_shuttle.py::test_shuttle_simulated` |
| r4_fill | 4 | a make target that fills the shuttle block and runs the kit's density deck clean | `tests/test_shuttle.py::test_filled_block_density_clean` |
| r4_equation2 | 4 | the report of equation (2) of Low-Power and Area-Efficient Shift Register Using Digital Pulsed Latches (Section II.C) from the measured areas, beside the routed block | `tests/test_shuttle.py::test_equation2_from_measured_areas` |
| next_bidir_latch | next | the bidirectional pulsed latch with left and right pulse chains of Design and Implementation of Low Power Area Efficient Shift Register Using Modified Clock Pulse Generator (Section II.A) | `tests/test_bidir.py::test_bidir_latch_shifts_both_ways` |
| next_presc89 | next | the 8/9 dual-modulus prescaler | `tests/test_presc89.py::test_presc89_ratios_exact` |
| other_tg_pulsed_latch | later | the transmission-gate pulsed latch of Power And Area Optimization of Pulse Latch Shift Register (Section III), measured beside ours | `tests/test_other_papers.py::test_tg_pulsed_latch_beside_ours` |
| other_counter_decoder_pulses | later | the counter + 2:4 decoder pulse source of Power And Area Optimization of Pulse Latch Shift Register (Section II), measured beside ours | `tests/test_other_papers.py::test_counter_decoder_pulses_beside_ours` |
| other_register_n512 | later | the register generated at N = 512, as in Design of a Low Power and High Speed 512-Bit Shift Register Using Static Differential Sense Amplifier Shared Pulsed Latch (Section IV), measured | `tests/test_other_papers.py::test_register_n512` |
| other_cbs_ip_flipflop | later | the clock-branch-sharing implicit-pulsed double-edge flip-flop (CBS_ip) of the untitled paper whose abstract begins 'The Shift register can be designed by using double edge triggering method' (Section III), measured beside ours | `tests/test_other_papers.py::test_cbs_ip_flipflop_beside_ours` |

## Found, not fixed

| find | what was found | why it is not fixed |
|---|---|---|
| leakage_states | both Liberty files give leakage_power only for the states the timing sequence passes through (kudu_pulse/char/leakage.py), not for every state a cell reaches: kp_plat_x1, kp_plat_x2 and kp_tlat_x1 have none for P low with D = DB = 0 (the latch holding between pulses, where a shift register's latches stay), kp_tspc_div2r_x1 and _x2 none for RN low with CLK high, kp_cntbit five of its states | seen while making check-liberty read a file whole (its logic lists each state a cell reaches); measuring the other states changes the characterizer, both Liberty files and the datasheets, which that change does not touch |
| kit_columns_not_simulated | the datasheets' columns of the kit's sg13g2_dlhq_1 and sg13g2_dfrbp_1 (their figures on our benches, beside which every verdict "worse than the kit" stands) are compared with the Liberty file of those measurements (build/library/kudu_pulse_kit_reference_*.lib), and no check simulates that file's entries: check-liberty refuses it whole, as the benches measure no recovery or removal of the flip-flop's RESET_B and no pulse width at 20 ps for the kit's cells; the kit flip-flop's fmax on the pages is compared with nothing | a trial characterization of the kit's two cells in full (every constraint, as for ours; not kept) gave a file check-liberty reads whole and disagrees with in 5 entries at tt and 7 at ss. Leakage: its DC operating point of a state is seeded only on the nets whose names lack '#', and the kit's extracted cells name their inner nets as Magic does (a_626_193#), so the static latch and flip-flop settle in the other state; seeded on every net of the subcircuit, all agree. The flip-flop's RESET_B-fall internal power (no `when`): the benches measure it with D low, the checker's two states both have D high (28 fJ against 43 fJ at tt), and the file does not say which state its one value stands for. Each is a fault of its own to mend before the file can be checked whole |
| description_words | a datasheet's description under its title is judged only as the words of its schematic's first line and by its leading transistor count: the rest of what it says of the circuit ("D=1 writes Q=1 while P=1", "MC=1 divides by 3", "9T true single-phase clock flip-flop", "3 long-L inverters (L=0.30u)", "all devices 2x of kp_plat_x1") is compared with no device, function or simulation | each statement reads the circuit in free words; judging them asks a rule per kind of statement (a logic claim against the file's function, a device count of a part of the schematic, a width ratio between two cells), which kudu_pulse/check/page.py does not have |
