# naksar: build, demo and test.
#   make            netlist the xschem leaf cells into build/spice/, draw the comparator core into
#                   build/gds/, compile the logic for d_cosim, synthesize it and write its gates
#                   as SPICE
#   make synth      synthesize the logic on sky130_fd_sc_hd (Yosys): build/synth/naksar_logic.v
#   make gates-spice the gate netlist as SPICE of the kit's cells (spice/gates_spice.py):
#                   build/synth/naksar_logic.spice, which naksar_top_gates (adc_power) runs
#   make gate-bench the RTL bench on the gate netlist with the kit's cell models
#   make layout     draw the comparator core (naksar_preamp, naksar_latch) into build/gds/
#   make plots      the docs' pictures (docs/plots.py): the drawn core, docs/layout.png
#   make demo       convert the six DC inputs at tt and print codes and errors
#   make test-logic the RTL bench, the same bench on the gate netlist and the product test of the
#                   weight table
#   make test       the CI test: the logic's benches (test-logic), then `signoff run` of
#                   signoff/comparator.toml and of signoff/naksar.toml

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
XSCHEMRC    := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES      := naksar_bootstrap naksar_cdac naksar_preamp naksar_latch
NETLISTS    := $(LEAVES:%=build/spice/%.spice)
RTL         := rtl/naksar_pkg.sv rtl/weight_acc.sv rtl/sar_ctrl.sv rtl/naksar_logic.sv
COSIM       := $(RTL) rtl/naksar_cosim.sv

.PHONY: all netlists layout plots logic synth gates-spice demo test test-logic rtl-bench gate-bench weight-table clean
all: netlists layout logic synth gates-spice

netlists: $(NETLISTS)

# xschem writes the top cell's .subckt and .ends commented out (**.subckt); signoff restores
# them itself, and the sed below restores them for hand runs. It needs ~/.xschem to exist.
build/spice/%.spice: xschem/%.sch xschem/*.sym
	@mkdir -p build/spice $(HOME)/.xschem
	cd xschem && xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' \
	    -o ../build/spice $*.sch >/dev/null
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q '^.subckt $*' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# The drawn comparator core: one Magic script draws both cells (run in build/layout/, where Magic
# leaves its scratch files).
DRAWN       := naksar_preamp naksar_latch
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(DRAWN:%=build/gds/%.gds)
$(DRAWN:%=build/gds/%.gds) &: layout/naksar_core.tcl
	@mkdir -p build/layout build/gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/naksar_core.tcl > magic.log 2>&1 \
	    || { tail -n 30 magic.log; exit 1; }
	@for c in $(DRAWN); do test -s build/gds/$$c.gds || { echo "layout: build/gds/$$c.gds not written"; exit 1; }; done

# The docs' pictures, made by one script from the build's own output (a generated file: see the
# script's header for what each is made from).
PYTHON_EXE  ?= /opt/eda/bin/python3
plots: docs/layout.png
docs/layout.png: $(DRAWN:%=build/gds/%.gds) docs/plots.py
	$(PYTHON_EXE) docs/plots.py layout

# The logic compiled for d_cosim (Icarus), through the harness naksar_cosim (see its header):
# naksar_top names it as $ROOT/build/naksar_cosim.vvp.
logic: build/naksar_cosim.vvp
build/naksar_cosim.vvp: $(COSIM)
	@mkdir -p build
	iverilog -g2012 -s naksar_cosim -o $@ $(COSIM)

# The logic synthesized on sky130_fd_sc_hd by Yosys (flow/synth.tcl, read_slang built in): the gate
# netlist and its cell count. TMPDIR=/tmp: Yosys's abc hangs under a long TMPDIR.
synth: build/synth/naksar_logic.v
build/synth/naksar_logic.v: flow/synth.tcl $(RTL)
	@mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -c flow/synth.tcl >/dev/null

# The RTL bench: prints each case and `failures = N`. Under signoff each run compiles into its own
# run folder ($SIGNOFF_DIR): signoff starts the bench at every corner at once.
RTL_BENCH_DIR = $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),build)
rtl-bench: $(RTL) rtl/tb_naksar_logic.sv
	@mkdir -p $(RTL_BENCH_DIR)
	@iverilog -g2012 -s tb_naksar_logic -o $(RTL_BENCH_DIR)/tb_naksar_logic.vvp $(RTL) rtl/tb_naksar_logic.sv
	@vvp -n $(RTL_BENCH_DIR)/tb_naksar_logic.vvp | grep -v '\$$finish called'

# The synthesized logic as SPICE of the kit's sky130_fd_sc_hd cells (spice/gates_spice.py, which
# stops on anything it cannot map one to one): the .subckt naksar_logic of naksar_top_gates.
gates-spice: build/synth/naksar_logic.spice
build/synth/naksar_logic.spice: build/synth/naksar_logic.v spice/gates_spice.py
	python3 spice/gates_spice.py $< $@

# The RTL bench on the gate netlist (build/synth/naksar_logic.v) with the kit's functional cell
# models; prints each case and `failures = N`, as rtl-bench. The cells' flip-flops switch
# UNIT_DELAY after the clock: 0.3 ns, near the kit's clock-to-output, below the 1 ns after each
# rising edge at which the bench reads the outputs (at #1 the two meet in one time step and race:
# docs/failures.md). Under signoff it compiles into its own run folder and does not remake the
# netlist (a shared file): a netlist older than the RTL or the synthesis script stops it.
KIT_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
GATE_MODELS = $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
gate-bench: $(if $(SIGNOFF_DIR),,build/synth/naksar_logic.v) rtl/tb_naksar_logic.sv
	@mkdir -p $(RTL_BENCH_DIR)
	@test -s build/synth/naksar_logic.v || { echo "gate-bench: build/synth/naksar_logic.v is missing (make synth)"; exit 1; }
	@for f in flow/synth.tcl $(RTL); do test build/synth/naksar_logic.v -nt $$f || \
	    { echo "gate-bench: build/synth/naksar_logic.v is older than $$f (make synth)"; exit 1; }; done
	@iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#0.3' -s tb_naksar_logic -o $(RTL_BENCH_DIR)/tb_naksar_gates.vvp \
	    $(GATE_MODELS) rtl/naksar_pkg.sv build/synth/naksar_logic.v rtl/tb_naksar_logic.sv
	@set -o pipefail; vvp -n $(RTL_BENCH_DIR)/tb_naksar_gates.vvp | grep -v '\$$finish called'

# The product test of the weight table: prints each case and `weight_table_failures = N`.
weight-table:
	@bash tests/weight_table.sh

test-logic: rtl-bench gate-bench weight-table

# Six DC inputs at tt on transistors: codes and their distance from the endpoint line.
demo: all
	signoff sim signoff/naksar.toml adc_dc --corner tt

# The CI test: the logic's benches, then the sign-off of the drawn comparator core
# (signoff/comparator.toml) and of the whole converter (signoff/naksar.toml), both run whatever the
# first gives; it fails when either fails. Only SIGNOFF PASS is signed off; the last line is
# naksar.toml's verdict.
test: all
	@$(MAKE) -s test-logic
	@status=0; \
	signoff run signoff/comparator.toml || status=1; \
	signoff run signoff/naksar.toml || status=1; \
	exit $$status

clean:
	rm -rf build
