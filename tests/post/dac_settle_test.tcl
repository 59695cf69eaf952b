# DAC settling script tests

set dac_arguments {-vref 0.8}

# Run the DAC script on a case and return its output
proc dac_output {name} {
    global cases dac_arguments
    lassign [post dac_settle.tcl [file join $cases $name] $dac_arguments] code output
    if {$code != 0} {
        error "exit code $code: $output"
    }
    return $output
}

test "dac_settle: figures of the known case" {
    set output [dac_output dac]
    near_list [figures $output settle_ns] {6.0} 1e-6
    near_list [figures $output vref_droop_mv] {20.0} 1e-6
    near_list [figures $output driver_delay_ns] {0.4 0.7} 1e-6
    near_list [figures $output vcm_v] {0.4} 1e-9
    near_list [figures $output vtrig_v] {0.25} 1e-9
    near_list [figures $output reference_current_ua] {4.4} 1e-6
    near_list [figures $output driver_current_ua] {1.164} 1e-6
    near_list [figures $output top_plate_min_v] {0.45} 1e-9
    near_list [figures $output top_plate_max_v] [list [expr {0.65 + 1.5 * 0.8 / 4096}]] 1e-6
}

test "dac_settle: the worst step in the middle and at the end" {
    set data [waveform::read_data [file join $cases dac dac_settle_waveforms.txt] $dac_settle::columns]
    set result [dac_settle::measure $data [dac_settle::edges [file join $cases dac]] 0.8]
    near_list [lmap row [dict get $result rows] {dict get $row settle_ns}] {5.0 4.0 6.0 3.0 2.5} 1e-6
    near_list [lmap row [dict get $result rows] {dict get $row moved_lsb}] {256 -128 64 -32 -16} 1e-6
    set output [dac_output dac_reversed]
    near_list [figures $output settle_ns] {6.5} 1e-6
}

test "dac_settle: the LSB follows the reference" {
    refuses dac_settle.tcl [file join $cases dac] {-vref 1.6} "major carry moved the top plate 128.0 LSB"
}

test "dac_settle: a step that never moves and a short carry fail" {
    refuses dac_settle.tcl [file join $cases dac_no_step] $dac_arguments "step 3: the top plate never crossed the settling band"
    refuses dac_settle.tcl [file join $cases dac_short_carry] $dac_arguments "major carry moved the top plate 200.0 LSB"
}

test "dac_settle: missing, truncated and broken runs fail" {
    refuses dac_settle.tcl [file join $cases dac_cut_short] $dac_arguments "outside the data"
    refuses dac_settle.tcl [file join $cases dac_missing_column] $dac_arguments "no column i(vsup)"
    refuses dac_settle.tcl [file join $cases dac_nan_value] $dac_arguments "'nan' is not a number"
    refuses dac_settle.tcl [file join $cases dac_time_back] $dac_arguments "time goes back"
    refuses dac_settle.tcl [file join $cases dac_bad_table] $dac_arguments "'clock' takes 2 values, not 1"
    refuses dac_settle.tcl [file join $cases absent] $dac_arguments "no results file"
    refuses dac_settle.tcl [file join $cases dac] {} "-vref is missing"
}
