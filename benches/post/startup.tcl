# Bias start-up figures

source [file join [file dirname [info script]] waveform.tcl]

namespace eval startup {
    variable columns {time i(vsensefast) i(vsenseslow) i(vfast)}
    variable sense {fast i(vsensefast) slow i(vsenseslow)}

    # ib_holder counts as started between these currents.
    variable started {2.5e-6 10e-6}

    # Settling ends at the last crossing of 95 % or 105 % of the final value.
    variable band 0.05
}

# Read the deck's ramp table
# Returns a dict with fast and slow (the time each ramp's settling counts
# from) and final (the window over which final currents are averaged, which
# ends with the run).
proc startup::ramps {folder} {
    set path [file join $folder startup_ramps.txt]
    set rows [waveform::read_rows $path]
    set ramps [dict create]
    foreach {name count} {fast 1 slow 1 final 2} {
        set found [waveform::rows_named $rows $name $path $count]
        if {[llength $found] != 1} {
            error "results file $path must give $name once"
        }
        dict set ramps $name [expr {$count == 1 ? [lindex $found 0 0] : [lindex $found 0]}]
    }
    lassign [dict get $ramps final] start stop
    if {$stop <= $start} {
        error "results file $path gives an empty final window"
    }
    return $ramps
}

# Average over the final window
proc startup::final {data column ramps} {
    lassign [dict get $ramps final] start stop
    set times [dict get $data time]
    if {[lindex $times end] < $stop} {
        error "the data ends at [format %.4g [expr {[lindex $times end] * 1e6}]] us, before the run's end at [format %.4g [expr {$stop * 1e6}]] us"
    }
    return [expr {[waveform::integral $times [dict get $data $column] $start $stop] / ($stop - $start)}]
}

# Settling of one ramp in us from its start
# Returns a dict with final (the current in A) and settle.
proc startup::settling {data name ramps} {
    variable sense
    variable started
    variable band
    set times [dict get $data time]
    set current [dict get $data [dict get $sense $name]]
    set final [final $data [dict get $sense $name] $ramps]
    lassign $started low high
    if {$final <= $low || $final >= $high} {
        error "$name ramp: bias did not start (ib_holder [format %.4g [expr {$final * 1e6}]] uA at the end)"
    }
    set below [waveform::last_crossing $times $current [expr {(1 - $band) * $final}] cross]
    if {$below eq ""} {
        error "$name ramp: ib_holder never reached [expr {round((1 - $band) * 100)}] % of its final value"
    }
    set above [waveform::last_crossing $times $current [expr {(1 + $band) * $final}] cross]
    set last [expr {$above ne "" && $above > $below ? $above : $below}]
    set settle [expr {max(($last - [dict get $ramps $name]) * 1e6, 0.0)}]
    return [dict create final $final settle $settle]
}

# Measure both ramps and the bias block's own current
# Returns a dict with fast and slow (from settling) and figures.
proc startup::measure {data ramps} {
    set result [dict create]
    set figures {}
    foreach name {fast slow} {
        set ramp [settling $data $name $ramps]
        dict set result $name $ramp
        lappend figures settle_us [dict get $ramp settle]
    }
    set own [expr {-[final $data i(vfast) $ramps]}]
    dict set result own $own
    lappend figures ib_holder_ua [expr {[dict get $result fast final] * 1e6}] bias_current_ua [expr {$own * 1e6}]
    dict set result figures $figures
    return $result
}

proc startup::report {result} {
    puts [format "startup: ib_holder final %.6g uA (fast ramp), %.6g uA (slow ramp), bias own current %.6g uA" \
        [expr {[dict get $result fast final] * 1e6}] [expr {[dict get $result slow final] * 1e6}] \
        [expr {[dict get $result own] * 1e6}]]
    waveform::print_figures [dict get $result figures]
}

proc startup::main {arguments} {
    waveform::options $arguments {}
    set folder [waveform::environment SIGNOFF_DIR]

    # read the run, measure and print
    set ramps [ramps $folder]
    set data [waveform::read_data [file join $folder startup_currents.txt] $startup::columns]
    report [measure $data $ramps]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {startup::main $argv} message]} {
        puts "startup: error: $message"
        exit 1
    }
}
