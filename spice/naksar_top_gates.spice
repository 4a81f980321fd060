* naksar_top_gates: the IP with its logic on transistors: naksar_core with the synthesized logic as
* the kit's sky130_fd_sc_hd cells, on the same vdd and vss as the analog core.
*
* Ports: as naksar_top (vinp vinn vref ibias clk en start code[10:0] done vdd vss; code10 the MSB),
* so that a deck swaps one for the other. naksar_top runs the RTL through d_cosim; this form runs
* the gate netlist that Yosys writes (flow/synth.tcl, `make synth`), turned into SPICE by
* spice/gates_spice.py (`make gates-spice`: build/synth/naksar_logic.spice). A deck that uses it
* includes, besides the levels above the leaf cells:
*   .include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice   (the cells)
*   .include $ROOT/build/synth/naksar_logic.spice                                   (the netlist)
*   .include $ROOT/spice/naksar_top_gates.spice
* The logic's vectors are those of naksar_top's d_cosim device, most significant bit first:
* in {en, clk, start, cmp}, out {sample, len, done, code[10:0], bp[13:0], bn[13:0]}.
*
* Power-up: the logic's flip-flops start wherever the transistors settle. en low resets sar_ctrl at
* once (asynchronous: phase idle, sample, len and done low, the bottom plates' controls at their
* start levels, en's two-flop synchronizer cleared); weight_acc's sum is cleared while sample is
* high and its code register is written at the end of each conversion, so that after en low and
* one whole conversion no flip-flop holds a start-up value.
* Not modelled: the kit's cell netlists give their transistors no drain and source areas (no junction
* capacitance), and the synthesized netlist has no wiring; the logic's current is without both.

.subckt naksar_top_gates vinp vinn vref ibias clk en start
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done vdd vss

* The logic's supply, through a 0 V source so that a bench can read the logic's own share of the
* supply current as i(v.<instance>.vlogic); it is vdd itself (no drop, no filter).
vlogic vdd vddl 0

* The clock: the synthesized netlist has no clock tree (the OpenROAD flow builds one); its 62
* flip-flops (1.76 to 1.79 fF of clock pin each in the tt Liberty, 110 fF) take clk through one
* kit clock buffer on the logic's supply, so that, as every line into the core, the clock's edges
* draw from vdd and not from the bench's clock source (clkbuf_4: 2.1 fF of input, sized for
* the 110 fF and its wiring with edges well under 1 ns).
xclkbuf clk vss vss vddl vddl clk_l sky130_fd_sc_hd__clkbuf_4

xlogic en clk_l start cmp
+ sample len done code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn13 bn12 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ vddl vss naksar_logic

xcore vinp vinn vref ibias clk en len sample
+ bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn13 bn12 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ cmp vdd vss naksar_core
.ends naksar_top_gates
