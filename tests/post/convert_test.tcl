# Converter script tests

set convert_arguments {-vref 0.8}

# Run the converter script on a case and return its output
proc convert_output {name} {
    global cases convert_arguments
    lassign [post convert.tcl [file join $cases $name] $convert_arguments] code output
    if {$code != 0} {
        error "exit code $code: $output"
    }
    return $output
}

test "convert: figures of the known case" {
    set output [convert_output convert]
    near_list [figures $output converted] {4}
    near_list [figures $output code_error_lsb] {2 -3} 1e-9
    near_list [figures $output gain_error_pct] {1.5625} 1e-9
    near_list [figures $output top_plate_min_v] {0.175} 1e-9
    near_list [figures $output top_plate_max_v] {0.74} 1e-9
    near_list [figures $output anode_idle_swing_mv] {8 2 6 4} 1e-9
}

test "convert: errors of opposite sign and extremes in other events" {
    set output [convert_output convert_swapped]
    near_list [figures $output converted] {4}
    near_list [figures $output code_error_lsb] {-3 2} 1e-9
    near_list [figures $output gain_error_pct] {1.5625} 1e-9
    near_list [figures $output top_plate_min_v] {0.17} 1e-9
    near_list [figures $output top_plate_max_v] {0.75} 1e-9
}

test "convert: events, codes and edges in bench order" {
    set events [convert::events [file join $cases convert]]
    near_list [convert::codes [file join $cases convert]] {648 906 256 383} 1e-9
    foreach event $events start {400 900 1400 1900} amplitude {0.3 0.5 0 0.1} low {0.21 0.22 0.175 0.19} {
        near [expr {[dict get $event start] * 1e9}] $start 1e-6
        near [dict get $event amplitude] $amplitude
        near [expr {([dict get $event trigger] - [dict get $event start]) * 1e9}] 10 1e-6
        near [expr {([dict get $event ready] - [dict get $event start]) * 1e9}] 280 1e-6
        near [expr {([dict get $event closed] - [dict get $event start]) * 1e9}] 285 1e-6
        near [dict get $event low] $low 1e-9
        near [expr {([dict get $event top_at_reset] - [dict get $event vin_at_reset]) * 1e3}] 0.1 1e-6
    }
}

test "convert: the anode's swing comes from idle tracking alone" {
    set events [convert::events [file join $cases convert]]
    set swings [convert::idle_swings [file join $cases convert] $events]
    near_list [lmap swing $swings {expr {$swing * 1e3}}] {8 2 6 4} 1e-6
    set times {0 10 20 30 40 50 60}
    set values {0 1 2 3 4 5 6}
    near_list [convert::less_mean $times $values 0 60 30] {0 0 0} 1e-12
}

test "convert: a window no longer than the mean fails" {
    if {![catch {convert::less_mean {0 10e-9 20e-9 30e-9} {0 1 0 1} 0 30e-9 30e-9} message]} {
        error "no error"
    }
    if {![string match "*not longer than the 30.00 ns mean*" $message]} {
        error "message: $message"
    }
}

test "convert: the event lines" {
    set output [convert_output convert]
    set lines [lsearch -all -inline -regexp [split $output \n] {^event \d+: code}]
    if {[llength $lines] != 4} {
        error "[llength $lines] event lines: $output"
    }
    if {[lindex $lines 2] ne "event 2: code 256, ready 280 ns after the start, top plate minus vin 0.1 mV at t0 + 340 ns"} {
        error "event line reads '[lindex $lines 2]'"
    }
}

test "convert: late, unsettled and implausible events are not counted" {
    near_list [figures [convert_output convert_late] converted] {3}
    near_list [figures [convert_output convert_unsettled] converted] {3}
    set output [convert_output convert_zero_code]
    near_list [figures $output converted] {3}
    near_list [figures $output code_error_lsb] {2 -3} 1e-9
}

test "convert: gain and errors scale with the reference" {
    lassign [post convert.tcl [file join $cases convert] {-vref 1.6}] code output
    near_list [figures $output gain_error_pct] {103.125} 1e-9
    near_list [figures $output converted] {1}
}

test "convert: missing, truncated and broken runs fail" {
    refuses convert.tcl [file join $cases convert_no_trigger] $convert_arguments "event 1 (start at 900.00 ns): no trigger"
    refuses convert.tcl [file join $cases convert_cut_short] $convert_arguments "event 3 (start at 1900.00 ns): the data ends before the reset time"
    refuses convert.tcl [file join $cases convert_missing_column] $convert_arguments "no column v(code3)"
    refuses convert.tcl [file join $cases convert_missing_anode] $convert_arguments "no column v(xdut.xholder.anode)"
    refuses convert.tcl [file join $cases convert_nan_value] $convert_arguments "'nan' is not a number"
    refuses convert.tcl [file join $cases convert_time_back] $convert_arguments "time goes back"
    refuses convert.tcl [file join $cases absent] $convert_arguments "no results file"
}

test "convert: broken event tables fail" {
    refuses convert.tcl [file join $cases convert_bad_table] $convert_arguments "'event' takes 2 values, not 1"
    refuses convert.tcl [file join $cases convert_nan_supply] $convert_arguments "'nan' is not a number"
    refuses convert.tcl [file join $cases convert_no_zero] $convert_arguments "forced zero"
    set folder [scratch convert_table]
    file copy [file join $cases convert convert_waveforms.txt] $folder
    refuses convert.tcl $folder $convert_arguments "no results file"
    close [open [file join $folder convert_events.txt] w]
    refuses convert.tcl $folder $convert_arguments "is empty"
    file delete -force $folder
}

test "convert: bad arguments fail" {
    refuses convert.tcl [file join $cases convert] {} "-vref is missing"
    refuses convert.tcl [file join $cases convert] {-vref 0} "must be positive"
    refuses convert.tcl [file join $cases convert] {-vref 0.8 -pulses 4} "unknown option"
}
