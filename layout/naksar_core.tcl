# naksar_core.tcl: draws the comparator core of naksar: naksar_preamp, naksar_latch, and
# naksar_comparator, the two placed as they are used and wired together. Magic in batch, from the
# project's root through `make layout`, which runs it in build/layout/ (Magic's scratch files stay
# there), once for each cell, the cell named by NAKSAR_CELL (see the end of the script):
#   NAKSAR_CELL=naksar_preamp magic -dnull -noconsole \
#         -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/naksar_core.tcl
# writes build/gds/naksar_preamp.gds. Devices come from the kit's generators (magic::gencell
# sky130::...); every wire, via, tap and label is drawn here. Ports are labelled on metal in each
# cell's top, in the schematic's names.

set out [file normalize [file join [pwd] .. gds]]
file mkdir $out

# The shared procedures (u, rect, wire, via, tap, device, mos, sx, bot, top, gy, pin, stub):
source [file join [file dirname [file normalize [info script]]] common.tcl]

# ---- naksar_preamp --------------------------------------------------------------------------
# From left to right: the delay resistor RDLY; the logic and switches as a row of PMOS over a row
# of NMOS with a routing channel between them (metal2 stubs up and down to one metal3 track a
# net), the tail mirror under them; the input pair; the load resistors. A vss bus runs along the
# bottom, vdd along the top of the logic and in metal3, over the pair's top tap T1, to the loads.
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

# fet: one transistor of the logic rows at x; left and right are its strips' nets, gate its gate
# net; side (-1 or 1) puts the gate stub left or right, gx away from the strip
proc fet {row name gen w l x left right gate side {gx 0.45}} {
    global yP yVss yVdd
    set p [expr {($l + 0.29) / 2.0}]
    if {$row eq "N"} { set yc [expr {-$w/2.0}]; set d 1; set rail vss; set yr $yVss
    } else { set yc [expr {$yP + $w/2.0}]; set d -1; set rail vdd; set yr $yVdd }
    device $name $gen $x $yc w $w l $l nf 1 guard 0
    foreach net [list $left $right] sx [list [expr {$x-$p}] [expr {$x+$p}]] {
        via $sx $yc m1 m2 narrow
        if {$net eq $rail} {
            wire m2 0.26 $sx $yc $sx $yr
            via $sx $yr m1 m2 narrow
        } else { stub $net $sx $yc }
    }
    set gy [expr {$yc + $d * ($w/2.0 + 0.30)}]
    set xg [expr {$x + $side * ($p + $gx)}]
    rect m1 $x [expr {$gy-0.09}] $xg [expr {$gy+0.09}]
    via $xg $gy m1 m2 narrow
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
device RDLY res_high_po_0p35 $xD 0 w 0.35 l 31.2 nx 5 viagb 100 viagt 100
proc xd {i} { return [expr {$::xD + ($i - 2) * 0.83}] }
foreach {a b y} {0 1 16.6  1 2 -16.6  2 3 16.6  3 4 -16.6} { wire m1 0.26 [xd $a] $y [xd $b] $y }
via [xd 0] -16.6 m1 m2 narrow
stub s1b [xd 0] -16.6
via [xd 4] 16.6 m1 m2 narrow
stub rc [xd 4] 16.6

# Input pair right of the logic, tail mirror under it, loads right of the pair. The pair is a
# cross-coupled quad of two-finger units (row 1: A B, row 2: B A; A = M1, B = M2), each row
# ended by a dummy; the two rows face each other across their gate lines (gn above gp), between
# taps T1 and T2. The outputs leave row 1 straight to the loads' heads at the same height, and
# row 2's drains join them by two metal3 verticals: wiring on the outputs is what costs the
# preamp its bandwidth, so the loads sit next to the pair and the mirror is out of the way.
set xB [expr {$xLogic + 11.0}]
# the pair's units: fingers wP x lP (the schematic's note on M1); the rows' centres y1 and y2,
# the gate lines between them, the taps outside, all spaced from the fingers' width
set wP 9; set lP 1
set y1 11.5
set yGn [expr {$y1 - $wP/2.0 - 1.0}]; set yGp [expr {$yGn - 0.8}]
set y2 [expr {$yGp - $wP/2.0 - 0.8}]
set yT1 [expr {$y1 + $wP/2.0 + 1.0}]; set yT2 [expr {$y2 - $wP/2.0 - 1.0}]
set xvNt [expr {$xLogic + 0.7}]; set xvIb [expr {$xLogic + 1.5}]
set xvGp [expr {$xLogic + 2.3}]; set xvGn [expr {$xLogic + 3.1}]
set xTail [expr {$xB - 6.5}]; set xOutn [expr {$xB + 7.6}]; set xOutp [expr {$xB + 9.4}]
set yBus -19.2
# unit: a two-finger transistor at (x, y): strips L, M, R (-p, 0, p) onto metal2 lines at the
# given heights (a net "" is left alone), its gate contacts on one side (gs = -1 bottom, 1 top)
# strapped and taken down or up to its gate line at xg
proc unit {name w l x y nets lines gs gline xg} {
    device $name nfet_01v8 $x $y w $w l $l nf 2 guard 0
    set p [expr {$l + 0.29}]
    foreach dx [list [expr {-$p}] 0 $p] net $nets ly $lines {
        if {$net ne ""} { via [expr {$x+$dx}] $ly m1 m2 narrow }
    }
    set gy [expr {$y + $gs * ($w/2.0 + 0.275)}]
    rect m1 [expr {$x-$p+0.165}] [expr {$gy-0.115}] [expr {$x+$p-0.165}] [expr {$gy+0.115}]
    wire m1 0.26 $xg $gy $xg $gline
    via $xg $gline m1 m2 narrow
}
# dummy: a one-finger transistor at (x, y), strips and gate tied in metal1 on the side gs and
# taken to the tap at yt
proc dummy {name w l x y gs yt} {
    device $name nfet_01v8 $x $y w $w l $l nf 1 guard 0
    set p [expr {($l + 0.29) / 2.0}]
    rect m1 [expr {$x-$p-0.115}] [expr {$y + $gs*($w/2.0-0.5)}] [expr {$x+$p+0.115}] $yt
}
# pair rows; lines: tail y - 2.4, outn y - 0.4, outp y + 1.4 (outn and outp 1.5 um apart). Gate
# drops: A's 0.5 um right of its centre, B's 0.5 um left, so that the two of a column pass.
set xL [expr {$xB - 2.25}]; set xR [expr {$xB + 2.25}]
foreach {row y gs A B yt} [list 1 $y1 -1 $xL $xR $yT1  2 $y2 1 $xR $xL $yT2] {
    set lt [expr {$y - 2.4}]; set ln($row) [expr {$y - 0.4}]; set lp($row) [expr {$y + 1.4}]
    unit M1_$row $wP $lP $A $y {tail outn tail} [list $lt $ln($row) $lt] $gs $yGp [expr {$A + 0.5}]
    unit M2_$row $wP $lP $B $y {tail outp tail} [list $lt $lp($row) $lt] $gs $yGn [expr {$B - 0.5}]
    dummy MDL_$row $wP $lP [expr {$xB - 5.95}] $y [expr {-$gs}] $yt
    dummy MDR_$row $wP $lP [expr {$xB + 5.95}] $y [expr {-$gs}] $yt
    wire m2 0.26 $xTail $lt [expr {$xR + 1.79}] $lt
    via $xTail $lt m2 m3 narrow
    tap p [expr {$xB - 7.6}] [expr {$xB + 7.6}] $yt
}
wire m2 0.26 $xvGp $yGp [expr {$xR + 0.5}] $yGp
wire m2 0.26 $xvGn $yGn [expr {$xR - 0.5}] $yGn
# row 2's drains up to row 1's lines
wire m2 0.26 $xR $ln(2) $xOutn $ln(2)
wire m2 0.26 $xL $lp(2) $xOutp $lp(2)
foreach {xv ya yb} [list $xOutn $ln(2) $ln(1) $xOutp $lp(2) $lp(1)] {
    via $xv $ya m2 m3 narrow; via $xv $yb m2 m3 narrow
    wire m3 0.3 $xv $ya $xv $yb
}
# Neutralization capacitors CN1 (gp to outp) and CN2 (gn to outn): MIMs under row 2, turned so that
# the bottom plate's via3 strip faces away from the pair, each centred under its output's drain
# strip in row 2 (outp at xL, outn at xR): the two, and their wires, are mirror images about the
# pair's axis. The bottom plate, whose edges couple to the substrate, is on the gate (a fF there is
# a fF of top plate; on an output it costs bandwidth). The wires through row 2 are metal4, 2.3 um
# over the pair's metal2 and further from its gates than metal3: an output from its drain strip
# straight down to the top plate (outn's from outp's height, so that both run alike beside their
# gate's wire); a gate from its line, 1 um inside its output, down past the plate, then a via3
# and metal3 onto the plate's edge, not over the capm (capm.11). Under the plates is substrate.
# their size: the schematic's note on CN1; 3 um under T2
set wCn 2.7; set yCn [expr {$yT2 - 3.0}]
# the bottom plate's top edge: turned, the capm's centre is 0.73 um above the origin
set yTop [expr {$yCn + 0.73 + $wCn / 2 + 0.2}]
foreach {cn xc yo yg xg d} [list CN1 $xL $lp(2) $yGp [expr {$xL + 1}] -1 \
                                 CN2 $xR $ln(2) $yGn [expr {$xR - 1}] 1] {
    device $cn cap_mim_m3_1 $xc $yCn w $wCn l $wCn orient 90
    # stacks onto the output's drain via and onto the gate line, their metal3 grown to its
    # minimum area (a gate's away from the other gate's line)
    foreach {x y dy} [list $xc $yo -1 $xg $yg $d] {
        via $x $y m2 m3 narrow; via $x $y m3 m4
        wire m3 0.38 $x $y $x [expr {$y + $dy * 0.3}]
    }
    wire m4 0.3 $xc $lp(2) $xc [expr {$yCn + 1.0}]
    wire m4 0.3 $xg $yg $xg [expr {$yTop + 0.3}]
    via $xg [expr {$yTop + 0.3}] m3 m4
    rect m3 [expr {$xg - 0.19}] [expr {$yTop + 0.3}] [expr {$xg + 0.19}] [expr {$yTop - 0.1}]
}
# T1 and T2 joined left of the rows, T2 down to the vss bus right of them
wire m1 0.5 [expr {$xB - 7.35}] $yT1 [expr {$xB - 7.35}] $yT2
wire m1 0.5 [expr {$xB + 7.35}] $yT2 [expr {$xB + 7.35}] $yBus

# Tail mirror under the logic, below its vss rail (which is the mirror's top tap; the vss bus is
# its bottom one): dummy, MT half, MB, MT half, dummy, so that the diode sits at the centre of the
# tail it sets. Sources on the vss line (y3 + 3), MT drains on the tail line (y3), gates down to
# nt and ibias; MB's drain joins its own gate strap (the diode). tail runs in metal3 to the pair.
# MT's fingers are 10 um (four, 40 um), MB's wB (two; the mirror's ratio, the schematic's note).
set xM 30.0; set y3 -11.3; set yNt -17.3; set yIb -18.1; set wB 8
set xMTa [expr {$xM - 5.6}]; set xMTb [expr {$xM + 5.6}]
set lv [expr {$y3 + 3}]
unit MTa 10 2 $xMTa $y3 {vss tail vss} [list $lv $y3 $lv] -1 $yNt $xMTa
unit MB $wB 2 $xM $y3 {vss "" vss} [list $lv $y3 $lv] -1 $yIb $xM
unit MTb 10 2 $xMTb $y3 {vss tail vss} [list $lv $y3 $lv] -1 $yNt $xMTb
rect m1 [expr {$xM-0.115}] [expr {$y3-$wB/2.0+0.1}] [expr {$xM+0.115}] [expr {$y3-$wB/2.0-0.2}]
dummy MDL_3 10 2 [expr {$xM - 10.0}] $y3 1 $yVss
dummy MDR_3 10 2 [expr {$xM + 10.0}] $y3 1 $yVss
wire m2 0.26 [expr {$xM - 8.855}] $lv [expr {$xM + 8.855}] $lv
via [expr {$xM - 8.855}] $lv m1 m2 narrow
via [expr {$xM + 8.855}] $lv m1 m2 narrow
set xTm [expr {$xM + 12.5}]
wire m2 0.26 $xMTa $y3 $xTm $y3
via $xTm $y3 m2 m3 narrow
wire m3 0.3 $xTm $y3 $xTail $y3 $xTail [expr {$y1 - 2.4}]
wire m2 0.26 $xvNt $yNt $xMTa $yNt
wire m2 0.26 $xvIb $yIb $xM $yIb
# the gate nets from the channel's tracks, down or up in metal2 right of the logic (ordered so
# that no line crosses a foreign vertical)
foreach {n xv yl} [list gp $xvGp $yGp gn $xvGn $yGn nt $xvNt $yNt ibias $xvIb $yIb] {
    wire m2 0.26 $xv $track($n) $xv $yl
    via $xv $track($n) m2 m3 narrow
    lappend span($n) $xv
}

# Load resistors RLP, RLN: 18 strips of 0.69 x lR um (eight in series a load), interleaved
# D P | N N | P P | N N | P P | N N | P P | N N | P D (dummies D tied to vss) so that both loads
# have their centroid at the centre. Each pair of strips has its own guard ring (vss): a ring
# between every P and N strip, whose anti-phase coupling costs bandwidth (docs/failures.md).
# Heads (the pads level with row 1): outp leaves strip 1 and outn strip 2, the ones nearest the
# pair, vdd enters strips 15 and 16; P jumps 4-5, 8-9, 12-13 in metal1, N jumps 3-6, 7-10, 11-14
# in metal2. Feet: P jumps 1-4, 5-8, 9-12, 13-16 in metal2, N 2-3, 6-7, 10-11, 14-15 in metal1.
# The strips' centre yR keeps their heads at 11.075-13.075 um, level with row 1's output lines,
# whatever their length; the feet's wiring is drawn from yF, the feet's shift from a 22.15 um strip.
set lR 16.0
set yR [expr {13.075 - 2.0 - $lR/2.0}]; set yF [expr {2.0*$yR}]
set xRL [expr {$xB + 23.9}]
for {set g 0} {$g < 9} {incr g} {
    device RL$g res_high_po_0p69 [expr {$xRL + ($g - 4) * 3.56}] $yR w 0.69 l $lR nx 2 viagb 100 viagt 100
}
proc xr {i} { return [expr {$::xRL + ($i / 2 - 4) * 3.56 + ($i % 2 ? 0.585 : -0.585)}] }
foreach i {0 17} {
    rect m1 [expr {[xr $i]-0.295}] 13.0 [expr {[xr $i]+0.295}] 13.7
    rect m1 [expr {[xr $i]-0.295}] [expr {$yF-13.0}] [expr {[xr $i]+0.295}] [expr {$yF-13.7}]
}
wire m1 0.23 [expr {$xRL - 15.5}] [expr {$yF-13.72}] [expr {$xRL + 15.5}] [expr {$yF-13.72}]
foreach {a b} {4 5  8 9  12 13} { wire m1 0.26 [xr $a] 12.2 [xr $b] 12.2 }
foreach {a b} {2 3  6 7  10 11  14 15} { wire m1 0.26 [xr $a] [expr {$yF-11.6}] [xr $b] [expr {$yF-11.6}] }
foreach {a b} {3 6  7 10  11 14} { via [xr $a] 12.2 m1 m2 narrow; via [xr $b] 12.2 m1 m2 narrow; wire m2 0.26 [xr $a] 12.2 [xr $b] 12.2 }
set y [expr {$yF-12.4}]
foreach {a b} {1 4  5 8  9 12  13 16} { via [xr $a] $y m1 m2 narrow; via [xr $b] $y m1 m2 narrow; wire m2 0.26 [xr $a] $y [xr $b] $y }
wire m2 0.26 $xR $lp(1) [xr 1] $lp(1)
via [xr 1] $lp(1) m1 m2 narrow
wire m2 0.26 $xL $ln(1) [xr 2] $ln(1)
via [xr 2] $ln(1) m1 m2 narrow
wire m1 0.26 [xr 15] 12.6 [xr 16] 12.6
via [xr 16] 12.6 m1 m3 narrow
set xVdd [expr {$xLogic - 0.6}]
# vdd from the logic's rail to the loads in metal3, over T1, not over row 1's drains
via $xVdd $yVdd m1 m3 narrow
wire m3 0.3 $xVdd $yVdd $xVdd $yT1 [xr 16] $yT1 [xr 16] 12.6

# the vss bus along the bottom, a tap itself: the rings, the logic's rail and the pair's taps
tap p 5.6 [expr {[xr 17] + 1.0}] $yBus
wire m1 0.5 0.2 $yBus 5.8 $yBus
wire m1 0.5 [xr 0] [expr {$yF-13.7}] [xr 0] $yBus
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
foreach n {inp inn en sample ibias} i {1 2 3 4 5} { pin $n m3 [lindex [lsort -real $span($n)] 0] $track($n) $i }
pin outp m2 [expr {[xr 1] - 1}] $lp(1) 6
pin outn m2 [expr {[xr 1] - 1}] $ln(1) 7
pin vdd m1 10 $yVdd 8
pin vss m1 10 $yBus 9
foreach n {gp gn iso isob sh shb nt} { pin $n m3 [lindex [lsort -real $span($n)] 0] $track($n) }
pin tail m3 $xTail $y3


# ---- naksar_latch ---------------------------------------------------------------------------
# Two rows about one axis of mirror symmetry (x = 0): the nfets (diffusions top-aligned at yn,
# gate contacts on top) over the substrate tap and vss rail, the pfets in one n-well
# (bottom-aligned at yp, gate contacts below) under the well tap and vdd rail. Sources go straight
# to their rail on m1, as no gate contact stands on that side. Between the rows a channel: li
# joins the gates of each n/p column, m1 runs at levels k0..k4, m2 climbs from row to row. inp's
# side (lp, xp, outp) is at x < 0, inn's its mirror image at x > 0; the clock gate sits on the
# axis. Outwards from the axis: tail, input pair, cross-coupled pair, lp precharge, two buffers,
# the NAND half; so lp and ln see the same devices and wires.
cellname create naksar_latch
load naksar_latch
# yn: the pair's gate contacts and the inp via below it clear the vss rail; yp: five levels fit
# between the gate contacts, 0.65 apart for m3 (0.3 wide, 0.3 apart) with its via pads; k4 only
# 0.6 above k3, so that the ev vias on it clear the pfets' gate contacts
set yn 5.3;  set yp 9.7
set k {6.3 6.95 7.6 8.25 8.85}
foreach v {0 1 2 3 4} { set k$v [lindex $k $v] }

# gateline: li from a gate contact at (x,y0) to one at (x,y1); each contact's m1 pad, left alone,
# is under met1's minimum area and is grown by 0.07 um away from its device
proc gateline {x y0 y1} {
    wire li $x $y0 $x $y1
    set d [expr {$y1 > $y0 ? 0.07 : -0.07}]
    rect m1 [expr {$x-0.145}] [expr {$y0-0.115*($d/0.07)}] [expr {$x+0.145}] [expr {$y0+0.115*($d/0.07)+$d}]
    rect m1 [expr {$x-0.145}] [expr {$y1+0.115*($d/0.07)}] [expr {$x+0.145}] [expr {$y1-0.115*($d/0.07)-$d}]
}

# the rails with their taps over the whole width (ports vss and vdd); the well tap 0.3 inside
# the n-well's ends
set xw 12.1
tap p -$xw $xw 0.24 narrow
tap n [expr {-$xw+0.3}] [expr {$xw-0.3}] 12.24 narrow
rect m1 -$xw 12.0 $xw 12.48
rect nwell -$xw [expr {$yp-0.5}] $xw 12.8

foreach s {-1 1} {
    # names of this side's devices and nets
    if {$s < 0} {
        lassign {MIP MYP MXP MRP MSP MBP1N MBP1P MBP2N MBP2P MS1N MS1P MS2N MS2P MTLL} \
            I Y X R S B1N B1P B2N B2P S1N S1P S2N S2P T
        lassign {inp xp lp 1} in x l port
    } else {
        lassign {MIN MYN MXN MRN MSN MBN1N MBN1P MBN2N MBN2P MS3N MS3P MS4N MS4P MTLR} \
            I Y X R S B1N B1P B2N B2P S1N S1P S2N S2P T
        lassign {inn xn ln 2} in x l port
    }
    # outer and inner strips of a one-finger device on this side
    set o_ [expr {$s < 0 ? 0 : 1}]; set i_ [expr {1 - $o_}]

    # tail half T: next to the axis, drain (tl) inside, source out to vss; the two halves make
    # MTL and keep the tail node symmetric
    mos $T nfet_01v8 [expr {$s*2.3}] [expr {$yn-1.25}] w 2.5 l 0.15 botc 0
    # input pair: two fingers of 4 um, S D S (tail, xp, tail), gate contacts below, towards its
    # port; 0.3 um from the tail's diffusion, the least the rules give
    mos $I nfet_01v8 [expr {$s*3.7}] [expr {$yn-2}] w 4 l 0.3 nf 2 topc 0
    # cross-coupled nfet: beside the pair (xp strip inside), under its pfet partner so that the
    # two share one gate line
    mos $Y nfet_01v8 [expr {$s*5.2}] [expr {$yn-1}] w 2 l 0.3 botc 0
    mos $X pfet_01v8 [expr {$s*5.2}] [expr {$yp+1}] w 2 l 0.3 topc 0
    # precharge of xp over the pair's drain strip, of lp beside X's lp strip
    mos $S pfet_01v8 [expr {$s*3.92}] [expr {$yp+0.42}] w 0.84 l 0.15 topc 0
    mos $R pfet_01v8 [expr {$s*6.3}] [expr {$yp+0.42}] w 0.84 l 0.15 topc 0
    # the two buffer inverters and the NAND half, outwards, each an n/p column on one gate line
    foreach {dn dp xc wn} [list $B1N $B1P 7.4 0.42 $B2N $B2P 8.7 0.42 $S1N $S1P 10.0 0.84 $S2N $S2P 11.3 0.84] {
        mos $dn nfet_01v8 [expr {$s*$xc}] [expr {$yn-$wn/2}] w $wn l 0.15 botc 0
        mos $dp pfet_01v8 [expr {$s*$xc}] [expr {$yp+0.42}] w 0.84 l 0.15 topc 0
        gateline [expr {$s*$xc}] [gy $dn] [gy $dp]
    }
    gateline [expr {$s*5.2}] [gy $Y] [gy $X]

    # sources to the rails, straight on m1
    foreach d [list $T $B1N $B2N $S2N] j [list $o_ $i_ $i_ $o_] {
        wire m1 [sx $d $j] [bot $d] [sx $d $j] 0.48
    }
    foreach d [list $X $S $R $B1P $B2P $S1P $S2P] j [list $i_ $o_ $o_ $i_ $i_ $o_ $o_] {
        wire m1 [sx $d $j] [top $d] [sx $d $j] 12.0
    }

    # tail node: the pair's outer strips and the tail half's inner strip on one m2 track
    foreach xx [list [sx $I 0] [sx $I 2] [sx $T $i_]] { via $xx 3.3 m1 m2 }
    # xp: Y's inner strip to the pair's drain strip, then up to S's drain
    via [sx $Y $i_] 4.3 m1 m2; via [sx $I 1] 4.3 m1 m2
    wire m2 [sx $Y $i_] 4.3 [sx $I 1] 4.3
    via [sx $S $i_] [expr {$yp+0.19}] m1 m2
    wire m2 [sx $I 1] 4.3 [sx $S $i_] [expr {$yp+0.19}]
    pin $x m2 [sx $I 1] 6.0
    # input: the pair's two gate contacts joined below it, down on m2 to the cell's bottom edge
    set g [gy $I]
    wire m1 [expr {[sx $I 0]+0.295}] $g [expr {[sx $I 2]-0.295}] $g
    wire m1 [sx $I 1] $g [sx $I 1] [expr {$g-0.2}]
    via [sx $I 1] [expr {$g-0.2}] m1 m2
    wire m2 [sx $I 1] [expr {$g-0.2}] [sx $I 1] 0
    pin $in m2 [sx $I 1] 0.1 $port

    # latch node l: Y's and X's outer strips on an m2 line, R's drain joined to X's on m1
    set xl [sx $Y $o_]
    via $xl [expr {$yn-0.19}] m1 m2; via $xl [expr {$yp+0.19}] m1 m2
    wire m2 $xl [expr {$yn-0.19}] $xl [expr {$yp+0.19}]
    wire m1 [sx $R $i_] [expr {$yp+0.3}] [sx $X $o_] [expr {$yp+0.3}]
    pin $l m2 $xl 7.3
    # l to the first buffer's gate line (k1)
    via $xl $k1 m1 m2; via [expr {$s*7.4}] $k1 li m1
    wire m1 $xl $k1 [expr {$s*7.4}] $k1
    # the other side's l arrives on m3 (below) and drops to k0 beside this side's gate line
    via [expr {$s*5.2}] $k0 li m1; wire m1 [expr {$s*4.6}] $k0 [expr {$s*5.2}] $k0

    # buffers: drains (outer strips) up to the pfets and over to the next gate line
    foreach {dn dp xc kk} [list $B1N $B1P 8.7 $k2 $B2N $B2P 10.0 $k3] {
        set xd [sx $dn $o_]
        via $xd [expr {$yn-0.19}] m1 m2; via $xd [expr {$yp+0.19}] m1 m2
        wire m2 $xd [expr {$yn-0.19}] $xd [expr {$yp+0.19}]
        via $xd $kk m1 m2; via [expr {$s*$xc}] $kk li m1
        wire m1 $xd $kk [expr {$s*$xc}] $kk
    }
    # NAND half: S1's drains (inner) are the output, S2N's drain joins S1N's source (sa or sb),
    # S2P's drain joins the output on m2
    set xo [sx $S1N $i_]
    via $xo [expr {$yn-0.19}] m1 m2; via $xo [expr {$yp+0.19}] m1 m2
    wire m2 $xo [expr {$yn-0.19}] $xo [expr {$yp+0.19}]
    wire m1 [sx $S2N $i_] [expr {$yn-0.42}] [sx $S1N $o_] [expr {$yn-0.42}]
    via [sx $S2P $i_] [expr {$yp+0.19}] m1 m2
    wire m2 [sx $S2P $i_] [expr {$yp+0.19}] $xo [expr {$yp+0.19}]

    # precharge gates (R, S) and the tail's gate to ev on k4
    foreach d [list $R $S] { wire m1 [expr {([sx $d 0]+[sx $d 1])/2}] [gy $d] [expr {([sx $d 0]+[sx $d 1])/2}] $k4 }
    wire m1 [expr {$s*2.3}] [gy $T] [expr {$s*2.3}] $k4
}

# the cross wires. lp runs to the right gate line on k0 left of the axis and k1 right of it, ln
# the mirror image, so each sees the same neighbours; they change places at the axis, lp over a
# short m4 bridge, ln on m3. Each drops on m2 to k0 beside the far gate line (x = 4.6).
via [sx MYP 0] $k0 m2 m3; wire m3 [sx MYP 0] $k0 -0.8 $k0
via -0.8 $k0 m3 m4; wire m4 -0.8 $k0 0.8 $k0; wire m4 0.8 $k0 0.8 $k1; via 0.8 $k1 m3 m4
wire m3 0.8 $k1 4.6 $k1
via [sx MYN 1] $k0 m2 m3; wire m3 [sx MYN 1] $k0 0 $k0; wire m3 0 $k0 0 $k1; wire m3 0 $k1 -4.6 $k1
foreach s {-1 1} {
    via [expr {$s*4.6}] $k1 m2 m3; via [expr {$s*4.6}] $k0 m1 m2
    wire m2 [expr {$s*4.6}] $k0 [expr {$s*4.6}] $k1
}
# outp and outn: each NAND's output goes to the other side's second gate (x = -+11.3, dropping
# on m3 to k2) and to its port at the cell's edge, outp on m3 over the pfets' row, outn over the
# nfets' row, where each passes both sides' devices alike
set yo 10.6; set yq 2.0
via [sx MS1N 1] [expr {$yp+0.19}] m2 m3; wire m3 [sx MS1N 1] [expr {$yp+0.19}] [sx MS1N 1] $yo
wire m3 -$xw $yo 11.3 $yo; wire m3 11.3 $yo 11.3 $k2; via 11.3 $k2 li m3
via [sx MS3N 0] [expr {$yn-0.19}] m2 m3; wire m3 [sx MS3N 0] [expr {$yn-0.19}] [sx MS3N 0] $yq
wire m3 -11.3 $yq $xw $yq; wire m3 -11.3 $yq -11.3 $k2; via -11.3 $k2 li m3
pin outp m3 [expr {-$xw+0.2}] $yo 5
pin outn m3 [expr {$xw-0.2}] $yq 6

# the clock gate at the centre, three n/p columns: not len (x = -1.2), then the NOR's lenb input
# (x = 0) and clk input (x = 1.2); ev is the NOR's output
foreach {dn dp xc wn wp} {MLIN MLIP -1.2 0.42 0.84 MG2N MG2P 0 0.84 2 MG1N MG1P 1.2 0.84 2} {
    mos $dn nfet_01v8 $xc [expr {$yn-$wn/2}] w $wn l 0.15 botc 0
    mos $dp pfet_01v8 $xc [expr {$yp+$wp/2}] w $wp l 0.15 topc 0
    gateline $xc [gy $dn] [gy $dp]
}
foreach {d j} {MLIN 0 MG2N 0 MG1N 1} { wire m1 [sx $d $j] [bot $d] [sx $d $j] 0.48 }
foreach {d j} {MLIP 0 MG1P 1} { wire m1 [sx $d $j] [top $d] [sx $d $j] 12.0 }
# lenb: the inverter's drains up on m2, over on k1 to the NOR's lenb gate line
set xd [sx MLIN 1]
via $xd [expr {$yn-0.19}] m1 m2; via $xd [expr {$yp+0.19}] m1 m2
wire m2 $xd [expr {$yn-0.19}] $xd [expr {$yp+0.19}]
via $xd $k1 m1 m2; via 0 $k1 li m1; wire m1 $xd $k1 0 $k1
# ng: the NOR's series pfets joined on m1; ev: the nfets' drains joined on m1, both up or down
# to the ev track k4
wire m1 [sx MG2P 1] [expr {$yp+1}] [sx MG1P 0] [expr {$yp+1}]
rect m1 [sx MG2N 1] [expr {$yn-0.58}] [sx MG1N 0] [expr {$yn-0.26}]
via 0.6 [expr {$yn-0.42}] m1 m2; via 0.6 $k4 m1 m2; wire m2 0.6 [expr {$yn-0.42}] 0.6 $k4
via [sx MG2P 0] [expr {$yp+0.19}] m1 m2; via [sx MG2P 0] $k4 m1 m2
wire m2 [sx MG2P 0] [expr {$yp+0.19}] [sx MG2P 0] $k4
wire m1 -6.3 $k4 6.3 $k4
pin ev m1 0 $k4
# clk and len up on m2 to the top edge
via 1.2 $k2 li m2; wire m2 1.2 $k2 1.2 12.8
via -1.2 $k2 li m1; wire m1 -1.2 $k2 -1.75 $k2; via -1.75 $k2 m1 m2; wire m2 -1.75 $k2 -1.75 12.8
pin clk m2 1.2 12.7 3
pin len m2 -1.75 12.7 4
pin tl m2 0 3.3
wire m2 [sx MIP 0] 3.3 [sx MIN 2] 3.3
pin vdd m1 [expr {-$xw+0.15}] 12.24 7
pin vss m1 [expr {-$xw+0.1}] 0.24 8


# ---- naksar_comparator ------------------------------------------------------------------------
# The two cells as placed: the latch over the preamp, its inputs (its bottom edge, metal2) facing
# the preamp's outputs, which leave the pair for the loads' heads at the top of the preamp. Each
# latch input runs straight down in metal2 onto its output line: inn onto outn at the via over load
# strip 2's head (outn's own strip), inp onto outp's line over the pair, 7.4 um to the left; the
# outn line runs 1.8 um below outp's, so inn's drop is that much the longer. The latch's supplies
# have their own straps: vdd down its left side in metal2 onto the preamp's metal3 vdd line over
# T1, vss along its bottom rail and down the preamp's right side in metal1 onto the preamp's vss
# bus, so that the latch's currents do not pass through the pair's substrate taps. Ports are
# labelled in this cell on metal drawn in it, over the cells' own port metal; signoff flattens the
# cell and keeps only these labels, so the subcells' own port names do not meet here.
cellname create naksar_comparator
load naksar_comparator
# the latch's origin: its inn over strip 2's via (x), its bottom rail 0.55 um over the pair's
# top tap T1 (y)
set xLat [expr {[xr 2] - [sx MIN 1]}]
set yLat [expr {$yT1 + 0.8}]
foreach {cell inst x y} [list naksar_preamp xpre 0 0 naksar_latch xlat $xLat $yLat] {
    box 0 0 0 0
    getcell $cell child 0 0 parent [u $x] [u $y]
    identify $inst
    select clear
}
# the route: each latch input's metal2 down onto its output line (pop: outp, pon: outn)
set xPop [expr {$xLat + [sx MIP 1]}]
set xPon [expr {$xLat + [sx MIN 1]}]
wire m2 0.26 $xPop $yLat $xPop $lp(1)
wire m2 0.26 $xPon $yLat $xPon $ln(1)
pin pop m2 $xPop [expr {$yLat - 1}]
pin pon m2 $xPon [expr {$yLat - 1}]
# vdd: the latch's rail (its top, 12.24 um up) run left of the cell, down in metal2 onto the
# preamp's metal3 vdd line over T1
set xVl [expr {$xLat - $xw - 1.0}]
set yVl [expr {$yLat + 12.24}]
rect m1 [expr {$xVl - 0.2}] [expr {$yVl - 0.24}] [expr {$xLat - $xw + 0.5}] [expr {$yVl + 0.24}]
via $xVl $yVl m1 m2
wire m2 0.5 $xVl $yVl $xVl $yT1
via $xVl $yT1 m2 m3
# vss: the latch's rail (its bottom) run right past the preamp's edge and down to the vss bus
set xSl [expr {[xr 17] + 2.0}]
set ySl [expr {$yLat + 0.24}]
wire m1 0.48 [expr {$xLat + $xw - 0.5}] $ySl $xSl $ySl $xSl $yBus [expr {[xr 17] + 0.5}] $yBus
# ports: the preamp's where the preamp labels them, the latch's over its pins
foreach {n i layer x y} [list \
        inp 1 m3 [lindex [lsort -real $span(inp)] 0] $track(inp) \
        inn 2 m3 [lindex [lsort -real $span(inn)] 0] $track(inn) \
        en 4 m3 [lindex [lsort -real $span(en)] 0] $track(en) \
        sample 6 m3 [lindex [lsort -real $span(sample)] 0] $track(sample) \
        ibias 7 m3 [lindex [lsort -real $span(ibias)] 0] $track(ibias) \
        vdd 10 m1 10 $yVdd  vss 11 m1 10 $yBus \
        clk 3 m2 [expr {$xLat + 1.2}] [expr {$yLat + 12.7}] \
        len 5 m2 [expr {$xLat - 1.75}] [expr {$yLat + 12.7}] \
        outp 8 m3 [expr {$xLat - $xw + 0.2}] [expr {$yLat + 10.6}] \
        outn 9 m3 [expr {$xLat + $xw - 0.2}] [expr {$yLat + 2.0}]] {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    pin $n $layer $x $y $i
}

# Magic writes a cell's GDS rightly only once a session: a second `gds write` of a cell holding a
# poly resistor leaves out its RPM layer (86/20), which the tech file's bloat-all makes, and the
# resistor extracts as res_generic_po. So each run draws all three cells and writes one, the one
# named by NAKSAR_CELL (`make layout` runs the script once a cell), naksar_comparator by default.
set cell [expr {[info exists ::env(NAKSAR_CELL)] ? $::env(NAKSAR_CELL) : "naksar_comparator"}]
if {$cell ni {naksar_preamp naksar_latch naksar_comparator}} { error "NAKSAR_CELL: no cell $cell" }
load $cell
gds write [file join $out $cell.gds]

quit -noprompt
