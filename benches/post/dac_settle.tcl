# DAC settling figures

source [file join [file dirname [info script]] waveform.tcl]

namespace eval dac_settle {
    variable columns {time v(top) v(vref) v(vcm) v(vtrig) i(vrefsrc) i(vsup) v(xdac.b9) v(xdac.b8)}

    # Levels before a step are read this long before its clock edge, and the
    # settled level this long before the next one.
    variable before_edge 0.2e-9

    # The drivers must switch within this long of the code edge.
    variable driver_window 5e-9

    # The major carry must move the top plate by about 256 LSB.
    variable carry_range {240 260}

    # A conversion at 2 MS/s runs ten steps, twice the bench's five.
    variable steps_per_conversion 10
    variable conversion_rate 2e6
}

# Read the deck's edge table
# Returns a dict with first_clock, clock_period, code_delay, code_edge, steps
# and charge_end.
proc dac_settle::edges {folder} {
    set path [file join $folder dac_settle_edges.txt]
    set rows [waveform::read_rows $path]
    set table [dict create]
    foreach {name keys} {clock {first_clock clock_period} code {code_delay code_edge}
            steps steps charge_end charge_end} {
        set found [waveform::rows_named $rows $name $path [llength $keys]]
        if {[llength $found] != 1} {
            error "results file $path must give $name once"
        }
        foreach key $keys value [lindex $found 0] {
            dict set table $key $value
        }
    }
    if {[dict get $table clock_period] <= 0} {
        error "results file $path gives no positive clock period"
    }
    if {![string is digit -strict [dict get $table steps]] || [dict get $table steps] < 1} {
        error "results file $path: steps must be a whole number"
    }
    return $table
}

# Measure the steps, the major carry and the reference
# Returns a dict with rows (one dict for each step, with moved_lsb and
# settle_ns), rise_ns and fall_ns (the drivers on the major carry), carry_lsb
# and figures (name and value pairs in print order).
proc dac_settle::measure {data table vref} {
    variable before_edge
    variable driver_window
    variable carry_range
    variable steps_per_conversion
    variable conversion_rate
    set times [dict get $data time]
    set top [dict get $data v(top)]
    set lsb [expr {$vref / 1024.0}]
    set tolerance [expr {$lsb / 4}]
    set first [dict get $table first_clock]
    set period [dict get $table clock_period]

    # settle each step to within 1/4 LSB of its level before the next edge
    set rows {}
    for {set step 1} {$step <= [dict get $table steps]} {incr step} {
        set edge [expr {$first + ($step - 1) * $period}]
        set end [expr {$edge + $period - $before_edge}]
        set start_level [waveform::value_at $times $top [expr {$edge - $before_edge}]]
        set final [waveform::value_at $times $top $end]
        set last {}
        foreach level [list [expr {$final + $tolerance}] [expr {$final - $tolerance}]] {
            set time [waveform::last_crossing $times $top $level cross $edge $end]
            if {$time ne ""} {
                lappend last $time
            }
        }
        if {[llength $last] == 0} {
            error "step $step: the top plate never crossed the settling band"
        }
        lappend rows [dict create step $step moved_lsb [expr {($final - $start_level) / $lsb}] \
            settle_ns [expr {([waveform::largest $last] - $edge) * 1e9}]]
    }

    # check the major carry, the first step
    set carry [dict get [lindex $rows 0] moved_lsb]
    lassign $carry_range low high
    if {$carry < $low || $carry > $high} {
        error "major carry moved the top plate [format %.1f $carry] LSB, expected about 256"
    }

    # time the drivers on the major carry
    # The delay runs from the code edge's midpoint to the bottom plate's
    # midpoint, vref/2.
    set code [expr {$first + [dict get $table code_delay] + [dict get $table code_edge] / 2}]
    set limit [expr {$code + $driver_window}]
    set middle [expr {$vref / 2}]
    set rise [waveform::first_crossing $times [dict get $data v(xdac.b9)] $middle rise $code $limit]
    set fall [waveform::first_crossing $times [dict get $data v(xdac.b8)] $middle fall $code $limit]
    if {$rise eq "" || $fall eq ""} {
        error "major carry: a bottom plate did not switch within [format %.0f [expr {$driver_window * 1e9}]] ns"
    }
    set rise_ns [expr {($rise - $code) * 1e9}]
    set fall_ns [expr {($fall - $code) * 1e9}]

    # reference levels before the first edge and droop after it
    set before [expr {$first - $before_edge}]
    set end [lindex $times end]
    set vref_start [waveform::value_at $times [dict get $data v(vref)] $before]
    lassign [waveform::sample_extremes $times [dict get $data v(vref)] $first $end] vref_low
    set droop [expr {($vref_start - $vref_low) * 1e3}]
    set vcm [waveform::value_at $times [dict get $data v(vcm)] $before]
    set vtrig [waveform::value_at $times [dict get $data v(vtrig)] $before]
    set reference [expr {-[waveform::value_at $times [dict get $data i(vrefsrc)] $before] * 1e6}]

    # scale the drivers' supply charge to a conversion
    set charge [waveform::integral $times [dict get $data i(vsup)] $first [dict get $table charge_end]]
    set steps [dict get $table steps]
    set drivers [expr {-$charge * $steps_per_conversion / $steps * $conversion_rate * 1e6}]

    lassign [waveform::sample_extremes $times $top [lindex $times 0] $end] top_low top_high
    set worst [waveform::largest [lmap row $rows {dict get $row settle_ns}]]
    set figures [list settle_ns $worst vref_droop_mv $droop driver_delay_ns $rise_ns \
        driver_delay_ns $fall_ns vcm_v $vcm vtrig_v $vtrig reference_current_ua $reference \
        driver_current_ua $drivers top_plate_min_v $top_low top_plate_max_v $top_high]
    return [dict create rows $rows rise_ns $rise_ns fall_ns $fall_ns figures $figures]
}

proc dac_settle::report {result} {
    foreach row [dict get $result rows] {
        puts [format "step %d: moved %.6g LSB, settled in %.6g ns" [dict get $row step] \
            [dict get $row moved_lsb] [dict get $row settle_ns]]
    }
    puts [format "major carry: b9 rose in %.6g ns, b8 fell in %.6g ns" \
        [dict get $result rise_ns] [dict get $result fall_ns]]
    waveform::print_figures [dict get $result figures]
}

proc dac_settle::main {arguments} {
    set options [waveform::options $arguments {vref}]
    if {[dict get $options vref] <= 0} {
        error "option -vref must be positive"
    }
    set folder [waveform::environment SIGNOFF_DIR]

    # read the run, measure and print
    set table [edges $folder]
    set data [waveform::read_data [file join $folder dac_settle_waveforms.txt] $dac_settle::columns]
    report [measure $data $table [dict get $options vref]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dac_settle::main $argv} message]} {
        puts "dac_settle: error: $message"
        exit 1
    }
}
