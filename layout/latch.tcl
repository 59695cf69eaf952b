# Latch layout

units internal
snap internal
cellname create latch
load latch

# Drawing helpers, all in um
proc grid {um} { return [expr {round($um * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc kit_cell {model args} {
    box values 0 0 0 0
    magic::gencell sky130::$model scratch guard 0 {*}$args
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    return $cell
}

# Place a kit cell with the centre of one of its layers at x, y
proc place {cell name x y layer} {
    pushstack $cell
    box values -100000 -100000 100000 100000
    select clear
    select area $layer
    set centre [select bbox]
    select clear
    popstack
    set ox [expr {[grid $x] - ([lindex $centre 0] + [lindex $centre 2]) / 2}]
    set oy [expr {[grid $y] - ([lindex $centre 1] + [lindex $centre 3]) / 2}]
    getcell $cell child 0 0 parent $ox $oy
    identify $name
}

# Via1 with its metal drawn out vertically (columns) or horizontally (gate contacts)
proc via1 {x y {along v}} {
    set dx [expr {$along eq "v" ? 0.13 : 0.16}]
    set dy [expr {$along eq "v" ? 0.16 : 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc riser {x y1 y2} {
    rect m2 [expr {$x - 0.14}] [expr {min($y1, $y2)}] [expr {$x + 0.14}] [expr {max($y1, $y2)}]
}

# Drop from a metal1 terminal at y1 to a metal3 track at y2
proc drop {x y1 y2 {along v}} {
    via1 $x $y1 $along
    riser $x $y1 $y2
    via2 $x $y2
}

proc track {y x1 x2} {
    rect m3 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
}

# Horizontal tap strip with metal1 over its contacts
proc tap {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.14}] [expr {$y - 0.2}] [expr {$x2 - 0.14}] [expr {$y + 0.2}]
}

proc column {x y1 y2} {
    rect m1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

puts "latch: drawing devices"

# The layout is mirrored about x = 0, so that clk and every wire couple equally into each side
set row_pair 0.0
set row_n 5.9
set row_p 13.4
set rail_bottom -4.9
set rail_vss 4.7
set rail_vdd 15.2
set edge 9.2

# Tracks under the pair, between the pair and the NMOS row, and under the PMOS row.
# Each differential pair of tracks sits between the same kind of neighbours. No clk track
# runs near inp or inn, because Magic couples it into them even through a grounded shield.
# The lower shield sits farther from inp, so that inp and inn see the same capacitance to vss.
array set t {shield_top -1.5 inn -2.16 inp -2.82 shield_low -4.1}
array set t {tail 1.3 shield_a 1.96 xp 2.62 xn 3.28 shield_b 3.94}
array set t {outn 7.4 an 8.06 fn 8.72 fp 9.38 ap 10.04 outp 10.7 clk 11.36 clk_join 12.2}

# Input pair A B | B A, A is XM1 (inp, drain xp) and B is XM2 (inn, drain xn). The
# diffusion is broken between the two B fingers, so that xp and xn each have two unshared
# drains. A dummy device on its own diffusion at each end has all its terminals on vss.
set pair [kit_cell sky130_fd_pr__nfet_01v8_lvt w 2 l 0.35 nf 1 topc 0 botc 1]
set dummy [kit_cell sky130_fd_pr__nfet_01v8_lvt w 2 l 0.35 nf 1 topc 1 botc 0]
foreach x {-1.26 -0.62 0.62 1.26} role {A B B A} {
    place $pair pair_${role}_$x $x $row_pair nfetlvt
    if {$role eq "A"} {
        drop $x -1.275 $t(inp) h
    } else {
        drop $x -1.275 $t(inn) h
        riser $x $t(inn) $t(inp)
    }
}
foreach side {-1 1} {
    set x [expr {$side * 3.0}]
    place $dummy pair_dummy_$side $x $row_pair nfetlvt
    rect m1 [expr {$x - 0.335}] 0.9 [expr {$x + 0.335}] 1.39
    column [expr {$x + $side * 0.22}] $rail_bottom 1.0
}

# drains and sources up. Wires to xp run on up to the xn track and back, so that the two
# nets carry equal lengths of metal2 and cross the same tracks.
foreach x {-0.94 0.94} { drop $x 0.84 $t(tail) }
foreach x {-1.58 1.58} {
    drop $x 0.84 $t(xp)
    riser $x $t(xp) $t(xn)
}
foreach x {-0.3 0.3} { drop $x 0.84 $t(xn) }

# Clock device XM0, drawn as two halves on either side of the pair
set clock [kit_cell sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 topc 0 botc 1]
foreach side {-1 1} {
    set x [expr {$side * 5.2}]
    place $clock clock_tail_$side $x $row_pair nmos
    rect m1 [expr {min($x, $side * 4.2) - 0.16}] -0.905 [expr {max($x, $side * 4.2) + 0.16}] -0.645
    drop [expr {$x - $side * 0.22}] 0.34 $t(tail)
    column [expr {$x + $side * 0.22}] 0.4 $rail_vss
}

# Slots of the NMOS and PMOS rows: an NMOS under a PMOS, or a clocked PMOS alone.
# gate x, gate net, NMOS width, its left and right nets, PMOS width, its left and right nets, gap for the gate via
set slots {
    -7.7 an   0.84 vss  outn 2    vdd  mn   -8.4
    -6.3 outp 0.84 vss  outn 2    mn   outn -7.0
    -4.9 fn   0.42 vss  an   0.84 vdd  an   -5.6
    -3.7 clk  0    {}   {}   0.5  vdd  xp   {}
    -2.3 clk  0    {}   {}   0.5  vdd  fn   {}
    -1.16 fp  1    fn   xp   1    fn   vdd  0
     1.16 fn  1    xn   fp   1    vdd  fp   0
     2.3 clk  0    {}   {}   0.5  fp   vdd  {}
     3.7 clk  0    {}   {}   0.5  xn   vdd  {}
     4.9 fp   0.42 ap   vss  0.84 ap   vdd  5.6
     6.3 outn 0.84 outp vss  2    outp mp   7.0
     7.7 ap   0.84 outp vss  2    mp   vdd  8.4
}

set index 0
foreach {x net nw nleft nright pw pleft pright gap} $slots {
    set pcell [kit_cell sky130_fd_pr__pfet_01v8 w $pw l 0.15 nf 1 topc 0 botc 1]
    place $pcell p_$index $x $row_p pmos
    set ptop [expr {$row_p + $pw / 2.0}]
    set pbottom [expr {$row_p - $pw / 2.0}]
    set ppad [expr {$pbottom - 0.32}]

    # gate: a clocked PMOS goes down to the clock bar, a pair joins its two contacts
    if {$nw == 0} {
        column $x $t(clk) $ppad
    } else {
        set ncell [kit_cell sky130_fd_pr__nfet_01v8 w $nw l 0.15 nf 1 topc 1 botc 0]
        place $ncell n_$index $x $row_n nmos
        set ntop [expr {$row_n + $nw / 2.0}]
        set nbottom [expr {$row_n - $nw / 2.0}]
        # run the gate link over the column that has no wire in the channel, away from the drain link
        set link [expr {$pleft in {vdd mn mp} ? $x - 0.22 : $x + 0.22}]
        set npad [expr {$ntop + 0.275}]
        rect m1 [expr {min($x, $link) - 0.115}] [expr {$npad - 0.115}] [expr {max($x, $link) + 0.115}] [expr {$npad + 0.115}]
        rect m1 [expr {min($x, $link) - 0.115}] [expr {$ppad - 0.115}] [expr {max($x, $link) + 0.115}] [expr {$ppad + 0.115}]
        column $link $npad $ppad
        rect m1 [expr {min($link, $gap)}] [expr {$t($net) - 0.13}] [expr {max($link, $gap)}] [expr {$t($net) + 0.13}]
        via1 $gap $t($net) h
        via2 $gap $t($net)
        lappend reach($net) $gap
    }

    # source and drain columns
    foreach side {-0.22 0.22} nnet [list $nleft $nright] pnet [list $pleft $pright] {
        set cx [expr {$x + $side}]
        if {$pnet eq "vdd"} {
            column $cx $ptop $rail_vdd
        } elseif {$pnet in {mn mp}} {
            column $cx $ptop [expr {$ptop + 0.3}]
        } elseif {$pnet eq $nnet} {
            via1 $cx [expr {$ntop - 0.16}]
            via1 $cx [expr {$pbottom + 0.16}]
            riser $cx [expr {$ntop - 0.16}] [expr {$pbottom + 0.16}]
            via2 $cx $t($pnet)
            lappend reach($pnet) $cx
        } else {
            drop $cx [expr {$pbottom + 0.16}] $t($pnet)
            lappend reach($pnet) $cx
            # equal lengths for each side of a differential pair, as under the pair
            if {$pnet in {xn fp}} {
                riser $cx $t($pnet) $t([string map {xn xp fp fn} $pnet])
            }
        }
        if {$nnet eq "vss"} {
            column $cx $rail_vss $nbottom
        } elseif {$nnet in {xp xn}} {
            drop $cx [expr {$nbottom + 0.16}] $t($nnet)
            riser $cx $t($nnet) $t(xp)
        } elseif {$nnet ne "" && $nnet ne $pnet} {
            drop $cx [expr {$ntop - 0.16}] $t($nnet)
            lappend reach($nnet) $cx
        }
    }
    incr index
}

# series nodes of the two NOR gates
rect m1 -7.595 14.4 -6.405 14.7
rect m1 6.405 14.4 7.595 14.7

puts "latch: routing"

# clock: a riser from each half of XM0 to a bar under its pair of clocked PMOS, the two joined above
foreach side {-1 1} {
    set x [expr {$side * 4.2}]
    rect m1 [expr {min($x, $side * 2.3) - 0.16}] [expr {$t(clk) - 0.13}] [expr {max($x, $side * 2.3) + 0.16}] [expr {$t(clk) + 0.13}]
    via1 $x -0.775 h
    via1 $x $t(clk) h
    riser $x -0.775 $t(clk_join)
    via2 $x $t(clk_join)
}
track $t(clk_join) -4.4 4.4

# tracks, each side the mirror of its partner
foreach {n p} {outn outp an ap fn fp} {
    set low [expr {min([tcl::mathfunc::min {*}$reach($n)], -[tcl::mathfunc::max {*}$reach($p)])}]
    set high [expr {max([tcl::mathfunc::max {*}$reach($n)], -[tcl::mathfunc::min {*}$reach($p)])}]
    track $t($n) [expr {$low - 0.2}] [expr {$high + 0.2}]
    track $t($p) [expr {-$high - 0.2}] [expr {-$low + 0.2}]
}
track $t(xp) -3.68 1.78
track $t(xn) -1.78 3.68
track $t(tail) -5.18 5.18
track $t(inp) -1.46 1.46
track $t(inn) -1.46 1.46

# grounded shields, tied to the edge straps so that no via lands near one side only
foreach net {shield_top shield_low shield_a shield_b} {
    track $t($net) [expr {-$edge + 0.14}] [expr {$edge - 0.14}]
    foreach x [list [expr {-$edge + 0.34}] [expr {$edge - 0.34}]] { drop $x $t($net) $t($net) h }
}

puts "latch: drawing taps and rails"

# Substrate rails under the pair and under the NMOS row, joined at both edges
tap psd psc -$edge $edge $rail_bottom
tap psd psc -$edge $edge $rail_vss
foreach x [list [expr {-$edge + 0.34}] [expr {$edge - 0.34}]] {
    rect m1 [expr {$x - 0.2}] $rail_bottom [expr {$x + 0.2}] $rail_vss
}

# PMOS well and its vdd rail
tap nsd nsc -$edge $edge $rail_vdd
rect nwell [expr {-$edge - 0.18}] [expr {$row_p - 1.7}] [expr {$edge + 0.18}] [expr {$rail_vdd + 0.385}]

puts "latch: labelling ports"

proc port {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}
port inp m3 0 $t(inp)
port inn m3 0 $t(inn)
port clk m3 0 $t(clk_join)
port outp m3 5.0 $t(outp)
port outn m3 -5.0 $t(outn)
port vdd m1 0 [expr {$rail_vdd + 0.15}]
port vss m1 0 [expr {$rail_bottom - 0.15}]

select top cell
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] { incr errors [llength $boxes] }
puts "latch: $errors Magic DRC errors in the top cell"

file mkdir build/layout
gds write build/layout/latch.gds
puts "latch: wrote build/layout/latch.gds"
quit -noprompt
