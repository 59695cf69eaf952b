# Preamp layout

units internal
snap internal
cellname create preamp
load preamp

source [file join [file dirname [info script]] drawing.tcl]

# Drawing helpers, all in um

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

# Drop from a metal1 terminal at y1 to a metal3 track at y2
proc drop {x y1 y2} {
    via1 $x $y1
    rect m2 [expr {$x - 0.14}] [expr {min($y1, $y2)}] [expr {$x + 0.14}] [expr {max($y1, $y2)}]
    via2 $x $y2
}

proc track {y x1 x2} {
    rect m3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# N-well tap, a vertical strip with metal1 over its contacts
proc ntap {x y1 y2} {
    rect nsd [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
    rect nsc [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect li [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect m1 [expr {$x - 0.115}] [expr {$y1 + 0.14}] [expr {$x + 0.115}] [expr {$y2 - 0.14}]
}

puts "preamp: drawing devices"

set pair_top [kit_cell sky130_fd_pr__pfet_01v8 w 2 l 0.2 nf 1 topc 1 botc 0]
set pair_bottom [kit_cell sky130_fd_pr__pfet_01v8 w 2 l 0.2 nf 1 topc 0 botc 1]
set mirror_top [kit_cell sky130_fd_pr__pfet_01v8 w 2 l 1 nf 1 topc 1 botc 0]
set mirror_bottom [kit_cell sky130_fd_pr__pfet_01v8 w 2 l 1 nf 1 topc 0 botc 1]
set loads [kit_cell sky130_fd_pr__res_high_po_0p35 w 0.35 l 62 nx 2 guard 1 viagb 100]

# Input pair, dummy A A B B B B A A dummy on one diffusion
# A is XM1 (inp, drain outn), B is XM2 (inn, drain outp), the sources and dummies are tail
set pitch 0.49
set c0 5.0
for {set j 0} {$j <= 10} {incr j} { set col($j) [expr {$c0 + $j * $pitch}] }
for {set k 0} {$k < 10} {incr k} { set gate($k) [expr {$c0 + ($k + 0.5) * $pitch}] }
foreach k {0 1 2 3 4 5 6 7 8 9} role {dummy A A B B B B A A dummy} {
    set cell [expr {$role eq "A" ? $pair_top : $pair_bottom}]
    place $cell pair_${role}_$k $gate($k) 0 pmos
}

# join neighbouring gate contacts of one input
foreach {first last y} [list 1 2 1.32 7 8 1.32 3 6 -1.32] {
    rect poly $gate($first) [expr {$y - 0.165}] $gate($last) [expr {$y + 0.165}]
    rect li $gate($first) [expr {$y - 0.085}] $gate($last) [expr {$y + 0.085}]
}

# Input straps, inp above the pair and inn below it. Both span gates 1 to 8, so that each
# is the other's image and passes the same column ends and dummy pads.
foreach y {1.32 -1.32} {
    rect m1 [expr {$gate(1) - 0.145}] [expr {$y - 0.16}] [expr {$gate(8) + 0.145}] [expr {$y + 0.16}]
}

# dummy gates to the outer columns, with a bare copy of each tie above the pair
foreach {j k} {0 0 10 9} {
    foreach sign {-1 1} {
        rect m1 [expr {$col($j) - 0.115}] [expr {$sign * 1.0}] [expr {$col($j) + 0.115}] [expr {$sign * 1.435}]
        rect m1 [expr {min($col($j), $gate($k)) - 0.145}] [expr {$sign * 1.205}] \
            [expr {max($col($j), $gate($k)) + 0.145}] [expr {$sign * 1.435}]
    }
}

# pair well, tied to tail at both ends
foreach {x end} [list [expr {$col(0) - 0.65}] $col(0) [expr {$col(10) + 0.65}] $col(10)] {
    ntap $x -1.0 1.0
    rect m1 [expr {min($x, $end)}] -0.3 [expr {max($x, $end)}] 0.3
}
rect nwell [expr {$col(0) - 1.035}] -1.72 [expr {$col(10) + 1.035}] 1.72

# Tail mirror, dummy T T T T T T MB dummy on one diffusion
# XMT[5:0] and XMB share the gate ib. The left dummy is held off at vdd and the right one at ib.
set mpitch 1.29
set m0 3.5
set my 7.5
for {set j 0} {$j <= 9} {incr j} { set mcol($j) [expr {$m0 + $j * $mpitch}] }
for {set k 0} {$k < 9} {incr k} { set mgate($k) [expr {$m0 + ($k + 0.5) * $mpitch}] }
place $mirror_bottom mirror_dummy_0 $mgate(0) $my pmos
foreach k {1 2 3 4 5 6} unit {5 4 3 2 1 0} {
    place $mirror_top mirror_tail_$unit $mgate($k) $my pmos
}
place $mirror_top mirror_bias $mgate(7) $my pmos
place $mirror_top mirror_dummy_8 $mgate(8) $my pmos

# gate strap on ib, with the bias drain and the right dummy joined to it
rect m1 [expr {$mgate(1) - 0.48}] [expr {$my + 1.16}] [expr {$mcol(9) + 0.115}] [expr {$my + 1.48}]
foreach j {8 9} {
    rect m1 [expr {$mcol($j) - 0.115}] [expr {$my + 0.9}] [expr {$mcol($j) + 0.115}] [expr {$my + 1.2}]
}

# vdd bar under the mirror, joining the source columns and the left dummy
rect m1 [expr {$mcol(0) - 0.115}] [expr {$my - 1.9}] [expr {$mcol(7) + 0.115}] [expr {$my - 1.5}]
rect m1 [expr {$mcol(0) - 0.115}] [expr {$my - 1.9}] [expr {$mcol(1) + 0.115}] [expr {$my - 0.9}]
foreach j {3 5 7} {
    rect m1 [expr {$mcol($j) - 0.115}] [expr {$my - 1.9}] [expr {$mcol($j) + 0.115}] [expr {$my - 0.9}]
}

# mirror well, tied to vdd on the left
set x [expr {$mcol(0) - 0.65}]
ntap $x [expr {$my - 1.0}] [expr {$my + 1.0}]
rect m1 $x [expr {$my - 0.3}] $mcol(0) [expr {$my + 0.3}]
rect nwell [expr {$x - 0.385}] [expr {$my - 1.72}] [expr {$mcol(9) + 0.325}] [expr {$my + 1.72}]

puts "preamp: drawing loads"

# Loads, XR1 on the left and XR2 on the right, inside one substrate guard ring (vss)
set ry -35.245
place $loads loads 0 $ry ppolyres
foreach x {-0.54 0.29} {
    rect m1 $x [expr {$ry - 33.6}] [expr {$x + 0.25}] [expr {$ry - 33.0}]
}

puts "preamp: routing"

# tail on metal2, through the middle of the pair and up the right side to the mirror
set tail_x 12.6
set tail_y [expr {$my - 2.4}]
foreach j {0 1 3 5 7 9 10} { via1 $col($j) 0 }
rect m2 [expr {$col(0) - 0.13}] -0.15 [expr {$tail_x + 0.14}] 0.15
rect m2 [expr {$tail_x - 0.14}] -0.15 [expr {$tail_x + 0.14}] [expr {$tail_y + 0.14}]
rect m2 [expr {$mcol(2) - 0.14}] [expr {$tail_y - 0.14}] [expr {$tail_x + 0.14}] [expr {$tail_y + 0.14}]
foreach j {2 4 6} {
    via1 $mcol($j) [expr {$my - 0.84}]
    rect m2 [expr {$mcol($j) - 0.14}] $tail_y [expr {$mcol($j) + 0.14}] [expr {$my - 0.84}]
}

# Outputs leave each side through one outn and one outp column, point-symmetric about the
# pair's centre, so that each input strap crosses one drop of either output. The tracks
# keep 1.4 um from the straps.
foreach {sign outn_col outp_col outn_y outp_y} {1 2 6 3.7 2.9 -1 8 4 -2.9 -3.7} {
    drop $col($outn_col) [expr {$sign * 0.84}] $outn_y
    drop $col($outp_col) [expr {$sign * 0.84}] $outp_y
}
set track_end [expr {$col(8) + 0.2}]
track 2.9 2.2 $track_end
track -2.9 -0.615 $track_end
track -3.7 0.215 $track_end

# The upper outn track runs 2.5 um past the others on purpose. Its 0.25 fF centres the
# 1 mV decision against the latch's kickback at ff_hot, where the window is about 0.2 fF wide.
track 3.7 3.0 [expr {$track_end + 2.5}]

# join both sides left of the pair over equal heights, then land on the loads
foreach {x top bottom} {3.0 3.7 -2.9 2.2 2.9 -3.7} {
    via2 $x $top
    via2 $x $bottom
    rect m2 [expr {$x - 0.14}] $bottom [expr {$x + 0.14}] $top
}
drop -0.415 -2.9 -2.9
drop 0.415 -3.7 -3.7

puts "preamp: labelling ports"

port inp m1 $col(5) 1.32
port inn m1 $col(5) -1.32
port outp m3 $col(5) -3.7
port outn m3 $col(5) -2.9
port ib m1 $mgate(7) [expr {$my + 1.32}]
port vdd m1 $mgate(4) [expr {$my - 1.7}]
port vss m1 -0.415 [expr {$ry - 33.3}]

finish preamp
