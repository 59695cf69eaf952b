# Waveform measurement tests

# triangle from 0 V at 0 s up to 1.8 V at 10 ns and back to 0 V at 30 ns
set triangle_times {0 10e-9 30e-9}
set triangle_values {0 1.8 0}

test "crossings: rising and falling edges at vdd/2" {
    near_list [waveform::crossings $triangle_times $triangle_values 0.9 rise] {5e-9} 1e-15
    near_list [waveform::crossings $triangle_times $triangle_values 0.9 fall] {20e-9} 1e-15
}

test "crossings: window and first crossing" {
    set times {0 1 2 3 4 5 6}
    set values {0 1 0 1 0 1 0}
    near_list [waveform::crossings $times $values 0.5 rise] {0.5 2.5 4.5}
    near_list [waveform::crossings $times $values 0.5 rise 0.5 4] {2.5}
    near [waveform::first_crossing $times $values 0.5 fall 2] 3.5
    if {[waveform::first_crossing $times $values 0.5 rise 5] ne ""} {
        error "found a rising edge after the last one"
    }
}

test "crossings: unknown direction fails" {
    fails {waveform::crossings {0 1} {0 1} 0.5 up} "*rise, fall or cross*"
}

test "value_at: interpolates between samples" {
    near [waveform::value_at $triangle_times $triangle_values 2.5e-9] 0.45
    near [waveform::value_at $triangle_times $triangle_values 25e-9] 0.45
    near [waveform::value_at $triangle_times $triangle_values 30e-9] 0
}

test "value_at: a time outside the data fails" {
    fails {waveform::value_at $triangle_times $triangle_values 31e-9} "*outside the data*"
    fails {waveform::value_at $triangle_times $triangle_values -1e-9} "*outside the data*"
}

test "maximum: value and time, rising and falling windows" {
    near_list [waveform::maximum $triangle_times $triangle_values 0 30e-9] {1.8 10e-9} 1e-15
    near_list [waveform::maximum $triangle_times $triangle_values 0 5e-9] {0.9 5e-9} 1e-15
    near_list [waveform::maximum $triangle_times $triangle_values 15e-9 30e-9] {1.35 15e-9} 1e-15
}

test "largest, smallest and spread in both orders" {
    near [waveform::largest {1 -4 3}] 3
    near [waveform::largest {3 -4 1}] 3
    near [waveform::smallest {1 -4 3}] -4
    near [waveform::smallest {3 1 -4}] -4
    near [waveform::spread {0.2 1.5 -0.3}] 1.8
    near [waveform::spread {-0.3 1.5 0.2}] 1.8
    near [waveform::spread {1.5 -0.3}] 1.8
}

test "picks and mean of nothing fail" {
    fails {waveform::largest {}} "*no values*"
    fails {waveform::spread {}} "*no values*"
    fails {waveform::mean {}} "*no values*"
}

test "mean" {
    near [waveform::mean {1 2 6}] 3
}

test "read_data: reads the columns of a case" {
    set data [waveform::read_data [file join $cases holder holder_waveforms.txt] $waveform::columns]
    set times [dict get $data time]
    near [lindex $times 0] 0
    near [lindex $times end] 1.2e-6 1e-18
    if {[llength [dict get $data v(xdut.top)]] != [llength $times]} {
        error "columns of unequal length"
    }
}

test "read_data: broken files fail" {
    foreach {name pattern} {
        missing_column "*no column v(xdut.dac5)*"
        garbled_field "*line 23*not a number*"
        short_row "*line 23: 8 fields*"
        missing_source "*no column v(pulse_source)*"
        missing_stop "*no column v(xdut.xholder.stop)*"
        garbled_stop "*line 23*'nan' is not a number*"
        nan_value "*'nan' is not a number*"
        time_back "*time goes back*"
    } {
        set path [file join $cases $name holder_waveforms.txt]
        fails {waveform::read_data $path $waveform::columns} $pattern
    }
    fails {waveform::read_data [file join $cases absent holder_waveforms.txt] $waveform::columns} "no data file*"
}

test "options: every option given and a number" {
    set options [waveform::options {-pulses 5 -forced 1} {pulses forced}]
    near [dict get $options pulses] 5
    fails {waveform::options {-pulses 5} {pulses forced}} "*-forced is missing*"
    fails {waveform::options {-pulses five -forced 1} {pulses forced}} "*takes a number*"
    fails {waveform::options {-pulse 5 -forced 1} {pulses forced}} "*unknown option*"
    fails {waveform::options {-pulses} {pulses forced}} "*pairs*"
}

test "events: edges of the holder case" {
    set data [waveform::read_data [file join $cases holder holder_waveforms.txt] $waveform::columns]
    set events [waveform::events $data 1.8]
    if {[llength $events] != 3} {
        error "found [llength $events] events"
    }
    set expected {
        {open 100 end 300 lower 120 park 160 stop 158.5 restore 180 flag 155}
        {open 600 end 800 lower 600 park 665 stop 663 restore 690 flag 652.5}
        {open 1000 end 1200 lower 1000 park 1100 stop 1042.5 restore 1140 flag 1080}
    }
    foreach event $events wanted $expected {
        dict for {key value} $wanted {
            near [expr {[dict get $event $key] * 1e9}] $value 1e-6
        }
    }
}

test "input_peak: the source's peak, not vin's kick at park" {
    set data [waveform::read_data [file join $cases holder holder_waveforms.txt] $waveform::columns]
    set event [lindex [waveform::events $data 1.8] 0]
    near_list [waveform::input_peak $data $event] {0.5 150e-9} 1e-12
}

test "input_peak: the source's peak after an early stop" {
    set data [waveform::read_data [file join $cases early_flag holder_waveforms.txt] $waveform::columns]
    set event [lindex [waveform::events $data 1.8] 0]
    near [expr {[dict get $event park] * 1e9}] 140 1e-6
    near_list [waveform::input_peak $data $event] {0.5 150e-9} 1e-12
}

test "input_peak: a source still rising at the event's end fails" {
    set data [dict create time {0 10e-9 20e-9} v(pulse_source) {0.2 0.3 0.4}]
    fails {waveform::input_peak $data [dict create open 1e-9 end 12e-9]} "*still rises at the end*"
    dict set data v(pulse_source) {0.2 0.4 0.3}
    near_list [waveform::input_peak $data [dict create open 1e-9 end 12e-9]] {0.4 10e-9} 1e-12
}

test "crossings: either direction and the last one" {
    set times {0 1 2 3 4}
    set values {0 1 0 1 0}
    near_list [waveform::crossings $times $values 0.5 cross] {0.5 1.5 2.5 3.5}
    near [waveform::last_crossing $times $values 0.5 cross 0 3] 2.5
    near [waveform::last_crossing $times $values 0.5 fall] 3.5
    if {[waveform::last_crossing $times $values 2 cross] ne ""} {
        error "found a crossing of a level never reached"
    }
}

test "sample_extremes: samples only, ends included, in both orders" {
    set times {0 1 2 3 4}
    near_list [waveform::sample_extremes $times {5 1 3 2 9} 1 3] {1 3}
    near_list [waveform::sample_extremes $times {5 3 1 2 9} 1 3] {1 3}
    near_list [waveform::sample_extremes $times {5 2 3 8 9} 0.5 3.5] {2 8}
    near_list [waveform::sample_extremes $times {5 8 3 2 9} 0.5 3.5] {2 8}
    fails {waveform::sample_extremes $times {5 8 3 2 9} 1.2 1.8} "no sample*"
}

test "integral: trapezoids with interpolated ends" {
    set times {0 1 2 4}
    set values {0 2 2 0}
    near [waveform::integral $times $values 0 4] 5.0
    near [waveform::integral $times $values 0.5 1.5] 1.75
    near [waveform::integral $times $values 1 2] 2.0
    fails {waveform::integral $times $values 2 2} "*is empty*"
    fails {waveform::integral $times $values 1 5} "*outside the data*"
}

test "read_rows: names, numbers and broken lines" {
    set folder [scratch rows]
    set path [file join $folder rows.txt]
    set channel [open $path w]
    puts $channel "# results\nsupply 1.8\n\nevent 4E-07 0.3\nevent 9e-07 0.5"
    close $channel
    set rows [waveform::read_rows $path]
    if {[llength $rows] != 3} {
        error "read [llength $rows] rows: $rows"
    }
    near_list [lindex [waveform::rows_named $rows event $path 2] 0] {4e-7 0.3} 1e-15
    fails {waveform::rows_named $rows event $path 3} "*'event' takes 3 values, not 2*"
    foreach {text pattern} {"supply" "*holds no value*" "supply 1.8x" "*'1.8x' is not a number*"
            "supply nan" "*'nan' is not a number*" "" "*is empty*"} {
        set channel [open $path w]
        puts $channel $text
        close $channel
        fails {waveform::read_rows $path} $pattern
    }
    file delete -force $folder
    fails {waveform::read_rows $path} "no results file*"
}

test "read_data: a frequency scale" {
    set data [waveform::read_data [file join $cases stability stability_1.txt] {frequency loop_db} frequency]
    near [lindex [dict get $data frequency] 0] 10
    near [lindex [dict get $data loop_db] 0] 72
    fails {waveform::read_data [file join $cases stability stability_1.txt] {frequency loop_db}} "*the time column must be read*"
}
