# naksar_core.tcl: draws the comparator core of naksar, naksar_preamp and naksar_latch, into
# build/gds/naksar_preamp.gds and build/gds/naksar_latch.gds. Magic in batch, from the project's
# root through `make layout`, which runs it in build/layout/ (Magic's scratch files stay there):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/naksar_core.tcl
# Devices come from the kit's generators (magic::gencell sky130::...); every wire, via, tap and
# label is drawn here. Ports are labelled on metal in each cell's top, in the schematic's names.

set out [file normalize [file join [pwd] .. gds]]
file mkdir $out

# ---- common ---------------------------------------------------------------------------------
# Coordinates are in um; Magic's grid is 5 nm (200 steps to the um).

# u: a length in um as Magic's internal units
proc u {v} { return "[expr {round($v * 200)}]i" }

# rect: one rectangle of a layer
proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

# wire: a path of horizontal and vertical segments of width w through x1 y1 x2 y2 ... (ends run on w/2)
proc wire {layer w args} {
    set h [expr {$w / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
    }
}

# via: the stack of vias from metal `from` up to metal `to` (1 to 3) at (x, y), with landing pads
proc via {x y from to} {
    for {set k $from} {$k < $to} {incr k} {
        if {$k == 1} {
            rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
            rect m2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
            rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
        } else {
            rect m2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
            rect m3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
            rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
        }
    }
}

# tap: a substrate (p) or well (n) tap strip from x1 to x2 on y, contacted up to a metal1 rail
proc tap {kind x1 x2 y} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 [expr {$y-0.25}] $x2 [expr {$y+0.25}]
    rect li [expr {$x1+0.04}] [expr {$y-0.085}] [expr {$x2-0.04}] [expr {$y+0.085}]
    rect $cont [expr {$x1+0.12}] [expr {$y-0.085}] [expr {$x2-0.12}] [expr {$y+0.085}]
    rect m1 [expr {$x1+0.04}] [expr {$y-0.25}] [expr {$x2-0.04}] [expr {$y+0.25}]
    rect mcon [expr {$x1+0.15}] [expr {$y-0.085}] [expr {$x2-0.15}] [expr {$y+0.085}]
}

# device: a device of the kit's generator gen with the given parameters, its origin at (x, y)
proc device {name gen x y args} {
    box 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [u $x] [u $y]
    identify $name
    select clear
}

# pin: a label on the metal drawn at (x, y) in the top cell, a port unless port is 0
proc pin {name layer x y {port 1}} {
    box [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    if {$port} { port make }
}

# ---- naksar_preamp --------------------------------------------------------------------------
# From left to right: the delay resistor RDLY; the logic and switches as a row of PMOS over a row
# of NMOS with a routing channel between them (metal2 stubs up and down to one metal3 track a
# net), the tail mirror under them; the input pair; the load resistors. A vss bus runs along the
# bottom, vdd along the top of the logic and in metal3 to the loads.
# start from an empty cell, never from a .mag an older run left in build/layout
file delete -force naksar_preamp.mag
load naksar_preamp

# Logic rows. NMOS strips end at y = 0 (tops aligned at the channel), PMOS strips start at
# y = yP. Every transistor has one finger, gate contacts top and bottom (the one facing the
# channel is used); a diffusion strip on a supply goes by metal2 to its rail, any other strip and
# the gate go by metal2 to their net's track.
set ntr 13
set yP [expr {1.0 + 0.7 * $ntr + 0.3}]
set yVss -4.9
set yVdd [expr {$yP + 5.4}]
# track of each net (metal3, 0.7 um apart from y = 1); nets on one track have spans that do not
# overlap (they are met in column order)
set tracks {{s1b x2 na no enb} {rc sdb sh} {sample} {sd} {shb} {iso} {isob} {en} {gp} {nt} {gn}
            {ibias} {inp inn}}
set k 0
foreach t $tracks { foreach n $t { set track($n) [expr {1.0 + 0.7 * $k}] }; incr k }

# stub: a metal2 stub from (x, y) to the track of net, with the via onto the track
proc stub {net x y} {
    global track span
    wire m2 0.26 $x $y $x $track($net)
    via $x $track($net) 2 3
    lappend span($net) $x
}

# fet: one transistor of the logic rows at x; left and right are its strips' nets, gate its gate
# net; side (-1 or 1) puts the gate stub left or right, gx away from the strip
proc fet {row name gen w l x left right gate side {gx 0.45}} {
    global yP yVss yVdd
    set p [expr {($l + 0.29) / 2.0}]
    if {$row eq "N"} { set yc [expr {-$w/2.0}]; set d 1; set rail vss; set yr $yVss
    } else { set yc [expr {$yP + $w/2.0}]; set d -1; set rail vdd; set yr $yVdd }
    device $name sky130_fd_pr__$gen $x $yc w $w l $l nf 1 guard 0
    foreach net [list $left $right] sx [list [expr {$x-$p}] [expr {$x+$p}]] {
        via $sx $yc 1 2
        if {$net eq $rail} {
            wire m2 0.26 $sx $yc $sx $yr
            via $sx $yr 1 2
        } else { stub $net $sx $yc }
    }
    set gy [expr {$yc + $d * ($w/2.0 + 0.30)}]
    set xg [expr {$x + $side * ($p + $gx)}]
    rect m1 $x [expr {$gy-0.09}] $xg [expr {$gy+0.09}]
    via $xg $gy 1 2
    stub $gate $xg $gy
    # the unused gate contact, widened to metal1's minimum area
    set gu [expr {$yc - $d * ($w/2.0 + 0.30)}]
    rect m1 [expr {$x-0.25}] [expr {$gu-0.09}] [expr {$x+0.25}] [expr {$gu+0.09}]
}

# col: a column of width w at the cursor, a PMOS over an NMOS (either may be "-")
set cx 6.0
proc col {w pspec nspec} {
    global cx
    set x [expr {$cx + $w/2.0}]
    if {$pspec ne "-"} { fet P {*}[linsert $pspec 4 $x] }
    if {$nspec ne "-"} { fet N {*}[linsert $nspec 4 $x] }
    set cx [expr {$cx + $w}]
}
# MCP, MCN: the delay capacitors, next to RDLY
col 4.6 {MCP pfet_01v8 4 3 vdd vdd rc 1} {MCN nfet_01v8 4 3 vss vss rc 1}
# delay chain: sample -> s1b -> (RDLY) rc -> x2 -> sdb -> sd
col 2.0 {MD1P pfet_01v8 0.84 0.15 vdd s1b sample -1} {MD1N nfet_01v8 0.42 0.15 vss s1b sample -1}
col 2.8 {MD2P pfet_01v8 0.42 1 vdd x2 rc -1} {MD2N nfet_01v8 0.42 1 vss x2 rc -1}
col 2.0 {MD3P pfet_01v8 0.84 0.15 vdd sdb x2 -1} {MD3N nfet_01v8 0.42 0.15 vss sdb x2 -1}
col 2.0 {MD4P pfet_01v8 0.84 0.15 vdd sd sdb -1} {MD4N nfet_01v8 0.42 0.15 vss sd sdb -1}
# shb = NAND(sample, sd); sh = not shb
col 2.0 {MA1P pfet_01v8 0.84 0.15 vdd shb sample -1} {MA1N nfet_01v8 0.84 0.15 na shb sample -1}
col 2.0 {MA2P pfet_01v8 0.84 0.15 shb vdd sd -1} {MA2N nfet_01v8 0.84 0.15 vss na sd -1}
col 2.0 {MA3P pfet_01v8 0.84 0.15 vdd sh shb -1} {MA3N nfet_01v8 0.42 0.15 vss sh shb -1}
# iso = NOR(sample, sd); isob = not iso
col 2.0 {MO1P pfet_01v8 1.68 0.15 vdd no sample -1} {MO1N nfet_01v8 0.42 0.15 iso vss sample -1}
col 2.0 {MO2P pfet_01v8 1.68 0.15 no iso sd -1} {MO2N nfet_01v8 0.42 0.15 vss iso sd -1}
col 2.0 {MO3P pfet_01v8 0.84 0.15 vdd isob iso -1} {MO3N nfet_01v8 0.42 0.15 vss isob iso -1}
# gate short and isolation switches: PMOS and NMOS gates differ, so their stubs go opposite ways
col 3.2 {MSHP pfet_01v8_lvt 0.84 0.35 gp gn shb -1 0.8} {MSHN nfet_01v8_lvt 0.42 0.15 gp gn sh 1 0.9}
col 3.2 {MIPP pfet_01v8_lvt 4.5 0.35 inp gp isob -1 0.8} {MIPN nfet_01v8_lvt 3.36 0.15 inp gp iso 1 0.9}
col 3.2 {MINP pfet_01v8_lvt 4.5 0.35 inn gn isob -1 0.8} {MINN nfet_01v8_lvt 3.36 0.15 inn gn iso 1 0.9}
# enable: enb = not en; MEP passes the bias diode's gate to the tail (nt), MEO grounds it
col 2.0 {MEIP pfet_01v8 0.84 0.15 vdd enb en -1} {MEIN nfet_01v8 0.42 0.15 vss enb en -1}
col 2.0 - {MEP nfet_01v8 0.42 0.15 ibias nt en -1}
col 2.0 - {MEO nfet_01v8 0.42 0.15 nt vss enb -1}
set xLogic $cx

# rails on taps, and the n-well of the PMOS row
tap p 5.6 $xLogic $yVss
tap n 5.6 $xLogic $yVdd
rect nwell 5.3 [expr {$yP - 0.75}] [expr {$xLogic + 0.3}] [expr {$yVdd + 0.6}]

# Delay resistor RDLY (0.35 x 160 um as five series strips of 31.2 um, the same resistance at tt
# within 0.1%), left of the logic, its ring a substrate tap. s1b enters at strip 0's foot, rc
# leaves at strip 4's head; both climb in metal2 to their tracks.
set xD 2.5
device RDLY sky130_fd_pr__res_high_po_0p35 $xD 0 w 0.35 l 31.2 nx 5 viagb 100 viagt 100
proc xd {i} { return [expr {$::xD + ($i - 2) * 0.83}] }
foreach {a b y} {0 1 16.6  1 2 -16.6  2 3 16.6  3 4 -16.6} { wire m1 0.26 [xd $a] $y [xd $b] $y }
via [xd 0] -16.6 1 2
stub s1b [xd 0] -16.6
via [xd 4] 16.6 1 2
stub rc [xd 4] 16.6

# Input pair right of the logic, tail mirror under it, loads right of the pair. The pair is a
# cross-coupled quad of two-finger units (row 1: A B, row 2: B A; A = M1, B = M2), each row
# ended by a dummy; the two rows face each other across their gate lines (gn above gp), between
# taps T1 and T2. The outputs leave row 1 straight to the loads' heads at the same height, and
# row 2's drains join them by two metal3 verticals: wiring on the outputs is what costs the
# preamp its bandwidth, so the loads sit next to the pair and the mirror is out of the way.
set xB [expr {$xLogic + 11.0}]
set yT1 15.5; set y1 11.5; set yGn 7.5; set yGp 6.7; set y2 2.9; set yT2 -1.1
set xvNt [expr {$xLogic + 0.7}]; set xvIb [expr {$xLogic + 1.5}]
set xvGp [expr {$xLogic + 2.3}]; set xvGn [expr {$xLogic + 3.1}]
set xTail [expr {$xB - 6.5}]; set xOutn [expr {$xB + 7.6}]; set xOutp [expr {$xB + 9.4}]
set yBus -19.2
# unit: a two-finger transistor at (x, y): strips L, M, R (-p, 0, p) onto metal2 lines at the
# given heights (a net "" is left alone), its gate contacts on one side (gs = -1 bottom, 1 top)
# strapped and taken down or up to its gate line at xg
proc unit {name w l x y nets lines gs gline xg} {
    device $name sky130_fd_pr__nfet_01v8 $x $y w $w l $l nf 2 guard 0
    set p [expr {$l + 0.29}]
    foreach dx [list [expr {-$p}] 0 $p] net $nets ly $lines {
        if {$net ne ""} { via [expr {$x+$dx}] $ly 1 2 }
    }
    set gy [expr {$y + $gs * ($w/2.0 + 0.275)}]
    rect m1 [expr {$x-$p+0.165}] [expr {$gy-0.115}] [expr {$x+$p-0.165}] [expr {$gy+0.115}]
    wire m1 0.26 $xg $gy $xg $gline
    via $xg $gline 1 2
}
# dummy: a one-finger transistor at (x, y), strips and gate tied in metal1 on the side gs and
# taken to the tap at yt
proc dummy {name w l x y gs yt} {
    device $name sky130_fd_pr__nfet_01v8 $x $y w $w l $l nf 1 guard 0
    set p [expr {($l + 0.29) / 2.0}]
    rect m1 [expr {$x-$p-0.115}] [expr {$y + $gs*($w/2.0-0.5)}] [expr {$x+$p+0.115}] $yt
}
# pair rows; lines: tail y - 2.4, outn y - 0.4, outp y + 1.4 (outn and outp 1.5 um apart). Gate
# drops: A's 0.5 um right of its centre, B's 0.5 um left, so that the two of a column pass.
set xL [expr {$xB - 2.25}]; set xR [expr {$xB + 2.25}]
foreach {row y gs A B yt} [list 1 $y1 -1 $xL $xR $yT1  2 $y2 1 $xR $xL $yT2] {
    set lt [expr {$y - 2.4}]; set ln($row) [expr {$y - 0.4}]; set lp($row) [expr {$y + 1.4}]
    unit M1_$row 6 1.5 $A $y {tail outn tail} [list $lt $ln($row) $lt] $gs $yGp [expr {$A + 0.5}]
    unit M2_$row 6 1.5 $B $y {tail outp tail} [list $lt $lp($row) $lt] $gs $yGn [expr {$B - 0.5}]
    dummy MDL_$row 6 1.5 [expr {$xB - 5.95}] $y [expr {-$gs}] $yt
    dummy MDR_$row 6 1.5 [expr {$xB + 5.95}] $y [expr {-$gs}] $yt
    wire m2 0.26 $xTail $lt [expr {$xR + 1.79}] $lt
    via $xTail $lt 2 3
    tap p [expr {$xB - 7.6}] [expr {$xB + 7.6}] $yt
}
wire m2 0.26 $xvGp $yGp [expr {$xR + 0.5}] $yGp
wire m2 0.26 $xvGn $yGn [expr {$xR - 0.5}] $yGn
# row 2's drains up to row 1's lines
wire m2 0.26 $xR $ln(2) $xOutn $ln(2)
wire m2 0.26 $xL $lp(2) $xOutp $lp(2)
foreach {xv ya yb} [list $xOutn $ln(2) $ln(1) $xOutp $lp(2) $lp(1)] {
    via $xv $ya 2 3; via $xv $yb 2 3
    wire m3 0.3 $xv $ya $xv $yb
}
# T1 and T2 joined left of the rows, T2 down to the vss bus right of them
wire m1 0.5 [expr {$xB - 7.35}] $yT1 [expr {$xB - 7.35}] $yT2
wire m1 0.5 [expr {$xB + 7.35}] $yT2 [expr {$xB + 7.35}] $yBus

# Tail mirror under the logic, below its vss rail (which is the mirror's top tap; the vss bus is
# its bottom one): dummy, MT half, MB, MT half, dummy, so that the diode sits at the centre of the
# tail it sets. Sources on the vss line (y3 + 3), MT drains on the tail line (y3), gates down to
# nt and ibias; MB's drain joins its own gate strap (the diode). tail runs in metal3 to the pair.
set xM 30.0; set y3 -11.3; set yNt -17.3; set yIb -18.1
set xMTa [expr {$xM - 5.6}]; set xMTb [expr {$xM + 5.6}]
set lv [expr {$y3 + 3}]
unit MTa 10 2 $xMTa $y3 {vss tail vss} [list $lv $y3 $lv] -1 $yNt $xMTa
unit MB 10 2 $xM $y3 {vss "" vss} [list $lv $y3 $lv] -1 $yIb $xM
unit MTb 10 2 $xMTb $y3 {vss tail vss} [list $lv $y3 $lv] -1 $yNt $xMTb
rect m1 [expr {$xM-0.115}] [expr {$y3-4.9}] [expr {$xM+0.115}] [expr {$y3-5.2}]
dummy MDL_3 10 2 [expr {$xM - 10.0}] $y3 1 $yVss
dummy MDR_3 10 2 [expr {$xM + 10.0}] $y3 1 $yVss
wire m2 0.26 [expr {$xM - 8.855}] $lv [expr {$xM + 8.855}] $lv
via [expr {$xM - 8.855}] $lv 1 2
via [expr {$xM + 8.855}] $lv 1 2
set xTm [expr {$xM + 12.5}]
wire m2 0.26 $xMTa $y3 $xTm $y3
via $xTm $y3 2 3
wire m3 0.3 $xTm $y3 $xTail $y3 $xTail [expr {$y1 - 2.4}]
wire m2 0.26 $xvNt $yNt $xMTa $yNt
wire m2 0.26 $xvIb $yIb $xM $yIb
# the gate nets from the channel's tracks, down or up in metal2 right of the logic (ordered so
# that no line crosses a foreign vertical)
foreach {n xv yl} [list gp $xvGp $yGp gn $xvGn $yGn nt $xvNt $yNt ibias $xvIb $yIb] {
    wire m2 0.26 $xv $track($n) $xv $yl
    via $xv $track($n) 2 3
    lappend span($n) $xv
}

# Load resistors RLP, RLN: 18 strips of 0.69 x 22.15 um (eight in series a load: the resistance
# of one 185 um strip within 0.01% at tt, 0.2% over -40 to 125 C), interleaved
# D P | N N | P P | N N | P P | N N | P P | N N | P D (dummies D tied to vss) so that both loads
# have their centroid at the centre. Each pair of strips has its own guard ring (vss): a ring
# between every P and N strip, whose anti-phase coupling costs bandwidth (docs/failures.md). Heads (the pads level with row 1): outp leaves strip 1 and outn strip 2,
# the ones nearest the pair, vdd enters strips 15 and 16; P jumps 4-5, 8-9, 12-13 in metal1, N
# jumps 3-6, 7-10, 11-14 in metal2. Feet: P jumps 1-4, 5-8, 9-12, 13-16 in metal2, N 2-3, 6-7,
# 10-11, 14-15 in metal1.
set xRL [expr {$xB + 23.9}]
for {set g 0} {$g < 9} {incr g} {
    device RL$g sky130_fd_pr__res_high_po_0p69 [expr {$xRL + ($g - 4) * 3.56}] 0 w 0.69 l 22.15 nx 2 viagb 100 viagt 100
}
proc xr {i} { return [expr {$::xRL + ($i / 2 - 4) * 3.56 + ($i % 2 ? 0.585 : -0.585)}] }
foreach i {0 17} {
    rect m1 [expr {[xr $i]-0.295}] 13.0 [expr {[xr $i]+0.295}] 13.7
    rect m1 [expr {[xr $i]-0.295}] -13.0 [expr {[xr $i]+0.295}] -13.7
}
wire m1 0.23 [expr {$xRL - 15.5}] -13.72 [expr {$xRL + 15.5}] -13.72
foreach {a b} {4 5  8 9  12 13} { wire m1 0.26 [xr $a] 12.2 [xr $b] 12.2 }
foreach {a b} {2 3  6 7  10 11  14 15} { wire m1 0.26 [xr $a] -11.6 [xr $b] -11.6 }
foreach {a b} {3 6  7 10  11 14} { via [xr $a] 12.2 1 2; via [xr $b] 12.2 1 2; wire m2 0.26 [xr $a] 12.2 [xr $b] 12.2 }
foreach {a b} {1 4  5 8  9 12  13 16} { via [xr $a] -12.4 1 2; via [xr $b] -12.4 1 2; wire m2 0.26 [xr $a] -12.4 [xr $b] -12.4 }
wire m2 0.26 $xR $lp(1) [xr 1] $lp(1)
via [xr 1] $lp(1) 1 2
wire m2 0.26 $xL $ln(1) [xr 2] $ln(1)
via [xr 2] $ln(1) 1 2
wire m1 0.26 [xr 15] 12.6 [xr 16] 12.6
via [xr 16] 12.6 1 3
set xVdd [expr {$xLogic - 0.6}]
via $xVdd $yVdd 1 3
wire m3 0.3 $xVdd $yVdd [xr 16] $yVdd [xr 16] 12.6

# the vss bus along the bottom, a tap itself: the rings, the logic's rail and the pair's taps
tap p 5.6 [expr {[xr 17] + 1.0}] $yBus
wire m1 0.5 0.2 $yBus 5.8 $yBus
wire m1 0.5 [xr 0] -13.7 [xr 0] $yBus
wire m1 0.5 $xD -18.2 $xD $yBus
wire m1 0.5 5.85 $yVss 5.85 $yBus

# tracks: each net's metal3 from its first stub to its last (at least 0.9 um, metal3's area)
foreach n [array names span] {
    set xs [lsort -real $span($n)]
    set a [lindex $xs 0]; set b [lindex $xs end]
    if {$b - $a < 0.6} { set m [expr {($a+$b)/2.0}]; set a [expr {$m-0.3}]; set b [expr {$m+0.3}] }
    wire m3 0.3 $a $track($n) $b $track($n)
}

# ports on metal in the top cell, and labels on the inner nets that benches probe by name
foreach n {inp inn en sample ibias} { pin $n m3 [lindex [lsort -real $span($n)] 0] $track($n) }
pin outp m2 [expr {[xr 1] - 1}] $lp(1)
pin outn m2 [expr {[xr 1] - 1}] $ln(1)
pin vdd m1 10 $yVdd
pin vss m1 10 $yBus
foreach n {gp gn iso isob sh shb nt} { pin $n m3 [lindex [lsort -real $span($n)] 0] $track($n) 0 }
pin tail m3 $xTail $y3 0

gds write [file join $out naksar_preamp.gds]

# ---- naksar_latch ---------------------------------------------------------------------------

quit -noprompt
