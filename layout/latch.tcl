# Latch layout

units internal
snap internal
cellname create latch
load latch

source [file join [file dirname [info script]] drawing.tcl]

# Drawing helpers, all in um

proc hbar {layer y x1 x2 half} { rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }
proc vbar {layer x y1 y2 half} { rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }

# Diffusion strip with its gates. Items run from x0 towards x0 + dir: {c} a contact
# column, {s} or {s W} a bare source-drain region, {g L} a gate. Returns the centre of each item.
proc strip {diff x0 dir y0 w items} {
    set x $x0
    set centres {}
    set ends [list $x0]
    foreach item $items {
        set length [expr {[llength $item] > 1 ? [lindex $item 1] : 0.29}]
        lappend centres [expr {$x + $dir * $length / 2.0}]
        set x [expr {$x + $dir * $length}]
    }
    rect $diff $x0 $y0 $x [expr {$y0 + $w}]
    foreach item $items centre $centres {
        switch [lindex $item 0] {
            c {
                set contact [expr {$diff eq "pdiff" ? "pdc" : "ndc"}]
                vbar $contact $centre [expr {$y0 + 0.06}] [expr {$y0 + $w - 0.06}] 0.085
                vbar li $centre [expr {$y0 - 0.02}] [expr {$y0 + $w + 0.02}] 0.085
            }
            g {
                set half [expr {[lindex $item 1] / 2.0}]
                vbar poly $centre [expr {$y0 - 0.13}] [expr {$y0 + $w + 0.13}] $half
            }
        }
    }
    return $centres
}

# Poly contact with li extended along x or y
proc pc {x y {along y}} {
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$along eq "y"} {
        rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
        rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    } else {
        rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
        rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    }
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# Horizontal tap strip with li and metal1 over its contacts
proc tap {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.14}] [expr {$y - 0.2}] [expr {$x2 - 0.14}] [expr {$y + 0.2}]
}

# Rows
set rail_vss -3.0
set clk_bar -2.35
set tail_y0 -1.95
set pair_b 0.0
set pair_t 3.25
set gate_t 5.61
set gate_b -0.36
set tap_outer 5.8
set row_n 7.2
set track_low 7.5
set track_high 7.9
set poly_link 8.2
set row_p 8.65
set clk_track 10.0
set nor_gate 11.01
set rail_vdd 11.6
set out_low 12.3
set out_high 13.0
set edge 6.1

puts "latch: drawing the input pair and the clocked tail"

# Input pair as a cross-quad, A above B on the left and B above A on the right. A is XM1
# (inp, drain xp), B is XM2 (inn, drain xn). Drains face the centre, tails face out, and a
# dummy on its own diffusion at each end of each row has all its terminals on vss.
foreach side {-1 1} {
    foreach y0 [list $pair_b $pair_t] {
        strip ndiff [expr {$side * 0.3}] $side $y0 2 {{c} {g 0.35} {c}}
        strip ndiff [expr {$side * 1.5}] $side $y0 2 {{c} {g 0.35} {c}}
    }
    set gate [expr {$side * 0.765}]
    set dummy [expr {$side * 1.965}]
    vbar poly $gate [expr {$gate_b - 0.165}] [expr {$pair_b + 2.13}] 0.175
    vbar poly $gate [expr {$pair_t - 0.13}] [expr {$gate_t + 0.165}] 0.175
    vbar poly $dummy [expr {$pair_b - 0.13}] [expr {$pair_t + 2.13}] 0.175
    foreach y0 [list $pair_b $pair_t] {
        rect nfetlvt [expr {$gate - 0.175}] $y0 [expr {$gate + 0.175}] [expr {$y0 + 2}]
        rect nfetlvt [expr {$dummy - 0.175}] $y0 [expr {$dummy + 0.175}] [expr {$y0 + 2}]
    }

    # dummies tied to vss through their own li columns
    pc $dummy 2.625 x
    hbar li 2.625 [expr {$side * 1.645}] [expr {$side * 2.285}] 0.085
    foreach u {1.645 2.285} {
        vbar li [expr {$side * $u}] $rail_vss [expr {$pair_t + 2.02}] 0.085
    }

    # tails joined down to XM0
    vbar li [expr {$side * 1.085}] [expr {$tail_y0 + 0.9}] [expr {$pair_t + 0.1}] 0.085

    # gate contacts: top row from above, bottom row from below, clear of the drain and tail li
    pc [expr {$side * 0.79}] $gate_t
    pc [expr {$side * 0.74}] $gate_b
}

# XM0 as two fingers, vss in the middle and tail at each end
strip ndiff -1.23 1 $tail_y0 1 {{c} {g 0.15} {s 0.645} {c} {s 0.645} {g 0.15} {c}}
foreach side {-1 1} {
    set gate [expr {$side * 0.865}]
    vbar poly $gate [expr {$clk_bar - 0.165}] [expr {$tail_y0 + 1.13}] 0.075
    pc $gate $clk_bar
    mcon $gate $clk_bar
}
vbar li 0 $rail_vss $tail_y0 0.085

# join the two tails under the bottom row
foreach x {-1.085 1.085} { mcon $x -0.85 }
hbar m1 -0.85 -1.085 1.085 0.115

# xp and xn cross between the rows. xp stays on li; xn bridges over it on metal1.
vbar li -0.445 2.465 [expr {$pair_t + 0.1}] 0.085
hbar li 2.55 -0.53 0.53 0.085
vbar li 0.445 1.9 2.635 0.085
vbar li 0.445 2.865 [expr {$pair_t + 0.1}] 0.085
hbar li 2.95 -0.085 0.53 0.085
mcon 0 2.95
vbar m1 0 2.2 2.95 0.115
mcon 0 2.2
hbar li 2.2 -0.53 0.085 0.085
vbar li -0.445 1.9 2.285 0.085

# Inputs: each crosses the pair once on metal3. The drop positions are mirror images.
foreach {net top bottom y} {inp -1 1 2.3 inn 1 -1 2.95} {
    set xt [expr {$top * 0.6}]
    set xb [expr {$bottom * 1.0}]
    mcon [expr {$top * 0.79}] $gate_t
    hbar m1 $gate_t [expr {$top * 0.79}] $xt 0.145
    via1 $xt $gate_t
    vbar m2 $xt $y $gate_t 0.07
    via2 $xt $y
    mcon [expr {$bottom * 0.74}] $gate_b
    hbar m1 $gate_b [expr {$bottom * 0.74}] $xb 0.145
    via1 $xb $gate_b
    vbar m2 $xb $gate_b $y 0.07
    via2 $xb $y
    hbar m3 $y $xt $xb 0.15
}

puts "latch: drawing the NMOS and PMOS rows"

proc X {u} {
    global mirror
    return [expr {$mirror * $u}]
}

# One side of the latch, drawn at x < 0 for side -1 (fn, xp, ap, outp) and mirrored for
# side 1 (fp, xn, an, outn). Below, d is the side's own drain node, x its pair drain,
# a the inverter output and o the NOR output.
proc half {side} {
    global row_n row_p track_low track_high poly_link clk_track nor_gate rail_vdd tap_outer mirror
    set mirror $side
    set s $side

    # NMOS row, tops aligned: XM3, the inverter, the NOR
    set n_core [expr {$row_n - 1.0}]
    strip ndiff [X 0.3] $s $n_core 1.0 {{c} {g 0.15} {c}}
    strip ndiff [X 3.6] $s [expr {$row_n - 0.42}] 0.42 {{c} {g 0.15} {c}}
    strip ndiff [X 4.6] $s [expr {$row_n - 0.84}] 0.84 {{c} {g 0.15} {c} {g 0.15} {c}}

    # PMOS row, bottoms aligned: reset of x, XM5, reset of d, the inverter, the NOR
    strip pdiff [X 0.3] $s $row_p 0.5 {{c} {g 0.15} {c}}
    strip pdiff [X 1.3] $s $row_p 1.0 {{c} {g 0.15} {c}}
    strip pdiff [X 2.3] $s $row_p 0.5 {{c} {g 0.15} {c}}
    strip pdiff [X 3.6] $s $row_p 0.84 {{c} {g 0.15} {c}}
    strip pdiff [X 4.6] $s $row_p 2.0 {{c} {g 0.15} {s} {g 0.15} {c}}

    # gate polys that run through both rows or join in the gap
    vbar poly [X 0.665] [expr {$n_core - 0.13}] [expr {$poly_link + 0.075}] 0.075
    hbar poly $poly_link [X 0.59] [X 4.04] 0.075
    vbar poly [X 1.665] [expr {$poly_link - 0.075}] [expr {$row_p + 1.13}] 0.075
    vbar poly [X 3.965] [expr {$row_n - 0.55}] [expr {$row_p + 0.97}] 0.075
    vbar poly [X 4.965] [expr {$row_n - 0.97}] [expr {$row_p + 2.13}] 0.075
    vbar poly [X 5.405] [expr {$row_n - 0.97}] [expr {$nor_gate + 0.165}] 0.075
    foreach u {0.665 2.665} {
        vbar poly [X $u] [expr {$row_p - 0.13}] [expr {$clk_track + 0.165}] 0.075
        pc [X $u] $clk_track x
    }

    # d: drain of XM3 up to XM5 on metal1, XM5 to XM7 on li
    mcon [X 0.885] 6.95
    set y_turn $track_high
    vbar m1 [X 0.885] 6.95 $y_turn 0.115
    hbar m1 $y_turn [X 0.77] [X 2.0] 0.115
    vbar m1 [X 1.885] $y_turn 8.9 0.115
    mcon [X 1.885] 8.9
    hbar li 8.85 [X 1.885] [X 2.445] 0.085

    # x: pair drain, XM3 source and the reset device, straight up
    vbar li [X 0.445] 5.25 6.3 0.085
    mcon [X 0.445] 6.95
    vbar m1 [X 0.445] 6.95 8.9 0.115
    mcon [X 0.445] 8.9

    # a: inverter drains and the NOR gate
    mcon [X 4.185] 6.95
    vbar m1 [X 4.185] 6.95 8.9 0.115
    mcon [X 4.185] 8.9
    mcon [X 4.185] $track_low
    hbar li $track_low [X 4.185] [X 4.965] 0.085
    pc [X 4.965] [expr {$track_low + 0.1}]

    # o: NOR drains, then up to its metal3 track
    mcon [X 5.185] 6.95
    vbar m1 [X 5.185] 6.95 $poly_link 0.115
    hbar m1 $poly_link [X 5.07] [X 5.98] 0.115
    vbar m1 [X 5.625] $poly_link 8.9 0.115
    mcon [X 5.625] 8.9
    via1 [X 5.85] $poly_link

    # NOR gate driven by the other side's output
    pc [X 5.405] $nor_gate
    mcon [X 5.405] $nor_gate
    via1 [X 5.405] $nor_gate

    # supplies
    foreach u {0.885 1.445 2.885 3.745 4.745} {
        mcon [X $u] 9.05
        vbar m1 [X $u] 9.05 $rail_vdd 0.115
    }
    foreach u {3.745 4.745 5.625} {
        vbar li [X $u] $tap_outer [expr {$row_n - 0.3}] 0.085
    }
}

half -1
half 1

puts "latch: routing the cross-coupled pair and clk"

# Each drain node reaches the far gate on li, fn on the lower track and fp on the upper,
# so that each track crosses one gate poly and both x risers.
mcon -0.885 $track_low
hbar li $track_low -0.885 0.75 0.085
pc 0.665 $track_low x
mcon 0.885 $track_high
hbar li $track_high -0.75 0.885 0.085
pc -0.665 $track_high x
rect poly -0.83 $track_high -0.59 $poly_link

# clk: one li track over the PMOS row, metal2 down each side to the bar under XM0
hbar li $clk_track -3.3 3.3 0.085
hbar m1 $clk_bar -3.3 3.3 0.145
foreach x {-3.3 3.3} {
    mcon $x $clk_track
    via1 $x $clk_track
    via1 $x $clk_bar
    vbar m2 $x $clk_bar $clk_track 0.07
}

# outputs cross over the top on metal3
foreach {x y} [list -5.85 $out_low 5.405 $out_low -5.405 $out_high 5.85 $out_high] {
    vbar m2 $x [expr {$x in {-5.85 5.85} ? $poly_link : $nor_gate}] $y 0.07
    via2 $x $y
}
hbar m3 $out_low -5.85 5.405 0.15
hbar m3 $out_high -5.405 5.85 0.15

puts "latch: drawing taps and rails"

tap psd psc -$edge $edge $rail_vss
foreach side {-1 1} {
    set x1 [expr {$side * 3.45}]
    set x2 [expr {$side * $edge}]
    tap psd psc [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $tap_outer
    vbar m1 [expr {$side * 5.95}] $rail_vss $tap_outer 0.14
}
tap nsd nsc -$edge $edge $rail_vdd
rect nwell [expr {-$edge - 0.18}] [expr {$row_p - 0.18}] [expr {$edge + 0.18}] [expr {$rail_vdd + 0.385}]

puts "latch: labelling ports"

port inp m3 0 2.3
port inn m3 0 2.95
port clk m1 0 $clk_bar
port outp m3 0 $out_low
port outn m3 0 $out_high
port vdd m1 0 $rail_vdd
port vss m1 0 $rail_vss

finish latch
