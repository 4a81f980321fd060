* naksar_analog: the converter's analog blocks as drawn and assembled (layout/naksar_analog.tcl):
* the pair of sampling switches, the two DAC sides and the comparator, with the top-plate routes
* that join them. top_p and top_n are the DAC top plates: each switch samples onto its side's, the
* comparator compares them (cmp = 1 when top_p > top_n). clk, en, len and sample are the logic's
* lines after naksar_core's line buffers; bit k of bp/bn is weight k in decision order (k = 0 the
* 450, k = 13 the 1): 1 = bottom plate at vref.
.subckt naksar_analog vinp vinn vref ibias clk en len sample
+ bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn13 bn12 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ cmp cmp_n top_p top_n vdd vss
* This level is drawn: this file is its schematic (LVS, signoff/drawn.toml).
* sampling switches, input to top plate: the drawn pair (spice/naksar_sampler.spice)
xsw vinp vinn top_p top_n sample vdd vss naksar_sampler
* DAC sides: one drawn cell (layout/naksar_cdac.tcl), the N side mirrored
xdacp top_p bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref vdd vss naksar_cdac
xdacn top_n bn13 bn12 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vdd vss naksar_cdac
* comparator: cmp = 1 when top_p > top_n ("above")
xcmp top_p top_n clk en len sample ibias cmp cmp_n vdd vss naksar_comparator
.ends naksar_analog
