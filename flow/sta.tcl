# OpenSTA on the routed kp_block (run by kudu_pulse.flow after the ORFS flow):
# the final database, the flow's Liberty (kit + kudu_pulse, typical corner),
# the final SDC and the extracted parasitics.  Prints "KP_STA ..." lines for
# the Python side and the full path reports after them.
#   env: KP_ODB KP_SDC KP_SPEF KP_LIBS (list)
read_db $::env(KP_ODB)
foreach lib $::env(KP_LIBS) { read_liberty $lib }
read_sdc $::env(KP_SDC)
read_spef $::env(KP_SPEF)

foreach clk [all_clocks] { puts "KP_STA clock [get_name $clk] [get_property $clk period]" }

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
puts "KP_STA worst setup [sta::worst_slack_cmd max]"
puts "KP_STA worst hold [sta::worst_slack_cmd min]"

report_checks -path_delay max -group_path_count 2 -format full_clock_expanded
report_checks -path_delay min -group_path_count 2 -format full_clock_expanded
