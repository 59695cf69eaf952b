# Datasheet curves from the sign-off runs

package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build plots]
set doc [file join $root doc]
set values_file [file join $root build signoff sylvan_peak spec values.csv]
set dnl_folder [file join $root build signoff sylvan_peak spec dnl]
set latch_folder [file join $work latch spec comparator]
set corners {tt ss_hot ss_cold ff_hot ff_cold}

# Pulse amplitudes in the order that each bench prints its figures
set code_error_pulses {0.3 0.1}
set peak_hold_pulses {0.1 0.3 0.2 0.4 0.5}
set overdrives {0.5m 1m 2m 5m 10m 20m}

proc read_text {path} {
    if {![file exists $path]} {
        error "no $path; run signoff run and make plots in that order"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Rows of the run's figures, each a list of row, place and value
proc read_figures {path} {
    return [lmap line [lrange [split [string trim [read_text $path]] \n] 1 end] {
        lrange [csv::split $line] 0 2
    }]
}

# Figures of a row at one place, in print order
proc figures_at {row where} {
    global figures
    set found {}
    foreach entry $figures {
        lassign $entry name place value
        if {$name eq $row && $place eq $where} {
            lappend found $value
        }
    }
    return $found
}

# Pair each figure with its pulse amplitude, sorted by amplitude
proc by_amplitude {amplitudes values {extra {}}} {
    if {[llength $amplitudes] != [llength $values]} {
        error "[llength $values] figures for [llength $amplitudes] pulses"
    }
    set points $extra
    foreach amplitude $amplitudes value $values {
        lappend points [list $amplitude $value]
    }
    return [lsort -real -index 0 $points]
}

proc write_points {path points} {
    write_text $path [join [lmap point $points {join $point { }}] \n]\n
}

# Run gnuplot on a script
proc plot {name script} {
    global work doc
    set path [file join $work $name.gp]
    write_text $path "set terminal pngcairo size 640,400 font \"sans,10\" noenhanced\nset output \"[file join $doc $name.png]\"\nset grid\n$script\n"
    exec gnuplot $path
    puts "plots: wrote doc/$name.png"
}

file mkdir $work
set figures [read_figures $values_file]

# code error and held value against amplitude at the five corners
set code_lines {}
set hold_lines {}
foreach corner $corners {
    # the 0.5 V pulse reads zero error, because the gain is normalised to it
    write_points [file join $work code_error_$corner.dat] \
        [by_amplitude $code_error_pulses [figures_at code_error $corner] {{0.5 0}}]
    write_points [file join $work peak_hold_$corner.dat] \
        [by_amplitude $peak_hold_pulses [figures_at peak_hold_error $corner]]
    lappend code_lines "\"[file join $work code_error_$corner.dat]\" with linespoints title \"$corner\""
    lappend hold_lines "\"[file join $work peak_hold_$corner.dat]\" with linespoints title \"$corner\""
}
plot code_error "set xlabel \"pulse amplitude (V)\"\nset ylabel \"code error (LSB)\"\nset yrange \[-6:6\]\nset key bottom right\nplot [join $code_lines {, }], 5 with lines dashtype 2 lc rgb \"gray\" notitle, -5 with lines dashtype 2 lc rgb \"gray\" notitle"
plot held_value "set xlabel \"pulse amplitude (V)\"\nset ylabel \"held value less input peak and pedestal (mV)\"\nset yrange \[-3:3\]\nset key bottom right\nplot [join $hold_lines {, }], 2.5 with lines dashtype 2 lc rgb \"gray\" notitle, -2.5 with lines dashtype 2 lc rgb \"gray\" notitle"

# DNL of the worst capacitor-mismatch draw
set worst ""
set worst_value -1
foreach entry $figures {
    lassign $entry name place value
    if {$name eq "dnl" && $value > $worst_value} {
        set worst $place
        set worst_value $value
    }
}
if {![regexp {^tt sample ([0-9]+)$} $worst -> sample]} {
    error "no dnl figure of a mismatch sample in $values_file"
}
set curve [file join $dnl_folder tt_sample_$sample dnl_curve.txt]
read_text $curve
plot dnl_worst "set xlabel \"code\"\nset ylabel \"DNL (LSB)\"\nset yrange \[-0.8:0.8\]\nset title \"worst of the mismatch draws (sample $sample, |DNL| [format %.3f $worst_value] LSB)\"\nplot \"$curve\" using 1:2 with impulses notitle, 0.7 with lines dashtype 2 lc rgb \"gray\" notitle, -0.7 with lines dashtype 2 lc rgb \"gray\" notitle"

# latch decision time against overdrive at the slow cold corner
set points {}
foreach overdrive $overdrives {
    set times {}
    foreach line [split [read_text [file join $latch_folder ss_cold_overdrive_$overdrive post.log]] \n] {
        if {[regexp {^decision_ns = (\S+)$} $line -> value]} {
            lappend times $value
        }
    }
    if {[llength $times] != 2} {
        error "overdrive $overdrive: [llength $times] decision times"
    }
    set millivolts [expr {[string trimright $overdrive m] * 1.0}]
    lappend points [list $millivolts [tcl::mathfunc::max {*}$times]]
}
write_points [file join $work latch.dat] $points
plot latch_overdrive "set xlabel \"overdrive (mV)\"\nset ylabel \"decision time (ns)\"\nset logscale x\nset yrange \[0:3.5\]\nplot \"[file join $work latch.dat]\" with linespoints title \"ss_cold, extracted, slower of the two signs\", 3 with lines dashtype 2 lc rgb \"gray\" notitle"
