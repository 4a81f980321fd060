* naksar_top: the IP: naksar_core with its logic, run through ngspice's d_cosim (Icarus Verilog).
*
* Ports: vinp vinn vref ibias clk en start code[10:0] done vdd vss (code10 is the MSB). The logic,
* naksar_logic through its simulation harness naksar_cosim (rtl/), is compiled by `make logic` to
* build/naksar_cosim.vvp. Its one input vector is {en, clk, start, cmp} and its one output vector
* {sample, len, done, code[10:0], bp[13:0], bn[13:0]}, most significant bit first.
* Bridges: inputs are read at vdd/2; outputs swing 0 to vdd with 0.3 ns edges after 0.3 ns, near a
* standard cell's clock-to-output. spice/naksar_top_gates.spice is the same IP with the synthesized
* netlist on the kit's cell transistors in place of d_cosim (adc_power runs it).

.subckt naksar_top vinp vinn vref ibias clk en start
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done vdd vss

.model naksar_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model naksar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.3n t_fall=0.3n
+ input_load=1e-15
.model naksar_logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/naksar_cosim.vvp"]
+ delay=0.2n

ain [en clk start cmp] [en_d clk_d start_d cmp_d] naksar_in
alogic [en_d clk_d start_d cmp_d]
+ [sample_d len_d done_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d
+  bp13_d bp12_d bp11_d bp10_d bp9_d bp8_d bp7_d bp6_d bp5_d bp4_d bp3_d bp2_d bp1_d bp0_d
+  bn13_d bn12_d bn11_d bn10_d bn9_d bn8_d bn7_d bn6_d bn5_d bn4_d bn3_d bn2_d bn1_d bn0_d]
+ naksar_logic_cosim
aout [sample_d len_d done_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d
+  bp13_d bp12_d bp11_d bp10_d bp9_d bp8_d bp7_d bp6_d bp5_d bp4_d bp3_d bp2_d bp1_d bp0_d
+  bn13_d bn12_d bn11_d bn10_d bn9_d bn8_d bn7_d bn6_d bn5_d bn4_d bn3_d bn2_d bn1_d bn0_d]
+ [sample len done code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+  bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+  bn13 bn12 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0]
+ naksar_out

xcore vinp vinn vref ibias clk en len sample
+ bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn13 bn12 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ cmp vdd vss naksar_core
.ends naksar_top
