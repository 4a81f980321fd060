# naksar: build, demo and test.
#   make            netlist the xschem leaf cells into build/spice/, draw the comparator and the
#                   sampling switch into build/gds/, compile the logic for d_cosim, synthesize it
#                   and write its gates as SPICE
#   make synth      synthesize the logic on sky130_fd_sc_hd (Yosys): build/synth/naksar_logic.v
#   make flow       place and route the logic by the OpenROAD flow (flow/run.sh) into build/flow/,
#                   and print its slack, DRC and antenna figures (about 7 minutes on 2 cores)
#   make gates-spice the gate netlist as SPICE of the kit's cells (spice/gates_spice.py):
#                   build/synth/naksar_logic.spice, which naksar_top_gates (adc_power) runs
#   make gate-bench the RTL bench on the gate netlist with the kit's cell models
#   make layout     draw the comparator (naksar_preamp, naksar_latch, and naksar_comparator, the two
#                   placed and wired), the sampling switch (naksar_bootstrap), the pair of
#                   switches (naksar_sampler), a DAC side (naksar_cdac, with its driver row
#                   naksar_cdac_drv) and the assembled analog core (naksar_analog) into build/gds/
#   make plots      the docs' pictures (docs/plots.py) from the build and a signoff run's folder
#   make demo       convert the six DC inputs once at tt (no mismatch draws) and print codes and errors
#   make test-logic the RTL bench, the same bench on the gate netlist and the product test of the
#                   weight table
#   make test       the CI test: the logic's benches (test-logic), then `signoff run` of
#                   signoff/drawn.toml and of signoff/naksar.toml

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
XSCHEMRC    := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES      := naksar_bootstrap naksar_cdac naksar_preamp naksar_latch
NETLISTS    := $(LEAVES:%=build/spice/%.spice)
RTL         := rtl/naksar_pkg.sv rtl/weight_acc.sv rtl/sar_ctrl.sv rtl/naksar_logic.sv
COSIM       := $(RTL) rtl/naksar_cosim.sv

.PHONY: all netlists layout plots logic synth gates-spice flow demo test test-logic rtl-bench gate-bench weight-table clean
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

# The drawn comparator: one Magic script draws the preamp, the latch and naksar_comparator, the
# two placed and wired (run in build/layout/, where Magic leaves its scratch files). It runs once
# for each cell and writes the one NAKSAR_CELL names: a second GDS write in one Magic session
# drops the poly resistors' RPM layer (the script's end).
DRAWN       := naksar_preamp naksar_latch naksar_comparator
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(DRAWN:%=build/gds/%.gds) build/gds/naksar_bootstrap.gds build/gds/naksar_sampler.gds \
        build/gds/naksar_cdac.gds build/gds/naksar_analog.gds
$(DRAWN:%=build/gds/%.gds) &: layout/naksar_core.tcl layout/common.tcl
	@mkdir -p build/layout build/gds
	@for c in $(DRAWN); do \
	    rm -f build/gds/$$c.gds; \
	    echo "cd build/layout && NAKSAR_CELL=$$c magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/naksar_core.tcl"; \
	    (cd build/layout && NAKSAR_CELL=$$c magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/naksar_core.tcl \
	        > magic.$$c.log 2>&1) || { tail -n 30 build/layout/magic.$$c.log; exit 1; }; \
	    test -s build/gds/$$c.gds || { echo "layout: build/gds/$$c.gds not written"; exit 1; }; \
	done

# The drawn sampling switch: its own script, its own Magic run (in build/layout/ too).
build/gds/naksar_bootstrap.gds: layout/naksar_bootstrap.tcl layout/common.tcl
	@mkdir -p build/layout build/gds
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/naksar_bootstrap.tcl > magic_bootstrap.log 2>&1 \
	    || { tail -n 30 magic_bootstrap.log; exit 1; }
	@test -s $@ || { echo "layout: $@ not written"; exit 1; }

# The pair of switches: the drawn switch read back and placed twice (its own script and run).
build/gds/naksar_sampler.gds: layout/naksar_sampler.tcl layout/common.tcl build/gds/naksar_bootstrap.gds
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/naksar_sampler.tcl > magic_sampler.log 2>&1 \
	    || { tail -n 30 magic_sampler.log; exit 1; }
	@test -s $@ || { echo "layout: $@ not written"; exit 1; }

# A DAC side: its driver row, then the array with the row read back (each its own script and run;
# the array's script also writes the weight map it drew, build/gds/naksar_cdac.map).
build/gds/naksar_cdac_drv.gds: layout/naksar_cdac_drv.tcl layout/common.tcl
	@mkdir -p build/layout build/gds
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/naksar_cdac_drv.tcl > magic_cdac_drv.log 2>&1 \
	    || { tail -n 30 magic_cdac_drv.log; exit 1; }
	@test -s $@ || { echo "layout: $@ not written"; exit 1; }
build/gds/naksar_cdac.gds: layout/naksar_cdac.tcl layout/common.tcl build/gds/naksar_cdac_drv.gds
	@rm -f $@ build/gds/naksar_cdac.map
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/naksar_cdac.tcl > magic_cdac.log 2>&1 \
	    || { tail -n 30 magic_cdac.log; exit 1; }
	@test -s $@ || { echo "layout: $@ not written"; exit 1; }

# The analog core assembled: the pair of switches, the two DAC sides and the comparator, read back
# and placed, with the routes between them (its own script and run).
build/gds/naksar_analog.gds: layout/naksar_analog.tcl layout/common.tcl build/gds/naksar_sampler.gds \
        build/gds/naksar_cdac.gds build/gds/naksar_comparator.gds
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/naksar_analog.tcl > magic_analog.log 2>&1 \
	    || { tail -n 30 magic_analog.log; exit 1; }
	@test -s $@ || { echo "layout: $@ not written"; exit 1; }

# The docs' pictures, made by one script (docs/plots.py; its header says what each is made from)
# from the build's own output: the layout from build/gds/, the others from a signoff run's folder,
# RUNS (build/signoff/naksar, that of `signoff run signoff/naksar.toml`, by default). The script
# needs the klayout module ($PYTHON_EXE has it) and matplotlib, which goes into a venv of its own
# over $PYTHON_EXE's packages (build/plotenv; the one package fetched, from PyPI).
PYTHON_EXE  ?= /opt/eda/bin/python3
RUNS        ?= build/signoff/naksar
PLOTPY      := build/plotenv/bin/python
PLOTS       ?= layout offset
plots: $(DRAWN:%=build/gds/%.gds) build/gds/naksar_sampler.gds $(PLOTPY)
	$(PLOTPY) docs/plots.py --runs $(RUNS) $(PLOTS)
$(PLOTPY):
	$(PYTHON_EXE) -m venv --system-site-packages build/plotenv
	build/plotenv/bin/pip install -q matplotlib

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

# The logic placed and routed by the OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME, platform
# sky130hd; flow/config.mk, flow/constraint.sdc) in build/flow/, then its figures (flow/figures.py).
# The bench `flow` of signoff/naksar.toml runs the same script in its own run folder.
flow:
	bash flow/run.sh

# The RTL bench: prints each case and `failures = N`. Under signoff each run compiles into its own
# run folder ($SIGNOFF_DIR): signoff starts the bench at every corner at once.
RTL_BENCH_DIR = $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),build)
rtl-bench: $(RTL) rtl/tb_naksar_logic.sv
	@mkdir -p $(RTL_BENCH_DIR)
	@iverilog -g2012 -s tb_naksar_logic -o $(RTL_BENCH_DIR)/tb_naksar_logic.vvp $(RTL) rtl/tb_naksar_logic.sv
	@vvp -n $(RTL_BENCH_DIR)/tb_naksar_logic.vvp | grep -v '\$$finish called'

# The real-number model (model/naksar_model.sv with its input bench, and the RTL it runs), compiled
# by Icarus Verilog: `make model` checks that it elaborates. Its benches (benches/model_bench.py,
# run by signoff) compile their own copy in each run folder and write every figure it takes.
.PHONY: model
model: build/model/naksar_model.vvp
build/model/naksar_model.vvp: $(RTL) model/naksar_model.sv model/tb_naksar_model.sv
	@mkdir -p build/model
	iverilog -g2012 -s tb_naksar_model -o $@ $^
# The synthesized logic as SPICE of the kit's sky130_fd_sc_hd cells (spice/gates_spice.py, which
# stops on anything it cannot map one to one): the .subckt naksar_logic of naksar_top_gates.
gates-spice: build/synth/naksar_logic.spice
build/synth/naksar_logic.spice: build/synth/naksar_logic.v spice/gates_spice.py
	python3 spice/gates_spice.py $< $@

# The RTL bench on the gate netlist (build/synth/naksar_logic.v) with the kit's functional cell
# models; prints each case and `failures = N`, as rtl-bench, then the flip-flops that cmp reaches
# through the netlist's gates, `cmp_flops = N` (flow/cmp_flops.py: one, sar_ctrl's dec, the one
# capture of the decision; the design review's D4). The cells' flip-flops switch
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
	@python3 flow/cmp_flops.py build/synth/naksar_logic.v

# The product test of the weight table: prints each case and `weight_table_failures = N`.
weight-table:
	@bash tests/weight_table.sh

test-logic: rtl-bench gate-bench weight-table

# Six DC inputs at tt on transistors, once (--samples 0 leaves out adc_dc's mismatch draws, which
# belong to the sign-off): the codes and their distance from the endpoint line. ngspice in batch
# prints nothing until it ends, so the demo says what it runs and prints the time spent each minute.
demo: all
	@echo "demo: the whole converter on transistors at tt (1.8 V, 27 C) converts -1.0, -0.6, -0.2, 0.2,"
	@echo "demo: 0.6 and 1.0 V and 0 V (benches/adc_dc.sp; one ngspice run of 16.6 us, about 3 minutes"
	@echo "demo: of one core): signoff sim signoff/naksar.toml adc_dc --corner tt --samples 0"
	@signoff sim signoff/naksar.toml adc_dc --corner tt --samples 0 -j 1 & pid=$$!; t=0; \
	while kill -0 $$pid 2>/dev/null; do \
	    sleep 5; t=$$((t + 5)); \
	    if [ $$((t % 60)) = 0 ] && kill -0 $$pid 2>/dev/null; then echo "demo: simulating, $$((t / 60)) min so far"; fi; \
	done; wait $$pid

# The CI test: the logic's benches, then the sign-off of the drawn cells
# (signoff/drawn.toml) and of the whole converter (signoff/naksar.toml), both run whatever the
# first gives; it fails when either fails. Only SIGNOFF PASS is signed off; the last line is
# naksar.toml's verdict.
test: all
	@$(MAKE) -s test-logic
	@status=0; \
	signoff run signoff/drawn.toml || status=1; \
	signoff run signoff/naksar.toml || status=1; \
	exit $$status

clean:
	rm -rf build
