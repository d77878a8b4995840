# PRE_CTS_TCL of flow/config.mk: the clock tree builder must not buffer a net
# that touches a kept (dont_touch) kudu_pulse instance; it would have to
# disconnect the instance.  These nets keep their placed routing topology; their
# delays are still timed (propagated clocks, flow/kp_block.sdc).
set kp_skip {}
foreach inst [[ord::get_db_block] getInsts] {
    if {![string match "kp_*" [[$inst getMaster] getName]]} { continue }
    foreach iterm [$inst getITerms] {
        set net [$iterm getNet]
        if {$net eq "NULL" || [$net isSpecial]} { continue }
        if {[lsearch -exact $kp_skip [$net getName]] < 0} { lappend kp_skip [$net getName] }
    }
}
set_cts_config -skip_nets $kp_skip
puts "cts.tcl: clock tree builder skips [llength $kp_skip] nets of kudu_pulse instances"
