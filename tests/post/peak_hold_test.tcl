# Peak holder script tests

set holder_arguments {-pulses 2 -forced 1 -vref 0.8}

# Run peak_hold on a case that must pass
proc holder_output {case} {
    global cases holder_arguments
    lassign [post peak_hold.tcl [file join $cases $case] $holder_arguments] code output
    if {$code != 0} {
        error "exit code $code: $output"
    }
    return $output
}

# Rows of peak_hold's measurement of a case
proc holder_rows {case} {
    global cases
    set data [waveform::read_data [file join $cases $case holder_waveforms.txt] $waveform::columns]
    set events [waveform::events $data 1.8]
    return [dict get [peak_hold::measure $data $events 2 0.025] rows]
}

# Check keys of rows against expected values, times in ns
proc check_rows {rows expected} {
    foreach row $rows wanted $expected {
        dict for {key value} $wanted {
            set actual [dict get $row $key]
            if {$key in {crossing peak_time stop}} {
                set actual [expr {$actual * 1e9}]
            }
            near $actual $value 1e-4
        }
    }
}

test "peak_hold: figures of the holder case" {
    set output [holder_output holder]
    near_list [figures $output error_mv] {1.0 -1.0} 1e-4
    near_list [figures $output pedestal_mv] {2.5} 1e-4
    near_list [figures $output flat_offset_mv] {-2.0} 1e-4
    near_list [figures $output pedestal_gap_mv] {4.5} 1e-4
    near_list [figures $output hold_max_spread_mv] {1.2} 1e-4
    near_list [figures $output stop_delay_ns] {1.0 1.3333} 1e-4
}

test "peak_hold: figures with the pulses in the other order" {
    set output [holder_output holder_reversed]
    near_list [figures $output error_mv] {-1.0 1.0} 1e-4
    near_list [figures $output pedestal_gap_mv] {4.5} 1e-4
    near_list [figures $output hold_max_spread_mv] {1.2} 1e-4
    near_list [figures $output stop_delay_ns] {1.3333 1.0} 1e-4
}

test "peak_hold: b5 step is 25 mV at vref 0.8 V" {
    near [peak_hold::group_step 0.8] 0.025 1e-12
}

test "peak_hold: the four moments and the maximum, step added while lowered" {
    check_rows [holder_rows holder] {
        {at_flag 2.0 before_park 2.9 before_restore 3.0 after_restore 3.5 maximum 3.0 input_peak 0.5 peak_time 150}
        {at_flag 1.3 before_park 1.78 before_restore 1.8 after_restore 1.5 maximum 1.8 input_peak 0.4 peak_time 650}
        {before_park 25.995 before_restore 26.395 after_restore -2.0}
    }
}

test "peak_hold: crossing, stop and lag of each event" {
    check_rows [holder_rows holder] {
        {crossing 157.5 stop 158.5 delay 1.0 at_stop 3.2 lag 24.0 after_peak 7.5}
        {crossing 661.6667 stop 663.0 delay 1.3333 at_stop 2.72 lag 23.8 after_peak 11.6667}
        {crossing 1040.0 stop 1042.5 delay 2.5 at_stop 0.125}
    }
}

test "peak_hold: a stop before the source's peak" {
    set output [holder_output early_flag]
    near_list [figures $output stop_delay_ns] {-32.6667 1.3333} 1e-4
    near_list [figures $output hold_max_spread_mv] {38.8} 1e-4
    check_rows [lrange [holder_rows early_flag] 0 0] {
        {crossing 170.6667 stop 138.0 lag 62.0 after_peak 20.6667 maximum -37.0 input_peak 0.5 peak_time 150}
    }
}

test "peak_hold: the maximum skips the top plate's fall after the lowering" {
    set data [dict create time {0 1e-9 1.1e-9 1.3e-9 10e-9 20e-9} \
        v(xdut.top) {0.30 0.30 0.30 0.275 0.28 0.28}]
    set event [dict create open 0 lower 1e-9 restore 20e-9]
    lassign [peak_hold::held_maximum $data $event 0.025] value time
    near $value 0.305 1e-9
    near [expr {$time * 1e9}] 10 1e-6
}

test "peak_hold: crossings that cannot be measured fail" {
    set times {0 5e-9 10e-9 20e-9 30e-9}
    set event [dict create open 0 park 18.5e-9 stop 20.1e-9 restore 30e-9]
    fails {peak_hold::crossing $times {-0.01 0.001 -0.002 0.001 0.003} $event test} \
        "*already at or above vin 5.00 ns after*"
    fails {peak_hold::crossing $times {-0.01 -0.01 -0.01 -0.01 -0.01} $event test} "*never passes vin*"
    fails {peak_hold::crossing $times {-0.01 -0.01 -0.005 0.001 0.002} $event test} "*only on park's edge*"
    dict set event stop 15e-9
    near [expr {[peak_hold::crossing $times {-0.01 -0.01 -0.005 0.001 0.002} $event test] * 1e9}] \
        [expr {10 + 10 * 5 / 6.0}] 1e-6
}

test "peak_hold: the table prints no figure lines" {
    set output [holder_output holder]
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=} $line -> name]} {
            lappend names $name
        }
    }
    set names [lsort -unique $names]
    if {$names ne [lsort {error_mv pedestal_mv flat_offset_mv pedestal_gap_mv hold_max_spread_mv stop_delay_ns}]} {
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
    refuses peak_hold.tcl [file join $cases missing_source] $holder_arguments "no column v(pulse_source)"
    refuses peak_hold.tcl [file join $cases missing_stop] $holder_arguments "no column v(xdut.xholder.stop)"
    refuses peak_hold.tcl [file join $cases garbled_field] $holder_arguments "not a number"
    refuses peak_hold.tcl [file join $cases garbled_source] $holder_arguments "'2.0e-01x' is not a number"
    refuses peak_hold.tcl [file join $cases garbled_stop] $holder_arguments "'nan' is not a number"
    refuses peak_hold.tcl [file join $cases short_row] $holder_arguments "8 fields"
}

test "peak_hold: event count must match" {
    refuses peak_hold.tcl [file join $cases holder] {-pulses 3 -forced 1 -vref 0.8} "found 3 events where the deck runs 4"
    refuses peak_hold.tcl [file join $cases holder] {-pulses 1 -forced 1 -vref 0.8} "found 3 events where the deck runs 2"
}

test "peak_hold: missing edges fail" {
    refuses peak_hold.tcl [file join $cases no_park] $holder_arguments "event 2 (switch open at 600.00 ns): no park"
    refuses peak_hold.tcl [file join $cases no_stop] $holder_arguments "event 2 (switch open at 600.00 ns): no stop"
    refuses peak_hold.tcl [file join $cases no_crossing] $holder_arguments \
        "event 2 (switch open at 600.00 ns): hold never passes vin"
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
