# Stability script tests

test "stability: figures of the known case" {
    lassign [post stability.tcl [file join $cases stability] {}] code output
    if {$code != 0} {
        error "exit code $code: $output"
    }
    near_list [figures $output dc_gain_db] {72 64} 1e-9
    near_list [figures $output unity_gain_mhz] {15 40} 1e-9
    near_list [figures $output phase_margin_deg] {70 50} 1e-9
    near_list [figures $output idle_dc_gain_db] {45} 1e-9
    near_list [figures $output idle_unity_gain_mhz] {25} 1e-9
    near_list [figures $output idle_phase_margin_deg] {65} 1e-9
}

test "stability: each loop's runs are titled apart" {
    lassign [post stability.tcl [file join $cases stability] {}] code output
    foreach title {"pass device at 10 uA, input at 0.45 V" "idle loop, input at 0.2 V"} {
        if {[lsearch -exact [split $output \n] $title] < 0} {
            error "no line '$title': $output"
        }
    }
}

test "stability: margins of one run" {
    set data [waveform::read_data [file join $cases stability stability_2.txt] $stability::columns frequency]
    set margins [stability::margins $data]
    near [dict get $margins unity_gain_mhz] 40 1e-9
    near [dict get $margins phase_margin_deg] 50 1e-9
}

test "stability: a loop that never falls through 0 dB fails" {
    refuses stability.tcl [file join $cases stability_no_unity] {} "pass device at 300 uA, input at 0.45 V: the loop gain never falls through 0 dB"
    refuses stability.tcl [file join $cases stability_idle_no_unity] {} "idle loop, input at 0.2 V: the loop gain never falls through 0 dB"
}

test "stability: missing, truncated and broken runs fail" {
    refuses stability.tcl [file join $cases stability_cut_short] {} "the last frequency is 1e+08 Hz, not 1e+09 Hz"
    refuses stability.tcl [file join $cases stability_missing_column] {} "no column loop_phase"
    refuses stability.tcl [file join $cases stability_nan_value] {} "'nan' is not a number"
    refuses stability.tcl [file join $cases stability_frequency_back] {} "frequency goes back"
    refuses stability.tcl [file join $cases stability_missing_run] {} "no data file"
    refuses stability.tcl [file join $cases stability_no_idle] {} "lists no idle loop run"
    refuses stability.tcl [file join $cases absent] {} "no results file"
}
