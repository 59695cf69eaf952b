# Over-range figures

source [file join [file dirname [info script]] late_pulse.tcl]

namespace eval over_range {
    variable columns [concat $late_pulse::columns v(xdut.top)]
}

# Codes of the run and the top plate's highest sample
proc over_range::measure {table data} {
    lassign [late_pulse::measure $table $data] lines figures
    set highest [waveform::largest [dict get $data v(xdut.top)]]
    set position [lsearch -exact $figures last_ready_ns]
    return [list $lines [linsert $figures $position top_plate_max_v $highest]]
}

proc over_range::main {} {
    variable columns
    set folder [waveform::environment SIGNOFF_DIR]
    lassign [late_pulse::read_run $folder over_range $columns] table data
    late_pulse::report {*}[measure $table $data]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {over_range::main} message]} {
        puts "over_range: error: $message"
        exit 1
    }
}
