"""The test block kp_block (flow/): every laid-out row cell in a real OpenROAD block.

`kudu_pulse.flow.block.run_block` takes flow/kp_block.v through the ORFS flow
for ihp-sg13g2 (run in place from $FLOW_HOME), then checks the result:
detailed-routing violations, OpenSTA on the routed netlist, the kit's DRC and
KLayout LVS on the merged GDS, and a gate-level simulation in Icarus.
"""
