# Comparator figures

source [file join [file dirname [info script]] waveform.tcl]

namespace eval comparator {
    variable columns {time v(clk) v(outp) v(outn)}

    # A decision on the wrong output is printed as this, far above any
    # limit, so that the row fails with the run still readable.
    variable wrong 1e6
}

# Read the deck's trial table
# Returns a dict with supply and trials, each a dict with strobe, read,
# expect (1 when outp must win) and timed (1 for the small-overdrive trials).
proc comparator::table {folder} {
    set path [file join $folder comparator_trials.txt]
    set rows [waveform::read_rows $path]
    set supplies [waveform::rows_named $rows supply $path 1]
    if {[llength $supplies] != 1 || [lindex $supplies 0 0] <= 0} {
        error "results file $path must give a positive supply once"
    }
    set trials {}
    set previous -Inf
    foreach row [waveform::rows_named $rows trial $path 4] {
        lassign $row strobe read expect timed
        if {$strobe <= $previous || $read <= $strobe} {
            error "results file $path: trials out of order"
        }
        if {$expect ni {0 1} || $timed ni {0 1}} {
            error "results file $path: a trial must expect 0 or 1 and be timed 0 or 1"
        }
        set previous $read
        lappend trials [dict create strobe $strobe read $read expect $expect timed $timed]
    }
    if {[llength $trials] == 0} {
        error "results file $path lists no trial"
    }
    return [dict create supply [lindex $supplies 0 0] trials $trials]
}

# Decision time of each timed trial, from the clock edge to the winner
# Every trial's outputs are checked at its read time. A timed trial whose
# wrong output wins gives the wrong-decision figure, and so does every timed
# trial once a large-signal trial has decided wrongly.
proc comparator::decisions {data supply trials} {
    variable wrong
    set times [dict get $data time]
    set half [expr {$supply / 2.0}]

    # judge every trial at its read time
    set rights {}
    set large_wrong 0
    set number 0
    foreach trial $trials {
        incr number
        set read [dict get $trial read]
        set winner [expr {[dict get $trial expect] ? "v(outp)" : "v(outn)"}]
        set loser [expr {[dict get $trial expect] ? "v(outn)" : "v(outp)"}]
        set right [expr {[waveform::value_at $times [dict get $data $winner] $read] > $half
                         && [waveform::value_at $times [dict get $data $loser] $read] < $half}]
        lappend rights $right
        if {!$right} {
            puts "trial $number: wrong decision"
            if {![dict get $trial timed]} {
                set large_wrong 1
            }
        }
    }

    # time the timed trials from the clock edge to the winner
    set figures {}
    set number 0
    foreach trial $trials right $rights {
        incr number
        if {![dict get $trial timed]} {
            continue
        }
        if {$large_wrong || !$right} {
            lappend figures $wrong
            continue
        }
        set strobe [dict get $trial strobe]
        set read [dict get $trial read]
        set winner [expr {[dict get $trial expect] ? "v(outp)" : "v(outn)"}]
        set edge [waveform::first_crossing $times [dict get $data v(clk)] $half rise [expr {$strobe - 1e-9}] $read]
        if {$edge eq ""} {
            error "trial $number: no latch clock edge"
        }
        set decided [waveform::first_crossing $times [dict get $data $winner] $half rise $edge $read]
        if {$decided eq ""} {
            error "trial $number: $winner never rises after the clock edge"
        }
        lappend figures [expr {($decided - $edge) * 1e9}]
    }
    return $figures
}

proc comparator::main {} {
    variable columns
    set folder [waveform::environment SIGNOFF_DIR]
    set table [table $folder]
    set data [waveform::read_data [file join $folder comparator_waveforms.txt] $columns]
    foreach figure [decisions $data [dict get $table supply] [dict get $table trials]] {
        puts "decision_ns = $figure"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {comparator::main} message]} {
        puts "comparator: error: $message"
        exit 1
    }
}
