# Deliberate test bugs: faults in copies of the cells' Verilog models, each a
# behaviour the README, the schematic's first line or the model states, made
# wrong in a way the mutant catalogue (kudu_pulse/char/mutants.py: one change
# of one token or list) does not make.  tests/test_model_faults.py applies each
# to a copy of the model; the vectors the cell's model tests apply must tell it
# from the model.  `line` is a line of the model as written, `becomes` its
# faulty copy.

[[fault]]
cell = "kp_cpg_n"
behaviour = "P pulses on CLK rising only (datasheet: pulse on CLK rising); this copy pulses on both edges"
line = "    assign P = clk_rise & ~clk_fall;"
becomes = "    assign P = clk_rise ^ clk_fall;"

[[fault]]
cell = "kp_cpg_w"
behaviour = "P pulses on CLK rising only (datasheet: pulse on CLK rising); this copy pulses on both edges"
line = "    assign P = clk_rise & ~clk_fall;"
becomes = "    assign P = clk_rise ^ clk_fall;"

[[fault]]
cell = "kp_tspc_div2r_x1"
behaviour = "RN=0 forces Q=0 asynchronously, whatever CLK is; this copy resets only while CLK=1"
line = "        if (!RN) q <= 1'b0;"
becomes = "        if (!RN) q <= CLK ? 1'b0 : q;"

[[fault]]
cell = "kp_tspc_div2r_x1"
behaviour = "RN=0 forces Q=0 asynchronously, whatever CLK is; this copy resets only while CLK=0"
line = "        if (!RN) q <= 1'b0;"
becomes = "        if (!RN) q <= CLK ? q : 1'b0;"

[[fault]]
cell = "kp_tspc_div2r_x2"
behaviour = "RN=0 forces Q=0 asynchronously, whatever CLK is; this copy resets only while CLK=1"
line = "        if (!RN) q <= 1'b0;"
becomes = "        if (!RN) q <= CLK ? 1'b0 : q;"

[[fault]]
cell = "kp_tspc_div2r_x2"
behaviour = "RN=0 forces Q=0 asynchronously, whatever CLK is; this copy resets only while CLK=0"
line = "        if (!RN) q <= 1'b0;"
becomes = "        if (!RN) q <= CLK ? q : 1'b0;"

[[fault]]
cell = "kp_cntbit"
behaviour = "RN=0 forces Q=0 asynchronously, whatever CLK is; this copy resets only while CLK=1"
line = "        if (!RN) q <= 1'b0;"
becomes = "        if (!RN) q <= CLK ? 1'b0 : q;"

[[fault]]
cell = "kp_cntbit"
behaviour = "RN=0 forces Q=0 asynchronously, whatever CLK is; this copy resets only while CLK=0"
line = "        if (!RN) q <= 1'b0;"
becomes = "        if (!RN) q <= CLK ? q : 1'b0;"
