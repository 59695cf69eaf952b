# Over-range script tests

test "over_range: figures of the known case" {
    lassign [post over_range.tcl [file join $cases over_range] {}] code output
    if {$code != 0} {
        error "exit code $code: $output"
    }
    near_list [figures $output codes_out] {2}
    near_list [figures $output first_code] {991} 1e-9
    near_list [figures $output last_code] {381} 1e-9
    near_list [figures $output top_plate_max_v] {0.86} 1e-9
    near_list [figures $output last_ready_ns] {290} 1e-3
    set names [lmap line [split $output \n] {lindex [split $line " "] 0}]
    if {[lsearch $names top_plate_max_v] != [lsearch $names last_ready_ns] - 1} {
        error "top_plate_max_v is not printed just before last_ready_ns: $output"
    }
}

test "over_range: the highest top plate in the second event" {
    lassign [post over_range.tcl [file join $cases over_range_second] {}] code output
    near_list [figures $output top_plate_max_v] {0.91} 1e-9
}

test "over_range: missing, truncated and broken runs fail" {
    refuses over_range.tcl [file join $cases over_range_missing_column] {} "no column v(xdut.top)"
    refuses over_range.tcl [file join $cases over_range_cut_short] {} "data ends at"
    refuses over_range.tcl [file join $cases late_pulse] {} "no results file"
}
