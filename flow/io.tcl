# flow/io.tcl: where naksar_logic's pins lie on its block (IO_CONSTRAINTS of flow/config.mk).
# The analog core's lines on the top edge: the comparator's output cmp (in_vec[0]) and the
# controls sample, len, bp[13:0] and bn[13:0] (out_vec[41], out_vec[40], out_vec[27:0]).
# The host's on the bottom edge: en, clk and start (in_vec[3:1]), done and code[10:0]
# (out_vec[39:28]).
set core_pins [list {in_vec[0]} {out_vec[41]} {out_vec[40]}]
for {set i 0} {$i < 28} {incr i} { lappend core_pins "out_vec\[$i\]" }
set host_pins [list {in_vec[3]} {in_vec[2]} {in_vec[1]}]
for {set i 28} {$i < 40} {incr i} { lappend host_pins "out_vec\[$i\]" }
set_io_pin_constraint -pin_names $core_pins -region top:*
set_io_pin_constraint -pin_names $host_pins -region bottom:*
