# Peak comparator script tests

test "peak_comparator_check: figures of the known case" {
    lassign [post peak_comparator_check.tcl [file join $cases peak_comparator] {}] code output
    if {$code != 0} {
        error "exit code $code: $output"
    }
    near_list [figures $output static_threshold_mv] {5.5 6.9} 1e-6
    near_list [figures $output threshold_mv] {6.0 7.3} 1e-6
    near_list [figures $output lifted_threshold_mv] {6.4} 1e-6
    near_list [figures $output baseline_threshold_mv] {5.6} 1e-6
    near_list [figures $output threshold_shift_mv] {0.8} 1e-6
    near_list [figures $output flag_delay_ns] {2.5 1.0} 1e-6
    near_list [figures $output false_flags] {0}
    near_list [figures $output hold_charge_fc] {1.0 1.5} 1e-6
    near_list [figures $output peak_supply_ua] [list [expr {20 + 0.05 / 4.5}]] 1e-4
    near_list [figures $output trig_delay_ns] {4.0 2.0} 1e-6
    near_list [figures $output trig_hysteresis_mv] {2.0} 1e-6
}

test "peak_comparator_check: flags inside the guard windows count as false" {
    lassign [post peak_comparator_check.tcl [file join $cases peak_comparator_false_flags] {}] code output
    near_list [figures $output false_flags] {2}
    near_list [figures $output flag_delay_ns] {2.5 1.0} 1e-6
    if {![string match "*flag edges in total: 8*" $output]} {
        error "flag edges not counted: $output"
    }
}

test "peak_comparator_check: lifted and baseline rows swapped give the opposite shift" {
    lassign [post peak_comparator_check.tcl [file join $cases peak_comparator_swapped_store] {}] code output
    if {$code != 0} {
        error "exit code $code: $output"
    }
    near_list [figures $output threshold_shift_mv] {-0.8} 1e-6
}

test "peak_comparator_check: a missing flag fails" {
    refuses peak_comparator_check.tcl [file join $cases peak_comparator_no_flag] {} "pulse 2 flag: no crossing from 608.40 ns to 895.00 ns"
}

test "peak_comparator_check: missing, truncated and broken runs fail" {
    refuses peak_comparator_check.tcl [file join $cases peak_comparator_cut_short] {} "static ramp 2 flag: no crossing"
    refuses peak_comparator_check.tcl [file join $cases peak_comparator_missing_column] {} "no column i(vhsense)"
    refuses peak_comparator_check.tcl [file join $cases peak_comparator_nan_value] {} "'nan' is not a number"
    refuses peak_comparator_check.tcl [file join $cases peak_comparator_time_back] {} "time goes back"
    refuses peak_comparator_check.tcl [file join $cases absent] {} "no results file"
}

test "peak_comparator_check: a missing lifted flag, baseline ramp or row fails" {
    refuses peak_comparator_check.tcl [file join $cases peak_comparator_no_lifted_flag] {} "lifted ramp flag: no crossing from 3305.00 ns to 3745.00 ns"
    refuses peak_comparator_check.tcl [file join $cases peak_comparator_no_baseline] {} "baseline ramp flag: no crossing"
    refuses peak_comparator_check.tcl [file join $cases peak_comparator_missing_lifted] {} "one lifted, one baseline"
    refuses peak_comparator_check.tcl [file join $cases peak_comparator_garbled_store] {} "'4.45e-O6' is not a number"
}
