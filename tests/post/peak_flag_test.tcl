# Peak flag script tests

set flag_arguments {-pulses 2 -forced 1}

test "peak_flag: delays of the holder case" {
    lassign [post peak_flag.tcl [file join $cases holder] $flag_arguments] code output
    if {$code != 0} {
        error "exit code $code: $output"
    }
    near_list [figures $output delay_ns] {5.0 2.5} 1e-4
}

test "peak_flag: delays with the pulses in the other order" {
    lassign [post peak_flag.tcl [file join $cases holder_reversed] $flag_arguments] code output
    near_list [figures $output delay_ns] {2.5 5.0} 1e-4
}

test "peak_flag: a flag high at the opening counts from the opening" {
    lassign [post peak_flag.tcl [file join $cases flag_at_open] $flag_arguments] code output
    near_list [figures $output delay_ns] {-50.0 2.5} 1e-4
}

test "peak_flag: a flag before the source's peak reads negative" {
    lassign [post peak_flag.tcl [file join $cases early_flag] $flag_arguments] code output
    if {$code != 0} {
        error "exit code $code: $output"
    }
    near_list [figures $output delay_ns] {-15.0 2.5} 1e-4
}

test "peak_flag: the input peak ends where the switch closes" {
    set data [waveform::read_data [file join $cases holder holder_waveforms.txt] $waveform::columns]
    set rows [peak_flag::measure $data [waveform::events $data 1.8] 2]
    near [dict get [lindex $rows 0] input_peak] 0.5
    near [expr {[dict get [lindex $rows 0] peak_time] * 1e9}] 150 1e-6
}

test "peak_flag: failures" {
    refuses peak_flag.tcl [file join $cases no_flag] $flag_arguments "pulse 2 (switch open at 600.00 ns): no flag"
    refuses peak_flag.tcl [file join $cases no_stop] $flag_arguments "no stop"
    refuses peak_flag.tcl [file join $cases no_park] $flag_arguments "no park"
    refuses peak_flag.tcl [file join $cases missing_source] $flag_arguments "no column v(pulse_source)"
    refuses peak_flag.tcl [file join $cases garbled_source] $flag_arguments "not a number"
    refuses peak_flag.tcl [file join $cases holder] {-pulses 3 -forced 1} "found 3 events where the deck runs 4"
    refuses peak_flag.tcl [file join $cases nan_value] $flag_arguments "not a number"
    refuses peak_flag.tcl [file join $cases absent] $flag_arguments "no data file"
    refuses peak_flag.tcl [file join $cases holder] {-pulses 0 -forced 3} "at least one pulse"
}
