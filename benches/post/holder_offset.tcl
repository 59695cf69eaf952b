# Holder offset figures

source [file join [file dirname [info script]] waveform.tcl]

namespace eval holder_offset {
    variable levels {v(hold) v(vin) v(xhold.stop) v(xhold.cross) v(xhold.anode)}
}

# Read the operating points that the deck printed
# A point line (input level and drawn current) is followed by one
# "name = value" line for each level. Returns the supply and a list of
# dicts with input, current and the levels by name.
proc holder_offset::read_points {path} {
    variable levels
    if {![file exists $path]} {
        error "no results file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set supply ""
    set points {}
    set point ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        set where "results file $path, line $number"
        switch -regexp -matchvar match -- [string trim $line] {
            {^supply\s+(\S+)$} {
                set supply [lindex $match 1]
                set values [list $supply]
            }
            {^point\s+(\S+)\s+(\S+)$} {
                if {$point ne ""} {
                    lappend points $point
                }
                set values [lrange $match 1 2]
                set point [dict create input [lindex $match 1] current [lindex $match 2] levels {}]
            }
            {^(\S+)\s*=\s*(\S+)$} {
                lassign [lrange $match 1 2] name value
                if {$point eq ""} {
                    error "$where: '$name' comes before any point"
                }
                if {$name ni $levels || [dict exists $point levels $name]} {
                    error "$where: unexpected or repeated level '$name'"
                }
                set values [list $value]
                dict set point levels $name $value
            }
            default {
                error "$where: cannot read '[string trim $line]'"
            }
        }
        foreach value $values {
            if {![regexp $waveform::number $value]} {
                error "$where: '$value' is not a number"
            }
        }
    }
    if {$point ne ""} {
        lappend points $point
    }

    # every point complete
    if {$supply eq "" || $supply <= 0} {
        error "results file $path must give a positive supply"
    }
    set number 0
    foreach point $points {
        incr number
        foreach name $levels {
            if {![dict exists $point levels $name]} {
                error "results file $path: point $number has no $name"
            }
        }
    }
    return [list $supply $points]
}

# Offset of each point
# A point whose output stage has stopped has no loop, so it voids the run.
proc holder_offset::measure {supply points} {
    set half [expr {$supply / 2.0}]
    set lines {}
    set stopped 0
    foreach point $points {
        set levels [dict get $point levels]
        if {[dict get $levels v(xhold.stop)] > $half} {
            incr stopped
        }
        set offset [expr {([dict get $levels v(hold)] - [dict get $levels v(vin)]) * 1e3}]
        set pass [expr {[dict get $levels v(xhold.anode)] - [dict get $levels v(hold)]}]
        lappend lines [format "vin %.6g V, %.6g A drawn from hold" [dict get $point input] [dict get $point current]] \
            [format "offset_mv = %.6g" $offset] \
            [format "detector output %.6g V, stop %.6g V, pass device %.6g V" \
                [dict get $levels v(xhold.cross)] [dict get $levels v(xhold.stop)] $pass]
    }
    if {$stopped} {
        error "$stopped operating points with the output stage stopped"
    }
    return $lines
}

proc holder_offset::main {arguments} {
    set options [waveform::options $arguments {points}]
    set folder [waveform::environment SIGNOFF_DIR]
    lassign [read_points [file join $folder holder_offset_points.txt]] supply points
    if {[llength $points] != [dict get $options points]} {
        error "found [llength $points] operating points where the deck runs [dict get $options points]"
    }
    foreach line [measure $supply $points] {
        puts $line
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {holder_offset::main $argv} message]} {
        puts "holder_offset: error: $message"
        exit 1
    }
}
