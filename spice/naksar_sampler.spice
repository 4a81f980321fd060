* naksar_sampler: the converter's two sampling switches, the P side's and the N side's, as one pair.
* vinp and vinn are the inputs, voutp and voutn the DAC top plates (top_p, top_n); both switches
* track while sample is high and share it, vdd and vss.
.subckt naksar_sampler vinp vinn voutp voutn sample vdd vss
* This level is drawn (layout/naksar_sampler.tcl: one drawn naksar_bootstrap placed twice, the N
* side mirrored, sample, vdd and vss joined across the axis): this file is its schematic (LVS,
* signoff/drawn.toml) and what `signoff sim --schematic` runs; every other run simulates the pair's
* one flat extraction (inner nets as xswp_gate), both switches with their wiring and the little
* that couples one side to the other.
xswp vinp voutp sample vdd vss naksar_bootstrap
xswn vinn voutn sample vdd vss naksar_bootstrap
.ends naksar_sampler
