naksar_bootstrap on-resistance while tracking, vin 0.35 to 1.45 V
* The DAC array is modelled by the kit's MIM of its 1200 units (one instance, m = mult = 1200, so
* that it follows the corner's MIM and draws the array's mismatch) and a fixed 1.30 pF beside it,
* from vout to vss: the drawn top plate at tt is 12.39 pF, 11.09 pF of MIM, 1.00 pF of the units'
* own fringe that the extraction adds to the weights and 0.30 pF besides (benches/top_plate.sp:
* carray_ff, cp_max_ff; benches/dac_cap.sp: cu_ff).
* vin is driven at the pin by an ideal source. The cell starts in its hold state (gate low, px high)
* and holds for 100 ns (boot capacitor charged),
* then tracks; from 150 ns a 20 uA test current is drawn from vout. Ron = (vin - vout) / 20 uA
* at 400 ns (vout settled: 8 time constants of Ron x 12.4 pF at tt after the current starts),
* less the same difference without the current (leakage, charge injection: none expected).
* ron_max_ohm: the largest Ron over vin = 0.35, 0.45, ... 1.45 V.

.param vinp = 0.35
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin vin 0 {vinp}
Vsam sample 0 PULSE(0 {vdd} 100n 100p 100p 400n 1u)
X1 vin vout sample vdd vss naksar_bootstrap
xcdac vout vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1200 mult=1200
cfix vout vss 1.30p
Itest vout vss PULSE(0 20u 150n 1n 1n 1u 2u)
.ic v(vout)={vinp} v(x1.gate)=0 v(x1.px)={vdd}

.save v(vin) v(vout) v(x1.gate) v(x1.bt) v(x1.bb) v(x1.px)
.tran 1n 400n

.control
let ron_max_ohm = 0
let k = 0
while k < 12
  let vx = 0.35 + 0.1 * k
  alterparam vinp = $&vx
  reset
  run
  let vdrop = v(vin) - v(vout)
  meas tran dv find vdrop at=400n
  meas tran dv0 find vdrop at=145n
  let ron = (dv - dv0) / 20u
  let vboost = v(x1.gate) - v(vin)
  meas tran vgsw find vboost at=400n
  echo "ron at vin $&vx : $&ron ohm, gate - vin $&vgsw V"
  if ron > ron_max_ohm
    let ron_max_ohm = ron
  end
  let k = k + 1
end
echo "ron_max_ohm = $&ron_max_ohm"
.endc
.end
