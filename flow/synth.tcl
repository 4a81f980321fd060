# flow/synth.tcl: naksar_logic (sar_ctrl, weight_acc, naksar_pkg) synthesized by Yosys on
# sky130_fd_sc_hd at the typical corner (tt_025C_1v80), read through read_slang (built into Yosys).
# Run from the project's root by `make synth`: yosys -c flow/synth.tcl
# Writes build/synth/naksar_logic.v (the gate netlist) and build/synth/stat.txt (its cells).
# The placed and routed block is the OpenROAD flow's (flow/Makefile), which synthesizes anew.
yosys -import
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/synth

# The kit's cells as black boxes with their pin directions (so that `check` sees their drivers).
read_liberty -lib $lib
read_slang rtl/naksar_pkg.sv rtl/weight_acc.sv rtl/sar_ctrl.sv rtl/naksar_logic.sv --top naksar_logic
hierarchy -check -top naksar_logic
synth -top naksar_logic -flatten
# As the flow's platform: no low-power (lpflow) or probe cells.
set dont_use {-dont_use *lpflow* -dont_use *probe*}
dfflibmap {*}$dont_use -liberty $lib
abc {*}$dont_use -liberty $lib
opt_clean -purge
# The constant drivers as the kit's tie cells, and no assign statements left, so that the netlist
# maps one to one onto the cells' SPICE subcircuits.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
# A port bit that is only another net's name (out_vec's sample, len and done) gets a buffer.
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert
tee -o build/synth/stat.txt stat -liberty $lib
write_verilog -noattr -noexpr build/synth/naksar_logic.v
