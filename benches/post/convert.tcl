# Converter figures

source [file join [file dirname [info script]] waveform.tcl]

namespace eval convert {
    variable columns {time v(vin) v(ready) v(xdut.track) v(xdut.top) v(code9) v(code8)
        v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)}
    variable idle_columns {time v(xdut.xholder.anode)}

    # The trigger is searched from this long before an event's start.
    variable before_start 5e-9

    # The code is read this long after ready rises.
    variable code_delay 3e-9

    # Every event must be converted and the converter back in tracking by
    # this long after the event's start.
    variable reset_time 340e-9

    # A pulse's code must lie within this many LSB (5 % of full scale) of
    # its nominal height above the zero code.
    variable code_window 51

    # The holder's anode is read in idle tracking from this time to the first
    # event, and from this long after each closing of the switch to the next
    # event, with its running mean over the span below taken off.
    variable idle_from 150e-9
    variable idle_settle 100e-9
    variable mean_span 30e-9
}

# Read the deck's event table (convert_events.txt unless named)
# Returns a dict with supply and events, a list of dicts with start and
# amplitude in bench order. Exactly one event must have no amplitude (the
# forced zero).
proc convert::table {folder {file convert_events.txt}} {
    set path [file join $folder $file]
    set rows [waveform::read_rows $path]
    set supplies [waveform::rows_named $rows supply $path 1]
    if {[llength $supplies] != 1} {
        error "results file $path must give the supply once"
    }
    set supply [lindex $supplies 0 0]
    if {$supply <= 0} {
        error "results file $path gives a supply of $supply V"
    }
    set events {}
    set previous -Inf
    set zeros 0
    foreach row [waveform::rows_named $rows event $path 2] {
        lassign $row start amplitude
        if {$start <= $previous} {
            error "results file $path: the events must start in time order"
        }
        set previous $start
        if {$amplitude == 0} {
            incr zeros
        } elseif {$amplitude < 0} {
            error "results file $path: an event of $amplitude V"
        }
        lappend events [dict create start $start amplitude $amplitude]
    }
    if {[llength $events] < 3 || $zeros != 1} {
        error "results file $path must list a forced zero and at least two pulses"
    }
    return [dict create supply $supply events $events]
}

# Code on the outputs at a time
proc convert::code_at {data supply time} {
    set times [dict get $data time]
    set code 0.0
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        set level [waveform::value_at $times [dict get $data v(code$bit)] $time]
        set code [expr {$code + $level * (1 << $bit)}]
    }
    return [expr {$code / $supply}]
}

# Find the events of a convert run
# Returns one dict for each event of the table, in bench order, with start,
# amplitude, trigger, ready, code, closed (the switch closing, or the reset
# time where it stays open), the top plate's low and high from trigger to
# closing, and track, top and vin at the reset time.
proc convert::events {folder} {
    variable columns
    variable before_start
    variable code_delay
    variable reset_time
    set table [table $folder]
    set supply [dict get $table supply]
    set data [waveform::read_data [file join $folder convert_waveforms.txt] $columns]
    set times [dict get $data time]
    set track [dict get $data v(xdut.track)]
    set top [dict get $data v(xdut.top)]
    set half [expr {$supply / 2.0}]

    set found {}
    set number 0
    foreach event [dict get $table events] {
        set start [dict get $event start]
        set reset [expr {$start + $reset_time}]
        set label "event $number (start at [waveform::nanoseconds $start] ns)"

        # trigger, ready and reset
        set trigger [waveform::first_crossing $times $track $half fall [expr {$start - $before_start}] $reset]
        if {$trigger eq ""} {
            error "$label: no trigger before the reset time"
        }
        set ready [waveform::first_crossing $times [dict get $data v(ready)] $half rise $start]
        if {$ready eq ""} {
            error "$label: no code (ready never rises)"
        }
        if {$reset > [lindex $times end]} {
            error "$label: the data ends before the reset time"
        }
        foreach name {track top vin} column {v(xdut.track) v(xdut.top) v(vin)} {
            dict set event ${name}_at_reset [waveform::value_at $times [dict get $data $column] $reset]
        }

        # code and top-plate range
        set code [code_at $data $supply [expr {$ready + $code_delay}]]
        set closed [waveform::first_crossing $times $track $half rise $trigger]
        if {$closed eq ""} {
            set closed $reset
        }
        lassign [waveform::sample_extremes $times $top $trigger $closed] low high

        lappend found [dict merge $event [dict create number $number trigger $trigger \
            ready $ready code $code closed $closed low $low high $high]]
        incr number
    }
    return $found
}

# Signal less its running mean, at the samples of a window
# The mean is centred and spans span, so only samples at least span/2 inside
# the window are returned.
proc convert::less_mean {times values from to span} {
    set half [expr {$span / 2.0}]
    if {$to - $from <= $span} {
        error "window from [waveform::nanoseconds $from] ns to [waveform::nanoseconds $to] ns is not longer than the [waveform::nanoseconds $span] ns mean"
    }
    set residuals {}
    set index [expr {[waveform::index_before $times [expr {$from + $half}]] + 1}]
    set count [llength $times]
    while {$index < $count && [lindex $times $index] <= $to - $half} {
        set time [lindex $times $index]
        set mean [expr {[waveform::integral $times $values [expr {$time - $half}] [expr {$time + $half}]] / $span}]
        lappend residuals [expr {[lindex $values $index] - $mean}]
        incr index
    }
    if {[llength $residuals] < 2} {
        error "window from [waveform::nanoseconds $from] ns to [waveform::nanoseconds $to] ns holds too few samples"
    }
    return $residuals
}

# Peak-to-peak of the holder's anode in each idle-tracking window
# Returns one value in V for the time before the first event and one for
# each gap between two events.
proc convert::idle_swings {folder events} {
    variable idle_columns
    variable idle_from
    variable idle_settle
    variable mean_span
    set data [waveform::read_data [file join $folder convert_waveforms.txt] $idle_columns]
    set times [dict get $data time]
    set anode [dict get $data v(xdut.xholder.anode)]
    set from $idle_from
    set swings {}
    foreach event $events {
        set to [dict get $event start]
        lappend swings [waveform::spread [less_mean $times $anode $from $to $mean_span]]
        set from [expr {[dict get $event closed] + $idle_settle}]
    }
    return $swings
}

# Codes of a convert run in bench order
proc convert::codes {folder} {
    return [lmap event [events $folder] {dict get $event code}]
}

# Judge the events and work out the figures
# Returns a dict with rows (the events, each with in_time and reset_error)
# and figures (name and value pairs in print order). The zero code is the
# forced event's, and the gain is normalised to the largest pulse.
proc convert::measure {events supply vref} {
    variable reset_time
    variable code_window
    set lsb [expr {$vref / 1024.0}]
    set half [expr {$supply / 2.0}]

    # find the zero, the smallest and the largest pulse
    set zero ""
    set smallest ""
    set largest ""
    foreach event $events {
        set amplitude [dict get $event amplitude]
        if {$amplitude == 0} {
            set zero $event
        } else {
            if {$smallest eq "" || $amplitude < [dict get $smallest amplitude]} {
                set smallest $event
            }
            if {$largest eq "" || $amplitude > [dict get $largest amplitude]} {
                set largest $event
            }
        }
    }
    if {$zero eq "" || $smallest eq "" || [dict get $largest amplitude] == [dict get $smallest amplitude]} {
        error "the events need a forced zero and two pulses of different height"
    }
    set zero_code [dict get $zero code]

    # judge each event
    # An event is in time when its code comes before the reset time and, at
    # that time, the switch is closed and the top plate is back within 1/2 LSB
    # of vin.
    set rows {}
    set converted 0
    foreach event $events {
        set reset [expr {[dict get $event start] + $reset_time}]
        set reset_error [expr {[dict get $event top_at_reset] - [dict get $event vin_at_reset]}]
        set in_time [expr {[dict get $event ready] < $reset && [dict get $event track_at_reset] > $half
            && abs($reset_error) <= $lsb / 2}]
        if {[dict get $event amplitude] == 0} {
            set plausible [expr {$zero_code > 0 && $zero_code < [dict get $smallest code]}]
        } else {
            set expected [expr {[dict get $event amplitude] / $lsb}]
            set plausible [expr {abs([dict get $event code] - $zero_code - $expected) < $code_window}]
        }
        incr converted [expr {$plausible && $in_time}]
        lappend rows [dict merge $event [dict create in_time $in_time plausible $plausible \
            reset_error $reset_error]]
    }

    # code and gain errors against the nominal amplitudes
    set full_amplitude [dict get $largest amplitude]
    set full_span [expr {[dict get $largest code] - $zero_code}]
    set figures [list converted $converted]
    foreach event $events {
        if {[dict get $event number] in [list [dict get $zero number] [dict get $largest number]]} {
            continue
        }
        set error [expr {[dict get $event code] - $zero_code
            - $full_span * [dict get $event amplitude] / $full_amplitude}]
        lappend figures code_error_lsb $error
    }
    lappend figures gain_error_pct [expr {($full_span * $lsb / $full_amplitude - 1) * 100}]

    # top-plate range from trigger to closing over every event
    lappend figures top_plate_min_v [waveform::smallest [lmap event $events {dict get $event low}]]
    lappend figures top_plate_max_v [waveform::largest [lmap event $events {dict get $event high}]]
    return [dict create rows $rows figures $figures]
}

proc convert::report {result {swings {}}} {
    foreach row [dict get $result rows] {
        set ready [expr {([dict get $row ready] - [dict get $row start]) * 1e9}]
        set reset_error [expr {[dict get $row reset_error] * 1e3}]
        puts [format "event %d: code %.6g, ready %.6g ns after the start, top plate minus vin %.4g mV at t0 + 340 ns" \
            [dict get $row number] [dict get $row code] $ready $reset_error]
    }
    foreach row [dict get $result rows] {
        if {![dict get $row in_time]} {
            puts "event [dict get $row number]: not converted and reset in time"
        } elseif {![dict get $row plausible]} {
            puts "event [dict get $row number]: code implausible against the zero code"
        }
    }
    waveform::print_figures [dict get $result figures]
    foreach swing $swings {
        puts [format "anode_idle_swing_mv = %.6g" [expr {$swing * 1e3}]]
    }
}

proc convert::main {arguments} {
    set options [waveform::options $arguments {vref}]
    if {[dict get $options vref] <= 0} {
        error "option -vref must be positive"
    }
    set folder [waveform::environment SIGNOFF_DIR]
    set supply [dict get [table $folder] supply]

    # find the events, judge them and print
    set events [events $folder]
    report [measure $events $supply [dict get $options vref]] [idle_swings $folder $events]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {convert::main $argv} message]} {
        puts "convert: error: $message"
        exit 1
    }
}
