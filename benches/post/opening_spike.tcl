# Opening-spike figures: the dip on vin as the switch opens, then the
# holder's figures of benches/post/peak_hold.tcl on the same run

source [file join [file dirname [info script]] peak_hold.tcl]

namespace eval opening_spike {}

# Deepest dip of vin from 0.2 ns before each opening to 2 ns after it,
# against vin 0.5 ns before the opening, in mV
proc opening_spike::dips {data events} {
    set times [dict get $data time]
    set vin [dict get $data v(vin)]
    set dips {}
    foreach event $events {
        set open [dict get $event open]
        set before [waveform::value_at $times $vin [expr {$open - 0.5e-9}]]
        lassign [waveform::sample_extremes $times $vin [expr {$open - 0.2e-9}] [expr {$open + 2e-9}]] lowest
        lappend dips [expr {($lowest - $before) * 1e3}]
    }
    return $dips
}

proc opening_spike::main {arguments} {
    set options [waveform::options $arguments {pulses forced vref}]
    set step [peak_hold::group_step [dict get $options vref]]
    lassign [waveform::run_events $options] data events
    set dips [dips $data $events]
    set number 0
    foreach dip $dips {
        incr number
        puts "event $number: vin dips [format %.1f $dip] mV as the switch opens"
    }
    foreach dip $dips {
        puts "opening_dip_mv = [format %.2f $dip]"
    }

    # the holder's figures on the same data, as benches/post/peak_hold.tcl gives them
    peak_hold::report [peak_hold::measure $data $events [dict get $options pulses] $step] $step
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {opening_spike::main $argv} message]} {
        puts "opening_spike: error: $message"
        exit 1
    }
}
