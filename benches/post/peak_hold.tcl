# Peak holder figures

source [file join [file dirname [info script]] waveform.tcl]

namespace eval peak_hold {
    # The restored level is read 5 ns after the restore. The first trial moves
    # the array one clock period (16.7 ns) after it and the latch strobes half
    # a period after it, so this reads before either.
    variable after_restore 5e-9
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

# Measure every event
# The deck runs its pulses first and its forced events last. Returns a dict
# with rows (one dict for each event, differences in mV) and figures (a list
# of name and value pairs in print order).
proc peak_hold::measure {data events pulses step} {
    variable after_restore
    set before_edge $waveform::edge_margin
    set times [dict get $data time]
    set rows {}
    set restored {}
    set flag_charges {}
    set flat_offsets {}
    set number 0
    foreach event $events {
        incr number
        set open [dict get $event open]
        set stop [dict get $event stop]
        set restore [dict get $event restore]
        set moments [list [expr {$stop - $before_edge}] [expr {$restore - $before_edge}] \
            [expr {$restore + $after_restore}]]
        if {[lindex $moments end] > [dict get $event end]} {
            error "event $number (switch open at [format %.2f [expr {$open * 1e9}]] ns): the event ends before the restored level is read"
        }
        set row [dict merge $event [dict create number $number]]

        if {$number <= $pulses} {
            lassign [waveform::input_peak $data $event] input_peak peak_time rising
            set flag [dict get $event flag]
            set differences {}
            foreach moment [list $flag {*}$moments] {
                lappend differences [expr {([held $data $event $step $moment] - $input_peak) * 1e3}]
            }
            set charge [expr {([held $data $event $step $flag] - [held $data $event $step $peak_time]) * 1e3}]
            lappend restored [lindex $differences end]
            lappend flag_charges $charge
            dict set row kind pulse
            dict set row input_peak $input_peak
            dict set row peak_time $peak_time
            dict set row flag_charge $charge
            dict set row rising $rising
        } else {
            set differences [list {}]
            foreach moment $moments {
                set input [waveform::value_at $times [dict get $data v(vin)] $moment]
                lappend differences [expr {([held $data $event $step $moment] - $input) * 1e3}]
            }
            lappend flat_offsets [lindex $differences end]
            dict set row kind forced
        }
        foreach name {at_flag before_stop after_stop after_restore} difference $differences {
            dict set row $name $difference
        }
        lappend rows $row
    }

    # figures
    set pedestal [waveform::mean $restored]
    set figures {}
    foreach difference $restored {
        lappend figures error_mv [expr {$difference - $pedestal}]
    }
    lappend figures pedestal_mv $pedestal
    foreach offset $flat_offsets {
        lappend figures flat_offset_mv $offset pedestal_gap_mv [expr {$pedestal - $offset}]
    }
    lappend figures flag_spread_mv [waveform::spread $flag_charges]
    return [dict create rows $rows figures $figures]
}

proc peak_hold::report {result step} {
    puts "Hold less input in mV, with the b5 step of [format %.2f [expr {$step * 1e3}]] mV added while the group is lowered."
    puts "A pulse is taken against its input peak, a forced event against vin at each moment."
    puts "The flag charge is hold at the flag less hold at the input peak."
    puts [format "%-5s %-6s %8s %8s %8s %10s %8s %7s %8s %11s %10s %13s %11s" \
        event kind open_ns lower_ns stop_ns restore_ns peak_ns peak_V at_flag before_stop \
        after_stop after_restore flag_charge]
    foreach row [dict get $result rows] {
        if {[dict get $row kind] eq "pulse"} {
            set pulse [list [waveform::nanoseconds [dict get $row peak_time]] \
                [format %.4f [dict get $row input_peak]] [format %.3f [dict get $row at_flag]]]
            set charge [format %.3f [dict get $row flag_charge]]
        } else {
            set pulse {- - -}
            set charge -
        }
        puts [format "%-5s %-6s %8s %8s %8s %10s %8s %7s %8s %11.3f %10.3f %13.3f %11s" \
            [dict get $row number] [dict get $row kind] [waveform::nanoseconds [dict get $row open]] \
            [waveform::nanoseconds [dict get $row lower]] [waveform::nanoseconds [dict get $row stop]] \
            [waveform::nanoseconds [dict get $row restore]] {*}$pulse [dict get $row before_stop] \
            [dict get $row after_stop] [dict get $row after_restore] $charge]
    }
    foreach row [dict get $result rows] {
        if {[dict get $row kind] eq "pulse" && [dict get $row rising]} {
            puts "Pulse [dict get $row number]: vin still rises at the stop, so its true peak comes later."
        }
    }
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
