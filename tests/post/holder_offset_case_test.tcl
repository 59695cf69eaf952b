# Forced holder offset script tests

# Top minus vin 2 ns after the forced opening and the b5 step, in mV
set offset_injection [expr {(0.175 - 0.2) * 1e3 + (0.3 - 0.6) / 170.0 * 3.5 * 1e3}]

test "holder_offset_case: figures of the known case" {
    global offset_injection
    lassign [post holder_offset_case.tcl [file join $cases offset_case] {-vref 0.8}] code output
    if {$code != 0} {
        error "exit code $code: $output"
    }
    near_list [figures $output injection_mv] [list $offset_injection] 1e-3
    near_list [figures $output code_300] {648} 1e-9
    near_list [figures $output code_500] {906} 1e-9
    near_list [figures $output code_zero] {256} 1e-9
    near_list [figures $output code_100] {383} 1e-9
    near_list [figures $output code_error_lsb] {2 -3} 1e-9
    near_list [figures $output gain_error_pct] {1.5625} 1e-9
    if {[lsearch -exact [split $output \n] "-4.5 mV in series with the holder input"] < 0} {
        error "no offset line: $output"
    }
}

test "holder_offset_case: code errors in the other order" {
    lassign [post holder_offset_case.tcl [file join $cases offset_case_swapped] {-vref 0.8}] code output
    near_list [figures $output code_error_lsb] {-3 2} 1e-9
    near_list [figures $output code_300] {643} 1e-9
    near_list [figures $output code_100] {388} 1e-9
}

test "holder_offset_case: missing, truncated and broken runs fail" {
    refuses holder_offset_case.tcl [file join $cases offset_case_no_restore] {-vref 0.8} "no b5 restore"
    refuses holder_offset_case.tcl [file join $cases offset_case_missing_column] {-vref 0.8} "no column v(xdut.dac5)"
    refuses holder_offset_case.tcl [file join $cases offset_case_cut_short] {-vref 0.8} "the data ends before the reset time"
    refuses holder_offset_case.tcl [file join $cases offset_case_no_offset] {-vref 0.8} "must give 'offset' once"
    refuses holder_offset_case.tcl [file join $cases absent] {-vref 0.8} "no results file"
    refuses holder_offset_case.tcl [file join $cases offset_case] {} "-vref is missing"
}
