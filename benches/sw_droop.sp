naksar_bootstrap held-charge droop over 1.75 us of hold
* The DAC array is modelled by the kit's MIM of its 1200 units (one instance, m = mult = 1200, so
* that it follows the corner's MIM and draws the array's mismatch) and a fixed 1.30 pF beside it,
* from vout to vss: the drawn top plate at tt is 12.39 pF, 11.09 pF of MIM, 1.00 pF of the units'
* own fringe that the extraction adds to the weights and 0.30 pF besides (benches/top_plate.sp:
* carray_ff, cp_max_ff; benches/dac_cap.sp: cu_ff).
* The source (1 kohm series) sits at vx; the cell starts in its hold state (gate low, px high),
* tracks from 20 ns to 270 ns (sample falls at 270 ns, 100 ps edges) and holds for 1.75 us.
* From 300 ns the source either stays at vx or moves (1 ns ramp) to vy, the other end of the range,
* as an input may do while the converter holds.
* droop_lsb: |vout(2020 ns) - vout(280 ns)| in LSB of 2 mV, the worst over
* vx = 0.35, 0.9, 1.45 V with the source held and vx = 0.35 <-> 1.45 V with it moving.
* Also printed, not judged: the pedestal (vout 10 ns into hold minus vin just before sample falls)
* for each case and its spread over the held-source cases, pedestal_span_lsb; and i_vdd_ua, the
* average vdd current over one 2 us cycle (20 to 2020 ns: tracking, turn-off, hold with the boot
* capacitor recharged), as at 500 kS/s, the largest over the cases.

.param vx = 0.35 vy = 0.35
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsrc src 0 PWL(0 {vx} 300n {vx} 301n {vy})
Rsrc src vin 1k
Vsam sample 0 PWL(0 0 20n 0 20.1n {vdd} 270n {vdd} 270.1n 0)
X1 vin vout sample vdd vss naksar_bootstrap
xcdac vout vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1200 mult=1200
cfix vout vss 1.30p
.ic v(vout)={vx} v(x1.gate)=0 v(x1.px)={vdd}

.save v(vin) v(vout) i(Vdd)
.tran 0.5n 2030n

.control
let droop_lsb = 0
let i_vdd_ua = 0
let pmin = 1e3
let pmax = -1e3
* cases: held source at 0.35, 0.9, 1.45 V; moving source 0.35 -> 1.45 V and 1.45 -> 0.35 V
let xs = vector(5)
let ys = vector(5)
let xs[0] = 0.35
let ys[0] = 0.35
let xs[1] = 0.9
let ys[1] = 0.9
let xs[2] = 1.45
let ys[2] = 1.45
let xs[3] = 0.35
let ys[3] = 1.45
let xs[4] = 1.45
let ys[4] = 0.35
let k = 0
while k < 5
  let a = xs[k]
  let b = ys[k]
  alterparam vx = $&a
  alterparam vy = $&b
  reset
  run
  meas tran vin0 find v(vin) at=269.9n
  meas tran vh0 find v(vout) at=280n
  meas tran vh1 find v(vout) at=2020n
  let d = abs(vh1 - vh0) / 2m
  let ped = (vh0 - vin0) / 2m
  meas tran qdd integ i(Vdd) from=20n to=2020n
  let idd = -qdd / 2u * 1e6
  echo "case vx $&a vy $&b : droop $&d LSB, pedestal $&ped LSB, vdd current $&idd uA"
  if idd > i_vdd_ua
    let i_vdd_ua = idd
  end
  if d > droop_lsb
    let droop_lsb = d
  end
  if k < 3
    if ped > pmax
      let pmax = ped
    end
    if ped < pmin
      let pmin = ped
    end
  end
  let k = k + 1
end
let pedestal_span_lsb = pmax - pmin
echo "droop_lsb = $&droop_lsb"
echo "pedestal_span_lsb = $&pedestal_span_lsb"
echo "i_vdd_ua = $&i_vdd_ua"
.endc
.end
