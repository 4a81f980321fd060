* preamp_headroom: how far the preamp's tail device stays out of triode over the input common mode
* The preamp in its place in the comparator (latch precharged, clk high, sample low, en high), both
* inputs at one common mode, swept at DC from 0.85 to 1.0 V in 10 mV steps (the late decisions see
* 0.89 to 0.99 V). The tail device MT sits inside the drawn cell, where its operating point cannot be
* probed by name, so a replica of it (same model, W, L and fingers) has its gate and drain copied
* from the cell's labelled nets nt and tail by ideal sources and its source and bulk at vss, as MT's
* are: the replica carries MT's bias and gives its Vdsat (BSIM4's vdsat).
* Prints hr_085_mv and hr_100_mv (Vds - Vdsat at CM 0.85 and 1.0 V), tail_085_v (the tail node at
* 0.85 V), vdsat_085_mv, and headroom_min_mv: the smallest Vds - Vdsat over the sweep, in mV.
.include $ROOT/spice/naksar_comparator.spice
vdd vdd 0 {vdd}
ib vdd ibias 10u
ven en 0 {vdd}
vsam sample 0 0
vlen len 0 {vdd}
vclk clk 0 {vdd}
vcm cm 0 0.9
vp inp cm dc 0
vn cm inn dc 0
x1 inp inn clk en len sample ibias outp outn vdd 0 naksar_comparator
clp outp 0 5f
cln outn 0 5f
* replica of MT (naksar_preamp: L 2, W 40, 4 fingers)
erg rg 0 x1.xpre.nt 0 1
erd rd 0 x1.xpre.tail 0 1
xrep rd rg 0 0 sky130_fd_pr__nfet_01v8 l=2 w=40 nf=4
.control
save v(x1.xpre.tail) @m.xrep.msky130_fd_pr__nfet_01v8[vdsat]
dc vcm 0.85 1.0 0.01
let vds = v(x1.xpre.tail)
let vdsat = @m.xrep.msky130_fd_pr__nfet_01v8[vdsat]
let hr = (vds - vdsat)*1e3
let headroom_min_mv = vecmin(hr)
let n = length(hr) - 1
let hr_085_mv = hr[0]
let hr_100_mv = hr[n]
let tail_085_v = vds[0]
let vdsat_085_mv = vdsat[0]*1e3
echo "tail_085_v = $&tail_085_v"
echo "vdsat_085_mv = $&vdsat_085_mv"
echo "hr_085_mv = $&hr_085_mv"
echo "hr_100_mv = $&hr_100_mv"
echo "headroom_min_mv = $&headroom_min_mv"
.endc
