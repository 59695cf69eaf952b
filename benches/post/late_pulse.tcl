# Late pulse figures

source [file join [file dirname [info script]] convert.tcl]

namespace eval late_pulse {
    variable columns {time v(ready) v(code9) v(code8) v(code7) v(code6) v(code5)
        v(code4) v(code3) v(code2) v(code1) v(code0)}
}

# Read the table and waveforms that a pulse deck wrote
# Returns the table (supply, last_start and stop_time) and the data.
proc late_pulse::read_run {folder name columns} {
    set path [file join $folder ${name}_events.txt]
    set table [waveform::table_values $path {supply last_start stop_time}]
    if {[dict get $table supply] <= 0} {
        error "results file $path gives a supply of [dict get $table supply] V"
    }
    set data [waveform::read_data [file join $folder ${name}_waveforms.txt] $columns]
    waveform::expect_end $data [dict get $table stop_time]
    return [list $table $data]
}

# Codes of the run
# The first code is the first pulse's and the second the last pulse's, so
# the pulse that arrives during a conversion must give no code of its own.
# Returns the printed lines and the figures, as name and value pairs.
proc late_pulse::measure {table data} {
    set supply [dict get $table supply]
    set times [dict get $data time]
    set readies [waveform::crossings $times [dict get $data v(ready)] [expr {$supply / 2.0}] rise]
    if {[llength $readies] < 2} {
        error "fewer than two codes ([llength $readies] rising edges of ready)"
    }

    # read every code after its ready edge
    set lines {}
    set codes {}
    set number 0
    foreach ready $readies {
        incr number
        set code [convert::code_at $data $supply [expr {$ready + $convert::code_delay}]]
        lappend codes $code
        lappend lines [format "code %d: %.6g, ready at %s ns" $number $code [waveform::nanoseconds $ready]]
    }

    set last_ready [expr {([lindex $readies 1] - [dict get $table last_start]) * 1e9}]
    set figures [list codes_out [llength $readies] first_code [lindex $codes 0] \
        last_code [lindex $codes 1] last_ready_ns $last_ready]
    return [list $lines $figures]
}

proc late_pulse::report {lines figures} {
    foreach line $lines {
        puts $line
    }
    waveform::print_figures $figures
}

proc late_pulse::main {} {
    variable columns
    set folder [waveform::environment SIGNOFF_DIR]
    lassign [read_run $folder late_pulse $columns] table data
    report {*}[measure $table $data]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {late_pulse::main} message]} {
        puts "late_pulse: error: $message"
        exit 1
    }
}
