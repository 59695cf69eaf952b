# Waveform measurement

namespace eval waveform {
    variable columns {time v(pulse_source) v(vin) v(xdut.top) v(peak) v(xdut.park) v(xdut.track)
        v(xdut.dac5) v(xdut.xholder.stop)}

    # Take plain decimal numbers only. Tcl's own test also passes nan, inf and
    # hexadecimal, which ngspice never writes for a good value.
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Levels are read this long before a logic edge, ahead of the kick that
    # the edge couples into vin and the top plate.
    variable edge_margin 0.5e-9
}

# Read a wrdata file
# Returns a dict from column name to a list of values. The file must have been
# written with wr_singlescale and wr_vecnames, so its first line names the
# columns and the scale (time, or frequency for an AC run) appears once.
# Comment lines (#) may stand above the header.
proc waveform::read_data {path wanted {scale time}} {
    if {![file exists $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    set number 0
    while {[string index [string trimleft [lindex $lines 0]] 0] eq "#"} {
        set lines [lrange $lines 1 end]
        incr number
    }
    if {[string trim [join $lines]] eq ""} {
        error "data file $path is empty"
    }

    # map the wanted columns
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $header]
    set positions {}
    foreach name $wanted {
        set position [lsearch -exact $header $name]
        if {$position < 0} {
            error "data file $path has no column $name (columns: $header)"
        }
        dict set positions $name $position
    }

    # read the rows
    if {$scale ni $wanted} {
        error "the $scale column must be read"
    }
    set previous -Inf
    set data [dict create]
    foreach name $wanted {
        dict set data $name {}
    }
    incr number
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "data file $path, line $number: [llength $fields] fields where the header has $width"
        }
        foreach field $fields {
            if {![regexp $waveform::number $field]} {
                error "data file $path, line $number: '$field' is not a number"
            }
        }
        set time [lindex $fields [dict get $positions $scale]]
        if {$time < $previous} {
            error "data file $path, line $number: $scale goes back"
        }
        set previous $time
        foreach name $wanted {
            dict lappend data $name [lindex $fields [dict get $positions $name]]
        }
    }
    if {[llength [dict get $data $scale]] < 2} {
        error "data file $path holds fewer than two rows"
    }
    return $data
}

# Read a results file that a deck echoed
# Each line holds a name and one or more numbers. Returns a list of rows, each
# the name followed by its numbers, in file order. Comment lines (#) and blank
# lines are skipped.
proc waveform::read_rows {path} {
    if {![file exists $path]} {
        error "no results file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[llength $fields] < 2} {
            error "results file $path, line $number: '[string trim $line]' holds no value"
        }
        foreach field [lrange $fields 1 end] {
            if {![regexp $waveform::number $field]} {
                error "results file $path, line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "results file $path is empty"
    }
    return $rows
}

# Values of the rows with one name, each a list of its numbers
proc waveform::rows_named {rows name path count} {
    set found {}
    foreach row $rows {
        if {[lindex $row 0] eq $name} {
            if {[llength $row] != $count + 1} {
                error "results file $path: '$name' takes $count values, not [expr {[llength $row] - 1}]"
            }
            lappend found [lrange $row 1 end]
        }
    }
    return $found
}

# Index of the last sample at or before a time
proc waveform::index_before {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0]} {
        return -1
    }
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

# Value at a time, interpolated linearly
proc waveform::value_at {times values time} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$time < $first || $time > $last} {
        error "time [format %.4g $time] s lies outside the data ([format %.4g $first] to [format %.4g $last] s)"
    }
    set index [index_before $times $time]
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set time0 [lindex $times $index]
    set time1 [lindex $times $index+1]
    set value0 [lindex $values $index]
    set value1 [lindex $values $index+1]
    if {$time1 == $time0} {
        return $value1
    }
    return [expr {$value0 + ($value1 - $value0) * ($time - $time0) / ($time1 - $time0)}]
}

# Times at which a signal crosses a threshold
# Direction is rise, fall or cross (either). Only crossings after from and up
# to to count.
proc waveform::crossings {times values threshold direction {from -Inf} {to Inf}} {
    if {$direction ni {rise fall cross}} {
        error "crossing direction must be rise, fall or cross, not $direction"
    }
    set found {}
    set start [expr {max([index_before $times $from], 0)}]
    set count [llength $times]
    for {set index [expr {$start + 1}]} {$index < $count} {incr index} {
        set time0 [lindex $times $index-1]
        if {$time0 > $to} {
            break
        }
        set value0 [lindex $values $index-1]
        set value1 [lindex $values $index]
        set rising [expr {$value0 < $threshold && $value1 >= $threshold}]
        set falling [expr {$value0 > $threshold && $value1 <= $threshold}]
        switch $direction {
            rise {set crossed $rising}
            fall {set crossed $falling}
            cross {set crossed [expr {$rising || $falling}]}
        }
        if {!$crossed} {
            continue
        }
        set time1 [lindex $times $index]
        set time [expr {$time0 + ($threshold - $value0) * ($time1 - $time0) / ($value1 - $value0)}]
        if {$time > $from && $time <= $to} {
            lappend found $time
        }
    }
    return $found
}

# First crossing, or an empty string
proc waveform::first_crossing {times values threshold direction {from -Inf} {to Inf}} {
    foreach time [crossings $times $values $threshold $direction $from $to] {
        return $time
    }
    return ""
}

# Last crossing, or an empty string
proc waveform::last_crossing {times values threshold direction {from -Inf} {to Inf}} {
    return [lindex [crossings $times $values $threshold $direction $from $to] end]
}

# Integral over a window by the trapezoidal rule, ends interpolated
proc waveform::integral {times values from to} {
    if {$to <= $from} {
        error "integration window from [format %.4g $from] s to [format %.4g $to] s is empty"
    }
    set previous_time $from
    set previous_value [value_at $times $values $from]
    set sum 0.0
    set index [expr {[index_before $times $from] + 1}]
    set count [llength $times]
    while {$index < $count && [lindex $times $index] < $to} {
        set time [lindex $times $index]
        set value [lindex $values $index]
        set sum [expr {$sum + ($value + $previous_value) * ($time - $previous_time) / 2.0}]
        set previous_time $time
        set previous_value $value
        incr index
    }
    set value [value_at $times $values $to]
    return [expr {$sum + ($value + $previous_value) * ($to - $previous_time) / 2.0}]
}

# Largest value in a window and its time
proc waveform::maximum {times values from to} {
    set best [value_at $times $values $from]
    set best_time $from
    set index [expr {[index_before $times $from] + 1}]
    set count [llength $times]
    while {$index < $count && [lindex $times $index] < $to} {
        if {[lindex $values $index] > $best} {
            set best [lindex $values $index]
            set best_time [lindex $times $index]
        }
        incr index
    }
    set end [value_at $times $values $to]
    if {$end > $best} {
        set best $end
        set best_time $to
    }
    return [list $best $best_time]
}

# Smallest and largest sample in a window, ends included
# Unlike maximum, this reads the samples alone, as ngspice's meas min and max
# do, so figures moved out of a deck keep their values.
proc waveform::sample_extremes {times values from to} {
    set inside {}
    set index [expr {max([index_before $times $from], 0)}]
    set count [llength $times]
    for {} {$index < $count} {incr index} {
        set time [lindex $times $index]
        if {$time > $to} {
            break
        }
        if {$time >= $from} {
            lappend inside [lindex $values $index]
        }
    }
    if {[llength $inside] == 0} {
        error "no sample from [format %.4g $from] s to [format %.4g $to] s"
    }
    return [list [smallest $inside] [largest $inside]]
}

# Picks over a list of figures
proc waveform::largest {values} {
    if {[llength $values] == 0} {
        error "no values to pick the largest of"
    }
    set best [lindex $values 0]
    foreach value $values {
        if {$value > $best} {
            set best $value
        }
    }
    return $best
}

proc waveform::smallest {values} {
    if {[llength $values] == 0} {
        error "no values to pick the smallest of"
    }
    set best [lindex $values 0]
    foreach value $values {
        if {$value < $best} {
            set best $value
        }
    }
    return $best
}

proc waveform::spread {values} {
    return [expr {[largest $values] - [smallest $values]}]
}

proc waveform::mean {values} {
    if {[llength $values] == 0} {
        error "no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Find the converter's events
# An event runs from the switch opening (track falls) to its closing (track
# rises) or to the end of the data. Each one must show the b5 group lowered,
# park rising, the holder's own stop rising (on its trip or on park) and the
# group restored within it. A flag already high as the switch opens counts as
# raised at the opening. Returns a list of dicts with the keys open, end,
# lower, park, stop, restore and flag (empty where peak never rises before
# the restore).
proc waveform::events {data vdd} {
    set times [dict get $data time]
    set half [expr {$vdd / 2.0}]
    set track [dict get $data v(xdut.track)]
    set events {}
    set number 0
    foreach open [crossings $times $track $half fall] {
        incr number
        set end [first_crossing $times $track $half rise $open]
        if {$end eq ""} {
            set end [lindex $times end]
        }
        set label "event $number (switch open at [format %.2f [expr {$open * 1e9}]] ns)"

        # group, park, stop and restore edges
        # The logic may lower the group on the edge that opens the switch, and
        # dac5 can then cross a few picoseconds before track, so the lowering
        # is searched from 2 ns before the opening.
        set dac5 [dict get $data v(xdut.dac5)]
        set lower [first_crossing $times $dac5 $half fall [expr {$open - 2e-9}] $end]
        if {$lower eq ""} {
            error "$label: the b5 group is never lowered"
        }
        set park [first_crossing $times [dict get $data v(xdut.park)] $half rise $open $end]
        if {$park eq ""} {
            error "$label: no park (park never rises)"
        }
        set stop [first_crossing $times [dict get $data v(xdut.xholder.stop)] $half rise $open $end]
        if {$stop eq ""} {
            error "$label: no stop (the holder's stop never rises)"
        }
        set restore [first_crossing $times $dac5 $half rise $lower $end]
        if {$restore eq ""} {
            error "$label: no restore (the b5 group is never restored)"
        }
        if {$restore < $park} {
            error "$label: the b5 group is restored before park rises"
        }

        # raw flag
        set peak [dict get $data v(peak)]
        if {[value_at $times $peak $open] > $half} {
            set flag $open
        } else {
            set flag [first_crossing $times $peak $half rise $open $restore]
        }

        lappend events [dict create open $open end $end lower $lower park $park \
            stop $stop restore $restore flag $flag]
    }
    return $events
}

# Input peak of a pulse and its time
# The peak is read on the ideal source ahead of the 300 Ohm, over the whole
# event. vin carries the kicks of the switch and the park edge, and a flag
# that stops the holder early must still be timed against the true peak.
proc waveform::input_peak {data event} {
    set open [dict get $event open]
    set end [dict get $event end]
    lassign [maximum [dict get $data time] [dict get $data v(pulse_source)] $open $end] value time
    if {$time >= $end} {
        error "switch open at [format %.2f [expr {$open * 1e9}]] ns: the source still rises at the end of the event"
    }
    return [list $value $time]
}

# Check the count of events against the deck
proc waveform::expect_events {events pulses forced} {
    foreach count [list $pulses $forced] {
        if {![string is digit -strict $count]} {
            error "event counts must be whole numbers, not $count"
        }
    }
    if {$pulses < 1} {
        error "the deck must run at least one pulse"
    }
    set expected [expr {$pulses + $forced}]
    if {[llength $events] != $expected} {
        error "found [llength $events] events where the deck runs $expected ($pulses pulses, $forced forced)"
    }
    set number 0
    foreach event [lrange $events 0 [expr {$pulses - 1}]] {
        incr number
        if {[dict get $event flag] eq ""} {
            set open [format %.2f [expr {[dict get $event open] * 1e9}]]
            error "pulse $number (switch open at $open ns): no flag before the restore"
        }
    }
}

# Read the options of a post script
# Every option must be given, as -name value, and be a number.
proc waveform::options {arguments names} {
    if {[llength $arguments] % 2} {
        error "options come in pairs: $arguments"
    }
    set options [dict create]
    foreach {option value} $arguments {
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-" || $name ni $names} {
            error "unknown option $option (expected: -[join $names { -}])"
        }
        if {![regexp $waveform::number $value]} {
            error "option $option takes a number, not '$value'"
        }
        dict set options $name $value
    }
    foreach name $names {
        if {![dict exists $options $name]} {
            error "option -$name is missing"
        }
    }
    return $options
}

# Read the run's environment
proc waveform::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set (run this script from signoff)"
    }
    return $::env($name)
}

# Supply of the run's corner
proc waveform::supply {} {
    set vdd [environment SIGNOFF_VDD]
    if {![regexp $waveform::number $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD is '$vdd', not a supply voltage"
    }
    return $vdd
}

# Read the run's data file and find its events, as many as the deck runs
# Returns the data and the list of events.
proc waveform::run_events {options} {
    set vdd [supply]
    set folder [environment SIGNOFF_DIR]
    set data [read_data [file join $folder holder_waveforms.txt] $waveform::columns]
    set found [events $data $vdd]
    expect_events $found [dict get $options pulses] [dict get $options forced]
    return [list $data $found]
}

# Print figures as "name = number" from a list of name and value pairs
proc waveform::print_figures {figures {form %.6g}} {
    foreach {name value} $figures {
        puts [format "%s = $form" $name $value]
    }
}

# Time in ns for the printed tables
proc waveform::nanoseconds {time} {
    return [format %.2f [expr {$time * 1e9}]]
}

# Single values of a results file
# Every name must be given exactly once. Returns a dict from name to value.
proc waveform::table_values {path names} {
    set rows [read_rows $path]
    set values [dict create]
    foreach name $names {
        set found [rows_named $rows $name $path 1]
        if {[llength $found] != 1} {
            error "results file $path must give '$name' once"
        }
        dict set values $name [lindex $found 0 0]
    }
    return $values
}

# Check that the data reaches the end of the run
# ngspice's last time point can fall short of the stop time by rounding, so
# a part in 10^9 is allowed.
proc waveform::expect_end {data end {scale time}} {
    set last [lindex [dict get $data $scale] end]
    if {$last < $end * (1 - 1e-9)} {
        error "data ends at [format %.6g $last] where the run ends at [format %.6g $end]"
    }
}
