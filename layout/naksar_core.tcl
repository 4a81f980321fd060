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
# Lengths are in um; Magic's internal grid is 5 nm.

# a length as Magic reads it
proc um {v} { return [format %.3fum $v] }

# a rectangle of a layer
proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0,$x1)}]] [um [expr {min($y0,$y1)}]] \
               [um [expr {max($x0,$x1)}]] [um [expr {max($y0,$y1)}]]
    paint $layer
}

# a straight wire from (x0,y0) to (x1,y1), its ends stretched by half its width so corners join
array set wide {li 0.17 m1 0.23 m2 0.23 m3 0.3 m4 0.3}
proc wire {layer x0 y0 x1 y1} {
    set h [expr {$::wide($layer)/2.0}]
    rect $layer [expr {min($x0,$x1)-$h}] [expr {min($y0,$y1)-$h}] \
                [expr {max($x0,$x1)+$h}] [expr {max($y0,$y1)+$h}]
}

# a via stack at (x,y) from layer a up to layer b (li m1 m2 m3 m4): metal pads first, then cuts
proc vias {x y a b} {
    set order {li m1 m2 m3 m4}
    # pad sides: under a cut above (first) and as the top of the stack (second)
    set pads {li {0.23 0.23} m1 {0.32 0.32} m2 {0.4 0.32} m3 {0.38 0.33} m4 {0.33 0.33}}
    set cuts {li {viali 0.17} m1 {via1 0.26} m2 {via2 0.28} m3 {via3 0.32}}
    set i [lsearch $order $a]; set j [lsearch $order $b]
    for {set k $i} {$k <= $j} {incr k} {
        set l [lindex $order $k]
        set p [expr {[lindex [dict get $pads $l] [expr {$k == $j}]]/2.0}]
        rect $l [expr {$x-$p}] [expr {$y-$p}] [expr {$x+$p}] [expr {$y+$p}]
    }
    for {set k $i} {$k < $j} {incr k} {
        lassign [dict get $cuts [lindex $order $k]] c s; set p [expr {$s/2.0}]
        rect $c [expr {$x-$p}] [expr {$y-$p}] [expr {$x+$p}] [expr {$y+$p}]
    }
}

# a kit device at a place: the generator's cell with its diffusion centred on (x,y); records in
# ::D(name) the centres of its source/drain strips (left to right), its diffusion's bottom and top
# and the height of its gate contacts, all measured on the generated cell
proc device {name type x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name guard 0 {*}$args
    pushstack [instance list celldef $name]
    select top cell; set cb [box values]
    select area ndiff,pdiff; set db [select bbox]; select clear
    select area ndiffc,pdiffc; set sb [select bbox]; select clear
    select area pc; set pb [select bbox]; select clear
    popstack
    select cell $name; set ib [box values]
    # the cell's origin in the parent, then the move that puts the diffusion's centre on (x,y)
    set ox [expr {[lindex $ib 0]-[lindex $cb 0]}]; set oy [expr {[lindex $ib 1]-[lindex $cb 1]}]
    set dx [expr {round($x*200) - $ox - ([lindex $db 0]+[lindex $db 2])/2}]
    set dy [expr {round($y*200) - $oy - ([lindex $db 1]+[lindex $db 3])/2}]
    move to [expr {[lindex $ib 0]+$dx}]i [expr {[lindex $ib 1]+$dy}]i
    set ox [expr {($ox+$dx)/200.0}]; set oy [expr {($oy+$dy)/200.0}]
    set nf [expr {[dict exists $args nf] ? [dict get $args nf] : 1}]
    set s0 [expr {$ox + [lindex $sb 0]/200.0 + 0.085}]; set s1 [expr {$ox + [lindex $sb 2]/200.0 - 0.085}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$s0 + ($s1-$s0)*$i/$nf}] }
    set ::D($name) [dict create x $xs bot [expr {$oy+[lindex $db 1]/200.0}] \
        top [expr {$oy+[lindex $db 3]/200.0}] gate [expr {$oy+([lindex $pb 1]+[lindex $pb 3])/400.0}]]
}
# a strip's centre (index from the left), the diffusion's edges, the gate contacts' height
proc sx {name i} { return [lindex [dict get $::D($name) x] $i] }
proc bot {name} { return [dict get $::D($name) bot] }
proc top {name} { return [dict get $::D($name) top] }
proc gy {name} { return [dict get $::D($name) gate] }

# a tap row from x0 to x1 centred on y under its m1 rail (h tall): ptap ties the substrate, ntap
# the n-well
proc tap {kind x0 x1 y h} {
    set d [dict get {ptap psd ntap nsd} $kind]; set c [dict get {ptap psc ntap nsc} $kind]
    rect m1 $x0 [expr {$y-$h/2.0}] $x1 [expr {$y+$h/2.0}]
    rect $d $x0 [expr {$y-0.2}] $x1 [expr {$y+0.2}]
    rect li [expr {$x0+0.1}] [expr {$y-0.085}] [expr {$x1-0.1}] [expr {$y+0.085}]
    rect $c [expr {$x0+0.2}] [expr {$y-0.085}] [expr {$x1-0.2}] [expr {$y+0.085}]
    rect viali [expr {$x0+0.2}] [expr {$y-0.085}] [expr {$x1-0.2}] [expr {$y+0.085}]
}

# one gate line: li from a gate contact at (x,y0) to one at (x,y1); each contact's m1 pad, left
# alone, is under met1's minimum area and is grown by 0.07 um away from its device
proc gateline {x y0 y1} {
    wire li $x $y0 $x $y1
    set d [expr {$y1 > $y0 ? 0.07 : -0.07}]
    rect m1 [expr {$x-0.145}] [expr {$y0-0.115*($d/0.07)}] [expr {$x+0.145}] [expr {$y0+0.115*($d/0.07)+$d}]
    rect m1 [expr {$x-0.145}] [expr {$y1+0.115*($d/0.07)}] [expr {$x+0.145}] [expr {$y1-0.115*($d/0.07)-$d}]
}

# a label on metal at (x,y); with an index, a port of the cell in the schematic's order
proc pin {name layer x y {index {}}} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$index ne {}} { port make $index }
}

# ---- naksar_preamp --------------------------------------------------------------------------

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

# the rails with their taps over the whole width (ports vss and vdd); the well tap 0.3 inside
# the n-well's ends
set xw 12.1
tap ptap -$xw $xw 0.24 0.48
tap ntap [expr {-$xw+0.3}] [expr {$xw-0.3}] 12.24 0.48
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
    device $T nfet_01v8 [expr {$s*2.3}] [expr {$yn-1.25}] w 2.5 l 0.15 botc 0
    # input pair: two fingers of 4 um, S D S (tail, xp, tail), gate contacts below, towards its
    # port; 0.3 um from the tail's diffusion, the least the rules give
    device $I nfet_01v8 [expr {$s*3.7}] [expr {$yn-2}] w 4 l 0.3 nf 2 topc 0
    # cross-coupled nfet: beside the pair (xp strip inside), under its pfet partner so that the
    # two share one gate line
    device $Y nfet_01v8 [expr {$s*5.2}] [expr {$yn-1}] w 2 l 0.3 botc 0
    device $X pfet_01v8 [expr {$s*5.2}] [expr {$yp+1}] w 2 l 0.3 topc 0
    # precharge of xp over the pair's drain strip, of lp beside X's lp strip
    device $S pfet_01v8 [expr {$s*3.92}] [expr {$yp+0.42}] w 0.84 l 0.15 topc 0
    device $R pfet_01v8 [expr {$s*6.3}] [expr {$yp+0.42}] w 0.84 l 0.15 topc 0
    # the two buffer inverters and the NAND half, outwards, each an n/p column on one gate line
    foreach {dn dp xc wn} [list $B1N $B1P 7.4 0.42 $B2N $B2P 8.7 0.42 $S1N $S1P 10.0 0.84 $S2N $S2P 11.3 0.84] {
        device $dn nfet_01v8 [expr {$s*$xc}] [expr {$yn-$wn/2}] w $wn l 0.15 botc 0
        device $dp pfet_01v8 [expr {$s*$xc}] [expr {$yp+0.42}] w 0.84 l 0.15 topc 0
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
    foreach xx [list [sx $I 0] [sx $I 2] [sx $T $i_]] { vias $xx 3.3 m1 m2 }
    # xp: Y's inner strip to the pair's drain strip, then up to S's drain
    vias [sx $Y $i_] 4.3 m1 m2; vias [sx $I 1] 4.3 m1 m2
    wire m2 [sx $Y $i_] 4.3 [sx $I 1] 4.3
    vias [sx $S $i_] [expr {$yp+0.19}] m1 m2
    wire m2 [sx $I 1] 4.3 [sx $S $i_] [expr {$yp+0.19}]
    pin $x m2 [sx $I 1] 6.0
    # input: the pair's two gate contacts joined below it, down on m2 to the cell's bottom edge
    set g [gy $I]
    wire m1 [expr {[sx $I 0]+0.295}] $g [expr {[sx $I 2]-0.295}] $g
    wire m1 [sx $I 1] $g [sx $I 1] [expr {$g-0.2}]
    vias [sx $I 1] [expr {$g-0.2}] m1 m2
    wire m2 [sx $I 1] [expr {$g-0.2}] [sx $I 1] 0
    pin $in m2 [sx $I 1] 0.1 $port

    # latch node l: Y's and X's outer strips on an m2 line, R's drain joined to X's on m1
    set xl [sx $Y $o_]
    vias $xl [expr {$yn-0.19}] m1 m2; vias $xl [expr {$yp+0.19}] m1 m2
    wire m2 $xl [expr {$yn-0.19}] $xl [expr {$yp+0.19}]
    wire m1 [sx $R $i_] [expr {$yp+0.3}] [sx $X $o_] [expr {$yp+0.3}]
    pin $l m2 $xl 7.3
    # l to the first buffer's gate line (k1)
    vias $xl $k1 m1 m2; vias [expr {$s*7.4}] $k1 li m1
    wire m1 $xl $k1 [expr {$s*7.4}] $k1
    # the other side's l arrives on m3 (below) and drops to k0 beside this side's gate line
    vias [expr {$s*5.2}] $k0 li m1; wire m1 [expr {$s*4.6}] $k0 [expr {$s*5.2}] $k0

    # buffers: drains (outer strips) up to the pfets and over to the next gate line
    foreach {dn dp xc kk} [list $B1N $B1P 8.7 $k2 $B2N $B2P 10.0 $k3] {
        set xd [sx $dn $o_]
        vias $xd [expr {$yn-0.19}] m1 m2; vias $xd [expr {$yp+0.19}] m1 m2
        wire m2 $xd [expr {$yn-0.19}] $xd [expr {$yp+0.19}]
        vias $xd $kk m1 m2; vias [expr {$s*$xc}] $kk li m1
        wire m1 $xd $kk [expr {$s*$xc}] $kk
    }
    # NAND half: S1's drains (inner) are the output, S2N's drain joins S1N's source (sa or sb),
    # S2P's drain joins the output on m2
    set xo [sx $S1N $i_]
    vias $xo [expr {$yn-0.19}] m1 m2; vias $xo [expr {$yp+0.19}] m1 m2
    wire m2 $xo [expr {$yn-0.19}] $xo [expr {$yp+0.19}]
    wire m1 [sx $S2N $i_] [expr {$yn-0.42}] [sx $S1N $o_] [expr {$yn-0.42}]
    vias [sx $S2P $i_] [expr {$yp+0.19}] m1 m2
    wire m2 [sx $S2P $i_] [expr {$yp+0.19}] $xo [expr {$yp+0.19}]

    # precharge gates (R, S) and the tail's gate to ev on k4
    foreach d [list $R $S] { wire m1 [expr {([sx $d 0]+[sx $d 1])/2}] [gy $d] [expr {([sx $d 0]+[sx $d 1])/2}] $k4 }
    wire m1 [expr {$s*2.3}] [gy $T] [expr {$s*2.3}] $k4
}

# the cross wires. lp runs to the right gate line on k0 left of the axis and k1 right of it, ln
# the mirror image, so each sees the same neighbours; they change places at the axis, lp over a
# short m4 bridge, ln on m3. Each drops on m2 to k0 beside the far gate line (x = 4.6).
vias [sx MYP 0] $k0 m2 m3; wire m3 [sx MYP 0] $k0 -0.8 $k0
vias -0.8 $k0 m3 m4; wire m4 -0.8 $k0 0.8 $k0; wire m4 0.8 $k0 0.8 $k1; vias 0.8 $k1 m3 m4
wire m3 0.8 $k1 4.6 $k1
vias [sx MYN 1] $k0 m2 m3; wire m3 [sx MYN 1] $k0 0 $k0; wire m3 0 $k0 0 $k1; wire m3 0 $k1 -4.6 $k1
foreach s {-1 1} {
    vias [expr {$s*4.6}] $k1 m2 m3; vias [expr {$s*4.6}] $k0 m1 m2
    wire m2 [expr {$s*4.6}] $k0 [expr {$s*4.6}] $k1
}
# outp and outn: each NAND's output goes to the other side's second gate (x = -+11.3, dropping
# on m3 to k2) and to its port at the cell's edge, outp on m3 over the pfets' row, outn over the
# nfets' row, where each passes both sides' devices alike
set yo 10.6; set yq 2.0
vias [sx MS1N 1] [expr {$yp+0.19}] m2 m3; wire m3 [sx MS1N 1] [expr {$yp+0.19}] [sx MS1N 1] $yo
wire m3 -$xw $yo 11.3 $yo; wire m3 11.3 $yo 11.3 $k2; vias 11.3 $k2 li m3
vias [sx MS3N 0] [expr {$yn-0.19}] m2 m3; wire m3 [sx MS3N 0] [expr {$yn-0.19}] [sx MS3N 0] $yq
wire m3 -11.3 $yq $xw $yq; wire m3 -11.3 $yq -11.3 $k2; vias -11.3 $k2 li m3
pin outp m3 [expr {-$xw+0.2}] $yo 5
pin outn m3 [expr {$xw-0.2}] $yq 6

# the clock gate at the centre, three n/p columns: not len (x = -1.2), then the NOR's lenb input
# (x = 0) and clk input (x = 1.2); ev is the NOR's output
foreach {dn dp xc wn wp} {MLIN MLIP -1.2 0.42 0.84 MG2N MG2P 0 0.84 2 MG1N MG1P 1.2 0.84 2} {
    device $dn nfet_01v8 $xc [expr {$yn-$wn/2}] w $wn l 0.15 botc 0
    device $dp pfet_01v8 $xc [expr {$yp+$wp/2}] w $wp l 0.15 topc 0
    gateline $xc [gy $dn] [gy $dp]
}
foreach {d j} {MLIN 0 MG2N 0 MG1N 1} { wire m1 [sx $d $j] [bot $d] [sx $d $j] 0.48 }
foreach {d j} {MLIP 0 MG1P 1} { wire m1 [sx $d $j] [top $d] [sx $d $j] 12.0 }
# lenb: the inverter's drains up on m2, over on k1 to the NOR's lenb gate line
set xd [sx MLIN 1]
vias $xd [expr {$yn-0.19}] m1 m2; vias $xd [expr {$yp+0.19}] m1 m2
wire m2 $xd [expr {$yn-0.19}] $xd [expr {$yp+0.19}]
vias $xd $k1 m1 m2; vias 0 $k1 li m1; wire m1 $xd $k1 0 $k1
# ng: the NOR's series pfets joined on m1; ev: the nfets' drains joined on m1, both up or down
# to the ev track k4
wire m1 [sx MG2P 1] [expr {$yp+1}] [sx MG1P 0] [expr {$yp+1}]
rect m1 [sx MG2N 1] [expr {$yn-0.58}] [sx MG1N 0] [expr {$yn-0.26}]
vias 0.6 [expr {$yn-0.42}] m1 m2; vias 0.6 $k4 m1 m2; wire m2 0.6 [expr {$yn-0.42}] 0.6 $k4
vias [sx MG2P 0] [expr {$yp+0.19}] m1 m2; vias [sx MG2P 0] $k4 m1 m2
wire m2 [sx MG2P 0] [expr {$yp+0.19}] [sx MG2P 0] $k4
wire m1 -6.3 $k4 6.3 $k4
pin ev m1 0 $k4
# clk and len up on m2 to the top edge
vias 1.2 $k2 li m2; wire m2 1.2 $k2 1.2 12.8
vias -1.2 $k2 li m1; wire m1 -1.2 $k2 -1.75 $k2; vias -1.75 $k2 m1 m2; wire m2 -1.75 $k2 -1.75 12.8
pin clk m2 1.2 12.7 3
pin len m2 -1.75 12.7 4
pin tl m2 0 3.3
wire m2 [sx MIP 0] 3.3 [sx MIN 2] 3.3
pin vdd m1 [expr {-$xw+0.15}] 12.24 7
pin vss m1 [expr {-$xw+0.1}] 0.24 8

gds write $out/naksar_latch.gds

quit -noprompt
