# Synthetic holder waveforms

# levels in V, times in ns, b5 step at vref 0.8 V
set vdd 1.8
set step 0.025
set baseline 0.2
set columns {time v(pulse_source) v(vin) v(xdut.top) v(peak) v(xdut.park) v(xdut.track)
    v(xdut.dac5) v(xdut.xholder.stop)}

# Start an empty waveform set
proc new_waveforms {} {
    global waveforms
    set waveforms [dict create source {0.0 0.2} vin {0.0 0.2} top {0.0 0.2} peak {} park {} \
        track {} dac5 {} stop {}]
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
# same edge) and the source peaks at start + 50 ns, rising and falling
# linearly from and to the baseline at start + 150 ns. Hold follows 3 mV
# below vin until the group is lowered. Hold, with the step added back,
# lies at_peak mV above the source's peak at the peak, rises linearly to
# at_stop mV at the park edge (stop), stays there until the restore and lies
# restored mV above the peak once restored. The holder's stop rises at trip.
# vin is the source with two kicks: the park edge lifts it 2 mV above the
# peak just before the park edge, and the switch closes at start + 200 ns,
# where vin jumps 0.1 V above the peak. A flag of "open" is raised 5 ns
# before the switch opens. An empty flag, lower or trip, or park 0, leaves
# that edge out. A park edge before the peak skips hold's point at the peak.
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
    set trip 58.5
    dict with settings {}
    set peak [expr {$baseline + $amplitude}]
    set source [list 0 $baseline 50 $peak 150 $baseline]
    set early [expr {[level_at $source [expr {$lower eq "" ? 20 : $lower}]] - 0.003}]
    set parked [expr {$peak + $at_stop / 1e3 - $step}]

    add_points source $start $source
    set kick [list [expr {$stop - 0.04}] [level_at $source [expr {$stop - 0.04}]] \
        [expr {$stop - 0.03}] [expr {$peak + 0.002}] \
        [expr {$stop + 0.3}] [level_at $source [expr {$stop + 0.3}]]]
    set vin {}
    foreach {time value} [lsort -real -stride 2 -index 0 [concat [lrange $source 0 3] $kick]] {
        lappend vin $time $value
    }
    add_points vin $start [concat $vin 150 $baseline 200.2 $baseline 200.5 [expr {$peak + 0.1}] \
        201 $baseline]
    set drop [expr {$lower eq "" ? 20 : $lower}]
    set top [list 0 [expr {$baseline - 0.003}] $drop $early [expr {$drop + 0.1}] [expr {$early - $step}]]
    if {$stop > 50} {
        lappend top 50 [expr {$peak + $at_peak / 1e3 - $step}]
    }
    add_points top $start [concat $top $stop $parked $restore $parked \
        [expr {$restore + 0.1}] [expr {$peak + $restored / 1e3}] \
        [expr {$restore + 20}] [expr {$peak + $restored / 1e3}] 200 $baseline]

    add_edges track $start {0 200}
    if {$trip ne ""} {
        add_edges stop $start [list $trip 200]
    }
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
# The group is lowered on the edge that opens the switch. vin and the
# source fall from 0.205 V to 0.203 V over 200 ns. Hold lies 0.5 mV below
# vin at start + 30 ns and 0.5 mV above it at start + 50 ns, so it passes vin
# at start + 40 ns, and then holds 205 mV until the restore and 201.55 mV
# after it. The holder's stop rises at start + 42.5 ns. The flag rises at
# start + 80 ns and must be ignored. The data ends at start + 200 ns.
proc forced_event {start {restore 140}} {
    add_points source $start {-10 0.2 0 0.205 200 0.203}
    add_points vin $start {-10 0.2 0 0.205 200 0.203}
    add_points top $start {-10 0.2 0 0.202 0.1 0.180 30 0.2042 50 0.2050 140 0.2050
        140.1 0.20155 200 0.20155}
    add_edges track $start {0}
    add_edges stop $start {42.5}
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
        v(pulse_source) [dict get $waveforms source] \
        v(vin) [dict get $waveforms vin] \
        v(xdut.top) [dict get $waveforms top] \
        v(peak) [logic_points 0 [dict get $waveforms peak]] \
        v(xdut.park) [logic_points 0 [dict get $waveforms park]] \
        v(xdut.track) [logic_points 1 [dict get $waveforms track]] \
        v(xdut.dac5) [logic_points 1 [dict get $waveforms dac5]] \
        v(xdut.xholder.stop) [logic_points 0 [dict get $waveforms stop]]]
    write_table $folder $name holder_waveforms.txt $signals $columns $end $dropped $edits
}

# Write signals, each a breakpoint list in ns (in Hz for a frequency
# scale), as a wrdata file
proc write_table {folder name file signals columns end dropped edits} {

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
    lappend lines " [join [lmap column $kept {format "%-16s " $column}] {}]"
    set row 0
    foreach time $times {
        set fields {}
        foreach column $kept {
            if {$column eq "time"} {
                set value [expr {$time * 1e-9}]
            } elseif {$column eq "frequency"} {
                set value $time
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
        lappend lines " [join [lmap field $fields {format %-16s $field}] { }] "
        incr row
    }

    file mkdir [file join $folder $name]
    set channel [open [file join $folder $name $file] w]
    puts $channel [join $lines \n]
    close $channel
    puts "wrote $name/$file ([llength $times] rows)"
}

set pulse_one {amplitude 0.3 settings {}}
set pulse_two {amplitude 0.2 settings {at_peak 1.2 at_stop 1.8 stop 65 restore 90 flag 2.5 restored 1.5 lower 0
    trip 63}}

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

# flag and stop long before the source's peak: the flag 15 ns ahead, park
# at start + 40 ns with hold 2 mV below vin, the holder's stop at
# start + 38 ns, and vin falling through hold at start + 70.667 ns
holder_case [dict create amplitude 0.3 settings {flag -15 stop 40 at_stop -37 trip 38}] $pulse_two
write_case $folder early_flag 1200

# missing edges
holder_case $pulse_one [changed $pulse_two park 0]
write_case $folder no_park 1200
holder_case $pulse_one [changed $pulse_two trip {}]
write_case $folder no_stop 1200
holder_case $pulse_one $pulse_two {}
write_case $folder no_restore 1200
holder_case $pulse_one [changed $pulse_two flag {}]
write_case $folder no_flag 1200
holder_case [changed $pulse_one lower {}] $pulse_two
write_case $folder no_lower 1200

# hold never passing vin: the second pulse held 85 mV below its peak
holder_case $pulse_one [dict create amplitude 0.2 settings {at_peak -60 at_stop -60 stop 65 restore 90
    flag 2.5 restored 1.5 lower 0 trip 63}]
write_case $folder no_crossing 1200

# data ending before the forced event's restored level is read
holder_case $pulse_one $pulse_two
write_case $folder cut_short 1142

# broken files
holder_case $pulse_one $pulse_two
write_case $folder missing_column 1200 {v(xdut.dac5)}
write_case $folder garbled_field 1200 {} {20 3 1.80e+00x}
write_case $folder missing_source 1200 {v(pulse_source)}
write_case $folder missing_stop 1200 {v(xdut.xholder.stop)}
write_case $folder garbled_source 1200 {} {20 1 2.0e-01x}
write_case $folder garbled_stop 1200 {} {20 8 nan}
write_case $folder short_row 1200 {} {20 6 drop}
write_case $folder nan_value 1200 {} {20 2 nan}
write_case $folder time_back 1200 {} {20 0 1.0000000000e-09}

# Write a results file as a deck echoes it
proc write_results {folder name file lines} {
    file mkdir [file join $folder $name]
    set channel [open [file join $folder $name $file] w]
    puts $channel "# Generated by tests/cases/make_cases.tcl (case $name), do not edit"
    puts $channel [join $lines \n]
    close $channel
}

# Synthetic converter runs
# Events start at 400, 900, 1400 and 1900 ns, of 0.3, 0.5, 0 (forced) and
# 0.1 V as in benches/convert.sp. Relative to its start, an event's switch
# opens at 10 ns and closes at 285 ns, the code changes at 270 ns and ready
# is high from 280 ns to 300 ns. vin rises from the baseline to the event's
# height at 100 ns and falls to 0.21 V at 330 ns and to the baseline at
# 350 ns. The top plate follows vin while tracking, falls to low 2 ns after
# the opening, rises to high at 110 ns and, after the closing, lies error
# mV above vin. Two glitches of the top plate lie outside the window from
# opening to closing: one down to 0.1 V at 5 ns, one up to 0.9 V at 300 ns.
# The holder's anode rises by 20 mV over the run, dips to 0.3 V from 20 ns
# to 300 ns of each event, and carries a 3 ns triangle in idle tracking, of
# 8 mV peak to peak before the first event and 2, 6 and 4 mV between the
# events.
set convert_columns {time v(vin) v(ready) v(xdut.track) v(xdut.top) v(code9) v(code8)
    v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
    v(xdut.xholder.anode)}
set convert_swings {8 2 6 4}
set convert_starts {400 900 1400 1900}
set convert_heights {0.3 0.5 0 0.1}

# Events of the known answer: zero code 256, full span 650 codes, code
# errors +2 LSB (0.3 V) and -3 LSB (0.1 V), gain error +1.5625 %, lowest
# top plate 0.175 V in event 2 and highest 0.74 V in event 1
set convert_events {
    {code 648 low 0.21 high 0.54}
    {code 906 low 0.22 high 0.74}
    {code 256 low 0.175 high 0.60}
    {code 383 low 0.19 high 0.70}
}

# The same with the errors' signs and the extremes' events swapped: code
# errors -3 LSB and +2 LSB, lowest top plate 0.17 V in event 0 and highest
# 0.75 V in event 3
set convert_swapped {
    {code 643 low 0.17 high 0.54}
    {code 906 low 0.22 high 0.74}
    {code 256 low 0.175 high 0.60}
    {code 388 low 0.19 high 0.75}
}

# An event with one setting changed
proc changed_event {events index name value} {
    lset events $index [dict merge [lindex $events $index] [dict create $name $value]]
    return $events
}

# Vin of one event at a time relative to its start
proc event_vin {height time} {
    global baseline
    return [level_at [list 0 $baseline 100 [expr {$baseline + $height}] 330 0.21 350 $baseline] $time]
}

# Anode level without its ripple
proc anode_ramp {time} {
    return [expr {0.57 + 0.02 * $time / 2300.0}]
}

# Write one converter case
# An event's trigger of "" leaves the switch closed through it. Signals in
# extra are written after the converter's own columns.
proc convert_case {folder name events {end 2300} {dropped {}} {edits {}} {extra {}}} {
    global convert_columns convert_starts convert_heights convert_swings baseline vdd
    set vin [list 0 $baseline]
    set top [list 0 $baseline]
    set track {}
    set ready {}
    set codes {0}
    set code_times {}
    foreach start $convert_starts height $convert_heights event $events {
        set trigger 10
        set closing 285
        set rise 280
        set error 0.1
        dict with event {}
        foreach time {0 100 330 350} {
            lappend vin [expr {$start + $time}] [event_vin $height $time]
        }
        set after {}
        foreach time {286 299 301 330 350} {
            lappend after [expr {$start + $time}] [expr {[event_vin $height $time] + $error / 1e3}]
        }
        lappend top $start $baseline [expr {$start + 5}] 0.1 \
            [expr {$start + 7}] [event_vin $height 7] [expr {$start + 10}] [event_vin $height 10] \
            [expr {$start + 12}] $low [expr {$start + 110}] $high [expr {$start + 280}] 0.3 \
            {*}[lrange $after 0 3] [expr {$start + 300}] 0.9 {*}[lrange $after 4 end] \
            [expr {$start + 360}] $baseline
        if {$trigger ne ""} {
            lappend track [expr {$start + $trigger}] [expr {$start + $closing}]
        }
        lappend ready [expr {$start + $rise}] [expr {$start + $rise + 20}]
        lappend codes $code
        lappend code_times [expr {$start + 270}]
    }

    # anode: triangles from 20 ns before each idle window to 15 ns after it
    set anode {}
    set from 130
    foreach start $convert_starts swing $convert_swings {
        for {set time $from; set vertex 0} {$time <= $start + 15} {set time [expr {$time + 1.5}]; incr vertex} {
            set ripple [expr {($vertex % 2 ? 0.5 : -0.5) * $swing / 1e3}]
            lappend anode $time [expr {[anode_ramp $time] + $ripple}]
        }
        lappend anode [expr {$start + 20}] 0.3 [expr {$start + 300}] 0.3
        set from [expr {$start + 365}]
    }
    lappend anode $end [anode_ramp $end]

    # code bits from the code sequence
    set signals [dict create v(vin) $vin v(xdut.top) $top \
        v(xdut.track) [logic_points 1 $track] v(ready) [logic_points 0 $ready] \
        v(xdut.xholder.anode) $anode]
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        set edges {}
        set level 0
        foreach time $code_times code [lrange $codes 1 end] {
            set next [expr {($code >> $bit) & 1}]
            if {$next != $level} {
                lappend edges $time
                set level $next
            }
        }
        dict set signals v(code$bit) [logic_points 0 $edges]
    }
    set signals [dict merge $signals $extra]
    write_table $folder $name convert_waveforms.txt $signals [concat $convert_columns [dict keys $extra]] \
        $end $dropped $edits

    # event table as the deck echoes it
    set lines [list "supply $vdd"]
    foreach start $convert_starts height $convert_heights {
        lappend lines "event [expr {$start * 1e-9}] $height"
    }
    write_results $folder $name convert_events.txt $lines
}

# known answers, both orders
convert_case $folder convert $convert_events
convert_case $folder convert_swapped $convert_swapped

# events not converted in time
convert_case $folder convert_late [changed_event $convert_events 3 rise 345]
convert_case $folder convert_unsettled [changed_event $convert_events 0 error 0.5]
set zero_at_bottom [lmap event $convert_events {dict set event code [expr {[dict get $event code] - 256}]}]
convert_case $folder convert_zero_code $zero_at_bottom

# missing edges and broken files
convert_case $folder convert_no_trigger [changed_event $convert_events 1 trigger ""]
convert_case $folder convert_cut_short $convert_events 2200
convert_case $folder convert_missing_column $convert_events 2300 {v(code3)}
convert_case $folder convert_missing_anode $convert_events 2300 {v(xdut.xholder.anode)}
convert_case $folder convert_nan_value $convert_events 2300 {} {40 4 nan}
convert_case $folder convert_time_back $convert_events 2300 {} {40 0 1.0000000000e-09}
convert_case $folder convert_bad_table $convert_events
write_results $folder convert_bad_table convert_events.txt {"supply 1.8" "event 4e-07 0.3"
    "event 9e-07" "event 1.4e-06 0" "event 1.9e-06 0.1"}
convert_case $folder convert_nan_supply $convert_events
write_results $folder convert_nan_supply convert_events.txt {"supply nan" "event 4e-07 0.3"
    "event 9e-07 0.5" "event 1.4e-06 0" "event 1.9e-06 0.1"}
convert_case $folder convert_no_zero $convert_events
write_results $folder convert_no_zero convert_events.txt {"supply 1.8" "event 4e-07 0.3"
    "event 9e-07 0.5" "event 1.4e-06 0.2" "event 1.9e-06 0.1"}

# Synthetic DAC steps
# Clock edges at 10 ns and every 16.667 ns after, code edges 1.5 ns later
# with 0.1 ns transitions, as in benches/dac_settle.sp. The top plate starts
# at 0.45 V and steps by +256, -128, +64, -32 and -16 LSB (0.78125 mV). Each
# step leaves the old level at the code edge, overshoots to 1.5 band widths
# (1/4 LSB each) past the new level 0.5 ns later and passes the band's edge
# at settle ns after the clock edge. A step of 0 LSB stays flat. b9 rises
# through 0.4 V 0.4 ns after the code edge's midpoint and b8 falls through
# it 0.7 ns after. vref dips to 0.78 V at 12.4 ns, and to 0.77 V at 5 ns,
# before the first clock edge. The supply draws 2 uA and a 1 ns, 50 uA
# triangle at every code edge, and 1 mA triangles at 5 ns and 94 ns,
# outside the charge window.
set dac_columns {time v(top) v(vref) v(vcm) v(vtrig) i(vrefsrc) i(vsup) v(xdac.b9) v(xdac.b8)}
set dac_moves {256 -128 64 -32 -16}

# Write one DAC case
proc dac_case {folder name settles {moves {}} {end 95} {dropped {}} {edits {}}} {
    global dac_columns dac_moves
    if {$moves eq ""} {
        set moves $dac_moves
    }
    set lsb [expr {0.8 / 1024}]
    set band [expr {$lsb / 4}]
    set level 0.45
    set top [list 0 $level]
    set supply [list 0 -2e-6 4.5 -2e-6 5 -1e-3 5.5 -2e-6]
    set step 0
    foreach settle $settles move $moves {
        set edge [expr {10 + $step * 16.667}]
        set code [expr {$edge + 1.5}]
        set next [expr {$level + $move * $lsb}]
        set sign [expr {$move >= 0 ? 1 : -1}]
        if {$move == 0} {
            incr step
            continue
        }
        lappend top $code $level [expr {$code + 0.5}] [expr {$next + $sign * 1.5 * $band}] \
            [expr {2 * $settle + $edge - $code - 0.5 + $edge}] [expr {$next + $sign * 0.5 * $band}] \
            [expr {2 * $settle + $edge - $code + $edge}] $next
        lappend supply $code -2e-6 [expr {$code + 0.5}] -5.2e-5 [expr {$code + 1}] -2e-6
        set level $next
        incr step
    }
    lappend supply 93.5 -2e-6 94 -1e-3 94.5 -2e-6 95 -2e-6
    set signals [dict create v(top) $top \
        v(vref) {0 0.8 5 0.77 8 0.8 10 0.8 12.4 0.78 20 0.8 29 0.785 35 0.8} \
        v(vcm) {0 0.39 9.8 0.4 20 0.41} v(vtrig) {0 0.24 9.8 0.25 20 0.26} \
        i(vrefsrc) {0 -4e-6 9.8 -4.4e-6 20 -5e-6} i(vsup) $supply \
        v(xdac.b9) {0 0 11.75 0 12.15 0.8} v(xdac.b8) {0 0.8 11.85 0.8 12.65 0}]
    write_table $folder $name dac_settle_waveforms.txt $signals $dac_columns $end $dropped $edits
    write_results $folder $name dac_settle_edges.txt {"clock 1e-08 1.6667e-08" "code 1.5e-09 1e-10" "steps 5"
        "charge_end 9.3e-08"}
}

# known answers, worst step in the middle and at the end
dac_case $folder dac {5.0 4.0 6.0 3.0 2.5}
dac_case $folder dac_reversed {2.5 3.0 4.0 6.0 6.5}

# a step that never moves, a short carry
dac_case $folder dac_no_step {5.0 4.0 6.0 3.0 2.5} {256 -128 0 -32 -16}
dac_case $folder dac_short_carry {5.0 4.0 6.0 3.0 2.5} {200 -128 64 -32 -16}

# broken runs
dac_case $folder dac_cut_short {5.0 4.0 6.0 3.0 2.5} {} 60
dac_case $folder dac_missing_column {5.0 4.0 6.0 3.0 2.5} {} 95 {i(vsup)}
dac_case $folder dac_nan_value {5.0 4.0 6.0 3.0 2.5} {} 95 {} {12 1 nan}
dac_case $folder dac_time_back {5.0 4.0 6.0 3.0 2.5} {} 95 {} {12 0 1.0000000000e-09}
dac_case $folder dac_bad_table {5.0 4.0 6.0 3.0 2.5}
write_results $folder dac_bad_table dac_settle_edges.txt {"clock 1e-08" "code 1.5e-09 1e-10"
    "steps 5" "charge_end 9.3e-08"}

# Synthetic start-up currents, times in ns
# The slow ramp ends at 100 us and the run at 130 us, and final currents are
# averaged over the last 5 us. i(vfast) falls from
# -10 uA to -11 uA over the final 5 us, with a -50 uA spike at 124.5 us
# just before them. Known answer: the fast ramp settles at 1.75 us (105 %
# crossed last), the slow one 2.25 us after its ramp (95 % crossed last),
# ib_holder 5 uA and the bias block's own current 10.5 uA.
set startup_columns {time i(vsensefast) i(vsenseslow) i(vfast)}

proc startup_case {folder name fast slow {end 130000} {dropped {}} {edits {}} {ramps {"fast 0" "slow 1e-04" "final 1.25e-04 1.3e-04"}}} {
    global startup_columns
    set signals [dict create i(vsensefast) $fast i(vsenseslow) $slow \
        i(vfast) {0 0 124000 -10e-6 124500 -50e-6 125000 -10e-6 130000 -11e-6}]
    write_table $folder $name startup_currents.txt $signals $startup_columns $end $dropped $edits
    write_results $folder $name startup_ramps.txt $ramps
}

set fast_over {0 0 1000 6e-6 2000 5e-6 130000 5e-6}
set slow_under {0 0 100000 4e-6 103000 5e-6 130000 5e-6}

# known answers, then the bands crossed the other way round: the fast ramp
# settles at 2 us through 95 %, the slow one at 3.25 us through 105 %
startup_case $folder startup $fast_over $slow_under
startup_case $folder startup_swapped {0 0 1000 4.5e-6 3000 5e-6 130000 5e-6} \
    {0 0 101000 6e-6 104000 5e-6 130000 5e-6}

# the slow copy settled before its ramp ends, so 0 us
startup_case $folder startup_early $fast_over {0 0 90000 5e-6 130000 5e-6}

# bias that never starts, a current that starts above the band
startup_case $folder startup_dead {0 0 1000 1e-6 130000 1e-6} $slow_under
startup_case $folder startup_from_above {0 6e-6 2000 5e-6 130000 5e-6} $slow_under

# broken runs
startup_case $folder startup_missing_column $fast_over $slow_under 130000 {i(vfast)}
startup_case $folder startup_nan_value $fast_over $slow_under 130000 {} {4 2 nan}
startup_case $folder startup_time_back $fast_over $slow_under 130000 {} {4 0 1.0000000000e-09}
startup_case $folder startup_cut_short $fast_over $slow_under 128000
startup_case $folder startup_bad_ramps $fast_over $slow_under 130000 {} {} {"fast 0" "slow" "final 1.25e-04 1.3e-04"}

# Synthetic loop gains, frequencies in Hz
# Run 1 (10 uA) crosses 0 dB at 15 MHz with -110 degrees, run 2 (300 uA)
# at 40 MHz with -130 degrees, so the phase margins are 70 and 50 degrees.
# Run 3, the idle loop, starts at -180 degrees, as the loop opened at the
# OTA's inverting input does, and crosses 0 dB at 25 MHz with -115 degrees,
# a margin of 65 degrees.
set stability_columns {frequency loop_db loop_phase}
set loop_one {loop_db {10 72 1e6 40 1e7 5 2e7 -5 1e9 -60} loop_phase {10 -0.1 1e6 -90 1e7 -100 2e7 -120 1e9 -250}}
set loop_two {loop_db {10 64 1e6 35 3e7 10 5e7 -10 1e9 -50} loop_phase {10 -0.2 1e6 -95 3e7 -120 5e7 -140 1e9 -260}}
set loop_idle {loop_db {10 45 1e5 44 1e6 29 2.5e7 0 1e9 -40} loop_phase {10 -180 1e5 -146 1e6 -93 2.5e7 -115 1e9 -280}}
set stability_runs {"sweep 10 1e9" "run 1 10e-6 0.45" "run 2 300e-6 0.45" "idle 3 0.2"}

proc stability_case {folder name loops {end 1e9} {dropped {}} {edits {}} {runs {}}} {
    global stability_runs
    if {$runs eq ""} {
        set runs $stability_runs
    }
    global stability_columns
    set number 0
    foreach loop $loops {
        incr number
        set signals [dict create loop_db [dict get $loop loop_db] loop_phase [dict get $loop loop_phase]]
        write_table $folder $name stability_$number.txt $signals $stability_columns $end $dropped $edits
    }
    write_results $folder $name stability_runs.txt $runs
}

# known answers
set loops [list $loop_one $loop_two $loop_idle]
stability_case $folder stability $loops

# a loop that never falls through 0 dB, in either loop
stability_case $folder stability_no_unity [list $loop_one [dict create loop_db {10 64 1e9 2} loop_phase {10 0 1e9 -90}] $loop_idle]
stability_case $folder stability_idle_no_unity [list $loop_one $loop_two [dict create loop_db {10 45 1e9 3} loop_phase {10 -180 1e9 -60}]]

# broken runs
stability_case $folder stability_cut_short $loops 1e8
stability_case $folder stability_missing_column $loops 1e9 {loop_phase}
stability_case $folder stability_nan_value $loops 1e9 {} {2 1 nan}
stability_case $folder stability_frequency_back $loops 1e9 {} {2 0 1.0000000000e+00}
stability_case $folder stability_missing_run $loops 1e9 {} {} {"sweep 10 1e9" "run 1 10e-6 0.45" "run 2 300e-6 0.45" "idle 3 0.2" "run 4 1e-3 0.45"}
stability_case $folder stability_no_idle $loops 1e9 {} {} {"sweep 10 1e9" "run 1 10e-6 0.45" "run 2 300e-6 0.45"}

# Synthetic comparator waveforms, times in ns
# Pulses start at 100 and 600 ns with the switch open from 113.1 to 400 ns
# and from 603.4 to 900 ns, the slow static ramps from 2200 to 2500 ns and
# from 2700 to 3000 ns, and the guard is 5 ns, as in
# benches/peak_comparator_check.sp. held rises on each static ramp so that
# the flags at 2310 and 2815 ns read static thresholds of 5.5 and 6.9 mV. On
# the pulses it passes them at 177.5 and 667.25 ns and reads 6.0 and 7.3 mV
# at the flags, 2.5 and 1.0 ns later. The input passes the trigger level at
# 111 and 602 ns and the trigger follows 4 and 2 ns later. On the trigger
# ramp from 1000 to 1500 ns, the input lies 1 mV above the level as the
# trigger rises and 1 mV below it as it falls. The trigger also glitches at
# 50 ns, before the first pulse. hold takes 1 and 1.5 fC at the static
# track edges and 5 fC more at 2212 ns, outside the charge window. The
# comparator draws 20 uA and a 100 uA, 1 ns triangle at 500 ns. After
# storage at the baseline, the switch is open from 3300 to 3750 ns (lifted
# to 0.7 V) and from 4000 to 4450 ns (left at 0.2 V). held rises at
# 0.05 mV/ns from 3450 and 4150 ns, so the flags at 3578 and 4262 ns read
# 6.4 and 5.6 mV, a shift of 0.8 mV.
set comparator_columns {time v(vdd) v(peak) v(trig) v(held) v(above) v(guard) i(vsuppk) i(vhsense)}
set comparator_peak {180 400 668.25 900 2310 2500 2815 3000}
set comparator_stored {3578 3750 4262 4450}
set comparator_edges {"pulse 1e-07 1.131e-07 4e-07" "pulse 6e-07 6.034e-07 9e-07"
    "static 2.2e-06 2.5e-06" "static 2.7e-06 3e-06" "lifted 3.3e-06 3.75e-06" "baseline 4e-06 4.45e-06"
    "ramp 1e-06 1.5e-06" "guard 5e-09"}

proc comparator_case {folder name peak {end 4500} {dropped {}} {edits {}} {stored ""} {edges ""}} {
    global comparator_columns comparator_stored comparator_edges
    if {$stored eq ""} {
        set stored $comparator_stored
    }
    if {$edges eq ""} {
        set edges $comparator_edges
    }
    set guard {}
    foreach {fall rise} {113.1 400 603.4 900 2200 2500 2700 3000 3300 3750 4000 4450} {
        lappend guard [expr {$fall + 5}] [expr {$rise - 5}]
    }
    set guard_points {}
    foreach {time level} [logic_points 1 $guard] {
        lappend guard_points $time [expr {$level > 0 ? 1.0 : 0.0}]
    }
    set signals [dict create v(vdd) {0 1.8 4500 1.8} v(peak) [logic_points 0 [concat $peak $stored]] \
        v(trig) [logic_points 0 {50 51 115 300 604 800 1260 1760}] \
        v(held) {0 0 150 0 200 0.010 400 0.020 401 0 650 0 700 0.020 900 0.030 901 0
            2200 0 2420 0.011 2500 0.0125 2501 0 2700 0 2920 0.0132 3000 0.0144 3001 0
            3450 0 3750 0.015 3751 0 4150 0 4450 0.015 4451 0} \
        v(above) {0 -0.05 100 -0.05 110 -0.005 112 0.005 300 -0.05 600 -0.05 601 -0.01 603 0.01
            800 -0.05 1000 -0.05 1260 0.001 1500 0.03 1760 -0.001 2000 -0.03 2050 -0.05} \
        v(guard) $guard_points \
        i(vsuppk) {0 -2e-5 499.5 -2e-5 500 -1.2e-4 500.5 -2e-5 4500 -2e-5} \
        i(vhsense) {0 0 2199.5 0 2200 -2e-6 2200.5 0 2211.5 0 2212 -1e-5 2212.5 0
            2699.5 0 2700 -3e-6 2700.5 0}]
    write_table $folder $name peak_comparator_waveforms.txt $signals $comparator_columns $end $dropped $edits
    write_results $folder $name peak_comparator_edges.txt $edges
}

# known answers
comparator_case $folder peak_comparator $comparator_peak

# flags inside the guard windows: one before the first pulse's window opens
# and one as the second static ramp's switch closes
comparator_case $folder peak_comparator_false_flags [list 116 117 {*}[lrange $comparator_peak 0 6] 2997 2998 3000]

# no flag on the second pulse before its switch closes
comparator_case $folder peak_comparator_no_flag [lreplace $comparator_peak 2 3]

# broken runs
comparator_case $folder peak_comparator_cut_short $comparator_peak 2800
comparator_case $folder peak_comparator_missing_column $comparator_peak 4500 {i(vhsense)}
comparator_case $folder peak_comparator_nan_value $comparator_peak 4500 {} {30 4 nan}
comparator_case $folder peak_comparator_time_back $comparator_peak 4500 {} {30 0 1.0000000000e-09}

# lifted and baseline rows swapped in the edge table
comparator_case $folder peak_comparator_swapped_store $comparator_peak 4500 {} {} {} \
    [lreplace $comparator_edges 4 5 "lifted 4e-06 4.45e-06" "baseline 3.3e-06 3.75e-06"]

# no flag on the lifted ramp before its switch closes
comparator_case $folder peak_comparator_no_lifted_flag $comparator_peak 4500 {} {} {4262 4450}

# run cut before the baseline ramp, lifted row missing, garbled baseline row
comparator_case $folder peak_comparator_no_baseline $comparator_peak 4000
comparator_case $folder peak_comparator_missing_lifted $comparator_peak 4500 {} {} {} [lreplace $comparator_edges 4 4]
comparator_case $folder peak_comparator_garbled_store $comparator_peak 4500 {} {} {} \
    [lreplace $comparator_edges 5 5 "baseline 4e-06 4.45e-O6"]

# Synthetic latch trials, times in ns
# Four trials of 16 ns, strobed at 8, 24, 40 and 56 ns, read 0.5 ns before
# each period ends. Trials 1 and 3 are large-signal, outn then outp winning,
# trials 2 and 4 are timed, outp then outn winning. The clock crosses half
# supply 0.05 ns after each strobe. Known answer: 1.25 ns for trial 2 and
# 2 ns for trial 4, or those of the order given.
set latch_columns {time v(clk) v(outp) v(outn)}
set latch_trials {"supply 1.8" "trial 8e-09 1.55e-08 0 0" "trial 2.4e-08 3.15e-08 1 1"
    "trial 4e-08 4.75e-08 1 0" "trial 5.6e-08 6.35e-08 0 1"}

# Outputs from the delays of trials 1 to 4, the winner of trial 4 given
proc latch_case {folder name delays {last outn} {end 64} {dropped {}} {edits {}} {trials {}} {crossed 0}} {
    global latch_columns latch_trials
    if {$trials eq ""} {
        set trials $latch_trials
    }
    set clock {0 0}
    foreach strobe {8 24 40 56} {
        lappend clock $strobe 0 [expr {$strobe + 0.1}] 1.8 [expr {$strobe + 8}] 1.8 [expr {$strobe + 8.1}] 0
    }
    lassign $delays first second third fourth

    # each rising output crosses half supply at the strobe's clock crossing plus its delay
    set rise [expr {8.05 + $first - 0.25}]
    set outn [list 0 0 $rise 0 [expr {$rise + 0.5}] 1.8]
    set rise [expr {24.05 + $second - 0.25}]
    lappend outn $rise 1.8 [expr {$rise + 0.5}] 0
    set outp [list 0 0 $rise 0 [expr {$rise + 0.5}] 1.8]
    set rise [expr {56.05 + $fourth - 0.25}]
    if {$last eq "outn"} {
        lappend outp $rise 1.8 [expr {$rise + 0.5}] 0
        lappend outn $rise 0 [expr {$rise + 0.5}] 1.8
    }
    if {$crossed} {
        lassign [list $outn $outp] outp outn
    }
    set signals [dict create v(clk) $clock v(outp) $outp v(outn) $outn]
    write_table $folder $name comparator_waveforms.txt $signals $latch_columns $end $dropped $edits
    write_results $folder $name comparator_trials.txt $trials
}

# known answers, the other order, a wrong timed decision
latch_case $folder latch {0.5 1.25 0 2.0}
latch_case $folder latch_swapped {0.5 2.5 0 0.75}
latch_case $folder latch_wrong {0.5 1.25 0 2.0} outp

# a wrong large-signal decision: outn never rises in trial 1
latch_case $folder latch_large_wrong {30 1.25 0 2.0}

# outputs crossed, so every trial decides wrongly and a timed trial's winner
# is already high as its clock rises
latch_case $folder latch_crossed {0.5 1.25 0 2.0} outn 64 {} {} {} 1

# broken runs
latch_case $folder latch_cut_short {0.5 1.25 0 2.0} outn 60
latch_case $folder latch_missing_column {0.5 1.25 0 2.0} outn 64 {v(outn)}
latch_case $folder latch_nan_value {0.5 1.25 0 2.0} outn 64 {} {5 2 nan}
latch_case $folder latch_time_back {0.5 1.25 0 2.0} outn 64 {} {5 0 1.0000000000e-09}
latch_case $folder latch_bad_table {0.5 1.25 0 2.0} outn 64 {} {} \
    {"supply 1.8" "trial 8e-09 1.55e-08 0" "trial 2.4e-08 3.15e-08 1 1"}
latch_case $folder latch_out_of_order {0.5 1.25 0 2.0} outn 64 {} {} \
    {"supply 1.8" "trial 2.4e-08 3.15e-08 1 1" "trial 8e-09 1.55e-08 0 0"}

# Synthetic pulse-code runs, times in ns
# Each code is on the outputs from 10 ns before its ready edge to 10 ns
# after it, and zero otherwise, so a code read at the falling edge of
# ready (20 ns after the rise) reads 0. The late pulse and over-range runs
# end at 1100 ns, and their last pulse starts at 700 ns.
set code_columns {time v(ready) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4)
    v(code3) v(code2) v(code1) v(code0)}

# Ready and code bits for codes that come out at the given ready edges
proc code_signals {readies codes} {
    set ready {}
    set changes {}
    foreach time $readies code $codes {
        lappend ready $time [expr {$time + 20}]
        lappend changes [expr {$time - 10}] $code [expr {$time + 10}] 0
    }
    set signals [dict create v(ready) [logic_points 0 $ready]]
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        set edges {}
        set level 0
        foreach {time code} $changes {
            set next [expr {($code >> $bit) & 1}]
            if {$next != $level} {
                lappend edges $time
                set level $next
            }
        }
        dict set signals v(code$bit) [logic_points 0 $edges]
    }
    return $signals
}

# Write one late pulse or over-range case
proc pulse_code_case {folder name bench readies codes {top {}} {end 1100} {dropped {}} {edits {}} {table {}}} {
    global code_columns
    set signals [code_signals $readies $codes]
    set columns $code_columns
    if {$top ne ""} {
        dict set signals v(xdut.top) $top
        lappend columns v(xdut.top)
    }
    write_table $folder $name ${bench}_waveforms.txt $signals $columns $end $dropped $edits
    if {$table eq ""} {
        set table {"supply 1.8" "last_start 7e-07" "stop_time 1.1e-06"}
    }
    write_results $folder $name ${bench}_events.txt $table
}

# known answers: codes 637 and 381, the second 290 ns after the last start
pulse_code_case $folder late_pulse late_pulse {390 990} {637 381}
pulse_code_case $folder late_pulse_third late_pulse {390 990 1050} {637 381 100}

# one code, broken runs
pulse_code_case $folder late_pulse_one_code late_pulse {390} {637}
pulse_code_case $folder late_pulse_cut_short late_pulse {390 990} {637 381} {} 1050
pulse_code_case $folder late_pulse_missing_column late_pulse {390 990} {637 381} {} 1100 {v(code4)}
pulse_code_case $folder late_pulse_nan_value late_pulse {390 990} {637 381} {} 1100 {} {12 1 nan}
pulse_code_case $folder late_pulse_bad_table late_pulse {390 990} {637 381} {} 1100 {} {} \
    {"supply 1.8" "stop_time 1.1e-06"}

# over range, the top plate highest in the first event and then in the second
set top_first {0 0.2 150 0.86 300 0.2 750 0.4 900 0.2}
set top_second {0 0.2 150 0.5 300 0.2 750 0.91 900 0.2}
pulse_code_case $folder over_range over_range {390 990} {991 381} $top_first
pulse_code_case $folder over_range_second over_range {390 990} {991 381} $top_second
pulse_code_case $folder over_range_missing_column over_range {390 990} {991 381} $top_first 1100 {v(xdut.top)}
pulse_code_case $folder over_range_cut_short over_range {390 990} {991 381} $top_first 1000

# Synthetic re-arm runs, times in ns
# The switch closes at 6 ns as the run starts, opens at 410 ns, closes at
# 672 ns (the re-arm), opens at 770 ns and closes at 1022 ns. The flag
# rises at 450 ns and falls at flag_fall, 671.7 ns by default, so that it
# reads high 0.5 ns before the re-arm and low 0.5 ns after it. Codes 902
# and 647 come out at 672 and 1022 ns, 262 ns after the second start at
# 760 ns. The run ends at 1150 ns.
set rearm_columns {time v(ready) v(peak) v(xdut.track) v(code9) v(code8) v(code7) v(code6)
    v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)}

proc rearm_case {folder name {flag_fall 671.7} {track {6 410 672 770 1022}} {end 1150} {dropped {}} {edits {}}
        {table {"supply 1.8" "second_start 7.6e-07" "stop_time 1.15e-06"}}} {
    global rearm_columns
    set signals [code_signals {672 1022} {902 647}]
    dict set signals v(peak) [logic_points 0 [list 450 $flag_fall]]
    dict set signals v(xdut.track) [logic_points 0 $track]
    write_table $folder $name rearm_waveforms.txt $signals $rearm_columns $end $dropped $edits
    write_results $folder $name rearm_events.txt $table
}

# known answers, then the flag already low at the re-arm
rearm_case $folder rearm
rearm_case $folder rearm_flag_low 660

# no re-arm, broken runs
rearm_case $folder rearm_no_rearm 671.7 {6 410}
rearm_case $folder rearm_cut_short 671.7 {6 410 672 770 1022} 1100
rearm_case $folder rearm_missing_column 671.7 {6 410 672 770 1022} 1150 {v(peak)}
rearm_case $folder rearm_nan_value 671.7 {6 410 672 770 1022} 1150 {} {20 2 nan}
rearm_case $folder rearm_bad_table 671.7 {6 410 672 770 1022} 1150 {} {} {"supply 1.8" "second_start" "stop_time 1.15e-06"}

# Synthetic p-well diode runs, times in ns
# Every node steps from 0.45 V to 0.5 V between 100 and 101 ns and is flat
# to 105 ns. From there the kit node falls by 0.1 mV/ns, the junction node
# rises by 1 mV/ns and the linear one stays flat, so the drifts from 110 to
# 400 ns are 29 mV, 290 mV and 0. The nodes have a sample at 110 ns, as the
# drift is read from samples alone. Each current is 20 fF times its node's
# slope after 105 ns, with spikes that the derivative does not see: on the
# kit node at 200 and 300 ns (kit_spikes, in A), one of -0.4 uA on the
# linear node at 250 ns, and 10 uA on the kit node at 103 ns, before the
# window. During the step the junction takes 1.2 uA for 0.9 ns, and the
# linear and kit nodes 1 uA.
set pwell_columns {time v(kit) v(junction) v(linear) i(vprobe1) i(vprobe2) i(vprobe3)}
set pwell_windows {"charge_start 9.9e-08" "settled 1.1e-07" "stop_time 4e-07" "well_cap 2e-14"}

# Current with a step pulse, a level from 105 ns and spikes (time, height)
proc well_current {step level spikes} {
    set points [list 0 0 100 0 100.1 $step 100.9 $step 101 0 105 0 105.1 $level]
    foreach {time height} $spikes {
        lappend points [expr {$time - 0.5}] $level $time [expr {$level + $height}] [expr {$time + 0.5}] $level
    }
    lappend points 400 $level
    return $points
}

proc pwell_case {folder name kit_spikes {end 400} {dropped {}} {edits {}} {windows {}}} {
    global pwell_columns pwell_windows
    if {$windows eq ""} {
        set windows $pwell_windows
    }
    set step {0 0.45 100 0.45 101 0.5 105 0.5}
    set signals [dict create \
        v(kit) [concat $step 110 [expr {0.5 - 5 * 1e-4}] 400 [expr {0.5 - 295 * 1e-4}]] \
        v(junction) [concat $step 110 [expr {0.5 + 5 * 1e-3}] 400 [expr {0.5 + 295 * 1e-3}]] \
        v(linear) [concat $step 400 0.5] \
        i(vprobe1) [well_current 1e-6 -2e-9 [concat 103 1e-5 $kit_spikes]] \
        i(vprobe2) [well_current 1.2e-6 2e-8 {}] \
        i(vprobe3) [well_current 1e-6 0 {250 -4e-7}]]
    write_table $folder $name pwell_diode_waveforms.txt $signals $pwell_columns $end $dropped $edits
    write_results $folder $name pwell_diode_windows.txt $windows
}

# known answers, worst kit spike first and then second
pwell_case $folder pwell {200 3e-6 300 -2e-6}
pwell_case $folder pwell_reversed {200 2e-6 300 -3.5e-6}

# broken runs
pwell_case $folder pwell_cut_short {200 3e-6 300 -2e-6} 350
pwell_case $folder pwell_missing_column {200 3e-6 300 -2e-6} 400 {i(vprobe2)}
pwell_case $folder pwell_nan_value {200 3e-6 300 -2e-6} 400 {} {12 3 nan}
pwell_case $folder pwell_bad_table {200 3e-6 300 -2e-6} 400 {} {} {"charge_start 9.9e-08" "settled 1.1e-07" "stop_time 4e-07"}
pwell_case $folder pwell_bad_windows {200 3e-6 300 -2e-6} 400 {} {} {"charge_start 1.2e-07" "settled 1.1e-07" "stop_time 4e-07" "well_cap 2e-14"}

# Synthetic holder operating points
# Nine points as the deck prints them. Point n (from 0) has hold
# 2 + 0.1 n mV below vin, the pass device 0.34 + 0.01 n V above hold, the
# stop at 1 uV and the detector at 0 V.
proc holder_points {{count 9} {stopped -1}} {
    set lines {"supply 1.8"}
    set number 0
    foreach input {0.2 0.45 0.7} {
        foreach current {0.3e-6 1e-6 10e-6} {
            if {$number >= $count} {
                break
            }
            set hold [expr {$input - (2 + 0.1 * $number) / 1e3}]
            set stop [expr {$number == $stopped ? 1.8 : 1e-6}]
            lappend lines "point $input $current" \
                [format "v(hold) = %.17e" $hold] [format "v(vin) = %.17e" $input] \
                [format "v(xhold.stop) = %.17e" $stop] [format "v(xhold.cross) = %.17e" 0.0] \
                [format "v(xhold.anode) = %.17e" [expr {$hold + 0.34 + 0.01 * $number}]]
            incr number
        }
    }
    return $lines
}

# known answers, a stopped output stage, a short and broken files
write_results $folder holder_points holder_offset_points.txt [holder_points]
write_results $folder holder_points_stopped holder_offset_points.txt [holder_points 9 4]
write_results $folder holder_points_short holder_offset_points.txt [holder_points 8]
set lines [holder_points]
write_results $folder holder_points_missing_level holder_offset_points.txt [lreplace $lines 30 30]
write_results $folder holder_points_garbled holder_offset_points.txt [lreplace $lines 20 20 "v(hold) = 4.4e-01x"]
write_results $folder holder_points_no_supply holder_offset_points.txt [lrange $lines 1 end]

# Synthetic converter runs with a forced holder offset
# The converter cases above with the b5 group lowered as the forced event's
# switch opens (1410 ns) and restored 190 ns later, on the top plate's slope
# from 0.6 V to 0.3 V, so the step reads 3.5 ns of it, -6.176 mV. Top
# minus vin 2 ns after the opening is -25 mV.
set holder_dac5 [dict create v(xdut.dac5) [logic_points 1 {1410 1600}]]

proc offset_case {folder name events {end 2300} {dropped {}} {dac5 {}} {offset "offset -0.0045"}} {
    global holder_dac5 convert_starts convert_heights vdd
    if {$dac5 eq ""} {
        set dac5 $holder_dac5
    }
    convert_case $folder $name $events $end $dropped {} $dac5
    set lines [list "supply $vdd"]
    if {$offset ne ""} {
        lappend lines $offset
    }
    foreach start $convert_starts height $convert_heights {
        lappend lines "event [expr {$start * 1e-9}] $height"
    }
    write_results $folder $name convert_events.txt $lines
}

# known answers, both orders of the code errors
offset_case $folder offset_case $convert_events
offset_case $folder offset_case_swapped $convert_swapped

# no restore, broken runs
offset_case $folder offset_case_no_restore $convert_events 2300 {} [dict create v(xdut.dac5) [logic_points 1 {1410}]]
offset_case $folder offset_case_missing_column $convert_events 2300 {v(xdut.dac5)}
offset_case $folder offset_case_cut_short $convert_events 2200
offset_case $folder offset_case_no_offset $convert_events 2300 {} {} ""
