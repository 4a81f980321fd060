* comp_offset: comparator input offset, the differential input at which the decision flips, at the
* input common mode cm_in (0.9 V unless a row sets it with `at`: the locked comparator_offset row
* runs at 0.9 V; the project row comp_offset_cm (and its stretch) at 0.89 and 0.99 V, the ends
* of what decisions 2 to 13 see, first-cut review C2).
* Bisection on the DC differential input: each step a fresh transient with one latch decision
* (clk falls at 10 ns with len high, SR read at 71.5 ns: 61.5 ns to resolve, as the converter's
* half clock period gives); mismatch is kept across the steps. The transient starts from the
* operating point with the latch precharged, so nothing settles before clk falls: the earlier
* 62.5 ns of precharge gave the same trip points within the bracket (6 draws over the corners,
* 0.015 mV at most apart) in 1.7 times the time (64 s against 38 s of one ngspice thread, tt).
* 10 halvings of +-20 mV give a bracket of 0.039 mV; offset_mv is its middle (error <= 0.02 mV,
* against a 3-sigma row of 6 mV).
* Prints offset_mv (mV) and bracket_ok (1 when the decision at -20 mV is low and at +20 mV high).
.include $ROOT/spice/naksar_comparator.spice
vdd vdd 0 {vdd}
ib vdd ibias 10u
ven en 0 {vdd}
vsam sample 0 0
vlen len 0 {vdd}
vclk clk 0 pulse({vdd} 0 10n 0.1n 0.1n 62.4n 125n)
.param cm_in = 0.9
vcm cm 0 {cm_in}
vd d 0 dc 0
* inp = cm + vd/2, inn = cm - vd/2, ideal, through the preamp's isolation switches (sample low)
ep inp cm d 0 0.5
en inn cm d 0 -0.5
x1 inp inn clk en len sample ibias outp outn vdd 0 naksar_comparator
* the logic's flip-flop inputs on the SR outputs
clp outp 0 5f
cln outn 0 5f
.save v(outp) v(vdd)
.control
let lo = -20e-3
let hi = 20e-3
let ok = 1
alter vd dc = lo
tran 0.05n 71.5n
meas tran vo find v(outp) at=71.5n
meas tran vs find v(vdd) at=71.5n
if vo > vs/2
  let ok = 0
end
destroy all
alter vd dc = hi
tran 0.05n 71.5n
meas tran vo find v(outp) at=71.5n
meas tran vs find v(vdd) at=71.5n
if vo < vs/2
  let ok = 0
end
destroy all
let k = 0
while k < 10
  let mid = (lo + hi)/2
  alter vd dc = mid
  tran 0.05n 71.5n
  meas tran vo find v(outp) at=71.5n
  meas tran vs find v(vdd) at=71.5n
  if vo > vs/2
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let offset = (lo + hi)/2*1e3
echo "offset_mv = $&offset"
echo "bracket_ok = $&ok"
.endc
