# Model bench measurement tests

set ::argv0 model_test
source [file join $root benches model dnl.tcl]
source [file join $root benches model model.tcl]

# Histogram of 1024 codes, 16 hits each, with some codes changed
proc histogram {changes} {
    set histogram [dict create]
    for {set code 0} {$code < 1024} {incr code} {
        dict set histogram $code 16
    }
    foreach {code hits} $changes {
        dict set histogram $code $hits
    }
    return $histogram
}

# Average hits over the judged codes 1 to 990
proc average {histogram} {
    set total 0
    for {set code 1} {$code <= 990} {incr code} {
        incr total [dict get $histogram $code]
    }
    return [expr {$total / 990.0}]
}

test "dnl: a wide code and its missing neighbour" {
    set histogram [histogram {100 32 101 0}]
    set result [dnl::linearity $histogram]
    near [lindex [dict get $result dnl] 99] [expr {32 / [average $histogram] - 1}]
    near [lindex [dict get $result dnl] 100] -1.0
    near [dict get $result missing] 1
    near [dict get $result worst_code] 100
}

test "dnl: the larger of two errors wins, in either order" {
    set result [dnl::linearity [histogram {100 40 200 0}]]
    near [dict get $result worst_code] 100
    set result [dnl::linearity [histogram {100 0 200 40}]]
    near [dict get $result worst_code] 200
    set result [dnl::linearity [histogram {300 0 301 24}]]
    near [dict get $result worst_dnl] -1.0 0.01
}

test "dnl: inl sums the steps" {
    set histogram [histogram {10 24 11 8}]
    set result [dnl::linearity $histogram]
    set step [expr {24 / [average $histogram] - 1}]
    near [lindex [dict get $result inl] 9] [expr {[lindex [dict get $result inl] 8] + $step}]
}

test "dnl: the end codes are not judged" {
    set result [dnl::linearity [histogram {0 500 991 900}]]
    near [dict get $result worst_dnl] 0.0
}

test "dnl: a garbled or short histogram fails" {
    set folder [scratch dnl]
    set path [file join $folder histogram.txt]
    set channel [open $path w]
    puts $channel "# code hits"
    for {set code 0} {$code < 1024} {incr code} {
        puts $channel "$code [expr {$code == 5 ? "x" : 16}]"
    }
    close $channel
    fails {dnl::read_histogram $path} "*cannot read*"
    set channel [open $path w]
    for {set code 0} {$code < 1000} {incr code} {
        puts $channel "$code 16"
    }
    close $channel
    fails {dnl::read_histogram $path} "*1000 codes*"
    fails {dnl::read_histogram [file join $folder none.txt]} "*no file*"
}

test "array: units from show c, by group" {
    set folder [scratch units]
    set path [file join $folder unit_caps.txt]
    set channel [open $path w]
    puts $channel " Capacitor: Fixed capacitor"
    puts $channel "     device        c.xarray.xcterm.c1           c.xarray.xc0.c1        c.xarray.xc9\[511\].c1"
    puts $channel "      model                     C                     C                     C"
    puts $channel "          c           8.00065e-15           8.03966e-15           7.9e-15"
    close $channel
    set units [blocks::read_units $path]
    if {$units ne {{-1 8.00065e-15} {0 8.03966e-15} {9 7.9e-15}}} {
        error "got $units"
    }
}

test "array: a foreign capacitor or a bad value fails" {
    set folder [scratch units_bad]
    set path [file join $folder unit_caps.txt]
    set channel [open $path w]
    puts $channel "     device        c.xarray.xc0.c1        c.xholder.cc1"
    puts $channel "          c           8e-15           1e-12"
    close $channel
    fails {blocks::read_units $path} "*not a unit of the array*"
    set channel [open $path w]
    puts $channel "     device        c.xarray.xc0.c1        c.xarray.xc1\[0\].c1"
    puts $channel "          c           8e-15           nan"
    close $channel
    fails {blocks::read_units $path} "*has value*"
    set channel [open $path w]
    puts $channel "     device        c.xarray.xc0.c1        c.xarray.xc1\[0\].c1"
    puts $channel "          c           8e-15"
    close $channel
    fails {blocks::read_units $path} "*2 capacitors and 1 values*"
}

test "model: code errors against the zero code and the 0.5 V gain" {
    set events {{400 0.3 0} {900 0.5 0} {1400 0 1} {1900 0.1 0}}
    near_list [model::code_errors $events {640 896 256 384}] {0.0 0.0}
    near_list [model::code_errors $events {650 896 256 380}] {10.0 -4.0}
    near_list [model::code_errors $events {640 1026 256 384}] {-78.0 -26.0}
    fails {model::code_errors {{400 0.3 0} {1900 0.1 0} {1400 0 1}} {640 384 256}} "*0.5 V code*"
}

test "model: event tables" {
    set folder [scratch events]
    set path [file join $folder holder_events.txt]
    set channel [open $path w]
    puts $channel "supply 1.8"
    puts $channel "event 4e-07 0.2"
    puts $channel "event 1.4e-06 0"
    puts $channel "event 1.9e-06 0.1"
    close $channel
    set events [model::event_table $folder holder_events.txt]
    near_list [lindex $events 0] {400 0.2 0}
    near_list [lindex $events 1] {1400 0 1}
}

test "model: quadratic through three points, in any order" {
    near_list [model::quadratic {0.1 0.2 0.4} {0.75 1.1 2.1}] {0.5 2.0 5.0} 1e-9
    near_list [model::quadratic {0.4 0.1 0.2} {2.1 0.75 1.1}] {0.5 2.0 5.0} 1e-9
    near_list [model::quadratic {0.1 0.2 0.3} {-1.0 -2.0 -3.0}] {0.0 -10.0 0.0} 1e-9
    fails {model::quadratic {0.1 0.1 0.3} {1 2 3}} "*too close*"
}
