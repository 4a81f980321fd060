* top_plate: each side's top-plate capacitance outside the DAC's weights (first-cut review C6, R5)
* What hangs on a top plate besides its weights, on the drawn analog core (naksar_analog, simulated
* as its one flat extraction): the sampling switch (in hold: sample low, its gate latch set low by
* .nodeset), the comparator's input (en high, clk high and len high, as while the DAC settles: the
* preamp's isolation switches on, so its gates count), the DAC array's own top-plate metal over the
* substrate and the dummy ring, and the top-plate routes between the blocks.
* Each top plate is held at 0.9 V by an ideal source through a 0 V ammeter; every bit is high, so
* every bottom plate sits on vref through its driver. Two AC runs at 1 kHz (the drivers' few-ns RC
* is 1e-5 of a period, as in dac_cap):
*   all: the two top sources carry a differential AC of +-0.5 V (the residue the comparator decides
*     is differential): Im(I)/(w x 0.5 V), each side's whole differential-mode capacitance, at the
*     common modes 0.9, 0.99 and 1.125 V (the preamp's input capacitance follows the common mode);
*   weights: vref alone carries 1 V of AC: every bottom plate follows it, so Im(I)/w is the sum of
*     the side's weights (what moves with the bottom plates), carray_p_ff and carray_n_ff.
* The rest, all - weights, is the top plate's parasitic: cp_p_ff and cp_n_ff are the largest over the
* three common modes. gate_max_v: the switches' gates in the operating point (row
* top_plate_switch_off: near 0, held off, else the measure would count the source).
* Prints cp_p_ff, cp_n_ff, cp_max_ff (the row, against the plan's 0.65 pF a side), carray_ff (the P
* side's weights) and cp_share_pct = cp_max / carray x 100 (the plan: at most 5.9% of the array).
.include $ROOT/spice/naksar_comparator.spice
.include $ROOT/spice/naksar_sampler.spice
.include $ROOT/spice/naksar_analog.spice
vdd vdd 0 {vdd}
vref vref 0 dc {vref} ac 0
vsam sample 0 0
ven en 0 {vdd}
vclk clk 0 {vdd}
vlen len 0 {vdd}
vbit bit 0 {vdd}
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
xana vinp vinn vref ibias clk en len sample
+ bit bit bit bit bit bit bit bit bit bit bit bit bit bit
+ bit bit bit bit bit bit bit bit bit bit bit bit bit bit
+ cmp cmp_n top_p top_n vdd 0 naksar_analog
.nodeset v(xana.xsw_xswp_gate)=0 v(xana.xsw_xswp_px)={vdd} v(xana.xsw_xswn_gate)=0 v(xana.xsw_xswn_px)={vdd}
.control
* all, at the common modes the comparator sees (0.9 V at the start, 0.99 V the highest of
* decisions 2 to 13, 1.125 V at decision 1); then the weights (linear: at 0.9 V)
let cp_p_ff = 0
let cp_n_ff = 0
let gate_max_v = 0
alter vref acmag = 1
alter vtp acmag = 0
alter vtn acmag = 0
ac lin 1 1e3 1e3
let cap_p = abs(imag(i(vmp)))/(2*pi*1e3)*1e15
let cap_n = abs(imag(i(vmn)))/(2*pi*1e3)*1e15
set carray_p = "$&cap_p"
set carray_n = "$&cap_n"
echo "weights: p $&cap_p fF, n $&cap_n fF"
destroy all
alter vref acmag = 0
alter vtp acmag = 0.5
alter vtn acmag = 0.5
foreach cm 0.9 0.99 1.125
  alter vtp dc = $cm
  alter vtn dc = $cm
  op
  let g = v(xana.xsw_xswp_gate)
  if v(xana.xsw_xswn_gate) > g
    let g = v(xana.xsw_xswn_gate)
  end
  if g > gate_max_v
    let gate_max_v = g
  end
  ac lin 1 1e3 1e3
  let cpp = abs(imag(i(vmp)))/(2*pi*1e3*0.5)*1e15 - $carray_p
  let cpn = abs(imag(i(vmn)))/(2*pi*1e3*0.5)*1e15 - $carray_n
  echo "cm $cm: cp_p $&cpp fF, cp_n $&cpn fF"
  if cpp > cp_p_ff
    let cp_p_ff = cpp
  end
  if cpn > cp_n_ff
    let cp_n_ff = cpn
  end
  destroy all
end
let carray_ff = $carray_p
let carray_n_ff = $carray_n
let cp_max_ff = cp_p_ff
if cp_n_ff > cp_max_ff
  let cp_max_ff = cp_n_ff
end
let cp_share_pct = cp_max_ff/carray_ff*100
echo "gate_max_v = $&gate_max_v"
echo "cp_p_ff = $&cp_p_ff"
echo "cp_n_ff = $&cp_n_ff"
echo "carray_ff = $&carray_ff"
echo "carray_n_ff = $&carray_n_ff"
echo "cp_share_pct = $&cp_share_pct"
echo "cp_max_ff = $&cp_max_ff"
.endc
.end
