# Late pulse script tests

# Run the late pulse script on a case and return its output
proc late_pulse_output {name} {
    global cases
    lassign [post late_pulse.tcl [file join $cases $name] {}] code output
    if {$code != 0} {
        error "exit code $code: $output"
    }
    return $output
}

test "late_pulse: figures of the known case" {
    set output [late_pulse_output late_pulse]
    near_list [figures $output codes_out] {2}
    near_list [figures $output first_code] {637} 1e-9
    near_list [figures $output last_code] {381} 1e-9
    near_list [figures $output last_ready_ns] {290} 1e-3
}

test "late_pulse: a third code is counted and the last code stays the second" {
    set output [late_pulse_output late_pulse_third]
    near_list [figures $output codes_out] {3}
    near_list [figures $output last_code] {381} 1e-9
    near_list [figures $output last_ready_ns] {290} 1e-3
}

test "late_pulse: missing, truncated and broken runs fail" {
    refuses late_pulse.tcl [file join $cases late_pulse_one_code] {} "fewer than two codes"
    refuses late_pulse.tcl [file join $cases late_pulse_cut_short] {} "data ends at"
    refuses late_pulse.tcl [file join $cases late_pulse_missing_column] {} "no column v(code4)"
    refuses late_pulse.tcl [file join $cases late_pulse_nan_value] {} "'nan' is not a number"
    refuses late_pulse.tcl [file join $cases late_pulse_bad_table] {} "must give 'last_start' once"
    refuses late_pulse.tcl [file join $cases absent] {} "no results file"
}
