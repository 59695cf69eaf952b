# Re-arm figures

source [file join [file dirname [info script]] convert.tcl]

namespace eval rearm {
    variable columns {time v(ready) v(peak) v(xdut.track) v(code9) v(code8) v(code7)
        v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)}
}

# Flag at the re-arm and both codes
# The switch closes first as the run starts and then as the first event
# re-arms, so the flag is read before the second rise of track.
proc rearm::measure {table data} {
    set supply [dict get $table supply]
    set half [expr {$supply / 2.0}]
    set times [dict get $data time]

    # find the re-arm and the codes
    set closings [waveform::crossings $times [dict get $data v(xdut.track)] $half rise]
    if {[llength $closings] < 2} {
        error "no re-arm ([llength $closings] rising edges of track)"
    }
    set rearm [lindex $closings 1]
    set readies [waveform::crossings $times [dict get $data v(ready)] $half rise]
    if {[llength $readies] < 2} {
        error "fewer than two codes ([llength $readies] rising edges of ready)"
    }

    # read the flag and the codes
    set flag [waveform::value_at $times [dict get $data v(peak)] [expr {$rearm - $waveform::edge_margin}]]
    set codes {}
    foreach ready [lrange $readies 0 1] {
        lappend codes [convert::code_at $data $supply [expr {$ready + $convert::code_delay}]]
    }
    set second_ready [expr {([lindex $readies 1] - [dict get $table second_start]) * 1e9}]

    set lines [list "re-arm at [waveform::nanoseconds $rearm] ns" \
        "ready at [waveform::nanoseconds [lindex $readies 0]] ns and [waveform::nanoseconds [lindex $readies 1]] ns"]
    set figures [list flag_before_rearm_v $flag first_code [lindex $codes 0] \
        second_code [lindex $codes 1] second_ready_ns $second_ready]
    return [list $lines $figures]
}

proc rearm::main {} {
    variable columns
    set folder [waveform::environment SIGNOFF_DIR]
    set path [file join $folder rearm_events.txt]
    set table [waveform::table_values $path {supply second_start stop_time}]
    if {[dict get $table supply] <= 0} {
        error "results file $path gives a supply of [dict get $table supply] V"
    }
    set data [waveform::read_data [file join $folder rearm_waveforms.txt] $columns]
    waveform::expect_end $data [dict get $table stop_time]

    lassign [measure $table $data] lines figures
    foreach line $lines {
        puts $line
    }
    waveform::print_figures $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rearm::main} message]} {
        puts "rearm: error: $message"
        exit 1
    }
}
