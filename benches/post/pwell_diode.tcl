# P-well diode figures

source [file join [file dirname [info script]] waveform.tcl]

namespace eval pwell_diode {
    variable columns {time v(kit) v(junction) v(linear) i(vprobe1) i(vprobe2) i(vprobe3)}
    variable nodes {kit junction linear}
}

# Time derivative as ngspice's deriv takes it
# A quadratic is fitted through every three neighbouring samples and its
# slope taken at the middle one, and at the first and last sample from the
# first and last fit. The fit is solved as ngspice solves it, by elimination
# on the power matrix, because the well figures lie near the rounding floor
# and a plain central difference moves them.
proc pwell_diode::derivative {times values} {
    set count [llength $times]
    if {$count < 3} {
        error "a derivative needs three samples"
    }
    set slopes {}
    for {set last 2} {$last < $count} {incr last} {
        set first [expr {$last - 2}]
        lassign [fit [lrange $times $first $last] [lrange $values $first $last]] constant linear square
        set from [expr {$last == 2 ? 0 : $last - 1}]
        set to [expr {$last == $count - 1 ? $last : $last - 1}]
        for {set index $from} {$index <= $to} {incr index} {
            lappend slopes [expr {$linear + 2.0 * $square * [lindex $times $index]}]
        }
    }
    return $slopes
}

# Quadratic through three points, coefficients from the constant up
proc pwell_diode::fit {xs ys} {
    set size 3
    set matrix {}
    foreach x $xs {
        set power 1.0
        set row {}
        for {set column 0} {$column < $size} {incr column} {
            lappend row $power
            set power [expr {$power * $x}]
        }
        lappend matrix $row
    }
    set right $ys

    # eliminate below the diagonal, pivoting on the largest entry
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set largest [lindex $matrix $pivot $pivot]
        set chosen $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > $largest} {
                set largest [expr {abs([lindex $matrix $row $pivot])}]
                set chosen $row
            }
        }
        if {$chosen != $pivot} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $chosen]
            lset matrix $chosen $swap
            set swap [lindex $right $pivot]
            lset right $pivot [lindex $right $chosen]
            lset right $chosen $swap
        }
        if {[lindex $matrix $pivot $pivot] == 0.0} {
            error "repeated time point at [lindex $xs $pivot] s"
        }
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column 0} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
            lset right $row [expr {[lindex $right $row] - $factor * [lindex $right $pivot]}]
        }
    }

    # eliminate above the diagonal
    for {set pivot [expr {$size - 1}]} {$pivot > 0} {incr pivot -1} {
        for {set row [expr {$pivot - 1}]} {$row >= 0} {incr row -1} {
            set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
            for {set column 0} {$column < $size} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
            lset right $row [expr {[lindex $right $row] - $factor * [lindex $right $pivot]}]
        }
    }
    return [lmap index {0 1 2} {expr {[lindex $right $index] / [lindex $matrix $index $index]}}]
}

# Well current, drift and junction capacitance
proc pwell_diode::measure {table data} {
    variable nodes
    set times [dict get $data time]
    set settled [dict get $table settled]

    # Take the windows after the step to the last sample. The table's stop
    # time has lost digits in the echo and can fall just short of it.
    set stop [lindex $times end]
    set capacitance [dict get $table well_cap]

    # well current beyond the capacitance's own, after the step
    set figures {}
    set number 0
    foreach node $nodes {
        incr number
        set voltage [dict get $data v($node)]
        set slopes [derivative $times $voltage]
        set errors [lmap current [dict get $data i(vprobe$number)] slope $slopes {
            expr {abs($current - $capacitance * $slope)}
        }]
        lassign [waveform::sample_extremes $times $errors $settled $stop] lowest highest
        lappend figures ${node}_current_ua [expr {$highest * 1e6}]
    }

    # drift of each node after the step
    foreach node $nodes {
        lassign [waveform::sample_extremes $times [dict get $data v($node)] $settled $stop] lowest highest
        lappend figures ${node}_drift_mv [expr {($highest - $lowest) * 1e3}]
    }

    # junction capacitance from the charge it took on the step
    set start [dict get $table charge_start]
    set charge [waveform::integral $times [dict get $data i(vprobe2)] $start $settled]
    lassign [waveform::sample_extremes $times [dict get $data v(junction)] $start $settled] lowest highest
    if {$highest <= $lowest} {
        error "the junction node does not move on the step"
    }
    lappend figures junction_ff [expr {$charge / ($highest - $lowest) * 1e15}]
    return $figures
}

proc pwell_diode::main {} {
    variable columns
    set folder [waveform::environment SIGNOFF_DIR]
    set path [file join $folder pwell_diode_windows.txt]
    set table [waveform::table_values $path {charge_start settled stop_time well_cap}]
    if {!([dict get $table charge_start] < [dict get $table settled]
            && [dict get $table settled] < [dict get $table stop_time])} {
        error "results file $path: the windows must run charge_start, settled, stop_time in time order"
    }
    set data [waveform::read_data [file join $folder pwell_diode_waveforms.txt] $columns]
    waveform::expect_end $data [dict get $table stop_time]
    waveform::print_figures [measure $table $data]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pwell_diode::main} message]} {
        puts "pwell_diode: error: $message"
        exit 1
    }
}
