# Post-script tests

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set cases [file join $root tests cases]
cd $root

source [file join $root benches post waveform.tcl]
source [file join $root benches post peak_hold.tcl]
source [file join $root benches post peak_flag.tcl]
source [file join $root benches post convert.tcl]
source [file join $root benches post dac_settle.tcl]
source [file join $root benches post startup.tcl]
source [file join $root benches post stability.tcl]
source [file join $root benches post peak_comparator_check.tcl]
source [file join $root benches post comparator.tcl]
source [file join $root benches post late_pulse.tcl]
source [file join $root benches post over_range.tcl]
source [file join $root benches post rearm.tcl]
source [file join $root benches post pwell_diode.tcl]
source [file join $root benches post holder_offset.tcl]
source [file join $root benches post holder_offset_case.tcl]

set passed 0
set failed 0

# Run one test and report it
proc test {name body} {
    global passed failed
    if {[catch {uplevel #0 $body} message]} {
        incr failed
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "ok   $name"
    }
    flush stdout
}

# Checks
proc near {actual expected {tolerance 1e-6}} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
        error "got $actual, expected $expected"
    }
}

proc near_list {actual expected {tolerance 1e-6}} {
    if {[llength $actual] != [llength $expected]} {
        error "got [llength $actual] values ($actual), expected [llength $expected] ($expected)"
    }
    foreach value $actual wanted $expected {
        near $value $wanted $tolerance
    }
}

proc fails {body pattern} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error, expected one matching '$pattern'"
    }
    if {![string match -nocase $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

# Empty scratch folder
proc scratch {name} {
    set base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    set folder [file join $base "post_tests_[pid]_$name"]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Run a post script as signoff does
# Returns the exit code and the output, both streams together.
proc post {script folder arguments {vdd 1.8}} {
    global root
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) $vdd
    set code [catch {exec tclsh [file join $root benches post $script] {*}$arguments 2>@1} output options]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "could not run $script: $output"
        }
        return [list [lindex $status 2] $output]
    }
    return [list 0 $output]
}

# Values printed as "name = number"
proc figures {output name} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            lappend values $value
        }
    }
    return $values
}

# A failed run exits non-zero, says why and prints no figure
proc refuses {script folder arguments pattern} {
    lassign [post $script $folder $arguments] code output
    if {$code == 0} {
        error "exit code 0, output: $output"
    }
    if {![string match -nocase "*$pattern*" $output]} {
        error "output does not say '$pattern': $output"
    }
    foreach line [split $output \n] {
        if {[regexp {^\s*[A-Za-z_]\w*\s*=} $line]} {
            error "a figure was printed: $line"
        }
    }
}

foreach file [lsort [glob [file join $here *_test.tcl]]] {
    puts "-- [file tail $file]"
    source $file
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
