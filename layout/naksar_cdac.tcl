# naksar_cdac.tcl: draws naksar_cdac, one side of the capacitor DAC (1200 units of cap_mim_m3_1 in
# fourteen weights, and their drivers), into build/gds/naksar_cdac.gds. Magic in batch, from the
# project's root through `make layout`, which runs it in build/layout/ after naksar_cdac_drv.tcl:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/naksar_cdac.tcl
# The converter's two sides are this one cell placed twice, the N side mirrored
# (layout/naksar_analog.tcl). The unit is the kit's generator's cap_mim_m3_1 of 2 x 2 um, as the schematic
# simulates it (xschem/naksar_cdac.sch), generated once and placed 1344 times; the drivers are the
# row that layout/naksar_cdac_drv.tcl draws, read back unchanged from build/gds/naksar_cdac_drv.gds.
# The script also writes the weight map it drew, build/gds/naksar_cdac.map (one line a unit:
# column, row, weight index k or -1 for a dummy), which docs/plots.py draws.
#
# Floorplan, from the bottom: the driver row (b[k] in at its bottom edge, the rails vss, vdd, vref);
# the channel, fourteen metal3 buses bot0 (top) .. bot13 running along the array; the array, 30
# columns x 40 rows of units in a ring of dummy units (32 x 42 places).
#
# Layers and what shields what:
#   - a unit's bottom plate is its metal3 (the generator also brings it up to a metal4 strip at the
#     unit's right, the same in every unit); its top plate is the MIM's upper plate, contacted to a
#     metal4 pad;
#   - the top plate: one metal4 strap down each column over the units' pads, joined by a metal5 bar
#     over the top row. It crosses no bottom-plate route: the routes run under the metal3 plates.
#   - each unit's bottom plate drops by a via stack to its weight's metal1 track in the column's
#     gap (right of the unit's MIM; the two places right of the generator's plate under a metal3
#     tab of the unit's own plate); the tracks run down the column to the channel. A track runs
#     under the plates of the units below its weight's highest unit: under another weight's it
#     couples two bottom plates, which costs charge from vref but moves no weight (both are driven).
#     Between two rows a track looks up at the gap between the plates, where the nearest top-plate
#     metal is the column's strap 0.5 um aside and 2 um above: what couples a route to the top plate
#     adds to that route's weight (a route moves with its bottom plate); the extraction carries it,
#     and dac_cap's weights include it. Each unit's own fringe (its bottom-plate metal4 strip beside
#     its top-plate pad, the strap over its plate's edge) adds about 0.83 fF to every unit alike
#     (dac_cap: 10.08 fF a unit against the MIM's 9.24 at tt), so it scales the weights together.
#   - the channel lies below the array and its ring, away from any top-plate metal: its buses load
#     the drivers only.
#
# The sizes that set the pitch (Magic's full rules and the kit's deck; see docs/failures.md): a MIM
# 1.34 um from any metal3 of another plate (capm.11 in Magic), 0.84 from another MIM (capm.2a),
# no metal1 edge under a MIM (the kit's deck, capm.10); so the units sit 5.5 um apart across a row
# (room for five tracks at 0.42 um) and 3.6 um apart up a column.

set out [file normalize [file join [pwd] .. gds]]
file mkdir $out

# The shared procedures (u, rect, wire, via, pin):
source [file join [file dirname [file normalize [info script]]] common.tcl]

file delete -force naksar_cdac.mag
gds readonly true
gds read [file join $out naksar_cdac_drv.gds]
load naksar_cdac

# ---- the weights and the map ----------------------------------------------------------------------
# weight index k (decision order, k = 0 the 450, as b[k]) and its units
set W {450 281 176 110 69 43 27 17 10 7 4 3 2 1}
foreach w $W { set K($w) [llength [array names K]] }
set NC 30; set NR 40

# Common centroid by point symmetry: the unit at (c, r) and the unit at (29 - c, 39 - r) belong to
# the same weight, so every weight's units have their centroid at the array's centre, whatever the
# linear gradient across it. The half c = 0..14 is written below, column by column (c = 0 the outer
# column, 14 the one next to the centre), as weight:units from the bottom; the other half is its
# image. Rules that set the table:
#   - the 450 has 15 units in every column and the 281 9 or 10 in most: the two weights that set the
#     converter's linearity are spread over the whole width, as evenly as the counts allow;
#   - the 176 and the 110 take columns spread across the half (176 in 0, 1, 3, 5, 7, 9, 12; 110 in
#     0, 1, 4, 8, 14), the 69 and 43 two columns each, the smaller weights the columns 10 and 11,
#     near the centre;
#   - at most five weights in a column, counting the centre block: five tracks fit in a gap;
#   - the array's edges: a unit by the ring is not a unit inside. Moving the weight-1 unit about
#     (scratch runs of dac_cap at tt, docs/failures.md) gave 10.13 fF inside, 10.69 in the top row
#     (its bottom plate under the top plate's metal5 bar and the straps' via4 in the gap above),
#     9.93 in the bottom row (no strap in the gap below it), 10.01 in the right-hand column
#     (column 29: no top-plate strap beyond it) and 10.13 in the left-hand one. A point pair in
#     rows 0 and 39 so carries about +0.35 fF, a pair in columns 0 and 29 about -0.12 fF. So each
#     weight's share of those places follows its size: the segments of a column are listed in the
#     order drawn, from the bottom, so that the bottom and top segments of the fifteen columns (the
#     thirty places of row 39 with their images in row 0) give the 450 ten, the 281 seven, the 176
#     six, the 110 four, and the 69, 43 and 27 one each. Size alone would give the 450 eleven, the
#     176 four or five and the 110 three: the 176 and the 110 take more because column 0 holds
#     six and nine of theirs (size alone: about six and four), beside the 450's and the 281's even
#     shares there, and the 450 gave one up. With the order of the first drawing (each column's
#     segments turned by one place from the last) the 110 was 0.15 unit and the 450 0.10 unit low
#     at tt, which cost the model's sine about 0.3 dB at ff_hot; with this one no weight is off by
#     more than 0.04 unit.
set half {
    0  {176 6  450 15 281 10 110 9}
    1  {176 10 450 15 281 9  110 6}
    2  {450 15 69 15  281 10}
    3  {450 15 281 9  176 16}
    4  {450 15 281 10 110 15}
    5  {450 15 281 9  176 16}
    6  {450 15 281 10 43 15}
    7  {450 15 176 16 281 9}
    8  {450 15 110 15 281 10}
    9  {281 9  450 15 176 16}
    10 {450 15 10 5   4 1   69 19}
    11 {450 15 17 8   7 3   4 1   27 13}
    12 {176 8  450 15 281 15}
    13 {450 15 43 6   281 17}
    14 {281 13 450 15 110 10}
}
# The centre block, columns 12..17 of rows 19 and 20 (point pairs (c, 19) and (29 - c, 20)): the
# 2 and the 3 as two point pairs in the middle four places, the 3's third unit and the 1 beside
# them; the odd unit of each odd weight of 7 or more (281, 69, 43, 27, 17, 7), which point symmetry
# cannot pair, in the places around. Each of those is off the centre by at most 2.5 columns: the
# 281's centroid moves by 1/281 of that.
set centre {
    14 19 2   15 20 2   15 19 3   14 20 3   13 20 3   16 19 1
    12 19 281 17 20 69  12 20 43  17 19 27  13 19 17  16 20 7
}
foreach {c r w} $centre { set map($c,$r) $K($w) }
foreach {c segs} $half {
    # rows of the column not in the centre block, from the bottom
    set rows {}
    for {set r 0} {$r < $NR} {incr r} { if {![info exists map($c,$r)]} { lappend rows $r } }
    # the segments from the bottom up, as the table lists them
    set pairs {}
    foreach {w n} $segs { lappend pairs [list $w $n] }
    set i 0
    foreach p $pairs {
        lassign $p w n
        for {set j 0} {$j < $n} {incr j} {
            set r [lindex $rows $i]; incr i
            set map($c,$r) $K($w)
            set map([expr {$NC - 1 - $c}],[expr {$NR - 1 - $r}]) $K($w)
        }
    }
    if {$i != [llength $rows]} { error "column $c: [llength $rows] places, $i units" }
}
# every weight its units, every place one unit
for {set k 0} {$k < 14} {incr k} { set count($k) 0 }
for {set c 0} {$c < $NC} {incr c} {
    for {set r 0} {$r < $NR} {incr r} {
        if {![info exists map($c,$r)]} { error "place ($c, $r) empty" }
        incr count($map($c,$r))
    }
}
for {set k 0} {$k < 14} {incr k} {
    if {$count($k) != [lindex $W $k]} { error "weight $k: $count($k) units, not [lindex $W $k]" }
}

# ---- the places -----------------------------------------------------------------------------------
# the unit's pitch (header): 5.5 across, 3.6 up
set Px 5.5; set Py 3.6
# the generator's unit about its origin: metal3 plate -1.93 .. 1.93 x -1.2 .. 1.2, MIM -1.73 .. 0.27
# x -1 .. 1, top-plate pad (metal4) -1.535 .. 0.075 x -0.805 .. 0.805, bottom-plate strip (metal4)
# 1.43 .. 1.91 x -1.14 .. 1.14
# the tracks of a column: five places 0.42 apart from 0.55 right of the unit's origin (clear of its
# MIM at 0.27), each a metal1 track 0.26 um wide; a unit's metal3 tab, where its via needs one,
# reaches 2.395, over the last place's via (2.23 + 0.165), and stays 1.375 from the next MIM
set trk0 0.55; set trkP 0.42; set tab 2.395

# ---- the floorplan's heights --------------------------------------------------------------------
# The driver row's outline, read off its cell (layout/naksar_cdac_drv.tcl puts its origin at its
# lower left, driver k in x = 10k .. 10k + 10, its output botk on a metal2 stub at 10k + 7 reaching
# its top edge, its input b[k] on a metal2 stub at 10k + 3 reaching its bottom edge).
set drvDef naksar_cdac_drv
load $drvDef
select top cell
lassign [box values] dx1 dy1 dx2 dy2
if {$dx1 != 0 || $dy1 != 0} { error "$drvDef: its origin is not its lower left ($dx1 $dy1)" }
set hD [expr {$dy2 / 200.0}]
set wD [expr {$dx2 / 200.0}]
load naksar_cdac
# the array's columns: x of column c's unit origin; the dummy column c = -1 has its plate's left
# edge at x = 0
proc xc {c} { return [expr {1.93 + ($c + 1) * $::Px}] }
set xEnd [expr {[xc $NC] + $tab}]
# the driver row centred under the array
set xD [expr {round(($xEnd - $wD) / 2.0 * 200) / 200.0}]
# the channel: each driver output's via stack onto metal4 at hD + 0.6, then the buses from bot13
# (hD + 2.0) up to bot0, 0.7 apart (0.4 wide, 0.3 between); bot0, the 450's, nearest the array
set yV [expr {$hD + 0.6}]
proc yb {k} { return [expr {$::hD + 2.0 + 0.7 * (13 - $k)}] }
# the array's rows: the dummy row's MIM (1.0 below its origin) 1.34 um above bot0's top edge, and
# 0.1 more
set yA [expr {[yb 0] + 0.2 + 1.34 + 1.0 + 0.1}]
proc yr {r} { return [expr {$::yA + ($r + 1) * $::Py}] }

# ---- the units ------------------------------------------------------------------------------------
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cu w 2 l 2 nx 1 ny 1
set unit [instance list celldef cu]
select cell cu
delete
set mapf [open [file join $out naksar_cdac.map] w]
puts $mapf "# generated by layout/naksar_cdac.tcl: the weight map of naksar_cdac (column row k; k = -1 a dummy)"
for {set c -1} {$c <= $NC} {incr c} {
    for {set r -1} {$r <= $NR} {incr r} {
        getcell $unit child 0 0 parent [u [xc $c]] [u [yr $r]]
        set k [expr {[info exists map($c,$r)] ? $map($c,$r) : -1}]
        puts $mapf "$c $r $k"
    }
}
close $mapf

# ---- the bottom plates: tracks, vias, buses ---------------------------------------------------------
for {set k 0} {$k < 14} {incr k} { set span($k) {} }
for {set c 0} {$c < $NC} {incr c} {
    # the column's weights, in k order, each its track; the highest row of each
    set ks {}
    for {set r 0} {$r < $NR} {incr r} {
        set k $map($c,$r)
        if {[lsearch $ks $k] < 0} { lappend ks $k }
        set top($k) $r
    }
    set ks [lsort -integer $ks]
    if {[llength $ks] > 5} { error "column $c: [llength $ks] weights, five tracks" }
    # Where the tracks go. Every track but the last place's runs under the metal3 plates of the
    # units below its weight's highest unit, and under another weight's plate it couples two bottom
    # plates, which each step of either charges from vref (dac_charge: the coupling between bottom
    # plates cost more than their capacitance to the substrate). The last place (2.23) lies under
    # no plate, only under the metal3 tabs that carry a via out to it: the weight whose track passes
    # the most other weights' units takes it, the others places 0, 1, 2, 3 in k order.
    set worst -1; set most -1
    foreach k $ks {
        set n 0
        for {set r 0} {$r < $top($k)} {incr r} { if {$map($c,$r) != $k} { incr n } }
        if {$n > $most} { set most $n; set worst $k }
    }
    set place($worst) 4
    set t 0
    foreach k $ks { if {$k != $worst} { set place($k) $t; incr t } }
    foreach k $ks {
        set x [expr {[xc $c] + $trk0 + $trkP * $place($k)}]
        # the track from its bus up to the column's highest unit of the weight
        rect m1 [expr {$x - 0.13}] [expr {[yb $k] - 0.16}] [expr {$x + 0.13}] [expr {[yr $top($k)] + 0.16}]
        via $x [yb $k] m1 m3 narrow
        lappend span($k) $x
        for {set r 0} {$r < $NR} {incr r} {
            if {$map($c,$r) != $k} continue
            via $x [yr $r] m1 m3 narrow
            # places 3 and 4 lie right of the generator's plate (1.93): a metal3 tab, the plate's
            # height, carries the via; it ends 1.375 from the next unit's MIM (capm.11: 1.34)
            if {$place($k) >= 3} {
                rect m3 [expr {[xc $c] + 1.9}] [expr {[yr $r] - 1.2}] [expr {[xc $c] + $tab}] [expr {[yr $r] + 1.2}]
            }
        }
    }
}
# the drivers' outputs: each botk stub on up to yV, a via stack onto metal4, metal4 up to its bus
for {set k 0} {$k < 14} {incr k} {
    set x [expr {$xD + 10 * $k + 7}]
    rect m2 [expr {$x - 0.15}] [expr {$hD - 0.1}] [expr {$x + 0.15}] [expr {$yV + 0.2}]
    via $x $yV m2 m4
    # metal3's least area, 0.24 um2, on the stack's metal3
    rect m3 [expr {$x - 0.25}] [expr {$yV - 0.25}] [expr {$x + 0.25}] [expr {$yV + 0.25}]
    rect m4 [expr {$x - 0.2}] $yV [expr {$x + 0.2}] [yb $k]
    via $x [yb $k] m3 m4
    lappend span($k) $x
    set x1 [expr {[tcl::mathfunc::min {*}$span($k)] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$span($k)] + 0.2}]
    rect m3 $x1 [expr {[yb $k] - 0.2}] $x2 [expr {[yb $k] + 0.2}]
    pin bot$k m3 $x2 [yb $k]
}

# ---- the top plate --------------------------------------------------------------------------------
# one metal4 strap down each column over the units' top-plate pads (the pads' 1.61 um), rows 0..39,
# run on 2.5 um into the gap above the top row (the dummy row's metal4 starts 2.795 above), where a
# via4 (0.8 um cut; metal4 0.19 and metal5 0.31 round it) takes it up to the bar: not on the pad,
# whose via3 a via4 may not overlap
set ym [expr {[yr [expr {$NR - 1}]] + 1.9}]
for {set c 0} {$c < $NC} {incr c} {
    set x [xc $c]
    rect m4 [expr {$x - 1.535}] [expr {[yr 0] - 0.805}] [expr {$x + 0.075}] [expr {$ym + 0.595}]
    set xm [expr {$x - 0.73}]
    rect via4 [expr {$xm - 0.59}] [expr {$ym - 0.59}] [expr {$xm + 0.59}] [expr {$ym + 0.59}]
}
# the metal5 bar above the top row, 1.6 um (metal5's least width) + 0.2, across the 30 straps and
# on to the cell's right edge, where the top plate leaves the cell (port top; the N side, mirrored,
# leaves at its left, so both leave towards the axis between them)
rect m5 [expr {[xc 0] - 0.73 - 0.9}] [expr {$ym - 0.9}] $xEnd [expr {$ym + 0.9}]
pin top m5 [expr {$xEnd - 0.9}] $ym

# ---- the dummy ring ---------------------------------------------------------------------------------
# Each dummy's plates shorted (a metal4 bridge from its top-plate pad to its bottom-plate strip),
# the ring joined on metal4 and tied to vss: 144 MIMs with both plates at vss, which LVS drops. They
# give every active unit at the array's edge the neighbours of one inside it.
set ring {}
for {set c -1} {$c <= $NC} {incr c} { lappend ring [list $c -1] [list $c $NR] }
for {set r 0} {$r < $NR} {incr r} { lappend ring [list -1 $r] [list $NC $r] }
foreach p $ring {
    lassign $p c r
    set x [xc $c]; set y [yr $r]
    rect m4 [expr {$x - 1.535}] [expr {$y - 0.805}] [expr {$x + 1.91}] [expr {$y + 0.805}]
    # to the next dummy on the right (bottom and top rows) and above (side columns)
    if {($r == -1 || $r == $NR) && $c < $NC} {
        rect m4 [expr {$x + 1.91}] [expr {$y - 0.4}] [expr {[xc [expr {$c + 1}]] - 1.535}] [expr {$y + 0.4}]
    }
    if {($c == -1 || $c == $NC) && $r < $NR} {
        rect m4 [expr {$x - 1.535}] [expr {$y + 0.805}] [expr {$x - 0.535}] [expr {[yr [expr {$r + 1}]] - 0.805}]
    }
}

# ---- the driver row and the ports -------------------------------------------------------------------
# The row read back as drawn, its origin at (xD, 0), centred under the array; its rails (metal1:
# vss 0 .. 1, vdd 4.35 .. 4.95, vref 11.5 .. 12.7, naksar_cdac_drv.tcl's bands) are this cell's
# supplies, labelled here on metal drawn over them, as are the b[k] inputs on their stubs at the
# bottom edge
getcell $drvDef child 0 0 parent [u $xD] 0
identify xdrv
select clear
foreach {net y} {vss 0.5 vdd 4.65 vref 12.1} {
    rect m1 [expr {$xD + 0.5}] [expr {$y - 0.25}] [expr {$xD + 1.5}] [expr {$y + 0.25}]
    pin $net m1 [expr {$xD + 1.0}] $y
}
for {set k 0} {$k < 14} {incr k} {
    set x [expr {$xD + 10 * $k + 3}]
    rect m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.6
    pin "b\[$k\]" m2 $x 0.3
}
# the dummy ring to vss: the vss rail run on left to the array's edge on metal1, a via stack up to
# metal4 there and metal4 up the left edge to the ring's corner dummy (left of every bus)
rect m1 0.4 0 [expr {$xD + 0.5}] 1.0
via 0.9 0.5 m1 m4
rect m3 0.65 0.25 1.15 0.75
rect m4 0.4 0.3 1.4 [yr -1]

select top cell
gds write [file join $out naksar_cdac.gds]
quit -noprompt
