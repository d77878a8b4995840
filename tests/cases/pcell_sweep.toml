# The PCell sweep: every instance is built into build/pcells/sweep.gds (its own cell),
# checked by the kit's DRC and, cell by cell, by the kit's LVS against the CDL written
# from its parameters.  At least eight per PCell: minimum sizes, wide, many fingers,
# long gates, every device type.

[[instance]]
name = "stack_n_min"
pcell = "mos_stack"
params = { type = "nmos", w = "0.15u", l = "0.13u" }

[[instance]]
name = "stack_p_min"
pcell = "mos_stack"
params = { type = "pmos", w = "0.15u", l = "0.13u" }

[[instance]]
name = "stack_n_wide"
pcell = "mos_stack"
params = { type = "nmos", w = "4u" }

[[instance]]
name = "stack_p_fingers"
pcell = "mos_stack"
params = { type = "pmos", w = "4u", ng = "8" }

[[instance]]
name = "stack_n_long"
pcell = "mos_stack"
params = { type = "nmos", w = "1u", l = "2u" }

[[instance]]
name = "stack_p_long"
pcell = "mos_stack"
params = { type = "pmos", w = "0.5u", l = "1u" }

[[instance]]
name = "stack_n_series3"
pcell = "mos_stack"
params = { type = "nmos", w = "0.6u", nser = "3" }

[[instance]]
name = "stack_p_series2_ng2"
pcell = "mos_stack"
params = { type = "pmos", w = "0.8u", nser = "2", ng = "2" }

[[instance]]
name = "stack_n_series2_ng3"
pcell = "mos_stack"
params = { type = "nmos", w = "1.2u", nser = "2", ng = "3", strips = "A,x,B", gates = "G1,G2" }

[[instance]]
name = "stack_n_shared_source"
pcell = "mos_stack"
params = { type = "nmos", w = "2u", ng = "4", strips = "S,D" }

[[instance]]
name = "tgate_min"
pcell = "tgate"
params = { wn = "0.15u", wp = "0.15u" }

[[instance]]
name = "tgate_default"
pcell = "tgate"

[[instance]]
name = "tgate_strong_p"
pcell = "tgate"
params = { wn = "0.5u", wp = "1u" }

[[instance]]
name = "tgate_ng2"
pcell = "tgate"
params = { ng = "2" }

[[instance]]
name = "tgate_ng4"
pcell = "tgate"
params = { wn = "2u", wp = "2u", ng = "4" }

[[instance]]
name = "tgate_long"
pcell = "tgate"
params = { l = "0.5u" }

[[instance]]
name = "tgate_wide"
pcell = "tgate"
params = { wn = "2u", wp = "3u" }

[[instance]]
name = "tgate_named"
pcell = "tgate"
params = { a = "IN", b = "OUT", c = "EN", cb = "ENB" }

[[instance]]
name = "xc_inv_min"
pcell = "xcouple"
params = { type = "inverters", wn = "0.15u", wp = "0.15u" }

[[instance]]
name = "xc_inv_default"
pcell = "xcouple"

[[instance]]
name = "xc_nmos"
pcell = "xcouple"
params = { type = "nmos" }

[[instance]]
name = "xc_pmos"
pcell = "xcouple"
params = { type = "pmos" }

[[instance]]
name = "xc_inv_ng2"
pcell = "xcouple"
params = { type = "inverters", ng = "2" }

[[instance]]
name = "xc_nmos_ng3"
pcell = "xcouple"
params = { type = "nmos", wn = "1.5u", ng = "3" }

[[instance]]
name = "xc_pmos_long"
pcell = "xcouple"
params = { type = "pmos", l = "0.5u" }

[[instance]]
name = "xc_inv_wide"
pcell = "xcouple"
params = { type = "inverters", wn = "1u", wp = "2u" }

[[instance]]
name = "foot_min"
pcell = "clkfoot"
params = { w = "0.3u", ng = "2" }

[[instance]]
name = "foot_default"
pcell = "clkfoot"

[[instance]]
name = "foot_ng8"
pcell = "clkfoot"
params = { w = "8u", ng = "8" }

[[instance]]
name = "foot_ng1"
pcell = "clkfoot"
params = { w = "1u", ng = "1" }

[[instance]]
name = "foot_long"
pcell = "clkfoot"
params = { w = "2u", ng = "4", l = "0.5u" }

[[instance]]
name = "foot_source"
pcell = "clkfoot"
params = { w = "1u", ng = "2", s = "S" }

[[instance]]
name = "foot_two_buses"
pcell = "clkfoot"
params = { w = "8u", ng = "8", s = "S" }

[[instance]]
name = "foot_ng6"
pcell = "clkfoot"
params = { w = "3u", ng = "6" }

[[instance]]
name = "foot_ng12"
pcell = "clkfoot"
params = { w = "6u", ng = "12" }

[[instance]]
name = "tap_p_min"
pcell = "tap"
params = { type = "ptap", length = "0.7u" }

[[instance]]
name = "tap_n_min"
pcell = "tap"
params = { type = "ntap", length = "0.41u" }

[[instance]]
name = "tap_p_2u"
pcell = "tap"
params = { type = "ptap", length = "2u" }

[[instance]]
name = "tap_n_2u"
pcell = "tap"
params = { type = "ntap", length = "2u" }

[[instance]]
name = "tap_p_long"
pcell = "tap"
params = { type = "ptap", length = "10u" }

[[instance]]
name = "tap_n_long"
pcell = "tap"
params = { type = "ntap", length = "10u" }

[[instance]]
name = "tap_p_named"
pcell = "tap"
params = { type = "ptap", length = "3u", net = "GND" }

[[instance]]
name = "tap_n_named"
pcell = "tap"
params = { type = "ntap", length = "5u", net = "VPWR" }
