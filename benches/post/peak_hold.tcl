# Peak holder figures

source [file join [file dirname [info script]] waveform.tcl]

namespace eval peak_hold {
    # The restored level is read 5 ns after the restore. The first trial moves
    # the array one clock period (16.7 ns) after it and the latch strobes half
    # a period after it, so this reads before either.
    variable after_restore 5e-9

    # The holder's trip is held in reset for 5 ns after the switch opens,
    # through the opening's spike on vin, so hold is compared with vin only
    # from then on.
    variable reset_time 5e-9
}

# Nominal top-plate step of the b5 group (32 of 1024 units)
proc peak_hold::group_step {vref} {
    return [expr {$vref * 32 / 1024.0}]
}

# Hold with the lowered group's nominal step added back
proc peak_hold::held {data event step time} {
    set value [waveform::value_at [dict get $data time] [dict get $data v(xdut.top)] $time]
    if {$time >= [dict get $event lower] && $time < [dict get $event restore]} {
        set value [expr {$value + $step}]
    }
    return $value
}

# Largest hold sample, step added back, from the opening to just before the restore
# Samples within the edge margin after the group falls are skipped. The step
# is already added there while the top plate is still on its way down.
proc peak_hold::held_maximum {data event step} {
    set margin $waveform::edge_margin
    set times [dict get $data time]
    set top [dict get $data v(xdut.top)]
    set open [dict get $event open]
    set lower [dict get $event lower]
    set restore [dict get $event restore]
    set end [expr {$restore - $margin}]
    set best ""
    set best_time ""
    set count [llength $times]
    for {set index [expr {max([waveform::index_before $times $open], 0)}]} {$index < $count} {incr index} {
        set time [lindex $times $index]
        if {$time > $end} {
            break
        }
        if {$time < $open || ($time >= $lower && $time < $lower + $margin)} {
            continue
        }
        set value [lindex $top $index]
        if {$time >= $lower} {
            set value [expr {$value + $step}]
        }
        if {$best eq "" || $value > $best} {
            set best $value
            set best_time $time
        }
    }
    if {$best eq ""} {
        error "switch open at [waveform::nanoseconds $open] ns: no hold sample before the restore"
    }
    return [list $best $best_time]
}

# First time hold rises through vin
# Raw top against vin, because the holder's feedback is the top plate itself.
# The search runs from the end of the trip's reset to just before the
# restore, whose step lifts the top plate past vin on every event.
proc peak_hold::crossing {times differences event label} {
    variable reset_time
    set margin $waveform::edge_margin
    set from [expr {[dict get $event open] + $reset_time}]
    set to [expr {[dict get $event restore] - $margin}]
    if {[waveform::value_at $times $differences $from] >= 0} {
        error "$label: hold is already at or above vin [waveform::nanoseconds $reset_time] ns after the opening"
    }
    set crossing [waveform::first_crossing $times $differences 0 rise $from $to]
    if {$crossing eq ""} {
        error "$label: hold never passes vin before the restore"
    }

    # Refuse a crossing made by park's kick on vin. With the holder still
    # running, it would read as a stop within picoseconds of the crossing.
    set park [dict get $event park]
    if {$crossing >= $park - $margin && [dict get $event stop] >= $park} {
        error "$label: hold passes vin only on park's edge, with the holder still running"
    }
    return $crossing
}

# Measure every event
# The deck runs its pulses first and its forced events last. Returns a dict
# with rows (one dict for each event, levels in mV, times in ns) and figures
# (a list of name and value pairs in print order).
proc peak_hold::measure {data events pulses step} {
    variable after_restore
    set margin $waveform::edge_margin
    set times [dict get $data time]
    set vin [dict get $data v(vin)]
    set differences [lmap hold [dict get $data v(xdut.top)] input $vin {expr {$hold - $input}}]
    set rows {}
    set restored {}
    set maxima {}
    set delays {}
    set flat_offsets {}
    set number 0
    foreach event $events {
        incr number
        set open [dict get $event open]
        set stop [dict get $event stop]
        set restore [dict get $event restore]
        set label "event $number (switch open at [waveform::nanoseconds $open] ns)"
        set moments [list [expr {[dict get $event park] - $margin}] [expr {$restore - $margin}] \
            [expr {$restore + $after_restore}]]
        if {[lindex $moments end] > [dict get $event end]} {
            error "$label: the event ends before the restored level is read"
        }
        set row [dict merge $event [dict create number $number]]

        # crossing and stop
        set crossing [crossing $times $differences $event $label]
        set delay [expr {($stop - $crossing) * 1e9}]
        dict set row crossing $crossing
        dict set row delay $delay
        dict set row at_stop [expr {[waveform::value_at $times $differences $stop] * 1e3}]

        # levels against the source's peak or vin
        if {$number <= $pulses} {
            lassign [waveform::input_peak $data $event] input_peak peak_time
            set levels {}
            foreach moment [list [dict get $event flag] {*}$moments] {
                lappend levels [expr {([held $data $event $step $moment] - $input_peak) * 1e3}]
            }
            set maximum [expr {([lindex [held_maximum $data $event $step] 0] - $input_peak) * 1e3}]
            lappend restored [lindex $levels end]
            lappend maxima $maximum
            lappend delays $delay
            dict set row kind pulse
            dict set row input_peak $input_peak
            dict set row peak_time $peak_time
            dict set row maximum $maximum
            dict set row lag [expr {-[waveform::value_at $times $differences $peak_time] * 1e3}]
            dict set row after_peak [expr {($crossing - $peak_time) * 1e9}]
        } else {
            set levels [list {}]
            foreach moment $moments {
                set input [waveform::value_at $times $vin $moment]
                lappend levels [expr {([held $data $event $step $moment] - $input) * 1e3}]
            }
            lappend flat_offsets [lindex $levels end]
            dict set row kind forced
        }
        foreach name {at_flag before_park before_restore after_restore} level $levels {
            dict set row $name $level
        }
        lappend rows $row
    }

    # figures
    set pedestal [waveform::mean $restored]
    set figures {}
    foreach level $restored {
        lappend figures error_mv [expr {$level - $pedestal}]
    }
    lappend figures pedestal_mv $pedestal
    foreach offset $flat_offsets {
        lappend figures flat_offset_mv $offset pedestal_gap_mv [expr {$pedestal - $offset}]
    }
    lappend figures hold_max_spread_mv [waveform::spread $maxima]
    foreach delay $delays {
        lappend figures stop_delay_ns $delay
    }
    return [dict create rows $rows figures $figures]
}

proc peak_hold::report {result step} {
    variable reset_time
    set rows [dict get $result rows]

    # levels
    puts "Hold less input in mV, with the b5 step of [format %.2f [expr {$step * 1e3}]] mV added while the group is lowered."
    puts "A pulse is taken against its source's peak, a forced event against vin at each moment."
    puts "hold_max is the largest hold from the opening to just before the restore."
    puts [format "%-5s %-6s %8s %8s %8s %10s %8s %7s %8s %11s %14s %13s %8s" \
        event kind open_ns lower_ns park_ns restore_ns peak_ns peak_V at_flag before_park \
        before_restore after_restore hold_max]
    foreach row $rows {
        if {[dict get $row kind] eq "pulse"} {
            set pulse [list [waveform::nanoseconds [dict get $row peak_time]] \
                [format %.4f [dict get $row input_peak]] [format %.3f [dict get $row at_flag]]]
            set maximum [format %.3f [dict get $row maximum]]
        } else {
            set pulse {- - -}
            set maximum -
        }
        puts [format "%-5s %-6s %8s %8s %8s %10s %8s %7s %8s %11.3f %14.3f %13.3f %8s" \
            [dict get $row number] [dict get $row kind] [waveform::nanoseconds [dict get $row open]] \
            [waveform::nanoseconds [dict get $row lower]] [waveform::nanoseconds [dict get $row park]] \
            [waveform::nanoseconds [dict get $row restore]] {*}$pulse [dict get $row before_park] \
            [dict get $row before_restore] [dict get $row after_restore] $maximum]
    }

    # crossing and stop
    puts ""
    puts "Hold (the raw top plate) passing vin, searched from [waveform::nanoseconds $reset_time] ns after the opening, and the stop of the holder's output stage."
    puts "at_stop is hold less vin at the stop and lag is vin less hold at the source's peak, both in mV."
    puts [format "%-5s %-6s %8s %8s %8s %8s %7s %13s" event kind cross_ns stop_ns delay_ns at_stop lag after_peak_ns]
    foreach row $rows {
        if {[dict get $row kind] eq "pulse"} {
            set pulse [list [format %.3f [dict get $row lag]] [format %.3f [dict get $row after_peak]]]
        } else {
            set pulse {- -}
        }
        puts [format "%-5s %-6s %8s %8s %8.3f %8.3f %7s %13s" [dict get $row number] [dict get $row kind] \
            [waveform::nanoseconds [dict get $row crossing]] [waveform::nanoseconds [dict get $row stop]] \
            [dict get $row delay] [dict get $row at_stop] {*}$pulse]
    }
    foreach row $rows {
        if {[dict get $row stop] >= [dict get $row park]} {
            puts "Event [dict get $row number]: the holder stops with park, so its trip never acted."
        }
        if {[dict get $row kind] eq "forced"} {
            puts "Event [dict get $row number]: a flat input crosses at a rate set by the holder's offset, so its delay is left out of the figures."
        }
    }
    puts ""
    waveform::print_figures [dict get $result figures] %.4f
}

proc peak_hold::main {arguments} {
    set options [waveform::options $arguments {pulses forced vref}]
    set step [group_step [dict get $options vref]]

    # read the run and find its events
    lassign [waveform::run_events $options] data events

    # measure and print
    set result [measure $data $events [dict get $options pulses] $step]
    report $result $step
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {peak_hold::main $argv} message]} {
        puts "peak_hold: error: $message"
        exit 1
    }
}
