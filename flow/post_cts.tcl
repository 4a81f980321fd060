# flow/post_cts.tcl: run by the OpenROAD flow right after clock tree synthesis (POST_CTS_TCL of
# flow/config.mk). The tree's buffers and nets are named after the clock's net, in_vec[2]
# (clkbuf_0_in_vec[2], clknet_0_in_vec[2], ...); OpenROAD writes those brackets escaped into the
# final SPEF and its own read_spef then finds neither the nets nor the buffers' pins (STA-1648,
# STA-1650), so the whole clock tree went untimed by its wires in the flow's final report. They are
# renamed here with the brackets as underscores (clkbuf_0_in_vec_2_, ...).
set block [ord::get_db_block]
set renamed 0
foreach inst [$block getInsts] {
  set name [$inst getName]
  if {[regexp {^clk(buf|inv)_} $name] && [regexp {[][]} $name]} {
    $inst rename [string map {[ _ ] _} $name]
    incr renamed
  }
}
foreach net [$block getNets] {
  set name [$net getName]
  if {[regexp {^clknet_} $name] && [regexp {[][]} $name]} {
    $net rename [string map {[ _ ] _} $name]
    incr renamed
  }
}
puts "post_cts: $renamed clock-tree buffers and nets renamed without brackets"
