# common.tcl: the procedures that naksar's layout scripts share (sourced by each script in layout/).
# Magic in batch, with the kit's sky130A.magicrc; coordinates are in um, Magic's grid is 5 nm
# (200 steps to the um). Devices come from the kit's generators (magic::gencell sky130::...); these
# procedures draw rectangles, wires, via stacks, tap strips and labels, and place a generated
# device by its diffusion's centre. Each script sets its own output folder and draws its own cells.

# u: a length in um as Magic's internal units
proc u {v} { return "[expr {round($v * 200)}]i" }

# rect: one rectangle of a layer
proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

# the width of a wire drawn without one: the least on li, m3 and m4, 0.23 on m1 and m2
array set width {li 0.17 m1 0.23 m2 0.23 m3 0.3 m4 0.3}
# wire: layer [w] x1 y1 x2 y2 ...: a path of horizontal and vertical segments, ends run on by w/2
proc wire {layer args} {
    if {[llength $args] % 2} { set args [lassign $args w] } else { set w $::width($layer) }
    set h [expr {$w / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
    }
}

# the cut from each layer to the next above, and its side as Magic draws it
array set cut {li {viali 0.17} m1 {via1 0.26} m2 {via2 0.28} m3 {via3 0.32}}
# the pads (w h) below and above each cut: square, or narrow on m1 and m2 (the preamp's), 0.26
# and 0.28 wide, so that pads and stubs on the strips of a one-finger device (0.44 apart) keep
# the 0.14 that m1 and m2 need between them
array set pad {
    square,li {0.23 0.23 0.32 0.32}  square,m1 {0.32 0.32 0.32 0.32}
    square,m2 {0.4 0.4 0.33 0.33}    square,m3 {0.38 0.38 0.33 0.33}
    narrow,m1 {0.26 0.32 0.26 0.32}  narrow,m2 {0.28 0.37 0.33 0.33}
}
# via: the stack of cuts at (x, y) from layer a up to layer b (li m1 m2 m3 m4), each with its pads
proc via {x y a b {pads square}} {
    set order {li m1 m2 m3 m4}
    for {set k [lsearch $order $a]} {$k < [lsearch $order $b]} {incr k} {
        set lo [lindex $order $k]
        lassign $::pad($pads,$lo) w0 h0 w1 h1; lassign $::cut($lo) c s
        rect $lo [expr {$x-$w0/2.0}] [expr {$y-$h0/2.0}] [expr {$x+$w0/2.0}] [expr {$y+$h0/2.0}]
        rect [lindex $order $k+1] [expr {$x-$w1/2.0}] [expr {$y-$h1/2.0}] [expr {$x+$w1/2.0}] [expr {$y+$h1/2.0}]
        rect $c [expr {$x-$s/2.0}] [expr {$y-$s/2.0}] [expr {$x+$s/2.0}] [expr {$y+$s/2.0}]
    }
}

# tap strips: the diffusion's half height; the insets from the strip's ends of li, the contacts,
# mcon and the m1 rail; the rail's half height. The preamp's are wide, the latch's narrow.
array set strip {wide {0.25 0.04 0.12 0.15 0.04 0.25} narrow {0.2 0.1 0.2 0.2 0 0.24}}
# tap: a substrate (p) or well (n) tap strip from x1 to x2 on y, contacted up to its m1 rail
proc tap {kind x1 x2 y {size wide}} {
    lassign $::strip($size) d il ic im ir h
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 [expr {$y-$d}] $x2 [expr {$y+$d}]
    rect li [expr {$x1+$il}] [expr {$y-0.085}] [expr {$x2-$il}] [expr {$y+0.085}]
    rect $cont [expr {$x1+$ic}] [expr {$y-0.085}] [expr {$x2-$ic}] [expr {$y+0.085}]
    rect m1 [expr {$x1+$ir}] [expr {$y-$h}] [expr {$x2-$ir}] [expr {$y+$h}]
    rect mcon [expr {$x1+$im}] [expr {$y-0.085}] [expr {$x2-$im}] [expr {$y+0.085}]
}

# device: a device of the kit's generator sky130_fd_pr__gen with its parameters, origin at (x, y);
# a parameter "orient 90" (or another of getcell's orientations) turns it about its origin
proc device {name gen x y args} {
    set o {}
    if {[dict exists $args orient]} { set o [dict get $args orient]; set args [dict remove $args orient] }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$gen $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def {*}$o child 0 0 parent [u $x] [u $y]
    identify $name
    select clear
}

# mos: a transistor (no guard ring) with its diffusion centred on (x, y); its strips go in ::D(name)
proc mos {name type x y args} {
    device $name $type 0 0 guard 0 {*}$args
    pushstack [instance list celldef $name]
    # the box on the whole cell: select area looks only inside it
    select top cell
    select area ndiff,pdiff; set db [select bbox]; select clear
    select area ndiffc,pdiffc; set sb [select bbox]; select clear
    select area pc; set pb [select bbox]; select clear
    popstack
    # the origin that puts the diffusion's centre on (x, y), in Magic's units
    set ox [expr {round($x*200) - ([lindex $db 0]+[lindex $db 2])/2}]
    set oy [expr {round($y*200) - ([lindex $db 1]+[lindex $db 3])/2}]
    select cell $name; set ib [box values]
    move to [expr {[lindex $ib 0]+$ox}]i [expr {[lindex $ib 1]+$oy}]i
    select clear
    # the centres of the source/drain strips (left to right), the diffusion's bottom and top and
    # the height of the gate contacts, measured on the generated cell
    set ox [expr {$ox/200.0}]; set oy [expr {$oy/200.0}]
    set nf [expr {[dict exists $args nf] ? [dict get $args nf] : 1}]
    set s0 [expr {$ox + [lindex $sb 0]/200.0 + 0.085}]; set s1 [expr {$ox + [lindex $sb 2]/200.0 - 0.085}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$s0 + ($s1-$s0)*$i/$nf}] }
    set ::D($name) [dict create x $xs bot [expr {$oy+[lindex $db 1]/200.0}] \
        top [expr {$oy+[lindex $db 3]/200.0}] gate [expr {$oy+([lindex $pb 1]+[lindex $pb 3])/400.0}]]
}
# sx: the centre of strip i (from the left) of a device placed by mos
proc sx {name i} { return [lindex [dict get $::D($name) x] $i] }
# bot, top: the bottom and top of its diffusion
proc bot {name} { return [dict get $::D($name) bot] }
proc top {name} { return [dict get $::D($name) top] }
# gy: the height of its gate contacts
proc gy {name} { return [dict get $::D($name) gate] }

# pin: a label on the metal drawn at (x, y) in the top cell; with an index, the port of that index
proc pin {name layer x y {index {}}} {
    box [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    if {$index ne {}} { port make $index }
}

# stub: a metal2 stub from (x, y) to the track of net (the global array track: each net's metal3
# track's y), with the via onto the track; x joins span(net), the x's that the track must reach
proc stub {net x y} {
    global track span
    wire m2 0.26 $x $y $x $track($net)
    via $x $track($net) m2 m3 narrow
    lappend span($net) $x
}
