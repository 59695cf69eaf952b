# Figures of the converter with a forced holder offset

source [file join [file dirname [info script]] convert.tcl]

namespace eval holder_offset_case {
    variable columns {time v(vin) v(xdut.top) v(xdut.track) v(xdut.dac5)}

    # top minus vin after the forced event's opening
    variable delays {0.5e-9 1e-9 2e-9 3e-9 5e-9}
    variable injection_delay 2e-9

    # The b5 step is read from just before the restore to this long after it.
    variable step_settle 3e-9
}

# Switch injection on the forced event
# The b5 group drops as the switch opens, so top minus vin just after the
# opening holds both. The group's own step is read where it is restored at
# the start of the search, with the switch open and the holder parked, and
# is added back. Returns the printed lines and the injection in mV.
proc holder_offset_case::injection {data supply open} {
    variable delays
    variable injection_delay
    variable step_settle
    set times [dict get $data time]
    set top [dict get $data v(xdut.top)]
    set vin [dict get $data v(vin)]
    set restore [waveform::first_crossing $times [dict get $data v(xdut.dac5)] [expr {$supply / 2.0}] rise $open]
    if {$restore eq ""} {
        error "forced event: no b5 restore after the switch opens"
    }
    set before [waveform::value_at $times $top [expr {$restore - $waveform::edge_margin}]]
    set after [waveform::value_at $times $top [expr {$restore + $step_settle}]]
    set step [expr {($after - $before) * 1e3}]

    # top minus vin after the opening
    set lines {}
    foreach delay $delays {
        set time [expr {$open + $delay}]
        set difference [expr {([waveform::value_at $times $top $time] - [waveform::value_at $times $vin $time]) * 1e3}]
        lappend lines [format "top minus vin %g ns after the opening: %.6g mV" [expr {$delay * 1e9}] $difference]
    }
    set time [expr {$open + $injection_delay}]
    set injected [expr {([waveform::value_at $times $top $time] - [waveform::value_at $times $vin $time]) * 1e3 + $step}]
    lappend lines [format "b5 step at the restore: %.6g mV" $step]
    return [list $lines $injected]
}

# Codes, code errors and gain against the nominal amplitudes
# Each code is named after its event's height in mV, the forced one code_zero.
proc holder_offset_case::codes {events supply vref} {
    set figures {}
    foreach event $events {
        set amplitude [dict get $event amplitude]
        set name [expr {$amplitude == 0 ? "code_zero" : [format "code_%.0f" [expr {$amplitude * 1e3}]]}]
        lappend figures $name [dict get $event code]
    }
    foreach {name value} [dict get [convert::measure $events $supply $vref] figures] {
        if {$name in {code_error_lsb gain_error_pct}} {
            lappend figures $name $value
        }
    }
    return $figures
}

proc holder_offset_case::main {arguments} {
    variable columns
    set options [waveform::options $arguments {vref}]
    if {[dict get $options vref] <= 0} {
        error "option -vref must be positive"
    }
    set folder [waveform::environment SIGNOFF_DIR]
    set path [file join $folder convert_events.txt]
    set supply [dict get [convert::table $folder] supply]
    set offset [dict get [waveform::table_values $path {offset}] offset]

    # find the events and the forced one's opening
    set events [convert::events $folder]
    foreach event $events {
        if {[dict get $event amplitude] == 0} {
            set open [dict get $event trigger]
        }
    }
    set data [waveform::read_data [file join $folder convert_waveforms.txt] $columns]
    lassign [injection $data $supply $open] lines injected
    set figures [codes $events $supply [dict get $options vref]]

    puts [format "%.6g mV in series with the holder input" [expr {$offset * 1e3}]]
    foreach event $events {
        puts [format "event %d: code %.6g" [dict get $event number] [dict get $event code]]
    }
    foreach line $lines {
        puts $line
    }
    puts [format "injection_mv = %.6g" $injected]
    waveform::print_figures $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {holder_offset_case::main $argv} message]} {
        puts "holder_offset_case: error: $message"
        exit 1
    }
}
