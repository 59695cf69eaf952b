# P-well diode script tests

# Charge of the junction case from 99 to 110 ns over its step from 0.45 V to
# the level at 110 ns
set pwell_junction_ff [expr {(1.2e-6 * 0.9e-9 + 2e-8 * 4.95e-9) / (0.5 + 5e-3 - 0.45) * 1e15}]

test "pwell_diode: figures of the known case" {
    global pwell_junction_ff
    lassign [post pwell_diode.tcl [file join $cases pwell] {}] code output
    if {$code != 0} {
        error "exit code $code: $output"
    }
    near_list [figures $output kit_current_ua] {3} 1e-4
    near_list [figures $output junction_current_ua] {0} 1e-6
    near_list [figures $output linear_current_ua] {0.4} 1e-4
    near_list [figures $output kit_drift_mv] {29} 1e-4
    near_list [figures $output junction_drift_mv] {290} 1e-3
    near_list [figures $output linear_drift_mv] {0} 1e-9
    near_list [figures $output junction_ff] [list $pwell_junction_ff] 1e-3
}

test "pwell_diode: the worst kit spike second" {
    lassign [post pwell_diode.tcl [file join $cases pwell_reversed] {}] code output
    near_list [figures $output kit_current_ua] {3.5} 1e-4
}

test "pwell_diode: the derivative follows ngspice's three-point fit" {
    set times {0 1 2 4 7}
    set values [lmap time $times {expr {3.0 * $time * $time + 2.0 * $time + 1.0}}]
    near_list [pwell_diode::derivative $times $values] [lmap time $times {expr {6.0 * $time + 2.0}}] 1e-9
    near_list [pwell_diode::derivative {0 1 3} {0 1 9}] {0 2 6} 1e-9
}

test "pwell_diode: missing, truncated and broken runs fail" {
    refuses pwell_diode.tcl [file join $cases pwell_cut_short] {} "data ends at"
    refuses pwell_diode.tcl [file join $cases pwell_missing_column] {} "no column i(vprobe2)"
    refuses pwell_diode.tcl [file join $cases pwell_nan_value] {} "'nan' is not a number"
    refuses pwell_diode.tcl [file join $cases pwell_bad_table] {} "must give 'well_cap' once"
    refuses pwell_diode.tcl [file join $cases pwell_bad_windows] {} "time order"
    refuses pwell_diode.tcl [file join $cases absent] {} "no results file"
}
