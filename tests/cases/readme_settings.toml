# The settings the README states (tests/test_readme_figures.py): each
# number with a unit in the README's prose outside a generated block lies in the
# words of one of these.  readme: the README's words (as in a paragraph; each
# said once), source: the file that sets it (in the repository, or the kit's
# under $PDK_ROOT), holds: the texts there that set each figure of those words.

[[setting]]
readme = "the open IHP SG13G2 130 nm kit"
source = "$PDK_ROOT/ihp-sg13g2/README.md"
holds = ["130nm BiCMOS Open Source PDK"]

[[setting]]
readme = "or a value more than 2 % away"
source = "kudu_pulse/targets.py"
holds = ["MEASURED_REL_TOL = 0.02"]

[[setting]]
readme = "(`0.5u` or `0.5um`, `500n` or `500nm`; a bare number is um)"
source = "kudu_pulse/circuit.py"
holds = ["'0.5u', '0.5um', '500n', '500nm', '0.5' (um)"]

[[setting]]
readme = "Height 3.78 um, width a multiple of the 0.48 um CoreSite"
source = "kudu_pulse/rules/sg13g2.toml"
holds = ["height = 3.78", "site = 0.48"]

[[setting]]
readme = "Metal1 rails 0.44 um centred"
source = "kudu_pulse/rules/sg13g2.toml"
holds = ["rail_width = 0.44"]

[[setting]]
readme = "at tt (mos_tt, 1.2 V, 25 C) and ss (mos_ss, 1.08 V, 125 C)"
source = "kudu_pulse/char/spice.py"
holds = ["\"tt\": Corner(\"tt\", \"mos_tt\", 1.20, 25.0)", "\"ss\": Corner(\"ss\", \"mos_ss\", 1.08, 125.0)"]

[[setting]]
readme = "delay (50 %), output slew (20-80 %)"
source = "kudu_pulse/char/bench.py"
holds = ["w.crossings(vdd / 2, kind, after, before)", "start, end = (0.2, 0.8) if kind == \"rise\" else (0.8, 0.2)"]

[[setting]]
readme = "one transient of 16 copies of the cell (4 input slews x 4 loads"
source = "kudu_pulse/char/timing.py"
holds = ["SLEWS = (0.02e-9, 0.08e-9, 0.3e-9, 0.9e-9)", "FIXED_LOADS = (1e-15, 5e-15, 15e-15)"]

[[setting]]
readme = "removal (at 80 ps / 5 fF)"
source = "kudu_pulse/char/timing.py"
holds = ["SLEWS = (0.02e-9, 0.08e-9", "FIXED_LOADS = (1e-15, 5e-15", "NOMINAL = (1, 1)"]

[[setting]]
readme = "minimum pulse widths (at 20 and 80 ps slew"
source = "kudu_pulse/char/timing.py"
holds = ["SLEWS = (0.02e-9, 0.08e-9"]

[[setting]]
readme = "by bisection to a 2 ps bracket"
source = "kudu_pulse/char/constraints.py"
holds = ["RESOLUTION = 2e-12"]

[[setting]]
readme = "writes it with Q crossing 50 % once"
source = "kudu_pulse/char/bench.py"
holds = ["w.crossings(vdd / 2"]

[[setting]]
readme = "recovery allows Q's edge 10 % later"
source = "kudu_pulse/char/constraints.py"
holds = ["PUSHOUT = 0.10"]

[[setting]]
readme = "the fastest clock (20 ps edges)"
source = "kudu_pulse/char/toggle.py"
holds = ["EDGE_SLEW = SLEWS[0]"]

[[setting]]
readme = "divides by exactly 2 for 32 output cycles"
source = "kudu_pulse/char/toggle.py"
holds = ["OUTPUT_CYCLES = 32"]

[[setting]]
readme = "for the warm-up and 4 output cycles"
source = "kudu_pulse/char/toggle.py"
holds = ["SCREEN_CYCLES = 4"]

[[setting]]
readme = "runs the warm-up and all 32 output cycles"
source = "kudu_pulse/char/toggle.py"
holds = ["OUTPUT_CYCLES = 32"]

[[setting]]
readme = "to a 1 % bracket"
source = "kudu_pulse/char/toggle.py"
holds = ["REL_BRACKET = 0.01"]

[[setting]]
readme = "It steps out of the guess (5 % of it, doubling)"
source = "kudu_pulse/char/constraints.py"
holds = ["GUESS_STEP = 0.05"]

[[setting]]
readme = "halves that bracket to the same 2 ps"
source = "kudu_pulse/char/constraints.py"
holds = ["RESOLUTION = 2e-12"]

[[setting]]
readme = "every searched value within its 2 ps bracket (fmax 1 %), every table value within 1 %."
source = "tests/test_same_numbers.py"
holds = ["SEARCHED_NS = 0.002", "RELATIVE = 0.01"]

[[setting]]
readme = "within 1 % or 0.01 fF"
source = "kudu_pulse/signoff/parasitics.py"
holds = ["REL, ABS_FF = 1e-2, 1e-2"]

[[setting]]
readme = "across the shared edge, within 2 %"
source = "tests/test_extraction.py"
holds = ["ABUT_TOLERANCE = 0.02"]

[[setting]]
readme = "every net above 1 fF is within 20 %"
source = "kudu_pulse/char/extraction.py"
holds = ["AGREE = 0.20", "SMALL_FF = 1.0"]

[[setting]]
readme = "(10 fF for kp_plat_x1, 20 fF for kp_plat_x2)"
source = "kudu_pulse/cells/cells.toml"
holds = ["qb = \"QB\", max_load_fF = 10 }", "qb = \"QB\", max_load_fF = 20 }"]

[[setting]]
readme = "kp_cpg_n's max_capacitance 40 fF"
source = "kudu_pulse/cells/cells.toml"
holds = ["max_slew_ps = 300, max_load_fF = 40 }"]

[[setting]]
readme = "within 15 % of the kit's Liberty"
source = "tests/test_characterization.py"
holds = ["KIT_LEAKAGE_TOLERANCE = 0.15"]

[[setting]]
readme = "MC missing the edge 20 ps after its Liberty setup and caught 20 ps before it"
source = "tests/test_characterization.py"
holds = ["value + 20e-12", "value - 20e-12"]

[[setting]]
readme = "a threshold other than the 50 % and 20-80 % its decks measure at"
source = "kudu_pulse/check/schema.py"
holds = ["((\"input\", \"50\"), (\"output\", \"50\")", "(\"slew_lower\", \"20\"), (\"slew_upper\", \"80\"))"]

[[setting]]
readme = "(pulse widths are then judged at 5 fF)"
source = "kudu_pulse/check/figures.py"
holds = ["PULSE_SLEW, LOAD = 80e-12, 5e-15"]

[[setting]]
readme = "extrapolated at the edges), within 10 % of the nearest working state"
source = "kudu_pulse/check/report.py"
holds = ["TOLERANCE = 0.10"]

[[setting]]
readme = "passes at its value + 10 ps and fails at - 10 ps"
source = "kudu_pulse/check/report.py"
holds = ["MARGIN = 10e-12"]

[[setting]]
readme = "the pin 1 ns on the safe side; recovery: the output's edge at most 10 % later"
source = "kudu_pulse/check/constraints.py"
holds = ["FAR = 1e-9", "PUSHOUT = 0.10"]

[[setting]]
readme = "must write exactly and not 5 ps narrower on either side"
source = "kudu_pulse/check/constraints.py"
holds = ["NARROWER = 5e-12"]

[[setting]]
readme = "at 1.05 times, misses one at 0.95 times"
source = "kudu_pulse/check/report.py"
holds = ["MPW_FACTORS = (1.05, 0.95)"]

[[setting]]
readme = "a latch at 80 ps also at 1.00 and 0.97 times"
source = "kudu_pulse/check/constraints.py"
holds = ["LATCH_MPW = {\"exact\": 1.00, \"near\": 0.97}"]

[[setting]]
readme = "(no `when`) must be within 10 % of one of them"
source = "kudu_pulse/check/report.py"
holds = ["TOLERANCE = 0.10"]

[[setting]]
readme = "the state kept, within 10 %"
source = "kudu_pulse/check/report.py"
holds = ["TOLERANCE = 0.10"]

[[setting]]
readme = "a pulse generator's pulse width within 10 %"
source = "kudu_pulse/check/report.py"
holds = ["TOLERANCE = 0.10"]

[[setting]]
readme = "divides by 2 over 32 cycles at it, not at 1.01 times"
source = "kudu_pulse/check/figures.py"
holds = ["WARMUP, COUNTED = 4, 32", "FMAX_BRACKET = 0.01", "FMAX_FACTORS = (1.0, 1.0 + FMAX_BRACKET)"]

[[setting]]
readme = "never coarser than 0.001 um^2"
source = "kudu_pulse/check/layout.py"
holds = ["SIZE_FLOOR = 0.0005"]

[[setting]]
readme = "the latch's 1.5 ns pulse, the 2 ps search bracket"
source = "kudu_pulse/check/constraints.py"
holds = ["LONG = 1.5e-9", "BRACKET = 2e-12"]

[[setting]]
readme = "swing, load and 1 % bracket"
source = "kudu_pulse/check/figures.py"
holds = ["FMAX_BRACKET = 0.01"]

[[setting]]
readme = "a delay x2 and x0.5"
source = "tests/test_check_liberty.py"
holds = ["p_to_q_table_times(\"cell_rise\", 2.0)", "p_to_q_table_times(\"cell_fall\", 0.5)"]

[[setting]]
readme = "no latch's two cases differ by 6 %, 6 % below the larger case"
source = "tests/test_check_liberty.py"
holds = ["0.94 * max(values)"]

[[setting]]
readme = "a leakage x10, a pin capacitance x0.5"
source = "tests/test_check_liberty.py"
holds = ["leakage_power \\(\\) \\{\\n\\s+value : \", 10)", "rise_capacitance : \", 0.5)"]

[[setting]]
readme = "toggle slower than on the schematic (20 ps clock edges"
source = "kudu_pulse/char/toggle.py"
holds = ["EDGE_SLEW = SLEWS[0]"]

[[setting]]
readme = "a 60 x 60 um die"
source = "flow/config.mk"
holds = ["DIE_AREA = 0 0 60 60"]

[[setting]]
readme = "clk 4.0 ns and sclk 8.0 ns"
source = "targets.toml"
holds = ["clk = 4.0", "sclk = 8.0"]
