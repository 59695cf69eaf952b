# Test input tests

test "cases: committed files match their generator" {
    set folder [scratch cases]
    exec tclsh [file join $cases make_cases.tcl] $folder
    set stale {}
    foreach path [glob [file join $folder * *.txt]] {
        set name [file join [file tail [file dirname $path]] [file tail $path]]
        set committed [file join $cases $name]
        set channel [open $path]
        set fresh [read $channel]
        close $channel
        if {![file exists $committed]} {
            lappend stale $name
            continue
        }
        set channel [open $committed]
        if {[read $channel] ne $fresh} {
            lappend stale $name
        }
        close $channel
    }
    file delete -force $folder
    if {[llength $stale]} {
        error "regenerate with tclsh tests/cases/make_cases.tcl: [join $stale {, }]"
    }
}
