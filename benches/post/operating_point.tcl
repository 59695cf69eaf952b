# Operating-point table of the holder and the peak comparator
# Reads operating_points.txt, which benches/review/operating_point.sp
# writes, and prints each device's drain current, gm, gm/Id and gate
# capacitance.

source [file join [file dirname [info script]] waveform.tcl]

namespace eval operating_point {}

# Returns a list of {state instance id gm cgg} from the deck's file
proc operating_point::read_devices {path} {
    if {![file exists $path]} {
        error "no results file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set devices {}
    set state ""
    set device ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^state (.+)$} $line -> state]} {
            continue
        }
        if {[regexp {^device m\.(\S+)$} $line -> device]} {
            set values {}
            continue
        }
        if {[regexp {^@m\.(\S+)\[(id|gm|cgg)\]\s*=\s*(\S+)$} $line -> name key value]} {
            if {$name ne $device || ![string is double -strict $value]} {
                error "$path, line $number: '$line' does not follow device $device"
            }
            dict set values $key $value
            if {[dict size $values] == 3} {
                lappend devices [list $state $device [dict get $values id] [dict get $values gm] [dict get $values cgg]]
            }
            continue
        }
        if {[regexp {^v\(\S+\)\s*=\s*\S+$} $line]} {
            puts "$state: $line"
            continue
        }
        error "$path, line $number: unread line '$line'"
    }
    return $devices
}

proc operating_point::main {} {
    set folder [waveform::environment SIGNOFF_DIR]
    set devices [read_devices [file join $folder operating_points.txt]]
    if {[llength $devices] == 0} {
        error "no device in the operating points"
    }
    puts [format "%-10s %-22s %9s %8s %7s %8s" block device id_uA gm_mS gm/id cgg_fF]
    foreach device $devices {
        lassign $device state name id gm cgg
        set id [expr {abs($id)}]
        lassign [split $name .] block instance
        set instance [string toupper [string range $instance 1 end]]
        puts [format "%-10s %-22s %9.2f %8.4f %7.1f %8.2f" [string range $block 1 end] $instance \
            [expr {$id * 1e6}] [expr {$gm * 1e3}] [expr {$id > 0 ? $gm / $id : 0}] [expr {abs($cgg) * 1e15}]]
    }
    puts "devices = [llength $devices]"
}

if {[info exists ::argv0] && [file tail $::argv0] eq "operating_point.tcl"} {
    if {[catch {operating_point::main} message]} {
        puts stderr "operating_point: $message"
        exit 1
    }
}
