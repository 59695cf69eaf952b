# Block runs for the model

source [file join [file dirname [file dirname [file normalize [info script]]]] post waveform.tcl]

namespace eval blocks {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Lines of an ngspice log that void its results
    variable failures {^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|no such command|Unable to open input file|^Undefined parameter|failed!}
}

proc blocks::read_file {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc blocks::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Inline the project's own includes, as signoff does for a deck
proc blocks::expand {path} {
    variable root
    set text ""
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\.include\s+"?([^"\s]+)"?\s*$} $line -> included]
                && [file pathtype $included] eq "relative"} {
            append text [expand [file join $root $included]]
        } else {
            append text [string map [list {$ROOT} $root] $line] \n
        }
    }
    return $text
}

# Run one block deck at the corner that signoff sets
# The deck's title line is replaced, and the kit header and the cells come
# first. Returns the log.
proc blocks::simulate {deck name} {
    variable root
    variable failures
    set folder [waveform::environment SIGNOFF_DIR]
    set lines [split [expand [file join $root $deck]] \n]
    set body [join [lrange $lines 1 end] \n]
    set text "* $name, at $::env(SIGNOFF_CORNER)\n"
    append text ".include [waveform::environment SIGNOFF_HEADER]\n"
    append text ".include [waveform::environment SIGNOFF_NETLIST]\n"
    append text $body
    set path [file join $folder $name.sp]
    write_file $path $text
    puts "model: running $name"
    flush stdout
    set log [file join $folder $name.log]
    set code [catch {exec sh -c "cd '$folder' && ngspice -b '$path' > '$log' 2>&1"} message]
    set output [read_file $log]
    if {$code} {
        error "$name: ngspice failed ($message), see $log"
    }
    foreach line [split $output \n] {
        if {[regexp $failures $line]} {
            error "$name: '$line' in $log"
        }
    }
    return $output
}

# Read "name = value" lines from a block's result file
proc blocks::values {path} {
    set values [dict create]
    foreach line [split [read_file $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![regexp $waveform::number $value]} {
            error "$path: cannot read '$line'"
        }
        dict set values $name $value
    }
    return $values
}

proc blocks::value {values name path} {
    if {![dict exists $values $name]} {
        error "$path: no value $name"
    }
    return [dict get $values $name]
}

# Unit capacitors of the array, one {group value} pair each
# ngspice's "show c" prints devices and values in columns of three. The group
# is the digit after xc (xc9[511] is in group 9) and xcterm is the
# terminating unit, group -1.
proc blocks::array_units {} {
    simulate benches/model/array.sp array
    return [read_units [file join [waveform::environment SIGNOFF_DIR] unit_caps.txt]]
}

proc blocks::read_units {path} {
    set devices {}
    set values {}
    foreach line [split [read_file $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            device { lappend devices {*}[lrange $fields 1 end] }
            c      { lappend values {*}[lrange $fields 1 end] }
        }
    }
    if {[llength $devices] != [llength $values] || [llength $devices] == 0} {
        error "$path: [llength $devices] capacitors and [llength $values] values"
    }
    set units {}
    foreach device $devices value $values {
        if {![regexp $waveform::number $value] || $value <= 0} {
            error "$path: $device has value '$value'"
        }
        if {[regexp {\.xcterm\.} $device]} {
            set group -1
        } elseif {![regexp {\.xc([0-9])(\[[0-9]+\])?\.} $device -> group]} {
            error "$path: capacitor $device is not a unit of the array"
        }
        lappend units [list $group $value]
    }
    return $units
}

proc blocks::write_units {units path} {
    set text ""
    foreach unit $units {
        append text [format "%d %.6e\n" {*}$unit]
    }
    write_file $path $text
}

# Top plate's fixed capacitance outside the array, in F
proc blocks::fixed_cap {} {
    simulate benches/model/top_plate.sp top_plate
    set path [file join [waveform::environment SIGNOFF_DIR] top_plate.txt]
    set capacitance [value [values $path] fixed_cap $path]
    if {$capacitance <= 0 || $capacitance > 1e-12} {
        error "$path: fixed capacitance $capacitance F is out of range"
    }
    return $capacitance
}

# Comparator offset and input noise, in V
# The trip point is the top-plate difference that balances the preamp, so
# the model's offset, added to the difference, is its negative.
proc blocks::comparator {} {
    simulate benches/model/comparator.sp comparator
    set path [file join [waveform::environment SIGNOFF_DIR] comparator.txt]
    set values [values $path]
    set trip [value $values trip_v $path]
    set noise [value $values noise_v $path]
    if {abs($trip) > 0.05 || $noise < 0 || $noise > 0.05} {
        error "$path: trip $trip V or noise $noise V out of range"
    }
    return [list [expr {-$trip}] $noise]
}
