# Holder offset script tests

test "holder_offset: figures of the known case" {
    lassign [post holder_offset.tcl [file join $cases holder_points] {-points 9}] code output
    if {$code != 0} {
        error "exit code $code: $output"
    }
    near_list [figures $output offset_mv] {-2.0 -2.1 -2.2 -2.3 -2.4 -2.5 -2.6 -2.7 -2.8} 1e-9
    set lines [lsearch -all -inline -regexp [split $output \n] {^detector output}]
    if {[lindex $lines 4] ne "detector output 0 V, stop 1e-06 V, pass device 0.38 V"} {
        error "detector line reads '[lindex $lines 4]'"
    }
    if {[lsearch -exact [split $output \n] "vin 0.45 V, 1e-06 A drawn from hold"] < 0} {
        error "no point line for 0.45 V and 1 uA: $output"
    }
}

test "holder_offset: a stopped output stage voids the run" {
    refuses holder_offset.tcl [file join $cases holder_points_stopped] {-points 9} "1 operating points with the output stage stopped"
}

test "holder_offset: missing, truncated and broken runs fail" {
    refuses holder_offset.tcl [file join $cases holder_points_short] {-points 9} "found 8 operating points"
    refuses holder_offset.tcl [file join $cases holder_points_missing_level] {-points 9} "point 5 has no v(xhold.anode)"
    refuses holder_offset.tcl [file join $cases holder_points_garbled] {-points 9} "'4.4e-01x' is not a number"
    refuses holder_offset.tcl [file join $cases holder_points_no_supply] {-points 9} "positive supply"
    refuses holder_offset.tcl [file join $cases absent] {-points 9} "no results file"
    refuses holder_offset.tcl [file join $cases holder_points] {} "-points is missing"
}
