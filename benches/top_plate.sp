* top_plate: each side's top-plate capacitance outside the DAC's weights (first-cut review C6, R5)
* What hangs on a top plate besides its weights, as naksar_core connects it: the sampling switch
* (naksar_bootstrap, in hold: sample low, its gate latch set low by .nodeset), the comparator's input
* (naksar_comparator with en high, clk high and len high, as while the DAC settles: the preamp's
* isolation switches on, so its gates count) and the estimated wiring {cwire_top} of naksar_core.
* Each top plate is held at 0.9 V by an ideal source through a 0 V ammeter; the two sources carry a
* differential AC of +-0.5 V at 1 kHz (the residue the comparator decides is differential):
*   Im(I)/(w x 0.5 V), each side's differential-mode capacitance, at the common modes 0.9, 0.99 and
*   1.125 V (the preamp's input capacitance follows the common mode); cp_p_ff and cp_n_ff are the
*   largest of the three. gate_max_v: the switches' gates in the operating point (row
*   top_plate_switch_off: near 0, held off, else the measure would count the source).
* The same measure on one naksar_cdac side (every bottom plate held by its driver) gives carray_ff,
* the weights at this corner. 1 kHz, as dac_cap: the drivers' few-ns RC is 1e-5 of a period.
* Prints cp_p_ff, cp_n_ff, cp_max_ff (the row, against the plan's 0.65 pF a side), carray_ff and
* cp_share_pct = cp_max / (1200 x 9.2 fF) x 100, the plan's measure (at most 5.9% of the nominal array).
.include $ROOT/spice/naksar_comparator.spice
.include $ROOT/spice/naksar_sampler.spice
.include $ROOT/spice/naksar_core.spice
vdd vdd 0 {vdd}
vsam sample 0 0
ven en 0 {vdd}
vclk clk 0 {vdd}
vlen len 0 {vdd}
ib vdd ibias 10u
* the inputs at the common mode, through the bench's 1 kohm
vin vi 0 0.9
rsp vi vinp 1k
rsn vi vinn 1k
* the top plates, held with a differential AC
vtp ntp 0 dc 0.9 ac 0.5
vtn ntn 0 dc 0.9 ac 0.5 180
vmp ntp top_p 0
vmn ntn top_n 0
xsw vinp vinn top_p top_n sample vdd 0 naksar_sampler
xcmp top_p top_n clk en len sample ibias cmp cmp_n vdd 0 naksar_comparator
cwp top_p 0 {cwire_top}
cwn top_n 0 {cwire_top}
.nodeset v(xsw.xswp_gate)=0 v(xsw.xswp_px)={vdd} v(xsw.xswn_gate)=0 v(xsw.xswn_px)={vdd}
* one DAC side alone: its top plate held as above, its bottom plates at the start pattern
vref vref 0 {vref}
vta nta 0 dc 0.9 ac 0.5
vma nta topa 0
vb1 b1 0 {vdd}
vb0 b0 0 0
* bits 13..0: the up set (k = 0, 3, 6, 8, 11) starts at 0, the others at vref
xdac topa b1 b1 b0 b1 b1 b0 b1 b0 b1 b1 b0 b1 b1 b0 vref vdd 0 naksar_cdac
.control
* the rest, at the common modes the comparator sees (0.9 V at the start, 0.99 V the highest of
* decisions 2 to 13, 1.125 V at decision 1)
let cp_p_ff = 0
let cp_n_ff = 0
let gate_max_v = 0
foreach cm 0.9 0.99 1.125
  alter vtp dc = $cm
  alter vtn dc = $cm
  op
  let g = v(xsw.xswp_gate)
  if v(xsw.xswn_gate) > g
    let g = v(xsw.xswn_gate)
  end
  if g > gate_max_v
    let gate_max_v = g
  end
  ac lin 1 1e3 1e3
  let cpp = abs(imag(i(vmp)))/(2*pi*1e3*0.5)*1e15
  let cpn = abs(imag(i(vmn)))/(2*pi*1e3*0.5)*1e15
  echo "cm $cm: cp_p $&cpp fF, cp_n $&cpn fF"
  if cpp > cp_p_ff
    let cp_p_ff = cpp
  end
  if cpn > cp_n_ff
    let cp_n_ff = cpn
  end
  destroy all
end
* the DAC side alone (linear: one common mode)
ac lin 1 1e3 1e3
let carray_ff = abs(imag(i(vma)))/(2*pi*1e3*0.5)*1e15
echo "carray_ff = $&carray_ff"
let cp_max_ff = cp_p_ff
if cp_n_ff > cp_max_ff
  let cp_max_ff = cp_n_ff
end
let cp_share_pct = cp_max_ff/(1200*9.2)*100
echo "gate_max_v = $&gate_max_v"
echo "cp_p_ff = $&cp_p_ff"
echo "cp_n_ff = $&cp_n_ff"
echo "cp_share_pct = $&cp_share_pct"
echo "cp_max_ff = $&cp_max_ff"
.endc
