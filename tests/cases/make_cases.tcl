# Synthetic holder waveforms

# levels in V, times in ns, b5 step at vref 0.8 V
set vdd 1.8
set step 0.025
set baseline 0.2
set columns {time v(vin) v(xdut.top) v(peak) v(xdut.park) v(xdut.track) v(xdut.dac5)}

# Start an empty waveform set
proc new_waveforms {} {
    global waveforms
    set waveforms [dict create vin {0.0 0.2} top {0.0 0.2} peak {} park {} track {} dac5 {}]
}

# Append breakpoints, times relative to start
proc add_points {name start points} {
    global waveforms
    foreach {time value} $points {
        dict lappend waveforms $name [expr {$start + $time}] $value
    }
}

# Append logic edges, times relative to start
proc add_edges {name start times} {
    global waveforms
    foreach time $times {
        dict lappend waveforms $name [expr {$start + $time}]
    }
}

# One pulse event
# The switch opens at start, the group is lowered lower ns later (0 for the
# same edge) and the input peaks at start + 50 ns. Hold, with the step added back, lies at_peak mV above
# the input peak at the peak, rises linearly to at_stop mV at the stop, stays
# there until the restore and lies restored mV above the peak once restored.
# The park edge kicks vin 2 mV above the peak just before the stop, and the
# switch closes at start + 200 ns, where vin kicks 0.1 V above the peak.
# A flag of "open" is raised 5 ns before the switch opens. An empty flag or
# lower, or park 0, leaves that edge out.
proc pulse_event {start amplitude settings} {
    global step baseline
    set at_peak 1.0
    set at_stop 3.0
    set stop 60
    set restore 80
    set flag 5
    set restored 3.5
    set lower 20
    set park 1
    dict with settings {}
    set peak [expr {$baseline + $amplitude}]
    set early [expr {$baseline + $amplitude * ($lower eq "" ? 20 : $lower) / 50.0}]
    set parked [expr {$peak + $at_stop / 1e3 - $step}]

    set falling [list [expr {$stop - 0.04}] [expr {$stop + 0.3}]]
    set falling [lmap time $falling {expr {$peak - $amplitude * ($time - 50) / 100.0}}]
    add_points vin $start [list 0 $baseline 50 $peak \
        [expr {$stop - 0.04}] [lindex $falling 0] [expr {$stop - 0.03}] [expr {$peak + 0.002}] \
        [expr {$stop + 0.3}] [lindex $falling 1] 150 $baseline 200.2 $baseline \
        200.5 [expr {$peak + 0.1}] 201 $baseline]
    set drop [expr {$lower eq "" ? 20 : $lower}]
    add_points top $start [list 0 $baseline $drop $early [expr {$drop + 0.1}] [expr {$early - $step}] \
        50 [expr {$peak + $at_peak / 1e3 - $step}] $stop $parked $restore $parked \
        [expr {$restore + 0.1}] [expr {$peak + $restored / 1e3}] \
        [expr {$restore + 20}] [expr {$peak + $restored / 1e3}] 200 $baseline]

    add_edges track $start {0 200}
    if {$lower ne ""} {
        add_edges dac5 $start [list $lower $restore [expr {$restore + 20}] [expr {$restore + 36}]]
    }
    if {$park} {
        add_edges park $start [list $stop 200]
    }
    if {$flag eq "open"} {
        add_edges peak $start {-5 200}
    } elseif {$flag ne ""} {
        add_edges peak $start [list [expr {50 + $flag}] 200]
    }
}

# One forced event on a falling tail
# The group is lowered on the edge that opens the switch. vin falls from
# 0.205 V to 0.203 V over 200 ns. Hold, with the step added back, holds
# 206.5 mV until the restore and 201.55 mV after it. The flag rises at
# start + 80 ns and must be ignored. The data ends at start + 200 ns.
proc forced_event {start {restore 140}} {
    add_points vin $start {-10 0.2 0 0.205 200 0.203}
    add_points top $start {-10 0.2 0 0.205 0.1 0.180 30 0.1815 140 0.1815
        140.1 0.20155 200 0.20155}
    add_edges track $start {0}
    if {$restore ne ""} {
        add_edges dac5 $start {0 140 157}
    } else {
        add_edges dac5 $start {0}
    }
    add_edges park $start {100}
    add_edges peak $start {80}
}

# Value of a breakpoint list at a time
proc level_at {points time} {
    set previous_time ""
    foreach {point_time value} $points {
        if {$time <= $point_time} {
            if {$previous_time eq "" || $point_time == $previous_time} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($time - $previous_time) / ($point_time - $previous_time)}]
        }
        set previous_time $point_time
        set previous_value $value
    }
    return $previous_value
}

# Breakpoints of a logic signal, each edge crossing vdd/2 at its time
proc logic_points {high edges} {
    global vdd
    set level [expr {$high ? $vdd : 0.0}]
    set points [list 0.0 $level]
    foreach time $edges {
        set next [expr {$level > 0 ? 0.0 : $vdd}]
        lappend points [expr {$time - 0.05}] $level [expr {$time + 0.05}] $next
        set level $next
    }
    return $points
}

# Write the waveform set as wrdata does
# Every signal is piecewise linear and the file holds exactly its
# breakpoints, so the post scripts' linear interpolation reproduces it and
# every figure has an exact answer (listed in tests/post).
# Columns named in dropped are left out. Each entry of edits (row, column,
# text) replaces one field, and the text "drop" removes it.
proc write_case {folder name end {dropped {}} {edits {}}} {
    global waveforms columns
    set signals [dict create \
        v(vin) [dict get $waveforms vin] \
        v(xdut.top) [dict get $waveforms top] \
        v(peak) [logic_points 0 [dict get $waveforms peak]] \
        v(xdut.park) [logic_points 0 [dict get $waveforms park]] \
        v(xdut.track) [logic_points 1 [dict get $waveforms track]] \
        v(xdut.dac5) [logic_points 1 [dict get $waveforms dac5]]]

    # every breakpoint of every signal up to the end
    set times {}
    dict for {signal points} $signals {
        foreach {time value} $points {
            if {$time <= $end} {
                lappend times $time
            }
        }
    }
    lappend times $end
    set times [lsort -real -unique $times]

    set kept {}
    foreach column $columns {
        if {$column ni $dropped} {
            lappend kept $column
        }
    }
    set lines [list "# Generated by tests/cases/make_cases.tcl (case $name), do not edit"]
    lappend lines " [join [lmap column $kept {format %-17s $column}] {}]"
    set row 0
    foreach time $times {
        set fields {}
        foreach column $kept {
            if {$column eq "time"} {
                set value [expr {$time * 1e-9}]
            } else {
                set value [level_at [dict get $signals $column] $time]
            }
            lappend fields [format %.10e $value]
        }
        foreach {edit_row edit_column text} $edits {
            if {$edit_row == $row} {
                lset fields $edit_column $text
            }
        }
        set fields [lsearch -all -inline -not -exact $fields drop]
        lappend lines " [join [lmap field $fields {format %-17s $field}] {}]"
        incr row
    }

    file mkdir [file join $folder $name]
    set channel [open [file join $folder $name holder_waveforms.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts "wrote $name ([llength $times] rows)"
}

set pulse_one {amplitude 0.3 settings {}}
set pulse_two {amplitude 0.2 settings {at_peak 1.2 at_stop 1.8 stop 65 restore 90 flag 2.5 restored 1.5 lower 0}}

# A pulse's settings with one changed
proc changed {pulse name value} {
    dict set pulse settings $name $value
    return $pulse
}

# Build one case from two pulses and a forced event
proc holder_case {first second {forced_restore 140}} {
    new_waveforms
    pulse_event 100 [dict get $first amplitude] [dict get $first settings]
    pulse_event 600 [dict get $second amplitude] [dict get $second settings]
    forced_event 1000 $forced_restore
}

# write next to this script, or to a given folder
set folder [file dirname [info script]]
if {$argc > 0} {
    set folder [lindex $argv 0]
}

# known answers, both pulse orders
holder_case $pulse_one $pulse_two
write_case $folder holder 1200
holder_case $pulse_two $pulse_one
write_case $folder holder_reversed 1200

# flag already high as the switch opens
holder_case [changed $pulse_one flag open] $pulse_two
write_case $folder flag_at_open 1200

# missing edges
holder_case $pulse_one [changed $pulse_two park 0]
write_case $folder no_stop 1200
holder_case $pulse_one $pulse_two {}
write_case $folder no_restore 1200
holder_case $pulse_one [changed $pulse_two flag {}]
write_case $folder no_flag 1200
holder_case [changed $pulse_one lower {}] $pulse_two
write_case $folder no_lower 1200

# data ending before the forced event's restored level is read
holder_case $pulse_one $pulse_two
write_case $folder cut_short 1142

# broken files
holder_case $pulse_one $pulse_two
write_case $folder missing_column 1200 {v(xdut.dac5)}
write_case $folder garbled_field 1200 {} {20 3 1.80e+00x}
write_case $folder short_row 1200 {} {20 6 drop}
write_case $folder nan_value 1200 {} {20 2 nan}
write_case $folder time_back 1200 {} {20 0 1.0000000000e-09}
