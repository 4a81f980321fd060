# naksar_bootstrap.tcl: draws the sampling switch naksar_bootstrap into build/gds/naksar_bootstrap.gds.
# Magic in batch, from the project's root through `make layout`, which runs it in build/layout/:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/naksar_bootstrap.tcl
# Devices come from the kit's generators (magic::gencell sky130::...); every wire, via, tap, well and
# label is drawn here. Ports are labelled on metal in the cell's top, in the schematic's names, and
# so is every inner net that a bench probes (bb bt gate px q sb sbd sd1 sx sy). The converter's two
# switches are this one cell placed twice, the N side mirrored (naksar_sampler,
# layout/naksar_sampler.tcl, which reads this GDS back unchanged and relies on the rails, sample's
# track and the ports where this script puts them).
#
# Floorplan: an NMOS row (diffusions top-aligned at y = 0) under a PMOS row (bottom-aligned at yP),
# with a routing channel between them: each terminal goes by a metal2 stub to its net's metal3
# track in the channel, or to its row's rail. From the left:
#   the boot domain: MS, MX, MGN, MPN in an isolated p-well at bb (its tap, the row's rail there),
#     inside a deep n-well at vdd with its n-well ring; above it, across the channel (4.5 um from
#     the deep n-well), MBT, MGP, MPP in an n-well at bt (its tap, the rail there);
#   the track-start path MQB, MQA, MQC (and MQP above), then the input buffer and the delay chain
#     as inverter columns (PMOS over NMOS), MBB and the bb load MCB at the right end, over the
#     substrate (vss rail) and under an n-well at vdd (vdd rail);
#   the MIM capacitors: CK over the bt well, near px's devices; CB under the boot domain; CBK under
#     the chain; each joined to its tracks by metal4 risers (CB's bottom plate to the bt well's tap).
# Devices wider than 5 um are drawn as parallel one-finger devices (MIP 4 x 4 um, MD2P 2 x 3 um,
# MCB 6 x 4 um), which LVS merges; MS keeps its two fingers on one shared vout strip, the least
# diffusion on the top plate.

set out [file normalize [file join [pwd] .. gds]]
file mkdir $out

# The shared procedures (u, rect, wire, via, tap, device, mos, sx, bot, top, gy, pin, stub):
source [file join [file dirname [file normalize [info script]]] common.tcl]

# start from an empty cell, never from a .mag an older run left in build/layout
file delete -force naksar_bootstrap.mag
load naksar_bootstrap

# ---- tracks and rails ---------------------------------------------------------------------------
# metal3 tracks 0.7 um apart from y = 1; nets on one track have spans that do not overlap. The
# order keeps apart the stubs that share a column (vin below vdd: MX under MBT; sx below vdd below
# sy: MQC under MQP), puts px, whose capacitance the turn-off kick divides, beside gate and sb, and
# keeps sx, the weakest driven node, away from sample and sy, whose edges would couple into it
# (beside them sx fell 70 mV below vss at ff_hot as sample fell).
set tracks {{vin sd1} {sample} {sbd} {gate} {px} {sb} {bb} {q} {sx} {vdd} {sy}}
set ntr [llength $tracks]
set k 0
foreach t $tracks { foreach n $t { set track($n) [expr {1.0 + 0.7 * $k}] }; incr k }
set yP [expr {1.0 + 0.7 * $ntr + 0.3}]
# rails: the NMOS row's (vss over the substrate, bb in the isolated p-well), the PMOS row's (vdd,
# and bt over the boot domain)
set rail(vss) -5.0
set rail(bb) -6.0
set rail(vdd) [expr {$yP + 5.4}]
set rail(bt) [expr {$yP + 3.0}]

# fet: a transistor of the rows at x; row N (diffusion top at y = 0) or P (bottom at yP); nets
# are its strips' nets left to right; a strip on the row's rail net goes by metal2 to the rail,
# any other strip and the gate by a stub to the net's track. The gate contact facing the channel
# is used, its metal1 run out to side (-1 left, 1 right) gx beyond the strip; with side 0 the
# stub rises from the contact itself (when no strip of the device goes to a track).
proc fet {row railnet name gen w l x nets gate side {gx 0.45}} {
    global yP rail
    if {$row eq "N"} { set yc [expr {-$w / 2.0}]; set d 1; set edge 0.275
    } else { set yc [expr {$yP + $w / 2.0}]; set d -1; set edge 0.32 }
    mos $name $gen $x $yc w $w l $l
    set i 0
    foreach net $nets {
        set xs [sx $name $i]
        via $xs $yc m1 m2 narrow
        if {$net eq $railnet} {
            wire m2 0.26 $xs $yc $xs $rail($railnet)
            via $xs $rail($railnet) m1 m2 narrow
        } else { stub $net $xs $yc }
        incr i
    }
    set gy [expr {$yc + $d * ($w / 2.0 + $edge)}]
    set p [expr {([sx $name 1] - [sx $name 0]) / 2.0}]
    set xg [expr {$x + $side * ($p + $gx)}]
    rect m1 [expr {min($x, $xg) - 0.13}] [expr {$gy - 0.115}] [expr {max($x, $xg) + 0.13}] [expr {$gy + 0.115}]
    via $xg $gy m1 m2 narrow
    stub $gate $xg $gy
    # the unused gate contact, widened to metal1's minimum area
    set gu [expr {$yc - $d * ($w / 2.0 + $edge)}]
    rect m1 [expr {$x - 0.25}] [expr {$gu - 0.09}] [expr {$x + 0.25}] [expr {$gu + 0.09}]
}

# ---- the boot domain: isolated p-well in its deep n-well ----------------------------------------
# the deep n-well's extent; its n-well ring lies 0.4 outside and 1.03 inside its edge
set xd0 0.0; set xd1 13.0; set yd0 -7.73; set yd1 1.78
# MS: two fingers of 5 um, vin | vout | vin, one gate contact above (finger 2) and one below
# (finger 1): the upper one runs right to its stub, the lower one left and up beside the device
set xMS 2.6
mos MS nfet_01v8 $xMS -2.5 w 5 l 0.15 nf 2
foreach i {0 2} { via [sx MS $i] -2.5 m1 m2 narrow; stub vin [sx MS $i] -2.5 }
# vout (the top plate) leaves the shared middle strip at its foot, away from vin's stubs: a via
# and a short metal2 pad that carries the port's label
set yVout -4.6
via [sx MS 1] $yVout m1 m2 narrow
set xg [expr {[sx MS 2] + 0.45}]
rect m1 [expr {$xMS + 0.1}] [expr {0.275 - 0.115}] [expr {$xg + 0.13}] [expr {0.275 + 0.115}]
via $xg 0.275 m1 m2 narrow
stub gate $xg 0.275
set xg [expr {[sx MS 0] - 0.45}]
rect m1 [expr {$xg - 0.13}] [expr {-5.275 - 0.115}] [expr {$xMS - 0.1}] [expr {-5.275 + 0.115}]
via $xg -5.275 m1 m2 narrow
stub gate $xg -5.275
# MX under MBT, MGN under MGP, MPN under MPP: each pair shares its gate's net
set cx [expr {$xMS + 2.3}]
fet N bb MX nfet_01v8 0.42 1 [expr {$cx + 0.7}] {vin bb} gate 1 0.45
fet P bt MBT pfet_01v8 1 0.15 [expr {$cx + 0.7}] {vdd bt} gate 1 0.875
set cx [expr {$cx + 3.0}]
fet N bb MGN nfet_01v8 1 0.15 [expr {$cx + 0.6}] {gate bb} px 1
fet P bt MGP pfet_01v8 1 0.15 [expr {$cx + 0.6}] {gate bt} px 1
set cx [expr {$cx + 2.4}]
fet N bb MPN nfet_01v8 0.42 0.3 [expr {$cx + 0.6}] {px bb} gate 1
fet P bt MPP pfet_01v8 1.5 0.15 [expr {$cx + 0.6}] {px bt} gate 1
set xBoot [expr {$cx + 2.4}]

# the p-well's tap (bb) along the bottom; MX's bb strip, on the way down to it, also rises to the
# bb track
tap p 1.6 [expr {$xd1 - 1.6}] $rail(bb)
stub bb [sx MX 1] -0.21
# the deep n-well and its ring of n-well, tapped to vdd along the top
rect dnwell $xd0 $yd0 $xd1 $yd1
foreach {a b c e} [list [expr {$xd0-0.4}] [expr {$yd0-0.4}] [expr {$xd1+0.4}] [expr {$yd0+1.03}] \
                        [expr {$xd0-0.4}] [expr {$yd1-1.03}] [expr {$xd1+0.4}] [expr {$yd1+0.4}] \
                        [expr {$xd0-0.4}] [expr {$yd0-0.4}] [expr {$xd0+1.03}] [expr {$yd1+0.4}] \
                        [expr {$xd1-1.03}] [expr {$yd0-0.4}] [expr {$xd1+0.4}] [expr {$yd1+0.4}]] {
    rect nwell $a $b $c $e
}
set yRing [expr {$yd1 - 0.3}]
tap n 0.4 [expr {$xd1 - 0.4}] $yRing
wire m2 0.26 [expr {$xd1 - 0.8}] $yRing [expr {$xd1 - 0.8}] $track(vdd)
via [expr {$xd1 - 0.8}] $yRing m1 m2 narrow
via [expr {$xd1 - 0.8}] $track(vdd) m2 m3 narrow
lappend span(vdd) [expr {$xd1 - 0.8}]
# the bt well over the boot domain's PMOS, its tap the rail at its top
tap n 3.0 [expr {$xBoot - 0.3}] $rail(bt)
rect nwell 2.7 [expr {$yP - 0.75}] $xBoot [expr {$rail(bt) + 0.6}]

# ---- the track-start path, the input buffer and the delay chain ---------------------------------
# col: a column of width w at the cursor, a PMOS over an NMOS (either may be "-"), each spec being
# fet's arguments from name on, with the rail nets vdd and vss
set cx [expr {$xd1 + 1.2}]
proc col {w pspec nspec} {
    global cx
    set x [expr {$cx + $w / 2.0}]
    if {$pspec ne "-"} { fet P vdd {*}[linsert $pspec 4 $x] }
    if {$nspec ne "-"} { fet N vss {*}[linsert $nspec 4 $x] }
    set cx [expr {$cx + $w}]
}
set xR2 $cx
# MQA (gate at vdd, next to px's devices), MQB (gate on sample), MQC (lvt, from sx) under MQP (from sy)
col 2.0 - {MQA nfet_01v8 1 0.15 {px q} vdd 1}
col 2.0 - {MQB nfet_01v8 0.42 0.15 {q bb} sample 1}
set xNwell [expr {$cx - 0.3}]
col 2.4 {MQP pfet_01v8 0.5 0.5 {q vdd} sy 1} {MQC nfet_01v8_lvt 2 0.15 {q vdd} sx 1}
# sample -> sx -> sy -> sb -> sd1 -> sbd; MCXP and MCX (sx) and MDC (sd1) are gate loads
col 2.0 {MI1P pfet_01v8 0.42 0.15 {vdd sx} sample -1} {MI1N nfet_01v8 0.42 0.15 {vss sx} sample -1}
col 2.6 {MCXP pfet_01v8 2 1 {vdd vdd} sx 0} {MCX nfet_01v8 2 1 {vss vss} sx 0}
col 2.0 {MI2P pfet_01v8 2 0.15 {vdd sy} sx -1} {MI2N nfet_01v8 1 0.15 {vss sy} sx -1}
col 2.0 {MIP_1 pfet_01v8 4 0.15 {vdd sb} sy 1} {MIN nfet_01v8 4 0.15 {vss sb} sy 1}
foreach k {2 3 4} { col 2.0 [list MIP_$k pfet_01v8 4 0.15 {vdd sb} sy 1] - }
col 2.0 {MD1P pfet_01v8 0.84 0.15 {vdd sd1} sb 1} {MD1N nfet_01v8 0.42 0.15 {vss sd1} sb 1}
col 3.6 - {MDC nfet_01v8 4 2 {vss vss} sd1 0}
col 2.0 {MD2P_1 pfet_01v8 3 0.15 {vdd sbd} sd1 1} {MD2N nfet_01v8 3 0.15 {vss sbd} sd1 1}
col 2.0 {MD2P_2 pfet_01v8 3 0.15 {vdd sbd} sd1 1} -
set xNwell2 [expr {$cx + 0.3}]
# MBB (from sbd) and the bb load MCB, six one-finger devices of 4 x 2 um
col 2.0 - {MBB nfet_01v8 1 0.15 {bb vss} sbd 1}
foreach k {1 2 3 4 5 6} { col 3.6 - [list MCB_$k nfet_01v8 4 2 {vss vss} bb 0] }
set xEnd $cx

# the substrate's tap (vss) under the NMOS row, the n-well and its tap (vdd) over the PMOS row,
# and the vdd track up to that rail
tap p [expr {$xR2 - 0.6}] [expr {$xEnd + 0.4}] $rail(vss)
tap n [expr {$xNwell + 0.3}] [expr {$xNwell2 - 0.3}] $rail(vdd)
rect nwell $xNwell [expr {$yP - 0.75}] $xNwell2 [expr {$rail(vdd) + 0.6}]
set xv [expr {$xNwell + 0.6}]
wire m2 0.26 $xv $track(vdd) $xv $rail(vdd)
via $xv $track(vdd) m2 m3 narrow
via $xv $rail(vdd) m1 m2 narrow
lappend span(vdd) $xv

# ---- the capacitors ------------------------------------------------------------------------------
# A cap_mim_m3_1 of w x l placed with its origin at (x, y) (the kit's generator, as measured): its
# top plate's metal4 spans x - w/2 - 0.535 to x + w/2 - 0.925, its bottom plate's metal4 strip is
# centred on x + w/2 + 0.67, each within y +- l/2; turned by 180 degrees, the two change sides.
# up: a metal4 riser from a plate at (x, y0) to net's track.
proc up {net x y0} {
    global track span
    wire m4 0.3 $x $y0 $x $track($net)
    via $x $track($net) m3 m4
    lappend span($net) $x
}
# CK, 6 x 6 um (top plate sb, bottom plate px) over the bt well, where px's devices are: risers
# straight down to px's and sb's tracks
set X 8.0; set l 6.0; set Y [expr {$rail(bt) + 0.6 + 0.4 + $l / 2 + 0.2}]
device CK cap_mim_m3_1 $X $Y w 6 l 6
up px [expr {$X + 3 + 0.67}] [expr {$Y - $l / 2}]
up sb [expr {$X + 1.2}] [expr {$Y - $l / 2 + 0.5}]
# CB, 16 x 16 um (top plate bb, bottom plate bt) under the boot domain, turned so that its bottom
# plate's strip is on the left: a riser there climbs past the deep n-well to the bt well's tap
set yC -9.0
set X 8.5; set l 16.0; set Y [expr {$yC - $l / 2 - 0.2}]
device CB cap_mim_m3_1 $X $Y w 16 l 16 orient 180
up bb 13.8 [expr {$Y + $l / 2 - 0.5}]
set xbt [expr {$X - 8 - 0.67}]
wire m4 0.3 $xbt [expr {$Y + $l / 2}] $xbt $rail(bt) 2.5 $rail(bt)
via 2.5 $rail(bt) m1 m4
# the rail's metal1 run out to the stack, 1.34 um clear of CK's plate; the stack's metal3 grown to
# metal3's minimum area
rect m1 2.3 [expr {$rail(bt) - 0.25}] 3.2 [expr {$rail(bt) + 0.25}]
rect m3 2.2 [expr {$rail(bt) - 0.25}] 2.8 [expr {$rail(bt) + 0.25}]
# CBK, 3 x 3 um (top plate bb, bottom plate sy) under the chain
set X 29.0; set l 3.0; set Y [expr {$yC - $l / 2 - 0.2}]
device CBK cap_mim_m3_1 $X $Y w 3 l 3
up bb [expr {$X - 0.8}] [expr {$Y + $l / 2 - 0.5}]
up sy [expr {$X + 1.5 + 0.67}] [expr {$Y + $l / 2}]

# ---- tracks and labels -----------------------------------------------------------------------
# each net's metal3 from its first stub to its last (at least 0.9 um, metal3's area)
foreach n [array names span] {
    set xs [lsort -real $span($n)]
    set a [lindex $xs 0]; set b [lindex $xs end]
    if {$b - $a < 0.9} { set m [expr {($a + $b) / 2.0}]; set a [expr {$m - 0.45}]; set b [expr {$m + 0.45}] }
    wire m3 0.3 $a $track($n) $b $track($n)
}
# ports on metal in the top cell, and labels on the inner nets that benches probe by name
foreach n {vin sample} i {1 3} { pin $n m3 [lindex [lsort -real $span($n)] 0] $track($n) $i }
pin vout m2 [sx MS 1] $yVout 2
pin vdd m1 [expr {$xNwell + 1.0}] $rail(vdd) 4
pin vss m1 [expr {$xR2 + 0.5}] $rail(vss) 5
foreach n {bb gate px q sb sbd sd1 sx sy} { pin $n m3 [lindex [lsort -real $span($n)] 0] $track($n) }
pin bt m1 [expr {$xBoot - 1.0}] $rail(bt)

gds write [file join $out naksar_bootstrap.gds]
quit -noprompt
