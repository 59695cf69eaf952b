# Model of the chain against the transistors

set here [file dirname [file normalize [info script]]]
source [file join $here blocks.tcl]
source [file join $blocks::root benches post convert.tcl]

namespace eval model {
    variable root $blocks::root
}

# Events of a deck's event table, as "start_ns amplitude forced" triples
proc model::event_table {folder file} {
    set events {}
    foreach event [dict get [convert::table $folder $file] events] {
        set amplitude [dict get $event amplitude]
        lappend events [list [expr {[dict get $event start] * 1e9}] $amplitude [expr {$amplitude == 0}]]
    }
    return $events
}

# Holder run on the transistors
# Returns its events, the held top plate of each event just before the b5
# group is restored (where the model's holder stops too), each pulse's rise
# at the source from the switch opening to its peak, the top plate's lag
# behind the largest pulse and the top plate's lead over the input at each
# pulse's flag.
proc model::holder_run {} {
    blocks::simulate benches/model/holder.sp holder
    set folder [waveform::environment SIGNOFF_DIR]
    set table [event_table $folder holder_events.txt]
    set data [waveform::read_data [file join $folder holder_waveforms.txt] $waveform::columns]
    set events [waveform::events $data [waveform::supply]]
    waveform::expect_events $events 3 1
    set times [dict get $data time]
    set vin [dict get $data v(vin)]
    set top [dict get $data v(xdut.top)]
    set source [dict get $data v(pulse_source)]

    set held {}
    set rises {}
    set thresholds {}
    foreach event $events {
        set open [dict get $event open]
        lappend held [waveform::value_at $times $top [expr {[dict get $event restore] - $waveform::edge_margin}]]
        lassign [waveform::input_peak $data $event] input_peak
        lappend rises [expr {$input_peak - [waveform::value_at $times $source $open]}]
        set flag [dict get $event flag]
        if {[llength $held] <= 3 && $flag ne ""} {
            lappend thresholds [expr {[waveform::value_at $times $top $flag] - [waveform::value_at $times $vin $flag]}]
        }
    }
    if {[llength $thresholds] < 3} {
        error "holder run: a pulse without a flag"
    }

    # lag of the top plate behind the largest pulse's rise
    set event [lindex $events 2]
    set open [dict get $event open]
    set level [expr {[waveform::value_at $times $vin $open] + [lindex $rises 2] / 2.0}]
    set input_time [waveform::first_crossing $times $vin $level rise $open]
    set top_time [waveform::first_crossing $times $top $level rise $open]
    if {$input_time eq "" || $top_time eq "" || $top_time <= $input_time} {
        error "holder run: no lag of the top plate behind the largest pulse's half rise"
    }
    return [dict create events $table held $held rises [lrange $rises 0 2] \
        lag_ns [expr {($top_time - $input_time) * 1e9}] \
        peak_threshold [waveform::mean $thresholds]]
}

# Holder parameters that make the model hold as the transistors did
# The model runs the holder run's events with no pedestal, and each event's
# pedestal is what the transistors held above the model. The three pulses
# give the pulse pedestal as a quadratic in the rise, the forced event the
# flat pedestal.
proc model::holder {parameters} {
    set run [holder_run]
    set trial [dict merge $parameters [dict create pedestal_flat 0 pedestal_pulse 0 pedestal_slope 0 \
        pedestal_curvature 0 holder_lag_ns [dict get $run lag_ns] \
        peak_threshold [dict get $run peak_threshold]]]
    set output [run [dict get $run events] $trial holder_trial]
    set modelled [lmap {all value} [regexp -all -line -inline {^event [0-9]+: held (\S+) V} $output] {set value}]
    if {[llength $modelled] != 4} {
        error "model on the holder run: [llength $modelled] held values, expected 4"
    }
    set pedestals [lmap transistor [dict get $run held] model $modelled {expr {$transistor - $model}}]
    lassign [quadratic [dict get $run rises] [lrange $pedestals 0 2]] constant slope curvature
    return [dict merge $trial [dict create pedestal_flat [lindex $pedestals 3] \
        pedestal_pulse $constant pedestal_slope $slope pedestal_curvature $curvature]]
}

# Quadratic through three points, as its constant, slope and curvature
proc model::quadratic {xs ys} {
    lassign $xs x1 x2 x3
    lassign $ys y1 y2 y3
    if {abs($x2 - $x1) < 0.02 || abs($x3 - $x2) < 0.02 || abs($x3 - $x1) < 0.02} {
        error "the holder run's pulses rise by [join [lmap x $xs {format %.3f $x}] {, }] V, too close to fit"
    }
    set first [expr {($y2 - $y1) / ($x2 - $x1)}]
    set second [expr {($y3 - $y2) / ($x3 - $x2)}]
    set curvature [expr {($second - $first) / ($x3 - $x1)}]
    set slope [expr {$first - $curvature * ($x1 + $x2)}]
    set constant [expr {$y1 - ($slope + $curvature * $x1) * $x1}]
    return [list $constant $slope $curvature]
}

# Transistor events and codes of the convert deck, in bench order
# Returns the events as "start_ns amplitude forced" triples, read from the
# deck's own event table, so the model runs the transistor bench's sequence.
proc model::transistor_run {} {
    blocks::simulate benches/convert.sp convert
    set folder [waveform::environment SIGNOFF_DIR]
    set codes [lmap code [convert::codes $folder] {expr {round($code)}}]
    return [list [event_table $folder convert_events.txt] $codes]
}

# Run the compiled model on a list of events
proc model::run {events parameters name {extra {}}} {
    variable root
    set folder [waveform::environment SIGNOFF_DIR]
    set events_file [file join $folder $name.events]
    set text ""
    foreach event $events {
        append text "[join $event { }]\n"
    }
    blocks::write_file $events_file $text
    set arguments [list +events=$events_file]
    dict for {key value} $parameters {
        lappend arguments +$key=$value
    }
    lappend arguments {*}$extra
    set vvp [file join $root build model convert.vvp]
    if {![file exists $vvp]} {
        error "no $vvp; run make"
    }
    puts "model: running the model on $name"
    flush stdout
    set output [exec vvp -n $vvp {*}$arguments 2>@1]
    blocks::write_file [file join $folder $name.log] $output
    if {[regexp -line {^(ERROR|FATAL|.*error).*$} $output line]} {
        error "model run $name: $line"
    }
    if {![regexp -line {^model: [0-9]+ codes$} $output]} {
        error "model run $name did not finish"
    }
    return $output
}

proc model::codes {output} {
    return [lmap {all code} [regexp -all -line -inline {^event [0-9]+: code ([0-9]+)} $output] {set code}]
}

# Code errors after the zero code and gain normalisation to the 0.5 V pulse
proc model::code_errors {events codes} {
    foreach event $events code $codes {
        lassign $event start amplitude forced
        if {$forced} {
            set zero $code
        } elseif {$amplitude == 0.5} {
            set full $code
        }
    }
    if {![info exists zero] || ![info exists full]} {
        error "no zero code or no 0.5 V code"
    }
    set errors {}
    foreach event $events code $codes {
        lassign $event start amplitude forced
        if {!$forced && $amplitude != 0.5} {
            lappend errors [expr {($code - $zero) - ($full - $zero) * $amplitude / 0.5}]
        }
    }
    return $errors
}

proc model::main {} {
    set folder [waveform::environment SIGNOFF_DIR]

    # block runs at this corner
    set units [blocks::array_units]
    blocks::write_units $units [file join $folder units.txt]
    set fixed [blocks::fixed_cap]
    lassign [blocks::comparator] offset noise
    set parameters [holder [dict create units [file join $folder units.txt] \
        fixed_cap $fixed comparator_offset $offset comparator_noise 0.0 seed 1]]
    set holder $parameters
    dict for {key value} $parameters {
        puts "model: $key $value"
    }

    # model against the transistors on the convert sequence
    # Transistors make no noise in a transient, so the model runs without
    # the comparator noise here.
    lassign [transistor_run] events transistor
    set modelled [codes [run $events $parameters convert]]
    if {[llength $transistor] != [llength $events] || [llength $modelled] != [llength $events]} {
        error "[llength $events] events, [llength $transistor] transistor codes ($transistor), [llength $modelled] model codes ($modelled)"
    }
    foreach event $events code $transistor estimate $modelled {
        lassign $event start amplitude forced
        set kind [expr {$forced ? "forced zero" : "$amplitude V pulse"}]
        puts "model: $kind, transistors $code, model $estimate"
    }

    # 4 MS/s with 25 ns shaping, with the comparator noise estimate
    # The forced event gets 350 ns, because its fixed wait of five cycles
    # does not fit in a 250 ns period.
    set fast [list {400 0.3 0} {650 0.5 0} {900 0.1 0} {1250 0 1}]
    set fast_codes [codes [run $fast [dict merge $parameters [dict create comparator_noise $noise]] fast \
        [list +tau_ns=25 +stop_ns=1700]]]
    if {[llength $fast_codes] != [llength $fast]} {
        puts "model: at 4 MS/s [llength $fast_codes] of [llength $fast] events gave a code ($fast_codes)"
    }

    # figures
    puts "fixed_cap_ff = [format %.2f [expr {$fixed * 1e15}]]"
    puts "comparator_offset_mv = [format %.4f [expr {$offset * 1e3}]]"
    puts "comparator_noise_uv = [format %.1f [expr {$noise * 1e6}]]"
    puts "pedestal_flat_mv = [format %.3f [expr {[dict get $holder pedestal_flat] * 1e3}]]"
    puts "pedestal_pulse_mv = [format %.3f [expr {[dict get $holder pedestal_pulse] * 1e3}]]"
    puts "pedestal_slope_mv_per_v = [format %.3f [expr {[dict get $holder pedestal_slope] * 1e3}]]"
    puts "pedestal_curvature_mv_per_v2 = [format %.3f [expr {[dict get $holder pedestal_curvature] * 1e3}]]"
    puts "holder_lag_ns = [format %.2f [dict get $holder holder_lag_ns]]"
    puts "peak_threshold_mv = [format %.2f [expr {[dict get $holder peak_threshold] * 1e3}]]"
    foreach code $transistor estimate $modelled {
        puts "agreement_lsb = [expr {abs($estimate - $code)}]"
    }
    if {[llength $fast_codes] == [llength $fast]} {
        foreach error [code_errors $fast $fast_codes] {
            puts "fast_code_error_lsb = $error"
        }
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq "model.tcl"} {
    if {[catch {model::main} message]} {
        puts "model: $message"
        exit 1
    }
}
