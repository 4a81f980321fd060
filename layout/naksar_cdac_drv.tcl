# naksar_cdac_drv.tcl: draws naksar_cdac_drv, the row of the 14 bottom-plate drivers of one side of
# the capacitor DAC (xschem/naksar_cdac.sch without its capacitors), into
# build/gds/naksar_cdac_drv.gds. Magic in batch, run in build/layout/:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/naksar_cdac_drv.tcl
# Devices come from the kit's generators (magic::gencell sky130::...), named as in the schematic
# (MPPk, MPNk, MRPk, MRNk); every wire, via, tap, well and label is drawn here. Ports are labelled
# on metal in the cell's top: b[0]..b[13], bot0..bot13, vref, vdd, vss (in that order); the inner
# nets g0..g13 are labelled too, on their metal2 spines. The DAC side's script reads this GDS back
# unchanged (gds readonly) and places it under the capacitor array; it relies on the outline, the
# stubs and the rails below staying where they are.
#
# Floorplan: driver k is the column x = 10k .. 10k + 10 (the weights' order, k = 0, the 450, at the
# left; each output climbs to its own bus in the channel above), 140 x 12.7 um in all. From the bottom:
#   y = 0 .. 1     vss rail over the substrate tap, at the bottom edge where the b[k] stubs enter
#   y = 1.15 ..    the NMOS row: MPNk (pre-driver) at x = 10k + 3, MRNk (switch) at 10k + 7
#   y = 3.0 .. 5.1 the vdd n-well: MPPk over MPNk, the vdd rail and its tap above it
#   y = 6.4..12.55 the vref n-well (the switches' body is vref, not vdd: a well of its own, 1.3 um
#                  from the vdd well): MRPk over MRNk, the vref rail and its tap on top
# so that each inverter's devices stack on one vertical line: b[k] rises on metal2 at 10k + 3 to
# the pre-driver's joined gates, g on a metal2 spine at 10k + 4.2 to both switch gates, and bot on
# the metal2 output stub at 10k + 7 from MRN's drain through MRP's drain to the top edge. Sources
# reach their rails on metal1, so the only metal2 that crosses a rail is b, g and bot, and no
# metal3 is drawn. The top 1 um (the vref rail) holds no metal2 but the bot stubs: above the cell
# lies the array's routing channel of metal3 buses and metal2 stubs.
# The row is as tall as MRP0's 4 um fingers (8 um in two, as the schematic has it, one shared
# drain strip on bot0 for the least bottom-plate diffusion), with the kit's spacings between bands.

set out [file normalize [file join [pwd] .. gds]]
file mkdir $out

# The shared procedures (u, rect, wire, via, tap, device, mos, sx, bot, top, gy, pin):
source [file join [file dirname [file normalize [info script]]] common.tcl]

# start from an empty cell, never from a .mag an older run left in build/layout
file delete -force naksar_cdac_drv.mag
load naksar_cdac_drv

# ---- sizes (xschem/naksar_cdac.sch, L = 0.15 everywhere) ----------------------------------------
# the switches' widths scale with the weight, so that every branch has the same R C (the
# schematic's notes): MRP0's 8 um settles the 450's step to 1/20 in 28 ns at ss_cold
# (benches/dac_settle.sp) with |Vgs| = vref only; MRN is 1/5 of MRP (its Vgs is vdd), 0.42 the
# floor of both. MRP0 and MRP1 in two fingers, the rest in one; the pre-drivers are all 0.84 / 0.42
set wRP {8.0 5.0 3.13 1.96 1.23 0.76 0.48 0.42 0.42 0.42 0.42 0.42 0.42 0.42}
set nfRP {2 2 1 1 1 1 1 1 1 1 1 1 1 1}
set wRN {1.5 0.94 0.59 0.42 0.42 0.42 0.42 0.42 0.42 0.42 0.42 0.42 0.42 0.42}
set n [llength $wRP]
set W [expr {10.0 * $n}]

# ---- bands (y of each; the rule that sets it beside) ------------------------------------------
# vss rail: metal1 y = 0 .. 1 (1 um: it returns the switches' NMOS current, as much as vref
# carries), over the substrate tap strip at 0.5 (its diffusion 0.25 .. 0.75)
set yVss 0.5
set vssLo 0.0; set vssHi 1.0
# NMOS diffusions bottom-aligned at yN: their drain strips' metal1 0.15 above the rail (0.14);
# all gate contacts on top, so the sources run straight down into the rail on metal1
set yN 1.15
# the vdd well: 0.35 above MRN0's diffusion top (2.65; n-well to N diffusion 0.34); MPP 0.2 inside
# it (0.18 enclosure), its gate contact below, facing MPN's; the vdd rail's tap diffusion 0.36
# over MPP's top (P diffusion to N tap 0.27), its metal1 0.6 wide (it carries only the
# pre-drivers' edges) and 0.31 over MPP's drain strip; the well 0.2 past the tap (0.18)
set nwVddLo 3.0
set yP 3.2
set yVdd 4.65
set vddLo 4.35; set vddHi 4.95
set nwVddHi 5.1
# the vref well: 1.3 from the vdd well (n-well spacing 1.27 between nets); the generator's well
# reaches 0.5 below a PMOS with its gate contact below, so the switches sit at yR = well + 0.5
set nwRefLo 6.4
set yR 6.9
# the vref rail over MRP0's top (10.9): its top gate contact's metal1 ends at 11.335, the rail
# 0.165 above it; 1.2 um of metal1 (the DAC's reference current), its tap strip at 12.1
# (diffusion 11.85 .. 12.35, clear of the contact's poly at 11.385), the well 0.2 past it. The
# rail's top is the cell's top edge.
set yRef 12.1
set refLo 11.5; set refHi 12.7
set nwRefHi 12.55
set H $refHi

# the columns' three x's (from the column's left edge): b's stub and the pre-driver's gates; g's
# spine, 1.2 right of b (clear of MPN's and MPP's drain strips at 3.22, met by short metal1 jogs);
# bot's stub and the switches' drain strips
set dxB 3.0
set dxG 4.2
set dxO 7.0
# online: stop if strip i of a device is not on the line x (the stub's via must land on it)
proc online {name i x} {
    if {abs([sx $name $i] - $x) > 0.001} { error "$name: strip $i at [sx $name $i], not on $x" }
}

# ---- rails, wells and their taps ---------------------------------------------------------------
tap p 0.2 [expr {$W - 0.2}] $yVss
rect m1 0 $vssLo $W $vssHi
rect nwell 0 $nwVddLo $W $nwVddHi
tap n 0.3 [expr {$W - 0.3}] $yVdd
rect m1 0 $vddLo $W $vddHi
rect nwell 0 $nwRefLo $W $nwRefHi
tap n 0.3 [expr {$W - 0.3}] $yRef
rect m1 0 $refLo $W $refHi

# ---- the drivers -------------------------------------------------------------------------------
for {set k 0} {$k < $n} {incr k} {
    set x0 [expr {10.0 * $k}]
    set xb [expr {$x0 + $dxB}]
    set xg [expr {$x0 + $dxG}]
    set xo [expr {$x0 + $dxO}]
    set wp [lindex $wRP $k]; set nfp [lindex $nfRP $k]; set wn [lindex $wRN $k]

    # MPNk (0.42, the minimum: b[k] sees about 2 fF) and MPPk (0.84, twice it for equal edges),
    # gates on the column's b line, vss | g and vdd | g left to right; their gate contacts face
    # each other across the well's edge and are joined on metal1, where b's stub lands
    mos MPN$k nfet_01v8 $xb [expr {$yN + 0.21}] w 0.42 l 0.15 topc 1 botc 0
    mos MPP$k pfet_01v8 $xb [expr {$yP + 0.42}] w 0.84 l 0.15 topc 0 botc 1
    set yc [expr {$yN + 0.21}]
    wire m1 [sx MPN$k 0] $yc [sx MPN$k 0] $yVss
    wire m1 [sx MPN$k 1] $yc $xg $yc
    via $xg $yc m1 m2 narrow
    set g0 $yc
    set yc [expr {$yP + 0.42}]
    wire m1 [sx MPP$k 0] $yc [sx MPP$k 0] $yVdd
    wire m1 [sx MPP$k 1] $yc $xg $yc
    via $xg $yc m1 m2 narrow
    wire m1 $xb [gy MPN$k] $xb [gy MPP$k]
    # b's via midway, on a 10 nm point: off the 5 nm grid by half a step its cut came out 0.255
    # wide, which Magic writes to GDS with no via1 (b[k] was left open)
    set yb [expr {round(([gy MPN$k] + [gy MPP$k]) * 50) / 100.0}]
    via $xb $yb m1 m2 narrow
    # b[k]: metal2 from the bottom edge (0.3 wide, like the outputs)
    rect m2 [expr {$xb - 0.15}] 0 [expr {$xb + 0.15}] $yb

    # MRNk: vss | bot, its drain strip on the output's line, its gate contact on top run left to
    # g's spine on metal1
    set yc [expr {$yN + $wn / 2.0}]
    mos MRN$k nfet_01v8 [expr {$xo - 0.22}] $yc w $wn l 0.15 topc 1 botc 0
    online MRN$k 1 $xo
    wire m1 [sx MRN$k 0] $yc [sx MRN$k 0] $yVss
    via $xo $yc m1 m2 narrow
    set yo0 [expr {$yc - 0.185}]
    wire m1 $xg [gy MRN$k] [expr {$xo - 0.22}] [gy MRN$k]
    via $xg [gy MRN$k] m1 m2 narrow

    # MRPk in its vref well over MRNk, bottom-aligned at yR
    if {$nfp == 1} {
        # vref | bot, the gate contact below, run left to g's spine; the source up into the rail
        set yc [expr {$yR + $wp / 2.0}]
        mos MRP$k pfet_01v8 [expr {$xo - 0.22}] $yc w $wp l 0.15 topc 0 botc 1
        online MRP$k 1 $xo
        wire m1 [sx MRP$k 0] $yc [sx MRP$k 0] $yRef
        via $xo $yc m1 m2 narrow
        wire m1 $xg [gy MRP$k] [expr {$xo - 0.22}] [gy MRP$k]
        via $xg [gy MRP$k] m1 m2 narrow
        set g1 [gy MRP$k]
    } else {
        # vref | bot | vref, the shared drain on the output's line. At L = 0.15 the generator
        # alternates the gate contacts: finger 1's below (0.24 left of the drain), finger 2's on
        # top (0.24 right). The left source rises into the rail; the right one, blocked above by
        # finger 2's contact, leaves below and climbs on metal1 at x0 + 8.6 (0.4 wide: half the
        # switch's current). Finger 2's contact reaches g's spine on li, under the left source.
        set f [expr {$wp / $nfp}]
        set yc [expr {$yR + $f / 2.0}]
        # (the generator's w is a finger's width, the schematic's W the sum)
        mos MRP$k pfet_01v8 $xo $yc w $f l 0.15 nf $nfp
        set gB [expr {$yR - 0.32}]
        set gT [expr {$yR + $f + 0.32}]
        online MRP$k 1 $xo
        wire m1 [sx MRP$k 0] $yc [sx MRP$k 0] $yRef
        set xs [sx MRP$k 2]
        set xr [expr {$x0 + 8.6}]
        wire m1 0.4 $xs [expr {$yR + 0.5}] $xs [expr {$yR - 0.35}] $xr [expr {$yR - 0.35}] $xr $yRef
        via $xo $yc m1 m2 narrow
        wire m1 $xg $gB [expr {$xo - 0.24}] $gB
        via $xg $gB m1 m2 narrow
        wire li [expr {$xo + 0.24}] $gT $xg $gT $xg [expr {$gT - 0.7}]
        via $xg [expr {$gT - 0.7}] li m2
        # finger 2's metal1 pad, unused, grown to metal1's minimum area over the right source
        rect m1 [expr {$xo + 0.095}] [expr {$gT - 0.115}] [expr {$xo + 0.6}] [expr {$gT + 0.115}]
        set g1 [expr {$gT - 0.7}]
    }
    # bot: metal2 0.3 wide from MRN's drain through MRP's to the top edge
    rect m2 [expr {$xo - 0.15}] $yo0 [expr {$xo + 0.15}] $H
    # g: the spine from MPN's drain to the switch's highest gate via
    wire m2 0.26 $xg $g0 $xg $g1

    # ports and the inner net's label
    pin "b\[$k\]" m2 $xb 0.15 [expr {$k + 1}]
    pin bot$k m2 $xo [expr {$H - 0.15}] [expr {$n + $k + 1}]
    pin g$k m2 $xg [expr {($nwVddHi + $nwRefLo) / 2.0}]
}
pin vref m1 0.5 $yRef [expr {2 * $n + 1}]
pin vdd m1 0.5 $yVdd [expr {2 * $n + 2}]
pin vss m1 0.5 $yVss [expr {2 * $n + 3}]

gds write [file join $out naksar_cdac_drv.gds]
quit -noprompt
