# flow/config.mk: naksar_logic placed and routed by the OpenROAD flow (OpenROAD-flow-scripts in
# $FLOW_HOME, platform sky130hd) as a small block, timed at a slow and a fast corner.
# Run by flow/run.sh (`make flow`, and the bench `flow` of signoff/naksar.toml), which calls
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=<work folder>
# in its work folder (build/flow, or the bench's $SIGNOFF_DIR); nothing is written into $FLOW_HOME.

# The project's root, from this file's own place (read once, when make includes it).
ifndef NAKSAR_ROOT
export NAKSAR_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
endif

export DESIGN_NAME = naksar_logic
export PLATFORM    = sky130hd

# ORFS's own synthesis reads the SystemVerilog package through its slang front end (read_slang,
# built into this machine's Yosys), so the flow synthesizes the RTL itself; flow/synth.tcl's
# netlist (`make synth`) is the gate-level simulation's, not this one's.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(NAKSAR_ROOT)/rtl/naksar_pkg.sv $(NAKSAR_ROOT)/rtl/weight_acc.sv \
                       $(NAKSAR_ROOT)/rtl/sar_ctrl.sv $(NAKSAR_ROOT)/rtl/naksar_logic.sv
export SDC_FILE      = $(NAKSAR_ROOT)/flow/constraint.sdc

# Corners. The converter runs at 1.7 to 1.9 V and -40 to 125 C; the kit's sky130_fd_sc_hd Liberty
# bounds that only in part:
# - slow: ss_n40C_1v60. The ss views are at 1.28 to 1.60 V and 1.76 V (-40 C), 1.40 and 1.60 V
#   (100 C): none at 1.70 V, so the slow corner takes 1.60 V, 0.1 V below the converter's least
#   supply. At 1.60 V cold is the slower end: the longest path of flow/synth.tcl's netlist is 9.9 ns
#   with ss_n40C_1v60 against 8.9 ns with ss_100C_1v60 (a scratch OpenSTA run, ports at 0 delay).
#   The hottest Liberty is 100 C: 100 to 125 C has no view and is not timed.
# - fast: ff_n40C_1v95, 0.05 V above the converter's largest supply, at its coldest; it is faster
#   than ff_100C_1v95 in the same comparison (shorter paths, less hold slack), so it bounds hold.
# Synthesis keeps the platform's typical view (LIB_FILES, tt_025C_1v80).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan: about 300 cells (2,700 um2 in flow/synth.tcl's count) in a square core at 35%
# utilisation. The analog core's pins on the top edge, the host's (clock, en, start, code, done)
# on the bottom edge (flow/io.tcl).
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55
export IO_CONSTRAINTS   = $(NAKSAR_ROOT)/flow/io.tcl

# Hold is repaired with a margin at both corners at once (signoff help closing: the stock flow
# repairs one corner unless CORNERS is given).
export HOLD_SLACK_MARGIN = 0.05

# The detailed router's seed, fixed (its only random choice).
export OR_SEED = 1

# After the clock tree: its buffers and nets renamed without brackets (flow/post_cts.tcl).
export POST_CTS_TCL = $(NAKSAR_ROOT)/flow/post_cts.tcl
