# Comparator script tests

test "comparator: figures of the known case" {
    lassign [post comparator.tcl [file join $cases latch] {}] code output
    if {$code != 0} {
        error "exit code $code: $output"
    }
    near_list [figures $output decision_ns] {1.25 2.0} 1e-9
}

test "comparator: both timed trials in the other order" {
    lassign [post comparator.tcl [file join $cases latch_swapped] {}] code output
    near_list [figures $output decision_ns] {2.5 0.75} 1e-9
}

test "comparator: a wrong timed decision gives the wrong-decision figure" {
    lassign [post comparator.tcl [file join $cases latch_wrong] {}] code output
    if {$code != 0} {
        error "exit code $code: $output"
    }
    near_list [figures $output decision_ns] {1.25 1e6} 1e-9
}

test "comparator: a wrong large-signal decision gives the wrong-decision figure" {
    lassign [post comparator.tcl [file join $cases latch_large_wrong] {}] code output
    if {$code != 0 || ![string match "*trial 1: wrong decision*" $output]} {
        error "exit code $code: $output"
    }
    near_list [figures $output decision_ns] {1e6 1e6} 1e-9
}

test "comparator: crossed outputs give the wrong-decision figure" {
    lassign [post comparator.tcl [file join $cases latch_crossed] {}] code output
    if {$code != 0} {
        error "exit code $code: $output"
    }
    near_list [figures $output decision_ns] {1e6 1e6} 1e-9
}

test "comparator: missing, truncated and broken runs fail" {
    refuses comparator.tcl [file join $cases latch_cut_short] {} "outside"
    refuses comparator.tcl [file join $cases latch_missing_column] {} "no column v(outn)"
    refuses comparator.tcl [file join $cases latch_nan_value] {} "'nan' is not a number"
    refuses comparator.tcl [file join $cases latch_time_back] {} "time goes back"
    refuses comparator.tcl [file join $cases latch_bad_table] {} "takes 4 values, not 3"
    refuses comparator.tcl [file join $cases latch_out_of_order] {} "trials out of order"
    refuses comparator.tcl [file join $cases absent] {} "no results file"
}
