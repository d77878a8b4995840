# PRE_FLOORPLAN_TCL of flow/config.mk: keep every kudu_pulse instance as
# instantiated (no resizing, swapping, buffer removal) and every net it drives
# unbuffered.  Supplies first: a dont_touch instance can no longer be connected
# (the power grid step's global_connect would leave its VDD/VSS open).
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set kp_kept 0
foreach inst [[ord::get_db_block] getInsts] {
    if {![string match "kp_*" [[$inst getMaster] getName]]} { continue }
    $inst setDoNotTouch 1
    incr kp_kept
    foreach iterm [$inst getITerms] {
        set net [$iterm getNet]
        if {$net ne "NULL" && [$iterm isOutputSignal]} { $net setDoNotTouch 1 }
    }
}
puts "keep.tcl: $kp_kept kudu_pulse instances dont_touch"
