# Re-arm script tests

test "rearm: figures of the known case" {
    lassign [post rearm.tcl [file join $cases rearm] {}] code output
    if {$code != 0} {
        error "exit code $code: $output"
    }
    near_list [figures $output flag_before_rearm_v] {1.8} 1e-9
    near_list [figures $output first_code] {902} 1e-9
    near_list [figures $output second_code] {647} 1e-9
    near_list [figures $output second_ready_ns] {262} 1e-3
}

test "rearm: a flag already low at the re-arm" {
    lassign [post rearm.tcl [file join $cases rearm_flag_low] {}] code output
    near_list [figures $output flag_before_rearm_v] {0} 1e-9
    near_list [figures $output second_code] {647} 1e-9
}

test "rearm: missing, truncated and broken runs fail" {
    refuses rearm.tcl [file join $cases rearm_no_rearm] {} "no re-arm"
    refuses rearm.tcl [file join $cases rearm_cut_short] {} "data ends at"
    refuses rearm.tcl [file join $cases rearm_missing_column] {} "no column v(peak)"
    refuses rearm.tcl [file join $cases rearm_nan_value] {} "'nan' is not a number"
    refuses rearm.tcl [file join $cases rearm_bad_table] {} "'second_start' holds no value"
    refuses rearm.tcl [file join $cases absent] {} "no results file"
}
