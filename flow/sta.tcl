# OpenSTA on the routed kp_block at one corner (kudu_pulse.flow runs it once for
# each corner of the flow's CORNERS): the corner's Liberty (ORFS's
# <CORNER>_LIB_FILES: kit + kudu_pulse), the final database and SDC, the RC file
# the flow's steps source, and the extracted parasitics, unscaled.  Prints
# "KP_STA ..." lines for the Python side (clocks, latch pins, check_setup, limit
# violations, worst slacks) and the full path reports after them.
#   env: KP_ODB KP_SDC KP_SPEF KP_RC KP_CORNER KP_LIBS (list)
#
# One corner a session: with two corners defined in one session (OpenROAD 26Q2)
# the propagated source latency of a generated clock (the pulses p1..p3, p_t)
# is the earliest over all corners for early paths and the latest for late ones,
# so the typ corner's hold checks were timed with slow-corner capture clocks.
set corner $::env(KP_CORNER)
define_corners $corner
foreach lib $::env(KP_LIBS) { read_liberty -corner $corner $lib }
read_db $::env(KP_ODB)
read_sdc $::env(KP_SDC)
source $::env(KP_RC)
read_spef -corner $corner $::env(KP_SPEF)

foreach clk [all_clocks] { puts "KP_STA clock [get_name $clk] [get_property $clk period]" }

# the wire capacitance this corner times with (the SPEF's, unless something scaled it)
set wire_cap 0.0
foreach net [get_nets *] { set wire_cap [expr {$wire_cap + [$net wire_capacitance [sta::find_scene $corner] max]}] }
puts "KP_STA wire_cap_pf [expr {$wire_cap * 1e12}]"

# every data input of every latch must have a timed setup and hold path
foreach latch [all_registers -level_sensitive] {
    set master [get_property $latch ref_name]
    puts "KP_STA latch [get_full_name $latch] $master"
    foreach pin [get_pins -of_objects $latch -filter "direction==input"] {
        if {[get_property $pin is_register_clock]} { continue }
        set nmax [llength [find_timing_paths -to $pin -path_delay max]]
        set nmin [llength [find_timing_paths -to $pin -path_delay min]]
        set smax [expr {$nmax ? [get_property $pin slack_max] : "none"}]
        set smin [expr {$nmin ? [get_property $pin slack_min] : "none"}]
        puts "KP_STA latch_pin [get_full_name $pin] setup_paths $nmax hold_paths $nmin setup_slack $smax hold_slack $smin"
    }
}

puts "KP_STA check_setup begin"
check_setup -verbose -unconstrained_endpoints -generated_clocks -loops
puts "KP_STA check_setup end"
# the design's max_transition and max_fanout (the SDC) and each pin's max_capacitance
# (Liberty); report_check_types runs the checks first: without it OpenROAD 26Q2
# segfaults in max_fanout_violation_count
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "KP_STA limits max_slew [sta::max_slew_violation_count] max_capacitance [sta::max_capacitance_violation_count] max_fanout [sta::max_fanout_violation_count]"
puts "KP_STA worst setup [worst_slack -max]"
puts "KP_STA worst hold [worst_slack -min]"

report_checks -path_delay max -group_path_count 2 -format full_clock_expanded
report_checks -path_delay min -group_path_count 2 -format full_clock_expanded
