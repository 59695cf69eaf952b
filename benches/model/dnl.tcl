# Differential nonlinearity of the array, by code density on the model

set here [file dirname [file normalize [info script]]]
source [file join $here blocks.tcl]

namespace eval dnl {
    variable hits 16
    # Codes above 991 cannot occur, because the logic takes the lowered b5
    # group's 32 LSB off every result. Code 0 and code 991 collect the ramp
    # beyond the range, so neither is judged.
    variable first_code 1
    variable last_code 990
}

# Read a histogram file of "code hits" lines
proc dnl::read_histogram {path} {
    set histogram [dict create]
    foreach line [split [blocks::read_file $path] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^\s*([0-9]+)\s+([0-9]+)\s*$} $line -> code hits]} {
            error "$path: cannot read '$line'"
        }
        dict set histogram $code $hits
    }
    if {[dict size $histogram] != 1024} {
        error "$path: [dict size $histogram] codes, expected 1024"
    }
    return $histogram
}

# DNL and INL of the judged codes, in LSB of the measured average step
# Returns a dict with the code lists, the worst of each and the missing codes.
proc dnl::linearity {histogram} {
    variable first_code
    variable last_code
    set total 0
    for {set code $first_code} {$code <= $last_code} {incr code} {
        incr total [dict get $histogram $code]
    }
    if {$total == 0} {
        error "no conversion fell inside codes $first_code to $last_code"
    }
    set average [expr {double($total) / ($last_code - $first_code + 1)}]
    set dnl {}
    set inl {}
    set sum 0.0
    set missing 0
    set worst_dnl 0.0
    set worst_code $first_code
    set worst_inl 0.0
    for {set code $first_code} {$code <= $last_code} {incr code} {
        set hits [dict get $histogram $code]
        if {$hits == 0} {
            incr missing
        }
        set step [expr {$hits / $average - 1.0}]
        set sum [expr {$sum + $step}]
        lappend dnl $step
        lappend inl $sum
        if {abs($step) > abs($worst_dnl)} {
            set worst_dnl $step
            set worst_code $code
        }
        if {abs($sum) > abs($worst_inl)} {
            set worst_inl $sum
        }
    }
    return [dict create dnl $dnl inl $inl worst_dnl $worst_dnl worst_code $worst_code \
        worst_inl $worst_inl missing $missing average $average]
}

proc dnl::main {} {
    variable hits
    variable first_code
    set folder [waveform::environment SIGNOFF_DIR]
    set vvp [file join $blocks::root build model dnl.vvp]
    if {![file exists $vvp]} {
        error "no $vvp; run make"
    }

    # unit values with this sample's mismatch
    set units [blocks::array_units]
    set units_file [file join $folder units.txt]
    blocks::write_units $units $units_file
    set fixed [blocks::fixed_cap]

    # code density on the ideal holder
    set histogram_file [file join $folder histogram.txt]
    puts "dnl: running the model's code-density test, $hits hits per code"
    flush stdout
    set output [exec vvp -n $vvp +units=$units_file +fixed_cap=$fixed +hits=$hits \
        +histogram=$histogram_file 2>@1]
    blocks::write_file [file join $folder dnl_model.log] $output
    if {![regexp -line {^model: [0-9]+ conversions$} $output]} {
        error "the model's code-density test did not finish: $output"
    }
    set result [linearity [read_histogram $histogram_file]]

    # curve for the datasheet
    set text "# code dnl_lsb inl_lsb, written by benches/model/dnl.tcl\n"
    set code $first_code
    foreach step [dict get $result dnl] sum [dict get $result inl] {
        append text [format "%d %.4f %.4f\n" $code $step $sum]
        incr code
    }
    blocks::write_file [file join $folder dnl_curve.txt] $text

    puts "dnl: worst DNL at code [dict get $result worst_code], [format %.2f [dict get $result average]] hits per code on average"
    puts "dnl_lsb = [format %.4f [expr {abs([dict get $result worst_dnl])}]]"
    puts "inl_lsb = [format %.4f [expr {abs([dict get $result worst_inl])}]]"
    puts "missing_codes = [dict get $result missing]"
}

if {[info exists ::argv0] && [file tail $::argv0] eq "dnl.tcl"} {
    if {[catch {dnl::main} message]} {
        puts "dnl: $message"
        exit 1
    }
}
