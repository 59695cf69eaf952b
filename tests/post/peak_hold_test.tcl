# Peak holder script tests

set holder_arguments {-pulses 2 -forced 1 -vref 0.8}

test "peak_hold: figures of the holder case" {
    lassign [post peak_hold.tcl [file join $cases holder] $holder_arguments] code output
    if {$code != 0} {
        error "exit code $code: $output"
    }
    near_list [figures $output error_mv] {1.0 -1.0} 1e-4
    near_list [figures $output pedestal_mv] {2.5} 1e-4
    near_list [figures $output flat_offset_mv] {-2.0} 1e-4
    near_list [figures $output pedestal_gap_mv] {4.5} 1e-4
    near_list [figures $output flag_spread_mv] {0.9} 1e-4
}

test "peak_hold: figures with the pulses in the other order" {
    lassign [post peak_hold.tcl [file join $cases holder_reversed] $holder_arguments] code output
    if {$code != 0} {
        error "exit code $code: $output"
    }
    near_list [figures $output error_mv] {-1.0 1.0} 1e-4
    near_list [figures $output pedestal_gap_mv] {4.5} 1e-4
    near_list [figures $output flag_spread_mv] {0.9} 1e-4
}

test "peak_hold: b5 step is 25 mV at vref 0.8 V" {
    near [peak_hold::group_step 0.8] 0.025 1e-12
}

test "peak_hold: the four moments, step added while lowered" {
    set data [waveform::read_data [file join $cases holder holder_waveforms.txt] $waveform::columns]
    set events [waveform::events $data 1.8]
    set result [peak_hold::measure $data $events 2 0.025]
    set expected {
        {at_flag 2.0 before_stop 2.9 after_stop 3.0 after_restore 3.5 flag_charge 1.0 input_peak 0.5}
        {at_flag 1.3 before_stop 1.78 after_stop 1.8 after_restore 1.5 flag_charge 0.1 input_peak 0.4}
        {before_stop 2.495 after_stop 2.895 after_restore -2.0}
    }
    foreach row [dict get $result rows] wanted $expected {
        dict for {key value} $wanted {
            near [dict get $row $key] $value 1e-6
        }
    }
    near [expr {[dict get [lindex [dict get $result rows] 0] peak_time] * 1e9}] 150 1e-6
}

test "peak_hold: the table prints no figure lines" {
    lassign [post peak_hold.tcl [file join $cases holder] $holder_arguments] code output
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=} $line -> name]} {
            lappend names $name
        }
    }
    set names [lsort -unique $names]
    if {$names ne [lsort {error_mv pedestal_mv flat_offset_mv pedestal_gap_mv flag_spread_mv}]} {
        error "figures printed: $names"
    }
}

test "peak_hold: missing or empty data fails" {
    set folder [scratch empty]
    refuses peak_hold.tcl $folder $holder_arguments "no data file"
    close [open [file join $folder holder_waveforms.txt] w]
    refuses peak_hold.tcl $folder $holder_arguments "is empty"
    file delete -force $folder
}

test "peak_hold: broken data fails" {
    refuses peak_hold.tcl [file join $cases missing_column] $holder_arguments "no column v(xdut.dac5)"
    refuses peak_hold.tcl [file join $cases garbled_field] $holder_arguments "not a number"
    refuses peak_hold.tcl [file join $cases short_row] $holder_arguments "6 fields"
}

test "peak_hold: event count must match" {
    refuses peak_hold.tcl [file join $cases holder] {-pulses 3 -forced 1 -vref 0.8} "found 3 events where the deck runs 4"
    refuses peak_hold.tcl [file join $cases holder] {-pulses 1 -forced 1 -vref 0.8} "found 3 events where the deck runs 2"
}

test "peak_hold: missing edges fail" {
    refuses peak_hold.tcl [file join $cases no_stop] $holder_arguments "event 2 (switch open at 600.00 ns): no stop"
    refuses peak_hold.tcl [file join $cases no_restore] $holder_arguments "event 3 (switch open at 1000.00 ns): no restore"
    refuses peak_hold.tcl [file join $cases no_flag] $holder_arguments "pulse 2 (switch open at 600.00 ns): no flag"
    refuses peak_hold.tcl [file join $cases no_lower] $holder_arguments "never lowered"
    refuses peak_hold.tcl [file join $cases cut_short] $holder_arguments "ends before the restored level"
}

test "peak_hold: bad arguments and environment fail" {
    refuses peak_hold.tcl [file join $cases holder] {-pulses 2 -forced 1} "-vref is missing"
    refuses peak_hold.tcl [file join $cases holder] {-pulses 2.5 -forced 1 -vref 0.8} "whole numbers"
    lassign [post peak_hold.tcl [file join $cases holder] $holder_arguments abc] code output
    if {$code == 0 || ![string match "*SIGNOFF_VDD*" $output]} {
        error "a bad supply passed: $output"
    }
}
