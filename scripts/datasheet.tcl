# Datasheet tables from the sign-off figures

package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root doc datasheet_tables.rst]
set sources [list \
    [file join $root build signoff comparator spec values.csv] \
    [file join $root build signoff sylvan_peak spec values.csv]]

# Rows of the datasheet: row, parameter, conditions, bench
# The comparator's rows come from the drawn comparator's own run, every other
# row from the converter's run, in which the preamp and latch are also the
# extracted ones.
set rows {
    {code_error "Code error, 0.1 and 0.3 V pulses" "zero code subtracted, gain normalised to the 0.5 V pulse, 2 MS/s" convert}
    {code_error_clock_phase "Code error over the clock phase" "as above, first clock edge at 1, 5, 9 and 13 ns, ss_cold and ss_hot" convert}
    {code_error_mismatch "Code error under mismatch" "as above, 4 fixed-seed samples at tt" convert}
    {gain_error "Gain error" "0.5 V pulse against the zero code" convert}
    {top_plate_low "Top plate, lowest" "trigger to switch closing, four events" convert}
    {top_plate_high "Top plate, highest" "trigger to switch closing, four events" convert}
    {peak_hold_error "Peak-hold error" "0.1 to 0.5 V pulses, pedestal subtracted" peak_hold}
    {peak_hold_error_mismatch "Peak-hold error under mismatch" "as above, 10 fixed-seed samples at tt" peak_hold}
    {pedestal_gap "Pedestal gap" "pulse pedestal less the forced event's" peak_hold}
    {flag_charge_spread "Hold rise from input peak to flag, spread" "0.1 to 0.5 V pulses" peak_hold}
    {peak_flag_delay "Peak flag after the input peak" "0.1, 0.3 and 0.5 V pulses" peak_flag}
    {peak_flag_delay_mismatch "Peak flag delay under mismatch" "10 fixed-seed samples at tt" peak_flag}
    {latch_decision "Latch decision time" "1 mV overdrive" comparator}
    {supply_current "Supply current" "2 MS/s, 0.5 V pulses, reference current excluded" supply}
    {peak_loop_phase_margin "Holder charging loop phase margin" "pass device at 10 and 300 uA, input at 0.45 and 0.7 V, hold capacitance of the array" stability}
    {peak_idle_loop_phase_margin "Holder idle loop phase margin" "idle tracking, switch closed, input at 0.2 and 0.45 V behind 300 Ohm" stability}
    {bias_startup "Bias start-up time" "supply ramp" startup}
    {model_agreement "Model against transistor codes" "0.1, 0.3, 0.5 V pulses and forced zero, same corner" model}
    {dnl "Differential nonlinearity" "40 fixed-seed capacitor-mismatch draws at tt" dnl}
    {fast_rate_code_error "Code error at 4 MS/s" "25 ns shaping, comparator noise estimate" model}
    {logic_bench "Logic testbench failures" "digital simulation" logic}
    {logic_reset "Unknown outputs after reset" "Icarus" logic}
    {flow_routing "Router violations" "stock OpenROAD flow, sky130hd" flow}
    {flow_setup_slack "Setup slack" "slow corner, 5 % derate, 60 MHz" flow}
    {flow_hold_slack "Hold slack" "fast corner, 5 % derate" flow}
}

# What each netlist kind is called in the table
set kinds {schematic "schematic, extracted comparator" layout "extracted comparator"}

# Read every figure of the runs
# Returns a dict from row to a list of {where value unit netlist}.
# A row already read from an earlier file is not read again.
proc read_values {paths} {
    set values [dict create]
    foreach path $paths {
        set earlier [dict keys $values]
        if {![file exists $path]} {
            error "no $path; run signoff run first"
        }
        set channel [open $path r]
        set header [csv::split [gets $channel]]
        if {$header ne {row where value unit netlist}} {
            error "$path: unexpected header '$header'"
        }
        set number 1
        while {[gets $channel line] >= 0} {
            incr number
            if {[string trim $line] eq ""} {
                continue
            }
            set fields [csv::split $line]
            if {[llength $fields] != 5} {
                error "$path, line $number: [llength $fields] fields"
            }
            lassign $fields row where value unit netlist
            if {$row in $earlier} {
                continue
            }
            if {![string is double -strict $value]} {
                error "$path, line $number: '$value' is not a number"
            }
            dict lappend values $row [list $where $value $unit $netlist]
        }
        close $channel
    }
    return $values
}

# Minimum, typical and maximum
# The typical figure is the one at tt without mismatch, and where tt gives
# several (one for each pulse), the one furthest from zero.
proc summary {entries} {
    set all {}
    set typical {}
    foreach entry $entries {
        lassign $entry where value
        lappend all $value
        if {$where eq "tt"} {
            lappend typical $value
        }
    }
    set low [tcl::mathfunc::min {*}$all]
    set high [tcl::mathfunc::max {*}$all]
    set worst ""
    foreach value $typical {
        if {$worst eq "" || abs($value) > abs($worst)} {
            set worst $value
        }
    }
    set typical $worst
    return [list $low $typical $high [llength $all]]
}

proc figure {value} {
    if {$value eq ""} {
        return "--"
    }
    if {$value == round($value) && abs($value) < 1e6} {
        return [format %.0f $value]
    }
    return [format %.3g $value]
}

proc source_of {row bench netlist} {
    global kinds
    if {$row eq "model_agreement"} {
        return "model against schematic"
    }
    if {$bench in {model dnl}} {
        return "model"
    }
    if {$bench in {logic flow}} {
        return "logic"
    }
    return [dict get $kinds $netlist]
}

set values [read_values $sources]
set lines {}
lappend lines ".. Generated by scripts/datasheet.tcl (make datasheet) from the values.csv"
lappend lines "   files that signoff run leaves under build/signoff. Do not edit."
lappend lines ""
lappend lines ".. list-table::"
lappend lines "   :header-rows: 1"
lappend lines ""
foreach heading {Parameter Conditions Min Typ Max Unit Figures "Bench, source"} {
    lappend lines [expr {$heading eq "Parameter" ? "   * - $heading" : "     - $heading"}]
}
set missing {}
foreach entry $rows {
    lassign $entry row parameter conditions bench
    if {![dict exists $values $row]} {
        lappend missing $row
        continue
    }
    set entries [dict get $values $row]
    lassign [summary $entries] low typical high count
    lassign [lindex $entries 0] where value unit netlist
    lappend lines "   * - $parameter"
    lappend lines "     - $conditions"
    foreach value [list $low $typical $high] {
        lappend lines "     - [figure $value]"
    }
    lappend lines "     - $unit"
    lappend lines "     - $count"
    lappend lines "     - $bench, [source_of $row $bench $netlist]"
}
if {[llength $missing] > 0} {
    lappend lines ""
    lappend lines "No figure was found for: [join $missing {, }]."
}

set channel [open $output w]
puts $channel [join $lines \n]
close $channel
puts "datasheet: [expr {[llength $rows] - [llength $missing]}] rows written to $output"
if {[llength $missing] > 0} {
    puts "datasheet: no figure for [join $missing {, }]"
}
