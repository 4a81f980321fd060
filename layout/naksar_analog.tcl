# naksar_analog.tcl: draws naksar_analog, the converter's analog core as assembled (its schematic
# spice/naksar_analog.spice), into build/gds/naksar_analog.gds. Magic in batch, run in build/layout/
# after the cells it places are drawn:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/naksar_analog.tcl
# It places three drawn cells, each read back from its own GDS without change (gds readonly):
#   naksar_cdac twice: xdacp as drawn at the left, xdacn mirrored about a vertical axis at the
#     right, so that the two sides are alike unit by unit and each top plate (port top, the metal5
#     bar over the array's top row, which ends at the cell's right edge) leaves towards the axis;
#   naksar_sampler, the pair of switches, centred on that axis between the two sides, its top
#     level with theirs: its outer ends (vin, vout) face the DACs' top-plate ports;
#   naksar_comparator under it, turned upside down (flipped about a horizontal axis), its input
#     axis on the core's axis: the inputs face up towards the top plates, every logic pin (clk and
#     len at the latch's edge, en, sample, ibias, outp, outn) faces down towards the logic.
# Every position this script uses is read off the cells themselves: their bounding boxes, and their
# labels (findlabel, in the placed instance), so that a cell redrawn with its ports moved is still
# met. The few numbers written here say where they come from and what breaks if they go stale.
#
# Floorplan (x right, y up; the DACs' bottom edge, their driver rows' b[k] stubs, at y = 0):
#   the two DAC sides with a gap between them as wide as the sampler and 2 um each side;
#   in the gap, the sampler at the top and the comparator under it; the top-plate routes run on
#   metal5, the nets that cross them on metal4 and below;
#   the logic's lines (bp, bn, sample, clk, en, len, cmp, cmp_n) and the supplies (vdd, vss, vref,
#   joined on metal1 across the gap along the DACs' rails) at the bottom edge, the analog inputs
#   vinp and vinn at the top edge. ibias, the comparator's bias current, leaves at the bottom too:
#   its pin faces down, and the way up would pass the top-plate routes or the sampler.
# About 494 x 175 um in all (the DAC sides' height; the gap below the comparator holds only the
# lines down to the bottom edge).
# Ports are labelled in this cell on metal drawn in it: signoff flattens the cell and keeps these
# labels, so the subcells' own port names (top, b[k], vout, inp, ...) do not meet here.

set out [file normalize [file join [pwd] .. gds]]

# The shared procedures (u, rect, wire, via, pin):
source [file join [file dirname [file normalize [info script]]] common.tcl]

# start from an empty cell, never from a .mag an older run left in build/layout
file delete -force naksar_analog.mag
gds readonly true
# The three GDS files share a few of the kit generator's device cells by name (the same generator
# call in the sampler and the comparator, or the comparator and the DAC's drivers); Magic keeps one
# definition. They are the same cells (the name is the generator's hash of its parameters).
foreach c {naksar_cdac naksar_sampler naksar_comparator} { gds read [file join $out $c.gds] }

# ---- reading the cells ----------------------------------------------------------------------------
# bbox: a cell's bounding box in um
proc bbox {cell} {
    load $cell
    select top cell
    set b {}
    foreach v [box values] { lappend b [expr {$v / 200.0}] }
    select clear
    return $b
}
# lab: the position (x y, in um) of a label: in the loaded cell, or inst/label in a placed
# instance, in this cell's coordinates; a label that is not there stops the script
proc lab {name} {
    box 0 0 0 0
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    if {$x1 == 0 && $y1 == 0 && $x2 == 0 && $y2 == 0} { error "naksar_analog: no label $name" }
    # a label drawn as a point comes back as a box 1 unit wide, from the point
    if {$x2 - $x1 > 1} { set x1 [expr {($x1 + $x2) / 2.0}] }
    if {$y2 - $y1 > 1} { set y1 [expr {($y1 + $y2) / 2.0}] }
    return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]
}
proc X {p} { return [lindex $p 0] }
proc Y {p} { return [lindex $p 1] }
# g5: a length rounded to Magic's 5 nm grid
proc g5 {v} { return [expr {round($v * 200) / 200.0}] }
# stack: via's stack of cuts from layer a up to b; where it passes through metal3, a metal3 pad of
# 0.5 x 0.5 um (metal3's least area, 0.24 um2; via's own pad there is 0.33 to 0.38 um square)
proc stack {x y a b} {
    via $x $y $a $b
    if {[lsearch {li m1 m2} $a] >= 0 && $b eq "m4"} {
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}
# via45: a via4 at (x, y): the 0.8 um cut with metal4 0.19 round it (Magic's via4, 1.18 um) and
# metal5's least width, 1.6 um, over it
proc via45 {x y} {
    rect m4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
}

lassign [bbox naksar_cdac] dx1 dy1 dx2 dy2
lassign [bbox naksar_sampler] sx1 sy1 sx2 sy2
lassign [bbox naksar_comparator] cx1 cy1 cx2 cy2
# the sampler's axis, midway between its two outputs (the pair is mirrored about it)
load naksar_sampler
set sAx [expr {([X [lab voutp]] + [X [lab voutn]]) / 2.0}]
# the comparator's input axis, midway between inp and inn
load naksar_comparator
set cAx [expr {([X [lab inp]] + [X [lab inn]]) / 2.0}]

# ---- placing them ---------------------------------------------------------------------------------
# g: the gap between a DAC side's outline and the sampler's. DRC needs 0.3 (metal3 and metal4 at
# both outlines; the MIMs are then 1.9 um or more from the other cell's metal3); 2 um keeps the
# top-plate drop over the DAC's edge 2.1 um from the sampler's outline, where the bottom plate
# of its boot capacitor CB lies.
set g 2.0
# the core's axis: the sampler's left outline g right of xdacp's, its axis on the core's
set xa [g5 [expr {$dx2 + $g - $sx1 + $sAx}]]
# xdacn's origin: x' = X0 - x mirrors xdacp about the axis
set X0 [expr {2 * $xa}]
# the sampler's top level with the DACs' top edge
set sxo [g5 [expr {$xa - $sAx}]]
set syo [g5 [expr {$dy2 - $sy2}]]
if {$sxo + $sx2 > $X0 - $dx2 - $g + 0.005} { error "naksar_analog: the sampler is not symmetric about its axis" }
# yH: the top-plate routes' horizontal run (metal5, 1.6 um), 2 um below the sampler's outline
# (the bottom plate of CB, its boot capacitor, metal3 at the outline)
set yH [g5 [expr {$syo + $sy1 - 2.0 - 0.8}]]
# the comparator, upside down (y' = cyo - y): its top (its own bottom, the vss rail) 1.5 um below
# the routes' horizontal run, its input axis on the core's
set cxo [g5 [expr {$xa - $cAx}]]
set cyo [g5 [expr {$yH - 0.8 - 1.5 + $cy1}]]

load naksar_analog
foreach {inst cell o x y} [list \
        xdacp naksar_cdac {} 0 0  xdacn naksar_cdac h $X0 0 \
        xsw naksar_sampler {} $sxo $syo  xcmp naksar_comparator v $cxo $cyo] {
    box 0 0 0 0
    getcell $cell {*}$o child 0 0 parent [u $x] [u $y]
    identify $inst
    select clear
}

# ---- the top plates -------------------------------------------------------------------------------
# top_p: from xdacp's top (the metal5 bar's end at the cell's right edge) down over the DAC's last
# column, which is dummy units with both plates at vss, to the horizontal run yH below the sampler,
# along it to the core's axis and down onto the comparator's inp; a branch at the height of vout
# across to the sampler's voutp. top_n is the same route mirrored about the axis: both are drawn
# from the mirrored instances' own labels, which are checked to be mirror images. All on metal5,
# which no placed cell draws outside the DACs' bar, so that no other net runs beside them on their
# own layer. What each passes, on the layers below, and what that adds to the top plate in the
# extraction of naksar_analog against the three cells' own (each side alike unless two figures,
# top_p's first; 1144 fF in all, of which 1120 are the cells' own):
#   - the drop: over the dummy column (the ring's metal4 pads, the dummies' metal3 plates, all
#     vss), 2.1 um aside of the sampler's outline, where the bottom plate (bt, metal3) of CB, the
#     switch's boot capacitor, lies;
#   - the branch to vout: across the 2 um gap and the sampler's end, over bt's metal4 riser at its
#     outline, onto MS's drain pad between its two vin strips;
#   - the horizontal run: 2 um below the sampler (CB's plates, bt and bb, nearest), over nothing,
#     crossed under by the vss and vdd lines from the comparator to the sampler (metal4; one of
#     each a side, at mirrored places);
#   - the last drop, 1.6 um from the axis: over the comparator's lower half (here turned up: the
#     tail MT, its gate nt, the input switches' controls iso and isob), onto its input's metal3 pad;
#     sample (metal4) rises on the axis between the two drops, the same distance from each, and
#     the vdd lines 8 um out; en and ibias (metal4) leave the comparator downwards from pins 3.5
#     and 0.7 um above top_n's via, 1.3 and 3.8 um right of its drop.
#   Added: to vss 17.0 / 17.5 fF, the routes' own capacitance (4.3 fF of it the drop's over the
#   dummy column: a drop in the gap would save that for 6 um more width); top_n to top_p 2.4 fF
#   (the two last drops); sample 0.96 / 0.98; bt 0.81 and bb 0.53 (CB); vdd 0.57 / 0.54; the
#   preamp's nodes 0.9 / 0.5 (nt 0.34 / 0.10, iso and isob 0.20 / 0.17, the input pair's gate
#   behind its switch, gp or gn, 0.14); the DAC's bot0 0.22 (its last column's tracks, 4 um from
#   the drop); ibias 0.15 / 0.07; vin 0.15; MS's gate 0.11; en 0.14 (top_n only). en holds still
#   during a conversion and ibias is a bias; bt and bb step by -vin as the switch opens (its gate
#   by -vin - vdd): a gain and an offset, alike on the two sides.
foreach {side inst vout inp} {p xdacp voutp inp  n xdacn voutn inn} {
    set T($side) [lab $inst/top]
    set V($side) [lab xsw/$vout]
    set I($side) [lab xcmp/$inp]
}
foreach a {T V I} {
    foreach c {X Y} {
        set dp [expr {$c eq "X" ? $X0 - [$c [set ${a}(p)]] : [$c [set ${a}(p)]]}]
        if {abs($dp - [$c [set ${a}(n)]]) > 0.003} { error "naksar_analog: top_p and top_n are not mirror images ($a)" }
    }
}
foreach side {p n} {
    lassign $T($side) tx ty; lassign $V($side) vx vy; lassign $I($side) ix iy
    wire m5 1.6 $tx $ty $tx $yH $ix $yH $ix $iy
    wire m5 1.6 $tx $vy $vx $vy
    # vout: the sampler's metal2 pad on MS's shared drain strip, up to metal5
    stack $vx $vy m2 m4
    via45 $vx $vy
    # the comparator's input: its metal3 pad, up to metal5
    via $ix $iy m3 m4
    via45 $ix $iy
}

# ---- the supplies ---------------------------------------------------------------------------------
# vss, vdd, vref: the DAC sides' driver-row rails (metal1) joined across the gap: along the rails,
# from one side's label to the other's, as tall as the rails (naksar_cdac_drv.tcl's bands: vss 1,
# vdd 0.6, vref 1.2 um, each label on its rail's centre line; a rail drawn thinner would leave this
# metal beside it, which DRC shows), and between the two outlines, where nothing else is drawn on
# metal1, taller: vss 3 um from the bottom edge, vdd 2 and vref 3 um about their centre lines, so
# that each side's supply reaches the ports on the axis through 4 to 6 ohms of metal1 (90 um; a
# side's own rail is 140 um of 0.6 to 1.2 um). Each is labelled on the axis.
foreach {net h hm} {vss 1.0 3.0 vdd 0.6 2.0 vref 1.2 3.0} {
    set L [lab xdacp/$net]; set R [lab xdacn/$net]
    rect m1 [X $L] [expr {[Y $L] - $h / 2}] [X $R] [expr {[Y $L] + $h / 2}]
    set lo [expr {$net eq "vss" ? [Y $L] - $h / 2 : [Y $L] - $hm / 2}]
    rect m1 $dx2 $lo [expr {$X0 - $dx2}] [expr {$lo + $hm}]
    set rail($net) [Y $L]
}
# the comparator's and the sampler's rails, as placed
set cVdd [lab xcmp/vdd]; set cVss [lab xcmp/vss]
set sVdd [lab xsw/vdd]; set sVss [lab xsw/vss]
# vdd: two metal4 lines 8 um either side of the axis, from the DACs' vdd up through the
# comparator's vdd rail (via stacks onto it) to the sampler's vdd rail. The 8 um: the comparator's
# vdd rail runs 31.8 um left and 9.5 um right of its input axis (x = 5.64 .. 46.96 in
# naksar_core.tcl's comparator), and the sampler's vdd rail is free of metal2 within 25.9 um of its
# axis (the NMOS-only middle of the pair); should either move, the via stacks miss their rail (LVS
# of naksar_analog fails: vdd open) or meet another net's metal (DRC).
set dV 8.0
foreach s {-1 1} {
    set x [expr {$xa + $s * $dV}]
    wire m4 0.6 $x $rail(vdd) $x [Y $sVdd]
    foreach y [list $rail(vdd) [Y $cVdd] [Y $sVdd]] { stack $x $y m1 m4 }
}
# vss: the comparator's vss rail (its own bottom edge, here its top, metal1 across its width)
# from the DACs' vss by a metal4 line 2 um left of the comparator's outline, over its left end
# on metal1; then from that rail up to the sampler's vss rail by two metal4 lines 36.175 um either
# side of the axis, where the sampler's rail has no metal2 stub beside it (x = 33.5 in the
# sampler, between the stubs at 28.11 and 35.85 of naksar_bootstrap.tcl's chain; should they move,
# DRC or LVS shows it) and clear of CBK's metal4 risers (1.8 um).
set xl [expr {$cxo + $cx1 - 2.0}]
wire m4 0.6 $xl $rail(vss) $xl [Y $cVss]
stack $xl $rail(vss) m1 m4
stack $xl [Y $cVss] m1 m4
rect m1 [expr {$xl - 0.16}] [expr {[Y $cVss] - 0.25}] [X $cVss] [expr {[Y $cVss] + 0.25}]
set dS 36.175
foreach s {-1 1} {
    set x [expr {$xa + $s * $dS}]
    wire m4 0.6 $x [Y $cVss] $x [Y $sVss]
    stack $x [Y $cVss] m1 m4
    stack $x [Y $sVss] m1 m4
}

# ---- the logic's lines ----------------------------------------------------------------------------
# Each from its pin straight down to the bottom edge (y = 0), on metal4 from the comparator's
# metal3 pins, on metal2 from its metal2 ones (clk, len at the latch's edge); they cross the
# supplies' metal1 joins and nothing else. All leave right of the axis, where the comparator has
# them, below the top-plate drops' ends.
proc down {layer p} {
    lassign $p x y
    if {$layer eq "m4"} {
        via $x $y m3 m4
        rect m4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $y
    } else {
        rect m2 [expr {$x - 0.14}] 0 [expr {$x + 0.14}] $y
    }
    return $x
}
set bx(en) [down m4 [lab xcmp/en]]
set bx(ibias) [down m4 [lab xcmp/ibias]]
set bx(cmp) [down m4 [lab xcmp/outp]]
set bx(cmp_n) [down m4 [lab xcmp/outn]]
set bx(clk) [down m2 [lab xcmp/clk]]
set bx(len) [down m2 [lab xcmp/len]]
# sample: up the axis on metal4 from the bottom edge to the sampler's sample track (metal3, on the
# axis), between the two top-plate drops (the same distance from each, so that its edges move both
# top plates alike); a branch on metal3 below the comparator, across under the left vdd line, to
# the comparator's own sample pin (metal3, 26.55 um left of its input axis) on metal4.
set sS [lab xsw/sample]
rect m4 [expr {$xa - 0.15}] 0 [expr {$xa + 0.15}] [Y $sS]
via $xa [Y $sS] m3 m4
set cS [lab xcmp/sample]
set yB [expr {$cyo - $cy2 - 2.0}]
via $xa $yB m3 m4
via [X $cS] $yB m3 m4
wire m3 0.3 [X $cS] $yB $xa $yB
wire m4 0.3 [X $cS] $yB [X $cS] [Y $cS]
via [X $cS] [Y $cS] m3 m4
set bx(sample) $xa
# vinp, vinn: from the sampler's vin up on metal5 to the top edge, kept away from the top plate:
# vin's label is at its metal3 track's outer end (2.12 um in from the sampler's outline), above
# voutp and 3.9 um from top_p's drop. So the via stack goes on that track 2.68 um further in
# (x = 4.8 of naksar_bootstrap.tcl's drawing, its vin piece ending at 5.12; the metal3 drawn here
# over it is vin's whether or not the track still reaches there, and DRC shows another net met),
# and the metal5 runs 4 um further in before it rises, over CK's plates (sb over px, sb's metal4
# nearest). Beside the drop at the label, vin's route added 0.8 fF to the 1.65 fF that the pair
# itself has from vin to vout; run so, it adds 0.15 fF (the extraction of naksar_analog): in
# hold, that is the input's feedthrough onto the sampled top plate.
set top [expr {max($dy2, $syo + $sy2)}]
foreach {net s} {vinp 1 vinn -1} {
    lassign [lab xsw/$net] x0 y
    set x [expr {$x0 + $s * 2.68}]
    wire m3 0.3 $x0 $y $x $y
    via $x $y m3 m4
    via45 $x $y
    set xin($net) [expr {$x + $s * 4.0}]
    wire m5 1.6 $x $y $xin($net) $y
    rect m5 [expr {$xin($net) - 0.8}] $y [expr {$xin($net) + 0.8}] $top
}

# ---- ports ----------------------------------------------------------------------------------------
# in the schematic's order; the bottom plates' b[k] on a square of metal2 over the DAC's own stub
foreach {n i layer x y} [list \
        vinp 1 m5 $xin(vinp) [expr {$top - 0.8}]  vinn 2 m5 $xin(vinn) [expr {$top - 0.8}] \
        vref 3 m1 $xa $rail(vref)  ibias 4 m4 $bx(ibias) 0.15 \
        clk 5 m2 $bx(clk) 0.15  en 6 m4 $bx(en) 0.15  len 7 m2 $bx(len) 0.15 \
        sample 8 m4 $bx(sample) 0.15] {
    pin $n $layer $x $y $i
}
set i 9
foreach {side inst} {p xdacp n xdacn} {
    for {set k 13} {$k >= 0} {incr k -1} {
        lassign [lab "$inst/b\[$k\]"] x y
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        pin b$side$k m2 $x $y $i
        incr i
    }
}
foreach {n i layer x y} [list \
        cmp 37 m4 $bx(cmp) 0.15  cmp_n 38 m4 $bx(cmp_n) 0.15 \
        top_p 39 m5 [X $I(p)] $yH  top_n 40 m5 [X $I(n)] $yH \
        vdd 41 m1 $xa $rail(vdd)  vss 42 m1 $xa $rail(vss)] {
    pin $n $layer $x $y $i
}

select top cell
gds write [file join $out naksar_analog.gds]
quit -noprompt
