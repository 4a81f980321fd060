naksar_bootstrap held off through hold, over the input range and beyond it
* What it measures: whether the switch stays off once it has turned off. The cell's gate latch
* floats on the boot capacitor and is flipped at turn-off by CK's kick on px; a latch that flips
* back leaves the switch on in hold (docs/failures.md, model_sndr at ss_cold: then the kick was
* shared through MQA with q's 17 fF; the cell now cuts q from bb before the kick and q holds a few
* fF). The row sw_hold_off_mismatch runs this bench on 20 mismatch draws at every corner, and
* signoff/drawn.toml's switch_hold_off runs it once at every corner on the drawn switch alone.
* How: the DAC array is the kit's MIM of its 1200 units (one instance, m = mult = 1200, following
* the corner) and a fixed 1.30 pF, from vout to vss (the drawn top plate at tt: 12.39 pF, 11.09 pF of
* MIM, 1.00 pF of the units' own fringe and 0.30 pF besides, benches/top_plate.sp); the source (1 kohm series) sits at vx, and vout starts there too (.ic). The cell starts
* in its hold state (gate low, px high), tracks from 20 ns to 50 ns and sample falls at 50 ns
* (100 ps edges); hold then lasts to 150 ns. vx takes 0.3, 0.35, 0.9, 1.45 and
* 1.5 V: the ends of a pin's range at full scale (+-1.1 V differential about 0.9 V), the middle,
* and the over-range of adc_range (+-1.2 V).
* Figure: gate_hold_max_v, the highest the main switch's gate (node gate of the cell) reaches from
* 60 ns (10 ns after sample falls; the turn-off itself takes under 1 ns, sw_off) to 150 ns, over
* every vx. A switch held off has its gate at bb, which is 0 V in hold.
* Timing: five transients of 150 ns at a 10 ps largest step (about 15 s a corner and draw).

.param vx = 0.3
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsrc src 0 {vx}
Rsrc src vin 1k
Vsam sample 0 PWL(0 0 20n 0 20.1n {vdd} 50n {vdd} 50.1n 0)
X1 vin vout sample vdd vss naksar_bootstrap
xcdac vout vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1200 mult=1200
cfix vout vss 1.30p
.ic v(vout)={vx} v(x1.gate)=0 v(x1.px)={vdd}

.save v(x1.gate)
.tran 10p 150n 60n 10p

.control
set vxs = ( 0.3 0.35 0.9 1.45 1.5 )
set gate_hold_max_v = -1
foreach a $vxs
  alterparam vx = $a
  reset
  run
  let gmax = vecmax(v(x1.gate))
  echo "vin $a V: gate in hold at most $&gmax V"
  if gmax > $gate_hold_max_v
    set gate_hold_max_v = "$&gmax"
  end
  destroy
end
echo "gate_hold_max_v = $gate_hold_max_v"
.endc
.end
