* naksar_core: the analog top of naksar (hand-written SPICE; the leaf cells are xschem schematics).
*
* Two bootstrapped switches sample vinp and vinn onto the top plates of two DAC sides (top-plate
* sampling); the comparator compares the top plates. Every logic line from naksar_logic enters
* through transistors powered from vdd: clk, en, len and sample through the line buffers below,
* each bottom-plate control through its DAC pre-driver, so that their edges draw from vdd.
*
* The analog blocks are one drawn level, naksar_analog (spice/naksar_analog.spice, layout/naksar_analog.tcl):
* the pair of switches, the two DAC sides and the comparator, placed and routed. Every bench that
* holds naksar_core simulates that level's one flat extraction (signoff/naksar.toml): every cell with
* its wiring and the top-plate routes between them, so no wire load is estimated here.

* naksar_linebuf: one logic line into the core, two inverters from vdd (non-inverting).
* First stage minimum-size so the line sees under 2 fF; second stage sized for about 0.3 pF of
* gates and wires (the sample line: two switches and the preamp) at well under 1 ns.
.subckt naksar_linebuf in out vdd vss
xn1 mid in  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.68 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3.36 ad=0.97 as=0.97 pd=7.3 ps=7.3
.ends naksar_linebuf

.subckt naksar_core vinp vinn vref ibias clk en len sample
+ bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn13 bn12 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ cmp vdd vss

* logic lines in
xbclk    clk    clk_i    vdd vss naksar_linebuf
xben     en     en_i     vdd vss naksar_linebuf
xblen    len    len_i    vdd vss naksar_linebuf
xbsample sample sample_i vdd vss naksar_linebuf

* the analog core as drawn: switches, DAC sides, comparator (cmp = 1 when top_p > top_n)
xana vinp vinn vref ibias clk_i en_i len_i sample_i
+ bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn13 bn12 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ cmp cmp_n top_p top_n vdd vss naksar_analog
.ends naksar_core
