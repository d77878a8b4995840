# Calibration: check-liberty on the kit's own cells

Written by `make calibration` (`kudu_pulse/check/calibration.py`); do not edit. The checker (`kudu-pulse check-liberty`) run on the kit's Liberty files, read in place, for `sg13g2_dlhq_1`, `sg13g2_dfrbp_1`, `sg13g2_inv_1`, on the kit's schematic netlists (`libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`): what its numbers are worth. The kit's decks are not ours (other stimuli, thresholds, loads and states), so an entry the checker does not reproduce within 10 % (10 ps for a constraint) is listed below with its size and why; `tests/test_check_liberty.py` asserts that exactly these disagree.

## tt: 60 of 153 entries agree

| cell | entries | agree |
|---|---|---|
| sg13g2_dlhq_1 | 49 | 19 |
| sg13g2_dfrbp_1 | 89 | 35 |
| sg13g2_inv_1 | 15 | 6 |

## ss: 76 of 153 entries agree

| cell | entries | agree |
|---|---|---|
| sg13g2_dlhq_1 | 49 | 23 |
| sg13g2_dfrbp_1 | 89 | 44 |
| sg13g2_inv_1 | 15 | 9 |

## Why they disagree

1. The kit's internal power is its characterizer's own definition, not stated in its file: up to 4x ours for an output edge, either way where no output moves, and 0 or a value for states in which the edge moves an output (where the checker finds no quiet event). Ours: the supply's energy over the event, less the quiet current and the rising loads.
2. The kit's pin capacitance differs from the charge our rule integrates (the input source's charge from the start of its ramp to one ramp past its 50 % point, over VDD, Miller charge included): 10-47 % below on most pins, 17-20 % above on the flip-flop's RESET_B; the kit does not state its rule.
3. The kit gives its latch's setup and hold each with the other side generous (a delay pushout over 4x4 slew tables); the checker tries a latch's setup and hold as one data-valid window (the rule our Liberty header states) at +-10 ps, where the kit's pair does not write.
4. The kit's pulse widths are conservative: its cells still work at 0.95 times them (its criterion is not stated); ours are the narrowest pulse that works, to a 2 ps bracket.
5. The kit's leakage is 10-53 % above the DC operating point of the same state on its own schematic and corner models; its characterizer's conditions are not stated.
6. The kit's flip-flop setup, hold and removal come from its own criterion (a delay pushout, 4x4 slew tables): they are more than 10 ps from where the stored state changes, on either side.
7. The kit's inverter is 10-18 % slower than the checker's linear-ramp deck at the same point on the fall delay and the transitions (its rise delay agrees); the kit's input waveform and its deck are not stated. The latch and flip-flop tables agree within 6 %.

## Where the kit's file and the checker disagree

| corner | cell | entry | which | kit's Liberty | checker | ratio | why |
|---|---|---|---|---|---|---|---|
| tt | sg13g2_dlhq_1 | internal_power | D fall: Q fall | 15.68 fJ | 19.85 fJ | 0.79 | 1 |
| tt | sg13g2_dlhq_1 | internal_power | GATE rise: Q rise | 12.61 fJ | 17.59 fJ | 0.72 | 1 |
| tt | sg13g2_dlhq_1 | internal_power | GATE rise: Q fall | 14.05 fJ | 18.48 fJ | 0.76 | 1 |
| tt | sg13g2_dlhq_1 | internal_power | D rise when (!GATE * Q) (no output moves) | 3.556 fJ | 0.9869 fJ | 3.60 | 1 |
| tt | sg13g2_dlhq_1 | internal_power | D fall when (!GATE * Q) (no output moves) | 3.58 fJ | 5.197 fJ | 0.69 | 1 |
| tt | sg13g2_dlhq_1 | internal_power | D rise when (!GATE * !Q) (no output moves) | 3.529 fJ | 1.32 fJ | 2.67 | 1 |
| tt | sg13g2_dlhq_1 | internal_power | D fall when (!GATE * !Q) (no output moves) | 3.626 fJ | 4.876 fJ | 0.74 | 1 |
| tt | sg13g2_dlhq_1 | internal_power | D rise (no output moves) | 3.556 fJ | 1.32 fJ (states 0.9869..1.32) | 2.69 | 1 |
| tt | sg13g2_dlhq_1 | internal_power | D fall (no output moves) | 3.626 fJ | 4.876 fJ (states 4.876..5.197) | 0.74 | 1 |
| tt | sg13g2_dlhq_1 | internal_power | GATE rise when (!D * !Q) (no output moves) | 8.109 fJ | 5.148 fJ | 1.58 | 1 |
| tt | sg13g2_dlhq_1 | internal_power | GATE fall when (!D * !Q) (no output moves) | 14.86 fJ | 9.468 fJ | 1.57 | 1 |
| tt | sg13g2_dlhq_1 | internal_power | GATE rise (no output moves) | 8.109 fJ | 5.355 fJ (states 5.148..5.355) | 1.51 | 1 |
| tt | sg13g2_dlhq_1 | internal_power | GATE fall (no output moves) | 14.86 fJ | 9.468 fJ (states 9.321..9.468) | 1.57 | 1 |
| tt | sg13g2_dlhq_1 | rise_capacitance | D | 2.312 fF | 2.78 fF (states 2.78..2.793) | 0.83 | 2 |
| tt | sg13g2_dlhq_1 | fall_capacitance | D | 2.253 fF | 2.786 fF (states 2.786..2.799) | 0.81 | 2 |
| tt | sg13g2_dlhq_1 | capacitance | D | 2.283 fF | 2.78 fF (states 2.78..2.799) | 0.82 | 2 |
| tt | sg13g2_dlhq_1 | rise_capacitance | GATE | 2.581 fF | 3.213 fF (states 3.213..3.225) | 0.80 | 2 |
| tt | sg13g2_dlhq_1 | fall_capacitance | GATE | 1.688 fF | 3.204 fF (states 3.204..3.218) | 0.53 | 2 |
| tt | sg13g2_dlhq_1 | capacitance | GATE | 2.283 fF | 3.204 fF (states 3.204..3.225) | 0.71 | 2 |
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
| tt | sg13g2_dfrbp_1 | internal_power | CLK rise: Q rise, Q_N fall | 104.3 fJ | 25.77 fJ | 4.05 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK rise: Q fall, Q_N rise | 106.2 fJ | 26.56 fJ | 4.00 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | RESET_B fall: Q fall, Q_N rise | 87.57 fJ | 34.51 fJ | 2.54 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK rise when (D * RESET_B * Q * !Q_N) (no output moves) | 10.77 fJ | 7.197 fJ | 1.50 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK fall when (D * RESET_B * Q * !Q_N) (no output moves) | 20.44 fJ | 12.51 fJ | 1.63 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK rise when (D * RESET_B * !Q * Q_N) (no output moves) | 0 fJ | not seen | - | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK rise when (D * !RESET_B * !Q * Q_N) (no output moves) | 11.29 fJ | not seen | - | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK fall when (D * !RESET_B * !Q * Q_N) (no output moves) | 10.46 fJ | not seen | - | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK rise when (!D * RESET_B * Q * !Q_N) (no output moves) | 0 fJ | not seen | - | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK fall when (!D * RESET_B * Q * !Q_N) (no output moves) | 39.43 fJ | 20.2 fJ | 1.95 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK rise when (!D * RESET_B * !Q * Q_N) (no output moves) | 10.53 fJ | 7.155 fJ | 1.47 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK fall when (!D * RESET_B * !Q * Q_N) (no output moves) | 10.44 fJ | 12.16 fJ | 0.86 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK rise when (!D * !RESET_B * !Q * Q_N) (no output moves) | 11.31 fJ | not seen | - | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK fall when (!D * !RESET_B * !Q * Q_N) (no output moves) | 10.44 fJ | not seen | - | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | CLK rise (no output moves) | 10.77 fJ | 7.197 fJ (states 7.155..7.197) | 1.50 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | D rise when CLK (no output moves) | 1.444 fJ | 0.1941 fJ (states 0.1861..0.1941) | 7.44 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | D fall when CLK (no output moves) | 1.081 fJ | 2.696 fJ (states 2.696..2.697) | 0.40 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | D rise when (!CLK * RESET_B) (no output moves) | 11.74 fJ | 7.876 fJ (states 7.797..7.876) | 1.49 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | D fall when (!CLK * RESET_B) (no output moves) | 8.699 fJ | 10.09 fJ (states 10.09..10.1) | 0.86 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | D rise when (!CLK * !RESET_B) (no output moves) | -0.02788 fJ | not seen | - | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | D fall when (!CLK * !RESET_B) (no output moves) | 0.2593 fJ | not seen | - | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | D rise (no output moves) | 1.444 fJ | 0.1941 fJ (states 0.1861..7.876) | 7.44 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | D fall (no output moves) | 1.081 fJ | 2.696 fJ (states 2.696..10.1) | 0.40 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | RESET_B rise when (CLK * D * !Q * Q_N) (no output moves) | 3.635 fJ | -1.424 fJ | -2.55 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | RESET_B fall when (CLK * D * !Q * Q_N) (no output moves) | 29.53 fJ | 5.432 fJ | 5.44 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | RESET_B rise when (CLK * !D * !Q * Q_N) (no output moves) | 1.164 fJ | -2.544 fJ | -0.46 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | RESET_B fall when (CLK * !D * !Q * Q_N) (no output moves) | -0.8178 fJ | 2.544 fJ | -0.32 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | RESET_B rise when (!CLK * D * !Q * Q_N) (no output moves) | 14 fJ | 6.351 fJ | 2.20 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | RESET_B fall when (!CLK * D * !Q * Q_N) (no output moves) | 8.802 fJ | 13.18 fJ | 0.67 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | RESET_B rise when (!CLK * !D * !Q * Q_N) (no output moves) | 1.267 fJ | -2.546 fJ | -0.50 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | RESET_B fall when (!CLK * !D * !Q * Q_N) (no output moves) | -0.9282 fJ | 2.554 fJ | -0.36 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | RESET_B rise (no output moves) | 3.635 fJ | 6.351 fJ (states -2.546..6.351) | 0.57 | 1 |
| tt | sg13g2_dfrbp_1 | internal_power | RESET_B fall (no output moves) | 8.802 fJ | 5.432 fJ (states 2.544..13.18) | 1.62 | 1 |
| tt | sg13g2_dfrbp_1 | rise_capacitance | CLK | 2.97 fF | 3.717 fF (states 3.717..3.741) | 0.80 | 2 |
| tt | sg13g2_dfrbp_1 | fall_capacitance | CLK | 2.536 fF | 3.727 fF (states 3.727..3.734) | 0.68 | 2 |
| tt | sg13g2_dfrbp_1 | capacitance | CLK | 2.796 fF | 3.717 fF (states 3.717..3.741) | 0.75 | 2 |
| tt | sg13g2_dfrbp_1 | rise_capacitance | D | 1.417 fF | 1.585 fF (states 1.585..1.717) | 0.89 | 2 |
| tt | sg13g2_dfrbp_1 | rise_capacitance | RESET_B | 5.215 fF | 4.34 fF (states 3.8..4.34) | 1.20 | 2 |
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
| tt | sg13g2_dfrbp_1 | leakage_power | CLK&!D&RESET_B&Q*!Q_N | 638.6 pW | 534.8 pW | 1.19 | 5 |
| tt | sg13g2_dfrbp_1 | leakage_power | CLK&!D&RESET_B&!Q&Q_N | 522 pW | 427.7 pW | 1.22 | 5 |
| tt | sg13g2_dfrbp_1 | leakage_power | CLK&D&RESET_B&Q&!Q_N | 649.1 pW | 533.5 pW | 1.22 | 5 |
| tt | sg13g2_dfrbp_1 | leakage_power | CLK&D&RESET_B&!Q&Q_N | 603.1 pW | 491.1 pW | 1.23 | 5 |
| tt | sg13g2_inv_1 | rise_transition | A -> Y | 147.4 ps | 133.7 ps | 1.10 | 7 |
| tt | sg13g2_inv_1 | cell_fall | A -> Y | 155.3 ps | 138.3 ps | 1.12 | 7 |
| tt | sg13g2_inv_1 | fall_transition | A -> Y | 119.5 ps | 101.1 ps | 1.18 | 7 |
| tt | sg13g2_inv_1 | internal_power | A fall: Y rise | 1.714 fJ | 4.484 fJ | 0.38 | 1 |
| tt | sg13g2_inv_1 | internal_power | A rise: Y fall | 1.746 fJ | -0.991 fJ | -1.76 | 1 |
| tt | sg13g2_inv_1 | rise_capacitance | A | 2.919 fF | 3.738 fF | 0.78 | 2 |
| tt | sg13g2_inv_1 | fall_capacitance | A | 2.816 fF | 3.742 fF | 0.75 | 2 |
| tt | sg13g2_inv_1 | capacitance | A | 2.867 fF | 3.738 fF (states 3.738..3.742) | 0.77 | 2 |
| tt | sg13g2_inv_1 | leakage_power | A&!Y | 82.47 pW | 54.09 pW | 1.52 | 5 |
| ss | sg13g2_dlhq_1 | internal_power | D fall: Q fall | 12.33 fJ | 15.37 fJ | 0.80 | 1 |
| ss | sg13g2_dlhq_1 | internal_power | GATE rise: Q rise | 9.52 fJ | 14.04 fJ | 0.68 | 1 |
| ss | sg13g2_dlhq_1 | internal_power | GATE rise: Q fall | 10.6 fJ | 14.67 fJ | 0.72 | 1 |
| ss | sg13g2_dlhq_1 | internal_power | D rise when (!GATE * Q) (no output moves) | 2.918 fJ | 0.8099 fJ | 3.60 | 1 |
| ss | sg13g2_dlhq_1 | internal_power | D fall when (!GATE * Q) (no output moves) | 2.742 fJ | 4.056 fJ | 0.68 | 1 |
| ss | sg13g2_dlhq_1 | internal_power | D rise when (!GATE * !Q) (no output moves) | 2.624 fJ | 1.072 fJ | 2.45 | 1 |
| ss | sg13g2_dlhq_1 | internal_power | D fall when (!GATE * !Q) (no output moves) | 2.9 fJ | 3.794 fJ | 0.76 | 1 |
| ss | sg13g2_dlhq_1 | internal_power | D rise (no output moves) | 2.918 fJ | 1.072 fJ (states 0.8099..1.072) | 2.72 | 1 |
| ss | sg13g2_dlhq_1 | internal_power | D fall (no output moves) | 2.9 fJ | 3.794 fJ (states 3.794..4.056) | 0.76 | 1 |
| ss | sg13g2_dlhq_1 | internal_power | GATE rise when (!D * !Q) (no output moves) | 7.019 fJ | 4.217 fJ | 1.66 | 1 |
| ss | sg13g2_dlhq_1 | internal_power | GATE fall when (!D * !Q) (no output moves) | 11.99 fJ | 7.179 fJ | 1.67 | 1 |
| ss | sg13g2_dlhq_1 | internal_power | GATE rise (no output moves) | 7.019 fJ | 4.395 fJ (states 4.217..4.395) | 1.60 | 1 |
| ss | sg13g2_dlhq_1 | internal_power | GATE fall (no output moves) | 11.99 fJ | 7.399 fJ (states 7.179..7.399) | 1.62 | 1 |
| ss | sg13g2_dlhq_1 | rise_capacitance | D | 2.167 fF | 2.63 fF (states 2.63..2.648) | 0.82 | 2 |
| ss | sg13g2_dlhq_1 | fall_capacitance | D | 2.1 fF | 2.634 fF (states 2.634..2.65) | 0.80 | 2 |
| ss | sg13g2_dlhq_1 | capacitance | D | 2.133 fF | 2.63 fF (states 2.63..2.65) | 0.81 | 2 |
| ss | sg13g2_dlhq_1 | rise_capacitance | GATE | 2.417 fF | 3.025 fF (states 3.025..3.035) | 0.80 | 2 |
| ss | sg13g2_dlhq_1 | fall_capacitance | GATE | 1.553 fF | 2.937 fF (states 2.937..2.955) | 0.53 | 2 |
| ss | sg13g2_dlhq_1 | capacitance | GATE | 2.129 fF | 2.937 fF (states 2.937..3.035) | 0.72 | 2 |
| ss | sg13g2_dlhq_1 | hold_falling | D fall vs GATE fall | -60.4 ps | fails at +10 ps, fails at -10 ps | - | 3 |
| ss | sg13g2_dlhq_1 | hold_falling | D rise vs GATE fall | -160.3 ps | fails at +10 ps, fails at -10 ps | - | 3 |
| ss | sg13g2_dlhq_1 | setup_falling | D fall vs GATE fall | 74.6 ps | fails at +10 ps, fails at -10 ps | - | 3 |
| ss | sg13g2_dlhq_1 | data_valid_window | D fall vs GATE | setup 74.6 ps + hold | exact: does not write; setup side -5 ps: does not write; hold side -5 ps: does not write | - | 3 |
| ss | sg13g2_dlhq_1 | setup_falling | D rise vs GATE fall | 174.7 ps | fails at +10 ps, fails at -10 ps | - | 3 |
| ss | sg13g2_dlhq_1 | data_valid_window | D rise vs GATE | setup 174.7 ps + hold | exact: does not write; setup side -5 ps: does not write; hold side -5 ps: does not write | - | 3 |
| ss | sg13g2_dlhq_1 | min_pulse_width | GATE high pulse, 19 ps | 121.5 ps | to 1, 19 ps: passes at x1.05, passes at x0.95; to 0, 19 ps: passes at x1.05, passes at x0.95 | - | 4 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK rise: Q rise, Q_N fall | 83.47 fJ | 20.42 fJ | 4.09 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK rise: Q fall, Q_N rise | 84.89 fJ | 20.94 fJ | 4.05 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | RESET_B fall: Q fall, Q_N rise | 69.85 fJ | 27.35 fJ | 2.55 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK rise when (D * RESET_B * Q * !Q_N) (no output moves) | 8.61 fJ | 5.838 fJ | 1.47 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK fall when (D * RESET_B * Q * !Q_N) (no output moves) | 17.47 fJ | 9.903 fJ | 1.76 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK rise when (D * RESET_B * !Q * Q_N) (no output moves) | 0 fJ | not seen | - | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK rise when (D * !RESET_B * !Q * Q_N) (no output moves) | 8.994 fJ | not seen | - | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK fall when (D * !RESET_B * !Q * Q_N) (no output moves) | 8.47 fJ | not seen | - | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK rise when (!D * RESET_B * Q * !Q_N) (no output moves) | 0 fJ | not seen | - | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK fall when (!D * RESET_B * Q * !Q_N) (no output moves) | 24.83 fJ | 16 fJ | 1.55 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK rise when (!D * RESET_B * !Q * Q_N) (no output moves) | 8.482 fJ | 5.839 fJ | 1.45 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK fall when (!D * RESET_B * !Q * Q_N) (no output moves) | 8.398 fJ | 9.602 fJ | 0.87 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK rise when (!D * !RESET_B * !Q * Q_N) (no output moves) | 8.88 fJ | not seen | - | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK fall when (!D * !RESET_B * !Q * Q_N) (no output moves) | 8.434 fJ | not seen | - | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | CLK rise (no output moves) | 8.61 fJ | 5.839 fJ (states 5.838..5.839) | 1.47 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | D rise when CLK (no output moves) | 1.361 fJ | 0.2671 fJ (states 0.2598..0.2671) | 5.10 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | D fall when CLK (no output moves) | 0.9919 fJ | 2.174 fJ (states 2.174..2.175) | 0.46 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | D rise when (!CLK * RESET_B) (no output moves) | 9.443 fJ | 6.39 fJ (states 6.328..6.39) | 1.48 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | D fall when (!CLK * RESET_B) (no output moves) | 7.069 fJ | 8.121 fJ (states 8.121..8.122) | 0.87 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | D rise when (!CLK * !RESET_B) (no output moves) | -0.04968 fJ | not seen | - | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | D fall when (!CLK * !RESET_B) (no output moves) | 0.04968 fJ | not seen | - | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | D rise (no output moves) | 1.361 fJ | 0.2671 fJ (states 0.2598..6.39) | 5.10 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | D fall (no output moves) | 0.9919 fJ | 2.174 fJ (states 2.174..8.122) | 0.46 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | RESET_B rise when (CLK * D * !Q * Q_N) (no output moves) | 2.765 fJ | -0.938 fJ | -2.95 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | RESET_B fall when (CLK * D * !Q * Q_N) (no output moves) | 23.64 fJ | 4.289 fJ | 5.51 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | RESET_B rise when (CLK * !D * !Q * Q_N) (no output moves) | 0.9229 fJ | -1.934 fJ | -0.48 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | RESET_B fall when (CLK * !D * !Q * Q_N) (no output moves) | -0.4926 fJ | 1.934 fJ | -0.25 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | RESET_B rise when (!CLK * D * !Q * Q_N) (no output moves) | 11.08 fJ | 5.265 fJ | 2.11 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | RESET_B fall when (!CLK * D * !Q * Q_N) (no output moves) | 7.258 fJ | 10.45 fJ | 0.69 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | RESET_B rise when (!CLK * !D * !Q * Q_N) (no output moves) | 0.8859 fJ | -1.936 fJ | -0.46 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | RESET_B fall when (!CLK * !D * !Q * Q_N) (no output moves) | -0.6943 fJ | 1.942 fJ | -0.36 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | RESET_B rise (no output moves) | 2.765 fJ | 5.265 fJ (states -1.936..5.265) | 0.53 | 1 |
| ss | sg13g2_dfrbp_1 | internal_power | RESET_B fall (no output moves) | 7.258 fJ | 4.289 fJ (states 1.934..10.45) | 1.69 | 1 |
| ss | sg13g2_dfrbp_1 | rise_capacitance | CLK | 2.786 fF | 3.491 fF (states 3.491..3.513) | 0.80 | 2 |
| ss | sg13g2_dfrbp_1 | fall_capacitance | CLK | 2.355 fF | 3.441 fF (states 3.441..3.452) | 0.68 | 2 |
| ss | sg13g2_dfrbp_1 | capacitance | CLK | 2.614 fF | 3.441 fF (states 3.441..3.513) | 0.76 | 2 |
| ss | sg13g2_dfrbp_1 | rise_capacitance | RESET_B | 4.739 fF | 4.064 fF (states 3.559..4.064) | 1.17 | 2 |
| ss | sg13g2_dfrbp_1 | min_pulse_width | CLK low pulse, 19 ps | 214.4 ps | after 0 pulse(s), 19 ps: passes at x1.05, passes at x0.95; after 1 pulse(s), 19 ps: passes at x1.05, passes at x0.95 | - | 4 |
| ss | sg13g2_dfrbp_1 | min_pulse_width | CLK high pulse, 19 ps | 175.9 ps | after 0 pulse(s), 19 ps: passes at x1.05, passes at x0.95; after 1 pulse(s), 19 ps: passes at x1.05, passes at x0.95 | - | 4 |
| ss | sg13g2_dfrbp_1 | hold_rising | D fall vs CLK rise | -53.4 ps | passes at +10 ps, passes at -10 ps | - | 6 |
| ss | sg13g2_dfrbp_1 | hold_rising | D rise vs CLK rise | -105.6 ps | fails at +10 ps, fails at -10 ps | - | 6 |
| ss | sg13g2_dfrbp_1 | setup_rising | D fall vs CLK rise | 189.6 ps | passes at +10 ps, passes at -10 ps | - | 6 |
| ss | sg13g2_dfrbp_1 | setup_rising | D rise vs CLK rise | 201.7 ps | passes at +10 ps, passes at -10 ps | - | 6 |
| ss | sg13g2_dfrbp_1 | removal_rising | RESET_B rise vs CLK rise | -183.9 ps | fails at +10 ps, fails at -10 ps | - | 6 |
| ss | sg13g2_dfrbp_1 | min_pulse_width | RESET_B low pulse, 19 ps | 169.5 ps | to 0, 19 ps: passes at x1.05, passes at x0.95 | - | 4 |
| ss | sg13g2_inv_1 | cell_fall | A -> Y | 214 ps | 191.4 ps | 1.12 | 7 |
| ss | sg13g2_inv_1 | internal_power | A fall: Y rise | 1.437 fJ | 3.576 fJ | 0.40 | 1 |
| ss | sg13g2_inv_1 | internal_power | A rise: Y fall | 1.485 fJ | -0.6192 fJ | -2.40 | 1 |
| ss | sg13g2_inv_1 | rise_capacitance | A | 2.759 fF | 3.55 fF | 0.78 | 2 |
| ss | sg13g2_inv_1 | fall_capacitance | A | 2.646 fF | 3.525 fF | 0.75 | 2 |
| ss | sg13g2_inv_1 | capacitance | A | 2.703 fF | 3.525 fF (states 3.525..3.55) | 0.77 | 2 |
