# Holder loop stability figures

source [file join [file dirname [info script]] waveform.tcl]

namespace eval stability {
    variable columns {frequency loop_db loop_phase}
}

# Read the deck's runs
# Returns a dict with sweep (its first and last frequency) and runs, a list
# of dicts with loop (charging or idle), run (the number in the data file's
# name), current (the pass device current, charging loop only) and level (the
# input level), in the file's order.
proc stability::runs {folder} {
    set path [file join $folder stability_runs.txt]
    set rows [waveform::read_rows $path]
    set sweep [waveform::rows_named $rows sweep $path 2]
    if {[llength $sweep] != 1} {
        error "results file $path must give the sweep once"
    }
    set runs {}
    foreach row [waveform::rows_named $rows run $path 3] {
        lassign $row run current level
        lappend runs [dict create loop charging run $run current $current level $level]
    }
    foreach row [waveform::rows_named $rows idle $path 2] {
        lassign $row run level
        lappend runs [dict create loop idle run $run level $level]
    }
    foreach run $runs {
        if {![string is digit -strict [dict get $run run]]} {
            error "results file $path: run [dict get $run run] is not a whole number"
        }
    }
    foreach loop {charging idle} {
        set count 0
        foreach run $runs {
            if {[dict get $run loop] eq $loop} {
                incr count
            }
        }
        if {$count == 0} {
            error "results file $path lists no $loop loop run"
        }
    }
    return [dict create sweep [lindex $sweep 0] runs $runs]
}

# Name a run in messages and in the printed figures
proc stability::title {run} {
    if {[dict get $run loop] eq "idle"} {
        return "idle loop, input at [dict get $run level] V"
    }
    return [format "pass device at %.4g uA, input at %s V" [expr {[dict get $run current] * 1e6}] [dict get $run level]]
}

# Check that a run covers the whole sweep
proc stability::expect_sweep {data sweep path} {
    set frequencies [dict get $data frequency]
    foreach frequency [list [lindex $frequencies 0] [lindex $frequencies end]] wanted $sweep end {first last} {
        if {abs($frequency - $wanted) > 1e-6 * $wanted} {
            error "data file $path: the $end frequency is [format %.6g $frequency] Hz, not [format %.6g $wanted] Hz"
        }
    }
}

# Gain at the lowest frequency, unity-gain frequency and phase margin
# The unity-gain frequency is the first fall of the gain through 0 dB.
proc stability::margins {data} {
    set frequencies [dict get $data frequency]
    set gain [dict get $data loop_db]
    set unity [waveform::first_crossing $frequencies $gain 0 fall]
    if {$unity eq ""} {
        error "the loop gain never falls through 0 dB"
    }
    set phase [waveform::value_at $frequencies [dict get $data loop_phase] $unity]
    return [dict create dc_gain_db [lindex $gain 0] unity_gain_mhz [expr {$unity / 1e6}] \
        phase_margin_deg [expr {180 + $phase}]]
}

proc stability::main {arguments} {
    waveform::options $arguments {}
    set folder [waveform::environment SIGNOFF_DIR]

    # measure every run, then print
    set table [runs $folder]
    set rows {}
    foreach run [dict get $table runs] {
        set path [file join $folder "stability_[dict get $run run].txt"]
        set data [waveform::read_data $path $stability::columns frequency]
        expect_sweep $data [dict get $table sweep] $path
        if {[catch {margins $data} result]} {
            error "[title $run]: $result"
        }
        lappend rows [dict merge $run $result]
    }
    foreach row $rows {
        puts [title $row]
        set prefix [expr {[dict get $row loop] eq "idle" ? "idle_" : ""}]
        foreach name {dc_gain_db unity_gain_mhz phase_margin_deg} {
            puts [format "%s%s = %.6g" $prefix $name [dict get $row $name]]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stability::main $argv} message]} {
        puts "stability: error: $message"
        exit 1
    }
}
