# Peak and trigger comparator figures

source [file join [file dirname [info script]] waveform.tcl]

namespace eval peak_comparator_check {
    variable columns {time v(vdd) v(peak) v(trig) v(held) v(above) v(guard) i(vsuppk) i(vhsense)}

    # Charge into hold is taken from 1 ns before each flat track edge to
    # 10 ns after it.
    variable charge_window {1e-9 10e-9}
}

# Read the deck's edge table
# Returns a dict with pulses (start, track fall and track rise of each),
# statics (track fall and rise on each slow ramp), lifted and baseline (track
# fall and rise of the ramps after storage at the baseline), ramp (start and
# top of the trigger ramp) and guard (the guard time around each track edge).
proc peak_comparator_check::edges {folder} {
    set path [file join $folder peak_comparator_edges.txt]
    set rows [waveform::read_rows $path]
    set pulses [waveform::rows_named $rows pulse $path 3]
    set statics [waveform::rows_named $rows static $path 2]
    set lifted [waveform::rows_named $rows lifted $path 2]
    set baseline [waveform::rows_named $rows baseline $path 2]
    set ramp [waveform::rows_named $rows ramp $path 2]
    set guard [waveform::rows_named $rows guard $path 1]
    if {[llength $pulses] != 2 || [llength $statics] != 2 || [llength $lifted] != 1 || [llength $baseline] != 1
        || [llength $ramp] != 1 || [llength $guard] != 1} {
        error "results file $path must give two pulses, two statics, one lifted, one baseline, one ramp and one guard"
    }
    return [dict create pulses $pulses statics $statics lifted [lindex $lifted 0] baseline [lindex $baseline 0] \
        ramp [lindex $ramp 0] guard [lindex $guard 0 0]]
}

# Rising flag edges, all of them and those inside the guard windows
# A flag edge is a sample above vdd/2 after one below. It counts as false
# when the guard is high at that sample.
proc peak_comparator_check::flag_edges {data half} {
    set total 0
    set false 0
    set previous ""
    foreach level [dict get $data v(peak)] guard [dict get $data v(guard)] {
        set high [expr {$level > $half}]
        if {$previous ne "" && $high && !$previous} {
            incr total
            if {$guard > 0.5} {
                incr false
            }
        }
        set previous $high
    }
    return [list $total $false]
}

# First crossing in a window, which must exist
proc peak_comparator_check::edge {data column threshold direction from to what} {
    set time [waveform::first_crossing [dict get $data time] [dict get $data $column] $threshold $direction $from $to]
    if {$time eq ""} {
        error "$what: no crossing from [waveform::nanoseconds $from] ns to [waveform::nanoseconds $to] ns"
    }
    return $time
}

# Measure the comparators
# Returns a dict with flag_count and figures (name and value pairs in print
# order). Flags are searched between the guard windows around the track
# edges, and trigger edges from each pulse's start to its track rise.
proc peak_comparator_check::measure {data table} {
    variable charge_window
    set times [dict get $data time]
    set held [dict get $data v(held)]
    set half [expr {[lindex [dict get $data v(vdd)] 0] / 2.0}]
    set guard [dict get $table guard]

    # static threshold on the slow ramps
    set statics {}
    set number 0
    foreach static [dict get $table statics] {
        incr number
        lassign $static fall rise
        set flag [edge $data v(peak) $half rise [expr {$fall + $guard}] [expr {$rise - $guard}] \
            "static ramp $number flag"]
        lappend statics [waveform::value_at $times $held $flag]
    }

    # thresholds after storage at the baseline, read at 0.7 V and at 0.2 V
    set stored {}
    foreach name {lifted baseline} {
        lassign [dict get $table $name] fall rise
        set flag [edge $data v(peak) $half rise [expr {$fall + $guard}] [expr {$rise - $guard}] "$name ramp flag"]
        lappend stored [expr {[waveform::value_at $times $held $flag] * 1e3}]
    }
    lassign $stored lifted baseline

    # flag on the two pulse tails against the static thresholds
    set thresholds {}
    set delays {}
    foreach pulse [dict get $table pulses] static $statics number {1 2} {
        lassign $pulse start fall rise
        set from [expr {$fall + $guard}]
        set to [expr {$rise - $guard}]
        set flag [edge $data v(peak) $half rise $from $to "pulse $number flag"]
        set crossing [edge $data v(held) $static rise $from $to "pulse $number static threshold"]
        lappend thresholds [expr {[waveform::value_at $times $held $flag] * 1e3}]
        lappend delays [expr {($flag - $crossing) * 1e9}]
    }

    # flag edges inside the guard windows
    lassign [flag_edges $data $half] flag_count false_flags

    # charge into hold on the flat track edges
    lassign $charge_window before after
    set charges {}
    foreach static [dict get $table statics] {
        set fall [lindex $static 0]
        set charge [waveform::integral $times [dict get $data i(vhsense)] [expr {$fall - $before}] [expr {$fall + $after}]]
        lappend charges [expr {-$charge * 1e15}]
    }

    # comparator supply current over the run, bias input included
    set start [lindex $times 0]
    set end [lindex $times end]
    set supply [expr {-[waveform::integral $times [dict get $data i(vsuppk)] $start $end] / ($end - $start) * 1e6}]

    # trigger on the two leading edges
    set trigger_delays {}
    foreach pulse [dict get $table pulses] number {1 2} {
        lassign $pulse start fall rise
        set above [edge $data v(above) 0 rise $start $rise "pulse $number input above the trigger level"]
        set trigger [edge $data v(trig) $half rise $start $rise "pulse $number trigger"]
        lappend trigger_delays [expr {($trigger - $above) * 1e9}]
    }

    # trigger hysteresis on the slow ramp
    lassign [dict get $table ramp] ramp_start ramp_top
    set first_static [lindex [dict get $table statics] 0 0]
    set up [edge $data v(trig) $half rise $ramp_start $ramp_top "ramp trigger rise"]
    set down [edge $data v(trig) $half fall $ramp_top $first_static "ramp trigger fall"]
    set above [dict get $data v(above)]
    set hysteresis [expr {([waveform::value_at $times $above $up] - [waveform::value_at $times $above $down]) * 1e3}]

    set figures {}
    foreach value $statics {
        lappend figures static_threshold_mv [expr {$value * 1e3}]
    }
    foreach value $thresholds {
        lappend figures threshold_mv $value
    }
    lappend figures lifted_threshold_mv $lifted baseline_threshold_mv $baseline
    lappend figures threshold_shift_mv [expr {$lifted - $baseline}]
    foreach value $delays {
        lappend figures flag_delay_ns $value
    }
    lappend figures false_flags $false_flags
    foreach value $charges {
        lappend figures hold_charge_fc $value
    }
    lappend figures peak_supply_ua $supply
    foreach value $trigger_delays {
        lappend figures trig_delay_ns $value
    }
    lappend figures trig_hysteresis_mv $hysteresis
    return [dict create flag_count $flag_count figures $figures]
}

proc peak_comparator_check::report {result} {
    puts "flag edges in total: [dict get $result flag_count]"
    waveform::print_figures [dict get $result figures]
}

proc peak_comparator_check::main {arguments} {
    waveform::options $arguments {}
    set folder [waveform::environment SIGNOFF_DIR]

    # read the run, measure and print
    set table [edges $folder]
    set data [waveform::read_data [file join $folder peak_comparator_waveforms.txt] $peak_comparator_check::columns]
    report [measure $data $table]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {peak_comparator_check::main $argv} message]} {
        puts "peak_comparator_check: error: $message"
        exit 1
    }
}
