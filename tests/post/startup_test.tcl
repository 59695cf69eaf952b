# Start-up script tests

test "startup: figures of the known case" {
    lassign [post startup.tcl [file join $cases startup] {}] code output
    if {$code != 0} {
        error "exit code $code: $output"
    }
    near_list [figures $output settle_us] {1.75 2.25} 1e-9
    near_list [figures $output ib_holder_ua] {5.0} 1e-9
    near_list [figures $output bias_current_ua] {10.5} 1e-9
}

test "startup: the band crossed last, in both orders" {
    lassign [post startup.tcl [file join $cases startup_swapped] {}] code output
    near_list [figures $output settle_us] {2.0 3.25} 1e-9
}

test "startup: settling before the slow ramp ends reads 0" {
    lassign [post startup.tcl [file join $cases startup_early] {}] code output
    near_list [figures $output settle_us] {1.75 0} 1e-9
}

test "startup: a bias that never starts or starts above the band fails" {
    refuses startup.tcl [file join $cases startup_dead] {} "fast ramp: bias did not start"
    refuses startup.tcl [file join $cases startup_from_above] {} "fast ramp: ib_holder never reached 95 %"
}

test "startup: missing, truncated and broken runs fail" {
    refuses startup.tcl [file join $cases startup_cut_short] {} "the data ends at 128 us, before the run's end at 130 us"
    refuses startup.tcl [file join $cases startup_missing_column] {} "no column i(vfast)"
    refuses startup.tcl [file join $cases startup_nan_value] {} "'nan' is not a number"
    refuses startup.tcl [file join $cases startup_time_back] {} "time goes back"
    refuses startup.tcl [file join $cases startup_bad_ramps] {} "'slow' holds no value"
    refuses startup.tcl [file join $cases absent] {} "no results file"
    refuses startup.tcl [file join $cases startup] {-vref 0.8} "unknown option"
}
