# Peak flag delay

source [file join [file dirname [info script]] waveform.tcl]

namespace eval peak_flag {}

# Measure the flag of every pulse
# The deck runs its pulses first. Returns a list of dicts, one for each pulse.
proc peak_flag::measure {data events pulses} {
    set rows {}
    set number 0
    foreach event [lrange $events 0 [expr {$pulses - 1}]] {
        incr number
        lassign [waveform::input_peak $data $event] input_peak peak_time
        set delay [expr {([dict get $event flag] - $peak_time) * 1e9}]
        lappend rows [dict merge $event [dict create number $number input_peak $input_peak \
            peak_time $peak_time delay $delay]]
    }
    return $rows
}

proc peak_flag::report {rows} {
    puts "Raw flag against the source's peak"
    puts [format "%-5s %9s %8s %9s %9s %9s" pulse open_ns peak_V peak_ns flag_ns delay_ns]
    foreach row $rows {
        puts [format "%-5s %9s %8.4f %9s %9s %9.3f" [dict get $row number] \
            [waveform::nanoseconds [dict get $row open]] [dict get $row input_peak] \
            [waveform::nanoseconds [dict get $row peak_time]] [waveform::nanoseconds [dict get $row flag]] \
            [dict get $row delay]]
    }
    foreach row $rows {
        puts [format "delay_ns = %.4f" [dict get $row delay]]
    }
}

proc peak_flag::main {arguments} {
    set options [waveform::options $arguments {pulses forced}]

    # read the run and find its events
    lassign [waveform::run_events $options] data events

    # measure and print
    report [measure $data $events [dict get $options pulses]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {peak_flag::main $argv} message]} {
        puts "peak_flag: error: $message"
        exit 1
    }
}
