# Calibration: check-liberty on the kit's own cells

Written by `make calibration` (`kudu_pulse/check/calibration.py`); do not edit. The checker (`kudu-pulse check-liberty`) run on the kit's Liberty files, read in place, for `sg13g2_dlhq_1`, `sg13g2_dfrbp_1`, `sg13g2_inv_1`, on the kit's schematic netlists (`libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`): what its numbers are worth. The kit's decks are not ours (other stimuli, thresholds, loads and states), so an entry the checker does not reproduce within 10 % (10 ps for a constraint) is listed below with its size and why; `tests/test_check_liberty.py` asserts that exactly these disagree.

## tt: 72 of 164 entries agree

| cell | entries | agree |
|---|---|---|
| sg13g2_stdcell_typ_1p20V_25C (header) | 4 | 4 |
| sg13g2_dlhq_1 | 51 | 21 |
| sg13g2_dfrbp_1 | 92 | 38 |
| sg13g2_inv_1 | 17 | 9 |

## ss: 87 of 164 entries agree

| cell | entries | agree |
|---|---|---|
| sg13g2_stdcell_slow_1p08V_125C (header) | 4 | 4 |
| sg13g2_dlhq_1 | 51 | 25 |
| sg13g2_dfrbp_1 | 92 | 47 |
| sg13g2_inv_1 | 17 | 11 |

## Why they disagree

1. The kit's internal power is its characterizer's own definition, not stated in its file: above or below ours, for an output edge and where no output moves, and 0 or a value for states in which the edge moves an output (where the checker finds no quiet event). Ours: the supply's energy over the event, less the quiet current and the rising loads. (kit / checker -2.94 to 7.47, 96 entries)
2. The kit's pin capacitance differs from the charge our rule integrates (the input source's charge from the start of its ramp to one ramp past its 50 % point, over VDD, Miller charge included): below it on most pins, above it on the flip-flop's RESET_B; the kit does not state its rule. (kit / checker 0.53 to 1.20, 27 entries)
3. The kit gives its latch's setup and hold each with the other side generous (a delay pushout over 4x4 slew tables); the checker tries a latch's setup and hold as one data-valid window (the rule our Liberty header states) at +-10 ps, where the kit's pair does not write. (12 entries)
4. The kit's pulse widths are conservative: its cells still work at 0.95 times them (its criterion is not stated); ours are the narrowest pulse that works, to a 2 ps bracket. (7 entries)
5. The kit's leakage is above the DC operating point of the same state on its own schematic and corner models; its characterizer's conditions are not stated. (kit / checker 1.10 to 1.52, 15 entries)
6. The kit's flip-flop setup, hold and removal come from its own criterion (a delay pushout, 4x4 slew tables): they are more than 10 ps from where the stored state changes, on either side. (9 entries)
7. The kit's inverter is slower than the checker's linear-ramp deck at the same point on the fall delay and the transitions (its rise delay agrees); the kit's input waveform and its deck are not stated. (kit / checker 1.12 to 1.18, 3 entries)

## Where the kit's file and the checker disagree

| corner | cell | entry | which | kit's Liberty | checker | ratio | why |
|---|---|---|---|---|---|---|---|
| tt | sg13g2_dlhq_1 | internal_power | D fall: Q fall | 15.68 fJ | 19.67 fJ | 0.80 | 1 |
| tt | sg13g2_dlhq_1 | internal_power | GATE rise: Q rise | 12.61 fJ | 17.56 fJ | 0.72 | 1 |
| tt | sg13g2_dlhq_1 | internal_power | GATE rise: Q fall | 14.05 fJ | 18.54 fJ | 0.76 | 1 |
| tt | sg13g2_dlhq_1 | internal_power | D rise when (!GATE * Q) (no output moves) | 3.556 fJ | 1.046 fJ | 3.40 | 1 |
| tt | sg13g2_dlhq_1 | internal_power | D fall when (!GATE * Q) (no output moves) | 3.58 fJ | 5.24 fJ | 0.68 | 1 |
| tt | sg13g2_dlhq_1 | internal_power | D rise when (!GATE * !Q) (no output moves) | 3.529 fJ | 1.345 fJ | 2.62 | 1 |
| tt | sg13g2_dlhq_1 | internal_power | D fall when (!GATE * !Q) (no output moves) | 3.626 fJ | 4.924 fJ | 0.74 | 1 |
| tt | sg13g2_dlhq_1 | internal_power | D rise (no output moves) | 3.556 fJ | 1.345 fJ (states 1.046..1.345) | 2.64 | 1 |
| tt | sg13g2_dlhq_1 | internal_power | D fall (no output moves) | 3.626 fJ | 4.924 fJ (states 4.924..5.24) | 0.74 | 1 |
| tt | sg13g2_dlhq_1 | internal_power | GATE rise when (!D * !Q) (no output moves) | 8.109 fJ | 5.277 fJ | 1.54 | 1 |
| tt | sg13g2_dlhq_1 | internal_power | GATE fall when (!D * !Q) (no output moves) | 14.86 fJ | 9.531 fJ | 1.56 | 1 |
| tt | sg13g2_dlhq_1 | internal_power | GATE rise (no output moves) | 8.109 fJ | 5.489 fJ (states 5.277..5.489) | 1.48 | 1 |
| tt | sg13g2_dlhq_1 | internal_power | GATE fall (no output moves) | 14.86 fJ | 9.531 fJ (states 9.363..9.531) | 1.56 | 1 |
| tt | sg13g2_dlhq_1 | rise_capacitance | D | 2.312 fF | 2.77 fF (states 2.77..2.796) | 0.83 | 2 |
| tt | sg13g2_dlhq_1 | fall_capacitance | D | 2.253 fF | 2.781 fF (states 2.781..2.792) | 0.81 | 2 |
| tt | sg13g2_dlhq_1 | capacitance | D | 2.283 fF | 2.77 fF (states 2.77..2.796) | 0.82 | 2 |
| tt | sg13g2_dlhq_1 | rise_capacitance | GATE | 2.581 fF | 3.211 fF (states 3.211..3.223) | 0.80 | 2 |
| tt | sg13g2_dlhq_1 | fall_capacitance | GATE | 1.688 fF | 3.206 fF (states 3.206..3.216) | 0.53 | 2 |
| tt | sg13g2_dlhq_1 | capacitance | GATE | 2.283 fF | 3.206 fF (states 3.206..3.223) | 0.71 | 2 |
| tt | sg13g2_dlhq_1 | hold_falling | D fall vs GATE fall | -35.9 ps | fails at +10 ps, fails at -10 ps | - | 3 |
| tt | sg13g2_dlhq_1 | hold_falling | D rise vs GATE fall | -105.3 ps | fails at +10 ps, fails at -10 ps | - | 3 |
| tt | sg13g2_dlhq_1 | setup_falling | D fall vs GATE fall | 45.1 ps | fails at +10 ps, fails at -10 ps | - | 3 |
| tt | sg13g2_dlhq_1 | data_valid_window | D fall vs GATE | setup 45.1 ps + hold | exact: does not write; setup side -5 ps: does not write; hold side -5 ps: does not write | - | 3 |
| tt | sg13g2_dlhq_1 | setup_falling | D rise vs GATE fall | 114.5 ps | fails at +10 ps, fails at -10 ps | - | 3 |
| tt | sg13g2_dlhq_1 | data_valid_window | D rise vs GATE | setup 114.5 ps + hold | exact: does not write; setup side -5 ps: does not write; hold side -5 ps: does not write | - | 3 |
| tt | sg13g2_dlhq_1 | min_pulse_width | GATE high pulse, 19 ps | 79.8 ps | to 1, 19 ps: passes at x1.05, passes at x0.95; to 0, 19 ps: passes at x1.05, passes at x0.95 | - | 4 |
| tt | sg13g2_dlhq_1 | leakage_power | !D&GATE&!Q | 381.8 pW | 335.4 pW | 1.14 | 5 |
| tt | sg13g2_dlhq_1 | leakage_power | D&!GATE&!Q | 417.2 pW | 377.7 pW | 1.10 | 5 |
| tt | sg13g2_dlhq_1 | leakage_power | D&!GATE&Q | 350 pW | 311.4 pW | 1.12 | 5 |
| tt | sg13g2_dlhq_1 | leakage_power | D&GATE&Q | 368.7 pW | 304.9 pW | 1.21 | 5 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK rise: Q rise, Q_N fall | 104.3 fJ | 25.71 fJ | 4.06 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK rise: Q fall, Q_N rise | 106.2 fJ | 26.53 fJ | 4.00 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | RESET_B fall: Q fall, Q_N rise | 87.57 fJ | 34.84 fJ | 2.51 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK rise when (D * RESET_B * Q * !Q_N) (no output moves) | 10.77 fJ | 7.322 fJ | 1.47 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK fall when (D * RESET_B * Q * !Q_N) (no output moves) | 20.44 fJ | 12.54 fJ | 1.63 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK rise when (D * RESET_B * !Q * Q_N) (no output moves) | 0 fJ | not seen | - | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK rise when (D * !RESET_B * !Q * Q_N) (no output moves) | 11.29 fJ | not seen | - | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK fall when (D * !RESET_B * !Q * Q_N) (no output moves) | 10.46 fJ | not seen | - | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK rise when (!D * RESET_B * Q * !Q_N) (no output moves) | 0 fJ | not seen | - | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK fall when (!D * RESET_B * Q * !Q_N) (no output moves) | 39.43 fJ | 20.19 fJ | 1.95 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK rise when (!D * RESET_B * !Q * Q_N) (no output moves) | 10.53 fJ | 7.278 fJ | 1.45 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK fall when (!D * RESET_B * !Q * Q_N) (no output moves) | 10.44 fJ | 12.19 fJ | 0.86 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK rise when (!D * !RESET_B * !Q * Q_N) (no output moves) | 11.31 fJ | not seen | - | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK fall when (!D * !RESET_B * !Q * Q_N) (no output moves) | 10.44 fJ | not seen | - | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK rise (no output moves) | 10.77 fJ | 7.322 fJ (states 7.278..7.322) | 1.47 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | D rise when CLK (no output moves) | 1.444 fJ | 0.1934 fJ (states 0.1921..0.1934) | 7.47 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | D fall when CLK (no output moves) | 1.081 fJ | 2.714 fJ (states 2.714..2.719) | 0.40 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | D rise when (!CLK * RESET_B) (no output moves) | 11.74 fJ | 7.974 fJ (states 7.806..7.974) | 1.47 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | D fall when (!CLK * RESET_B) (no output moves) | 8.699 fJ | 10.14 fJ (states 10.14..10.14) | 0.86 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | D rise when (!CLK * !RESET_B) (no output moves) | -0.02788 fJ | not seen | - | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | D fall when (!CLK * !RESET_B) (no output moves) | 0.2593 fJ | not seen | - | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | D rise (no output moves) | 1.444 fJ | 0.1934 fJ (states 0.1921..7.974) | 7.47 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | D fall (no output moves) | 1.081 fJ | 2.714 fJ (states 2.714..10.14) | 0.40 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | RESET_B rise when (CLK * D * !Q * Q_N) (no output moves) | 3.635 fJ | -1.421 fJ | -2.56 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | RESET_B fall when (CLK * D * !Q * Q_N) (no output moves) | 29.53 fJ | 5.462 fJ | 5.41 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | RESET_B rise when (CLK * !D * !Q * Q_N) (no output moves) | 1.164 fJ | -2.541 fJ | -0.46 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | RESET_B fall when (CLK * !D * !Q * Q_N) (no output moves) | -0.8178 fJ | 2.552 fJ | -0.32 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | RESET_B rise when (!CLK * D * !Q * Q_N) (no output moves) | 14 fJ | 6.43 fJ | 2.18 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | RESET_B fall when (!CLK * D * !Q * Q_N) (no output moves) | 8.802 fJ | 13.39 fJ | 0.66 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | RESET_B rise when (!CLK * !D * !Q * Q_N) (no output moves) | 1.267 fJ | -2.544 fJ | -0.50 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | RESET_B fall when (!CLK * !D * !Q * Q_N) (no output moves) | -0.9282 fJ | 2.557 fJ | -0.36 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | RESET_B rise (no output moves) | 3.635 fJ | 6.43 fJ (states -2.544..6.43) | 0.57 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | RESET_B fall (no output moves) | 8.802 fJ | 5.462 fJ (states 2.552..13.39) | 1.61 | 1 |
| tt | sg13g2_dfrbp_1 | rise_capacitance | CLK | 2.97 fF | 3.73 fF (states 3.73..3.756) | 0.80 | 2 |
| tt | sg13g2_dfrbp_1 | fall_capacitance | CLK | 2.536 fF | 3.736 fF (states 3.736..3.749) | 0.68 | 2 |
| tt | sg13g2_dfrbp_1 | capacitance | CLK | 2.796 fF | 3.73 fF (states 3.73..3.756) | 0.75 | 2 |
| tt | sg13g2_dfrbp_1 | rise_capacitance | D | 1.417 fF | 1.586 fF (states 1.586..1.727) | 0.89 | 2 |
| tt | sg13g2_dfrbp_1 | rise_capacitance | RESET_B | 5.215 fF | 4.331 fF (states 3.793..4.331) | 1.20 | 2 |
| tt | sg13g2_dfrbp_1 | min_pulse_width | CLK high pulse, 19 ps | 111.8 ps | after 0 pulse(s), 19 ps: passes at x1.05, passes at x0.95; after 1 pulse(s), 19 ps: passes at x1.05, passes at x0.95 | - | 4 |
| tt | sg13g2_dfrbp_1 | hold_rising | D fall vs CLK rise | -38.8 ps | passes at +10 ps, passes at -10 ps | - | 6 |
| tt | sg13g2_dfrbp_1 | hold_rising | D rise vs CLK rise | -66.1 ps | fails at +10 ps, fails at -10 ps | - | 6 |
| tt | sg13g2_dfrbp_1 | setup_rising | D fall vs CLK rise | 121.4 ps | passes at +10 ps, passes at -10 ps | - | 6 |
| tt | sg13g2_dfrbp_1 | setup_rising | D rise vs CLK rise | 123.0 ps | passes at +10 ps, passes at -10 ps | - | 6 |
| tt | sg13g2_dfrbp_1 | min_pulse_width | RESET_B low pulse, 19 ps | 111.8 ps | to 0, 19 ps: passes at x1.05, passes at x0.95 | - | 4 |
| tt | sg13g2_dfrbp_1 | leakage_power | CLK&!D&!RESET_B&!Q&Q_N | 486.7 pW | 428.1 pW | 1.14 | 5 |
| tt | sg13g2_dfrbp_1 | leakage_power | CLK&D&!RESET_B&!Q&Q_N | 488.9 pW | 427.1 pW | 1.14 | 5 |
| tt | sg13g2_dfrbp_1 | leakage_power | !CLK&!D&RESET_B&Q&!Q_N | 652.1 pW | 577 pW | 1.13 | 5 |
| tt | sg13g2_dfrbp_1 | leakage_power | !CLK&!D&RESET_B&!Q*Q_N | 517.6 pW | 448.8 pW | 1.15 | 5 |
| tt | sg13g2_dfrbp_1 | leakage_power | !CLK&D&RESET_B&Q&!Q_N | 630.5 pW | 540.3 pW | 1.17 | 5 |
| tt | sg13g2_dfrbp_1 | leakage_power | !CLK&D&RESET_B&!Q*Q_N | 637.2 pW | 547.5 pW | 1.16 | 5 |
| tt | sg13g2_dfrbp_1 | leakage_power | CLK&!D&RESET_B&Q*!Q_N | 638.6 pW | 534.9 pW | 1.19 | 5 |
| tt | sg13g2_dfrbp_1 | leakage_power | CLK&!D&RESET_B&!Q&Q_N | 522 pW | 427.7 pW | 1.22 | 5 |
| tt | sg13g2_dfrbp_1 | leakage_power | CLK&D&RESET_B&Q&!Q_N | 649.1 pW | 533.5 pW | 1.22 | 5 |
| tt | sg13g2_dfrbp_1 | leakage_power | CLK&D&RESET_B&!Q&Q_N | 603.1 pW | 491.1 pW | 1.23 | 5 |
| tt | sg13g2_inv_1 | cell_fall | A -> Y | 155.3 ps | 138.4 ps | 1.12 | 7 |
| tt | sg13g2_inv_1 | fall_transition | A -> Y | 119.5 ps | 101.1 ps | 1.18 | 7 |
| tt | sg13g2_inv_1 | internal_power | A fall: Y rise | 1.714 fJ | 4.551 fJ | 0.38 | 1 |
| tt | sg13g2_inv_1 | internal_power | A rise: Y fall | 1.746 fJ | -0.9524 fJ | -1.83 | 1 |
| tt | sg13g2_inv_1 | rise_capacitance | A | 2.919 fF | 3.748 fF | 0.78 | 2 |
| tt | sg13g2_inv_1 | fall_capacitance | A | 2.816 fF | 3.747 fF | 0.75 | 2 |
| tt | sg13g2_inv_1 | capacitance | A | 2.867 fF | 3.747 fF (states 3.747..3.748) | 0.77 | 2 |
| tt | sg13g2_inv_1 | leakage_power | A&!Y | 82.47 pW | 54.09 pW | 1.52 | 5 |
| ss | sg13g2_dlhq_1 | internal_power | D fall: Q fall | 12.33 fJ | 15.46 fJ | 0.80 | 1 |
| ss | sg13g2_dlhq_1 | internal_power | GATE rise: Q rise | 9.52 fJ | 14.04 fJ | 0.68 | 1 |
| ss | sg13g2_dlhq_1 | internal_power | GATE rise: Q fall | 10.6 fJ | 14.6 fJ | 0.73 | 1 |
| ss | sg13g2_dlhq_1 | internal_power | D rise when (!GATE * Q) (no output moves) | 2.918 fJ | 0.8644 fJ | 3.38 | 1 |
| ss | sg13g2_dlhq_1 | internal_power | D fall when (!GATE * Q) (no output moves) | 2.742 fJ | 4.082 fJ | 0.67 | 1 |
| ss | sg13g2_dlhq_1 | internal_power | D rise when (!GATE * !Q) (no output moves) | 2.624 fJ | 1.115 fJ | 2.35 | 1 |
| ss | sg13g2_dlhq_1 | internal_power | D fall when (!GATE * !Q) (no output moves) | 2.9 fJ | 3.762 fJ | 0.77 | 1 |
| ss | sg13g2_dlhq_1 | internal_power | D rise (no output moves) | 2.918 fJ | 1.115 fJ (states 0.8644..1.115) | 2.62 | 1 |
| ss | sg13g2_dlhq_1 | internal_power | D fall (no output moves) | 2.9 fJ | 3.762 fJ (states 3.762..4.082) | 0.77 | 1 |
| ss | sg13g2_dlhq_1 | internal_power | GATE rise when (!D * !Q) (no output moves) | 7.019 fJ | 4.299 fJ | 1.63 | 1 |
| ss | sg13g2_dlhq_1 | internal_power | GATE fall when (!D * !Q) (no output moves) | 11.99 fJ | 7.183 fJ | 1.67 | 1 |
| ss | sg13g2_dlhq_1 | internal_power | GATE rise (no output moves) | 7.019 fJ | 4.427 fJ (states 4.299..4.427) | 1.59 | 1 |
| ss | sg13g2_dlhq_1 | internal_power | GATE fall (no output moves) | 11.99 fJ | 7.451 fJ (states 7.183..7.451) | 1.61 | 1 |
| ss | sg13g2_dlhq_1 | rise_capacitance | D | 2.167 fF | 2.63 fF (states 2.63..2.654) | 0.82 | 2 |
| ss | sg13g2_dlhq_1 | fall_capacitance | D | 2.1 fF | 2.635 fF (states 2.635..2.651) | 0.80 | 2 |
| ss | sg13g2_dlhq_1 | capacitance | D | 2.133 fF | 2.63 fF (states 2.63..2.654) | 0.81 | 2 |
| ss | sg13g2_dlhq_1 | rise_capacitance | GATE | 2.417 fF | 3.041 fF (states 3.041..3.051) | 0.79 | 2 |
| ss | sg13g2_dlhq_1 | fall_capacitance | GATE | 1.553 fF | 2.924 fF (states 2.924..2.958) | 0.53 | 2 |
| ss | sg13g2_dlhq_1 | capacitance | GATE | 2.129 fF | 2.924 fF (states 2.924..3.051) | 0.73 | 2 |
| ss | sg13g2_dlhq_1 | hold_falling | D fall vs GATE fall | -60.4 ps | fails at +10 ps, fails at -10 ps | - | 3 |
| ss | sg13g2_dlhq_1 | hold_falling | D rise vs GATE fall | -160.3 ps | fails at +10 ps, fails at -10 ps | - | 3 |
| ss | sg13g2_dlhq_1 | setup_falling | D fall vs GATE fall | 74.6 ps | fails at +10 ps, fails at -10 ps | - | 3 |
| ss | sg13g2_dlhq_1 | data_valid_window | D fall vs GATE | setup 74.6 ps + hold | exact: does not write; setup side -5 ps: does not write; hold side -5 ps: does not write | - | 3 |
| ss | sg13g2_dlhq_1 | setup_falling | D rise vs GATE fall | 174.7 ps | fails at +10 ps, fails at -10 ps | - | 3 |
| ss | sg13g2_dlhq_1 | data_valid_window | D rise vs GATE | setup 174.7 ps + hold | exact: does not write; setup side -5 ps: does not write; hold side -5 ps: does not write | - | 3 |
| ss | sg13g2_dlhq_1 | min_pulse_width | GATE high pulse, 19 ps | 121.5 ps | to 1, 19 ps: passes at x1.05, passes at x0.95; to 0, 19 ps: passes at x1.05, passes at x0.95 | - | 4 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK rise: Q rise, Q_N fall | 83.47 fJ | 20.52 fJ | 4.07 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK rise: Q fall, Q_N rise | 84.89 fJ | 20.94 fJ | 4.05 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | RESET_B fall: Q fall, Q_N rise | 69.85 fJ | 27.34 fJ | 2.56 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK rise when (D * RESET_B * Q * !Q_N) (no output moves) | 8.61 fJ | 5.859 fJ | 1.47 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK fall when (D * RESET_B * Q * !Q_N) (no output moves) | 17.47 fJ | 10.02 fJ | 1.74 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK rise when (D * RESET_B * !Q * Q_N) (no output moves) | 0 fJ | not seen | - | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK rise when (D * !RESET_B * !Q * Q_N) (no output moves) | 8.994 fJ | not seen | - | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK fall when (D * !RESET_B * !Q * Q_N) (no output moves) | 8.47 fJ | not seen | - | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK rise when (!D * RESET_B * Q * !Q_N) (no output moves) | 0 fJ | not seen | - | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK fall when (!D * RESET_B * Q * !Q_N) (no output moves) | 24.83 fJ | 16.01 fJ | 1.55 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK rise when (!D * RESET_B * !Q * Q_N) (no output moves) | 8.482 fJ | 5.982 fJ | 1.42 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK fall when (!D * RESET_B * !Q * Q_N) (no output moves) | 8.398 fJ | 9.594 fJ | 0.88 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK rise when (!D * !RESET_B * !Q * Q_N) (no output moves) | 8.88 fJ | not seen | - | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK fall when (!D * !RESET_B * !Q * Q_N) (no output moves) | 8.434 fJ | not seen | - | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK rise (no output moves) | 8.61 fJ | 5.982 fJ (states 5.859..5.982) | 1.44 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | D rise when CLK (no output moves) | 1.361 fJ | 0.278 fJ (states 0.2771..0.278) | 4.90 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | D fall when CLK (no output moves) | 0.9919 fJ | 2.193 fJ (states 2.193..2.194) | 0.45 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | D rise when (!CLK * RESET_B) (no output moves) | 9.443 fJ | 6.549 fJ (states 6.317..6.549) | 1.44 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | D fall when (!CLK * RESET_B) (no output moves) | 7.069 fJ | 8.046 fJ (states 8.046..8.105) | 0.88 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | D rise when (!CLK * !RESET_B) (no output moves) | -0.04968 fJ | not seen | - | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | D fall when (!CLK * !RESET_B) (no output moves) | 0.04968 fJ | not seen | - | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | D rise (no output moves) | 1.361 fJ | 0.278 fJ (states 0.2771..6.549) | 4.90 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | D fall (no output moves) | 0.9919 fJ | 2.193 fJ (states 2.193..8.105) | 0.45 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | RESET_B rise when (CLK * D * !Q * Q_N) (no output moves) | 2.765 fJ | -0.9395 fJ | -2.94 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | RESET_B fall when (CLK * D * !Q * Q_N) (no output moves) | 23.64 fJ | 4.293 fJ | 5.51 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | RESET_B rise when (CLK * !D * !Q * Q_N) (no output moves) | 0.9229 fJ | -1.929 fJ | -0.48 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | RESET_B fall when (CLK * !D * !Q * Q_N) (no output moves) | -0.4926 fJ | 1.935 fJ | -0.25 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | RESET_B rise when (!CLK * D * !Q * Q_N) (no output moves) | 11.08 fJ | 5.188 fJ | 2.14 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | RESET_B fall when (!CLK * D * !Q * Q_N) (no output moves) | 7.258 fJ | 10.46 fJ | 0.69 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | RESET_B rise when (!CLK * !D * !Q * Q_N) (no output moves) | 0.8859 fJ | -1.936 fJ | -0.46 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | RESET_B fall when (!CLK * !D * !Q * Q_N) (no output moves) | -0.6943 fJ | 1.939 fJ | -0.36 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | RESET_B rise (no output moves) | 2.765 fJ | 5.188 fJ (states -1.936..5.188) | 0.53 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | RESET_B fall (no output moves) | 7.258 fJ | 4.293 fJ (states 1.935..10.46) | 1.69 | 1 |
| ss | sg13g2_dfrbp_1 | rise_capacitance | CLK | 2.786 fF | 3.498 fF (states 3.498..3.517) | 0.80 | 2 |
| ss | sg13g2_dfrbp_1 | fall_capacitance | CLK | 2.355 fF | 3.435 fF (states 3.435..3.453) | 0.69 | 2 |
| ss | sg13g2_dfrbp_1 | capacitance | CLK | 2.614 fF | 3.435 fF (states 3.435..3.517) | 0.76 | 2 |
| ss | sg13g2_dfrbp_1 | rise_capacitance | RESET_B | 4.739 fF | 4.064 fF (states 3.546..4.064) | 1.17 | 2 |
| ss | sg13g2_dfrbp_1 | min_pulse_width | CLK low pulse, 19 ps | 214.4 ps | after 0 pulse(s), 19 ps: passes at x1.05, passes at x0.95; after 1 pulse(s), 19 ps: passes at x1.05, passes at x0.95 | - | 4 |
| ss | sg13g2_dfrbp_1 | min_pulse_width | CLK high pulse, 19 ps | 175.9 ps | after 0 pulse(s), 19 ps: passes at x1.05, passes at x0.95; after 1 pulse(s), 19 ps: passes at x1.05, passes at x0.95 | - | 4 |
| ss | sg13g2_dfrbp_1 | hold_rising | D fall vs CLK rise | -53.4 ps | passes at +10 ps, passes at -10 ps | - | 6 |
| ss | sg13g2_dfrbp_1 | hold_rising | D rise vs CLK rise | -105.6 ps | fails at +10 ps, fails at -10 ps | - | 6 |
| ss | sg13g2_dfrbp_1 | setup_rising | D fall vs CLK rise | 189.6 ps | passes at +10 ps, passes at -10 ps | - | 6 |
| ss | sg13g2_dfrbp_1 | setup_rising | D rise vs CLK rise | 201.7 ps | passes at +10 ps, passes at -10 ps | - | 6 |
| ss | sg13g2_dfrbp_1 | removal_rising | RESET_B rise vs CLK rise | -183.9 ps | fails at +10 ps, fails at -10 ps | - | 6 |
| ss | sg13g2_dfrbp_1 | min_pulse_width | RESET_B low pulse, 19 ps | 169.5 ps | to 0, 19 ps: passes at x1.05, passes at x0.95 | - | 4 |
| ss | sg13g2_inv_1 | cell_fall | A -> Y | 214 ps | 191.5 ps | 1.12 | 7 |
| ss | sg13g2_inv_1 | internal_power | A fall: Y rise | 1.437 fJ | 3.803 fJ | 0.38 | 1 |
| ss | sg13g2_inv_1 | internal_power | A rise: Y fall | 1.485 fJ | -0.6007 fJ | -2.47 | 1 |
| ss | sg13g2_inv_1 | rise_capacitance | A | 2.759 fF | 3.557 fF | 0.78 | 2 |
| ss | sg13g2_inv_1 | fall_capacitance | A | 2.646 fF | 3.525 fF | 0.75 | 2 |
| ss | sg13g2_inv_1 | capacitance | A | 2.703 fF | 3.525 fF (states 3.525..3.557) | 0.77 | 2 |
