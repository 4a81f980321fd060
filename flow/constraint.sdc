# flow/constraint.sdc: naksar_logic's timing as the analog core and the host see it (the OpenROAD
# flow's SDC_FILE, flow/config.mk). Ports: in_vec = {en, clk, start, cmp}, out_vec = {sample, len,
# done, code[10:0], bp[13:0], bn[13:0]} (rtl/naksar_logic.sv).
#
# One conversion cycle (docs: architecture, "Timing"): the logic moves the DAC on clk's rising edge,
# the DAC settles while clk is high (62.5 ns), the latch evaluates while clk is low and len is high,
# and its SR output cmp is taken at the next rising edge.
#
# Every budget counts from clk at the block's port, not from the mean arrival at the registers: the
# analog core takes clk from the same pin through its own line buffer (naksar_linebuf in
# spice/naksar_core.spice), not through this block's clock tree, so the tree's latency is a real
# delay of each output against the core's clock, and it is timed as such (clocks propagated).
# Figures quoted below name their bench and corner; "scratch" marks a run of a copy that is not a
# bench of the project.

# Each group of ports must be found whole: a name that matched nothing would leave a budget out.
proc naksar_ports {names} {
  set ports [get_ports $names]
  if {[llength $ports] != [llength $names]} {
    error "constraint.sdc: [llength $ports] ports found for the [llength $names] names $names"
  }
  return $ports
}

set period 125.0
set clk_port [naksar_ports {in_vec[2]}]
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] $clk_port

# The clock comes from the bench (the specification: an 8 MHz clock from the bench), its jitter not
# specified: 0.5 ns of setup uncertainty (0.4% of the period) for it, 0.1 ns at hold for the skew
# between the host's clock pins and this block's.
set_clock_uncertainty -setup 0.5 $clk_port
set_clock_uncertainty -hold 0.1 $clk_port

# On-chip variation: 5% on cells and nets, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- drivers and loads ---------------------------------------------------------------------------
# The host's lines (clk, en, start) from a small gate of the kit; cmp from the latch's SR, a NAND
# of 0.84 um devices (naksar_latch), near the kit's nand2_1.
set host_in [naksar_ports {in_vec[3] in_vec[2] in_vec[1]}]
set cmp     [naksar_ports {in_vec[0]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $host_in
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y $cmp

# The core's control lines: sample, len and the 28 bottom-plate controls. Each ends on a
# minimum-size inverter (the DAC's pre-driver, naksar_cdac; the line buffer's first stage,
# naksar_linebuf), about 2 fF, at the end of a wire across the DAC array: 50 fF in all, an
# estimate (the switch and the DAC are not drawn).
set sample  [naksar_ports {out_vec[41]}]
set len     [naksar_ports {out_vec[40]}]
set dac     [naksar_ports {out_vec[27] out_vec[26] out_vec[25] out_vec[24] out_vec[23] out_vec[22]
                        out_vec[21] out_vec[20] out_vec[19] out_vec[18] out_vec[17] out_vec[16]
                        out_vec[15] out_vec[14] out_vec[13] out_vec[12] out_vec[11] out_vec[10]
                        out_vec[9] out_vec[8] out_vec[7] out_vec[6] out_vec[5] out_vec[4]
                        out_vec[3] out_vec[2] out_vec[1] out_vec[0]}]
# done and code[10:0] go to the host: 10 fF of its input and wire, an estimate.
set host_out [naksar_ports {out_vec[39] out_vec[38] out_vec[37] out_vec[36] out_vec[35] out_vec[34]
                         out_vec[33] out_vec[32] out_vec[31] out_vec[30] out_vec[29] out_vec[28]}]
set_load 0.050 [concat $sample $len $dac]
set_load 0.010 $host_out

# ---- inputs ------------------------------------------------------------------------------------
# cmp: the latch starts to evaluate when clk falls and its SR output settles within the decision
# time, at most 20 ns (the locked row decision_time, 1 mV beyond the trip point; 2.95 ns at ss_hot
# on the drawn core, comp_decide). While clk is high the latch is in precharge and the SR holds, so
# cmp never changes before clk falls: -min 0 from the fall. (A decision that ends later than 20 ns,
# nearer the rising edge, is a question of metastability, which no path of this file covers.)
set_input_delay -clock clk -clock_fall -max 20.0 $cmp
set_input_delay -clock clk -clock_fall -min 0.0 $cmp

# start: from the host's logic on the same clock. The host has half the period to drive it (its
# register's clock-to-output and its wire), and it changes no earlier than the clock edge.
set start [naksar_ports {in_vec[1]}]
set_input_delay -clock clk -max [expr {$period / 2}] $start
set_input_delay -clock clk -min 0.0 $start

# en: asynchronous. Low resets every register at once; its rise is taken through two flip-flops
# (sar_ctrl's en_sync), and every other register holds its reset value until that synchroniser's
# output rises, so no clock edge bounds en. Its arrival is set at the clock edge only so that the
# port is constrained; the bound that stands is the reset tree's spread, 20 ns (so that the flow
# buffers it), and its removal (hold) check is false.
set en [naksar_ports {in_vec[3]}]
set_input_delay -clock clk 0.0 $en
# en is asynchronous (above): its reset tree is bounded, not timed against the clock.
set_max_delay 20.0 -ignore_clock_latency -from $en
# en's removal check: en's rise may come at any time (above), so no hold bound applies.
set_false_path -hold -from $en

# ---- outputs -----------------------------------------------------------------------------------
# bp, bn: the DAC's top plates must settle before clk falls, when the latch evaluates. dac_settle
# judges the top plate 62.5 ns after a bottom-plate edge; the time the DAC needs is at most 27.6 ns
# (tset_k0_ns, the 450 to 1/20 of its step, ss_cold; the last four to 0.01 LSB in 27.1 ns; 9.0 and
# 10.0 ns at ss_hot; signoff sim signoff/naksar.toml dac_settle). 30 ns are kept for the DAC
# before the fall, which leaves the logic and its wire 32.5 ns from the rising edge.
set_output_delay -clock clk -clock_fall -max 30.0 $dac
# sample: its fall is the sampling instant; the preamp reconnects about 20 ns later (preamp_iso's
# t_iso_on_ns, 21.1 ns at ss_hot) and must settle to 1% by the clock's fall (row preamp_iso_settle:
# 0.078% at ss_hot; signoff sim signoff/naksar.toml preamp_iso --corner ss_hot). With sample
# falling 5, 10 and 15 ns after the edge, the error at the fall was 0.22, 0.59 and 1.57% (scratch
# copies of that run with sample's fall moved; ss_hot has the slowest preamp, and ss_cold gave
# 0.19% for 10 ns): sample must reach the core within 10 ns of the rising edge, that is 52.5 ns
# before the fall. Its rise, on the same path, opens a tracking window that keeps its length.
set_output_delay -clock clk -clock_fall -max 52.5 $sample
# len: must be settled at the latch before clk falls (it changes only during precharge). len and
# clk pass alike line buffers in the core, each well under 1 ns: 2 ns before the fall at the port.
set_output_delay -clock clk -clock_fall -max 2.0 $len
# The core's lines may change from the rising edge at the port on, not before: the latch is then
# in precharge with its SR holding, so a DAC move, a sample edge or len cannot reach a decision in
# flight. Written from the same (falling) edge as their -max: -62.5 ns from the fall is the rise.
set_output_delay -clock clk -clock_fall -min [expr {-$period / 2}] [concat $sample $len $dac]

# done, code: read by the host's registers on the next rising edge; the host has half the period
# (its wire and setup), and its hold is at the clock edge.
set_output_delay -clock clk -max [expr {$period / 2}] $host_out
set_output_delay -clock clk -min 0.0 $host_out
