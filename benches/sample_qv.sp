naksar sample_qv: top-plate charge against the differential input, Q(Vd) (design-review R2)
* The sampling network of naksar_core (switches, both DAC sides at their start levels, the
* comparator with its isolation switches, the estimated wiring) samples Vd = -1.2 to 1.2 V in steps
* of 0.2 V at 0.9 V common mode through 1 kohm a side. sample is high from 100 to 350 ns; at 600 ns,
* after the isolation switches have reconnected the preamp, two ideal switches (200 ohm: 2.3 ns with
* the array) force both top plates to 0.9 V, the balanced state a conversion ends in, and the charge
* each forcing source gives up to 800 ns (over 80 time constants) is that side's top-plate charge.
* Qd = Qp - Qn against Vd is fitted with a straight line (least squares); qv_departure_lsb is the
* largest distance from it, as input-referred volts over one LSB of 2 mV (vref/600). The plan's
* budget is 0.3 LSB. Also printed: the fitted slope (qv_slope_pf) and the departure at each end of
* the range, and each point as a line "qv_point K: vd VD V, qp QP C, qn QN C" (the model's Q(Vd),
* read by benches/model_bench.py).
* Resolution: the three `set` lines at the top of the control block (qv_points evenly spaced over
* +-qv_vmax, the transient's step qv_step). The row runs 13 points over +-1.2 V at 0.1 ns (about a
* minute a point); the model's benches set fewer points or a coarser step in their copy. Whatever
* the step, vtpts puts a time point every 50 ps from 349.9 to 355.9 ns, through the switches'
* turn-off, whose charge into the top plate a 1 ns step integrates badly: without them the model's
* copy (1 ns) read the N side's charge at 0 V 2.4 fC (0.09 LSB) off and model_sndr fell by up to
* 0.3 dB at ss_cold (docs/failures.md, "time points through the turn-off").
.include $ROOT/spice/naksar_comparator.spice
.include $ROOT/spice/naksar_sampler.spice
.include $ROOT/spice/naksar_analog.spice
.include $ROOT/spice/naksar_core.spice

vdd vdd 0 {vdd}
vref vref 0 {vref}
vbsup bsup 0 {vdd}
ibias bsup ibias 10u
vclk clk 0 0
vlen len 0 0
ven en 0 {vdd}
vsample sample 0 pwl(0 0 100n 0 100.2n {vdd} 350n {vdd} 350.2n 0)
* time points only (a source held at 0 V whose edges are breakpoints): 30 periods of 200 ps
vtpts tpts 0 pulse(0 0 349.9n 50p 50p 50p 200p 30)
* bottom plates at their start levels: the up set (k = 0, 3, 6, 8, 11) at 0 V, the down set at vref
vhi hi 0 {vdd}
vlo lo 0 0

vvd vd 0 dc 0
bsp sp 0 v = 0.9 + v(vd)/2
bsn sn 0 v = 0.9 - v(vd)/2
rsp sp vinp 1k
rsn sn vinn 1k

xcore vinp vinn vref ibias clk en len sample
+ hi hi lo hi hi lo hi lo hi hi lo hi hi lo
+ hi hi lo hi hi lo hi lo hi hi lo hi hi lo
+ cmp vdd 0 naksar_core

* the charge meters: ideal switches to 0.9 V sources, closed from 600 ns
vforce force 0 pwl(0 0 600n 0 600.1n 1)
vcm_p fp 0 0.9
vcm_n fn 0 0.9
sfp xcore.top_p fp force 0 qsw
sfn xcore.top_n fn force 0 qsw
.model qsw sw vt=0.5 vh=0.1 ron=200 roff=1e14

.control
set qv_points = 13
set qv_vmax = 1.2
set qv_step = 0.1n
save i(vcm_p) i(vcm_n)
let npts = $qv_points
let vmax = $qv_vmax
let vds = vector(npts)
let qd = vector(npts)
let k = 0
while k < npts
  let vds[k] = -vmax + 2*vmax*k/(npts - 1)
  alter vvd dc = vds[k]
  tran $qv_step 800n
  meas tran qp integ i(vcm_p) from=600n to=800n
  meas tran qn integ i(vcm_n) from=600n to=800n
  let qd[k] = qp - qn
  let vdk = vds[k]
  echo "qv_point $&k: vd $&vdk V, qp $&qp C, qn $&qn C"
  destroy
  let k = k + 1
end
* least-squares line through qd(vds)
let n = npts
let sx = mean(vds)*n
let sy = mean(qd)*n
let sxx = mean(vds*vds)*n
let sxy = mean(vds*qd)*n
let slope = (n*sxy - sx*sy) / (n*sxx - sx*sx)
let icpt = (sy - slope*sx) / n
let dep = (qd - (icpt + slope*vds)) / slope / 2e-3
let qv_departure_lsb = vecmax(abs(dep))
let qv_slope_pf = abs(slope)*1e12
let qv_dep_neg_end_lsb = dep[0]
let qv_dep_pos_end_lsb = dep[npts - 1]
echo "qv_slope_pf = $&qv_slope_pf"
echo "qv_dep_neg_end_lsb = $&qv_dep_neg_end_lsb"
echo "qv_dep_pos_end_lsb = $&qv_dep_pos_end_lsb"
echo "qv_departure_lsb = $&qv_departure_lsb"
.endc
.end
