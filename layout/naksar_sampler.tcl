# naksar_sampler.tcl: draws naksar_sampler, the two sampling switches as a pair, into
# build/gds/naksar_sampler.gds. Magic in batch, from the project's root through `make layout`, which
# runs it in build/layout/ after naksar_bootstrap.tcl:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         ../../layout/naksar_sampler.tcl
# The pair is one cell placed twice: naksar_bootstrap, as its own script drew it, read back from
# build/gds/naksar_bootstrap.gds without change (gds readonly), xswp as drawn and xswn mirrored
# about a vertical axis, so that the two sides are alike device by device and wire by wire, and
# whatever one side's drawing adds to its top plate the other's adds too.
# The switches face each other with their right-hand ends (the delay chain and MCB, over the
# substrate): the boot domains, with vin and vout, are at the pair's outer ends, where each side's
# DAC array is to lie, and the deep n-wells are 113 um apart. Across the axis run only the nets the
# two share: vss and vdd on their metal1 rails, sample on its metal3 track (each switch's track runs
# out to the axis on its own row, which no other net of the cell uses). Ports are labelled in this
# cell on metal drawn in it; signoff flattens the cell and keeps these labels, so the subcells' own
# port names (vin, vout) do not meet here; their inner labels (gate, px, ...) become xswp_gate.

set out [file normalize [file join [pwd] .. gds]]

# The shared procedures (u, rect, wire, via, pin, ...):
source [file join [file dirname [file normalize [info script]]] common.tcl]

file delete -force naksar_sampler.mag
gds readonly true
gds read [file join $out naksar_bootstrap.gds]
load naksar_sampler

# ---- the switch's outline and the nets that cross (naksar_bootstrap.tcl's geometry) -------------
# Written here as numbers, read off build/gds/naksar_bootstrap.gds: should that script move a rail,
# sample's track or a port, the joins and labels below miss their metal and the pair's LVS
# (signoff/drawn.toml) fails.
# its bounding box ends at x = 68.925 on the right; the vss rail (metal1, y = -5, 0.5 um) runs to
# 68.76 and the vdd rail (metal1, y = 14.4, 0.5 um) to 44.76 (the n-well's end); sample's metal3
# track is at y = 1.7, from 17.7 to 21.1
set xRight 68.925
# the gap between the two cells' outlines: their outer diffusions (MCB's, to 67.89) then 3.57 um
# apart, their substrate taps (to 68.8) 1.75 um
set gap 1.5
# xswn's origin: x' = X0 - x mirrors the switch about X0 / 2
set X0 [expr {2 * $xRight + $gap}]
set xAxis [expr {$X0 / 2.0}]

foreach {inst o x} [list xswp {} 0 xswn h $X0] {
    box 0 0 0 0
    getcell naksar_bootstrap {*}$o child 0 0 parent [u $x] 0
    identify $inst
    select clear
}

# ---- the shared nets ----------------------------------------------------------------------------
# vss: the rails joined across the gap (metal1 over the tap strips' ends)
rect m1 68.5 -5.25 [expr {$X0 - 68.5}] -4.75
# vdd: the rails run on from the n-wells' ends, over the NMOS-only part of each switch (no metal1
# there at that height), and joined
rect m1 44.5 14.15 [expr {$X0 - 44.5}] 14.65
# sample: each track run out along its own row to the other's. On its way the track crosses the
# channel's metal2 stubs of the chain and the bb load, so that the pair's extraction gives sample
# more coupling than the one switch's: to bb 1.81 fF (0.34 alone), sd1 0.91, sbd 0.53, sb 0.64 (0.13),
# sx 1.33 (1.14), sy 0.35 (0.16) a side. sx, sy, sb, sd1 and sbd are stages of sample's own buffer
# and delay chain, each driven by an inverter; bb carries about 1 pF (CB, MCB, CBK). Every row on the
# pair's extraction is met with it (docs/results.md). A route round the cells in metal4 would have
# to cross the MIM capacitors' metal4 risers.
wire m3 0.3 20.9 1.7 [expr {$X0 - 20.9}] 1.7

# ---- ports --------------------------------------------------------------------------------------
# each on metal drawn here over the switch's own port metal: vin on its metal3 track's left end
# (2.12, 1.0), vout on MS's shared drain strip (metal2, 2.6, -4.6); the shared nets at the axis
foreach {n i layer x y} [list \
        vinp 1 m3 2.12 1.0  vinn 2 m3 [expr {$X0 - 2.12}] 1.0 \
        voutp 3 m2 2.6 -4.6  voutn 4 m2 [expr {$X0 - 2.6}] -4.6 \
        sample 5 m3 $xAxis 1.7  vdd 6 m1 $xAxis 14.4  vss 7 m1 $xAxis -5.0] {
    rect $layer [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    pin $n $layer $x $y $i
}

gds write [file join $out naksar_sampler.gds]
quit -noprompt
