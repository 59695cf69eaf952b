# Layout drawing helpers, all in um

proc grid {um} { return [expr {round($um * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# Via1 with metal drawn out vertically, so that columns 0.44 um apart can take one each
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc port {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

# Check the top cell in Magic, report each rule, and write the GDS
proc finish {cell} {
    select top cell
    drc check
    drc catchup
    set errors 0
    foreach {why boxes} [drc listall why] {
        incr errors [llength $boxes]
        puts "$cell: [llength $boxes] x $why"
    }
    puts "$cell: $errors Magic DRC errors in the top cell"

    file mkdir build/layout
    gds write build/layout/$cell.gds
    puts "$cell: wrote build/layout/$cell.gds"
    quit -noprompt
}
