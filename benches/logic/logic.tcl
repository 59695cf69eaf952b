# SAR logic bench and reset test

namespace eval logic {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable fixed_cap 77e-15
    variable unit_cap 8e-15
}

proc logic::fail {message} {
    puts "logic: $message"
    exit 1
}

proc logic::folder {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        fail "SIGNOFF_DIR is not set; run under signoff or make logic"
    }
    file mkdir $::env(SIGNOFF_DIR)
    return [file normalize $::env(SIGNOFF_DIR)]
}

# Nominal array, one "group capacitance" line a unit and group -1 terminating
proc logic::write_units {path} {
    variable unit_cap
    set channel [open $path w]
    for {set group 0} {$group < 10} {incr group} {
        for {set unit 0} {$unit < (1 << $group)} {incr unit} {
            puts $channel "$group $unit_cap"
        }
    }
    puts $channel "-1 $unit_cap"
    close $channel
}

proc logic::compile {name sources} {
    variable root
    set vvp [file join [folder] $name.vvp]
    file delete $vvp
    set paths {}
    foreach source $sources {
        if {![file exists [file join $root $source]]} {
            fail "no source $source"
        }
        lappend paths [file join $root $source]
    }
    puts "logic: compiling $name from [join $sources { }]"
    flush stdout
    if {[catch {exec iverilog -g2012 -Wall -o $vvp {*}$paths 2>@1} message]} {
        puts $message
        fail "$name did not compile"
    }
    if {$message ne ""} {
        puts $message
    }
    if {![file exists $vvp]} {
        fail "$name: iverilog wrote no $vvp"
    }
    return $vvp
}

# Run a compiled bench and return the one value of its figure line
# The bench must end at its own $finish, which each testbench calls at a
# fixed simulated time, and its figure line is left out of the echo so that
# signoff reads each figure once.
proc logic::run {name vvp figure arguments} {
    puts "logic: running $name"
    flush stdout
    set code [catch {exec vvp -n $vvp {*}$arguments 2>@1} output]
    set status 0
    if {$code} {
        set status [lindex $::errorCode 2]
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
            set status "$::errorCode"
        }
    }
    set values {}
    foreach line [split $output \n] {
        if {[regexp "^$figure = (.*)\$" $line -> value]} {
            lappend values $value
        } else {
            puts $line
        }
    }
    flush stdout
    if {$code} {
        fail "$name failed (exit status $status)"
    }
    if {![regexp -line {\$finish called at} $output]} {
        fail "$name ended without its \$finish"
    }
    if {[llength $values] != 1 || ![string is digit -strict [lindex $values 0]]} {
        fail "$name printed [llength $values] '$figure = count' lines ([join $values {, }])"
    }
    return [lindex $values 0]
}

proc logic::main {} {
    variable root
    variable fixed_cap
    cd $root
    set rtl [lsort [glob -nocomplain rtl/*.sv]]
    if {[llength $rtl] == 0} {
        fail "no rtl/*.sv"
    }

    # Compile both benches from source
    set bench [compile logic [list model/sylvan_peak_model.sv model/logic_tb.sv {*}$rtl]]
    set reset [compile reset [list model/reset_tb.sv {*}$rtl]]

    # Run the bench on the nominal array with an ideal holder and comparator
    set units [file join [folder] units.txt]
    write_units $units
    set failures [run logic_tb $bench failures [list +units=$units +fixed_cap=$fixed_cap \
        +holder_lag_ns=1.0 +pedestal_flat=0 +pedestal_pulse=0 +pedestal_slope=0 \
        +comparator_offset=0 +comparator_noise=0]]

    set unknown [run reset_tb $reset unknown_outputs {}]

    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists ::argv0] && [file tail $::argv0] eq "logic.tcl"} {
    if {[catch {logic::main} message]} {
        logic::fail $message
    }
}
