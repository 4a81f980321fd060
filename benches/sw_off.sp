naksar_bootstrap turn-off time
* The DAC array is modelled by the kit's MIM of its 1200 units (one instance, m = mult = 1200, so
* that it follows the corner's MIM and draws the array's mismatch) and a fixed 1.30 pF beside it,
* from vout to vss: the drawn top plate at tt is 12.39 pF, 11.09 pF of MIM, 1.00 pF of the units'
* own fringe that the extraction adds to the weights and 0.30 pF besides (benches/top_plate.sp:
* carray_ff, cp_max_ff; benches/dac_cap.sp: cu_ff).
* The source (1 kohm series) sits at vx; the cell starts in its hold state (gate low, px high),
* tracks from 20 ns to 270 ns and sample falls at 270 ns (100 ps edges).
* Definition: the main switch counts as off once its gate (node gate of the cell, v(x1.gate)) is
* less than 0.2 V above the lower of its source and drain, min(v(vin), v(vout)). t_off is the time
* from sample falling through vdd/2 to that moment (the gate falling through that level).
* t_off_ns: the longest over vx = 0.35, 0.65, 0.9, 1.15, 1.45 V. Row sw_turn_off: at most 4 ns at
* every corner, since the preamp's isolation switches close no sooner than 5 ns after sample falls
* (row preamp_iso_delay) and the switch must be off 1 ns before them (second review, case 1).

.param vx = 0.35
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsrc src 0 {vx}
Rsrc src vin 1k
Vsam sample 0 PWL(0 0 20n 0 20.1n {vdd} 270n {vdd} 270.1n 0)
X1 vin vout sample vdd vss naksar_bootstrap
xcdac vout vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1200 mult=1200
cfix vout vss 1.30p
.ic v(vout)={vx} v(x1.gate)=0 v(x1.px)={vdd}

.save v(vdd) v(vin) v(vout) v(sample) v(x1.gate)
.tran 2p 290n 260n

.control
let t_off_ns = 0
let k = 0
while k < 5
  let a = 0.35
  if k = 1
    let a = 0.65
  end
  if k = 2
    let a = 0.9
  end
  if k = 3
    let a = 1.15
  end
  if k = 4
    let a = 1.45
  end
  alterparam vx = $&a
  reset
  run
  let vlo = (v(vin) + v(vout) - abs(v(vin) - v(vout))) / 2
  let vov = v(x1.gate) - vlo
  let hv = v(vdd)[0] / 2
  meas tran ts when v(sample)=$&hv fall=1
  meas tran tg when vov=0.2 fall=1
  let toff = (tg - ts) * 1e9
  echo "vin $&a : t_off $&toff ns"
  if toff > t_off_ns
    let t_off_ns = toff
  end
  let k = k + 1
end
echo "t_off_ns = $&t_off_ns"
.endc
.end
