# Instances rebuilt with one spacing rule lowered in a copy of the rule table
# (tests/test_rules.py).  Each rule below is the binding distance in at least
# one of them: series gates (Gat_b), dense tie contacts (Cnt_b), channel tracks
# (M1_b) and the two Metal2 buses over a wide clocked foot (M2_b).

[[instance]]
name = "proof_series"
pcell = "mos_stack"
params = { type = "nmos", w = "0.6u", nser = "3" }

[[instance]]
name = "proof_tap"
pcell = "tap"
params = { type = "ptap", length = "4u" }

[[instance]]
name = "proof_tgate"
pcell = "tgate"
params = { ng = "2" }

[[instance]]
name = "proof_xcouple"
pcell = "xcouple"
params = { type = "inverters" }

[[instance]]
name = "proof_buses"
pcell = "clkfoot"
params = { w = "8u", ng = "8", s = "S" }
