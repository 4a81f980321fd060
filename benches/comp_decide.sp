* comp_decide: decision time for a 1 mV overdrive beyond the comparator's own trip point.
* The trip point is found first by bisection (one decision a step, read 61.5 ns after clk falls, as
* comp_offset; here 12 halvings of +-20 mV, a bracket of 0.01 mV, small beside the model's smallest
* overdrive of 0.1 mV, where comp_offset takes 10). Then one transient of four decisions with the
* input (ideal, CM 0.9 V, through the isolation switches) at trip, trip - 1 mV, trip + 1 mV, trip -
* 1 mV, each set on the clock's rising edge as the DAC would be and held while the clock is high
* (62.5 ns). The decision at 187.5 ns sets the SR low, so the one at 312.5 ns must raise outp and
* the one at 437.5 ns must lower it again: each measured decision changes the SR state (a measure
* that finds no crossing voids the run).
* t_decide_ns: from the clock's fall through vdd/2 (len high) to outp crossing vdd/2, the slower of
* the two polarities; t_rise_ns and t_fall_ns are both. trip_mv is the trip point found.
* vlow: outp 2.5 ns before the decision that must raise it (at 310 ns); sr_low_ok = 1 when vlow is
* below vdd/2, that is, when the SR output was low before that decision, so that t_rise_ns times a
* real change of the SR state (row comp_sr_low_before_rise).
* Resolution and overdrives: the `set` lines at the top of the control block. The rows run 12
* halvings at a 0.05 ns step, then the four decisions at 0.02 ns, for the overdrive 1 mV alone. The
* model's benches (benches/model_bench.py) set a list of overdrives and coarser steps in their copy:
* the four decisions are run once for each overdrive of the list, each printed as a line
* "decide OD: t_rise_ns TR, t_fall_ns TF, sr_low_ok S"; the figures are those of the list's last.
.include $ROOT/spice/naksar_comparator.spice
vdd vdd 0 {vdd}
ib vdd ibias 10u
ven en 0 {vdd}
vsam sample 0 0
vlen len 0 {vdd}
vclk clk 0 pulse({vdd} 0 62.5n 0.1n 0.1n 62.4n 125n)
vcm cm 0 0.9
* the differential input: vt (the trip point, set by alter) plus the overdrive pattern vo
vt t 0 dc 0
vo o t pwl(0 0 125n 0 125.1n -1m 250n -1m 250.1n 1m 375n 1m 375.1n -1m)
ep inp cm o 0 0.5
en inn cm o 0 -0.5
x1 inp inn clk en len sample ibias outp outn vdd 0 naksar_comparator
* the logic's flip-flop inputs on the SR outputs
clp outp 0 5f
cln outn 0 5f
.save v(outp) v(vdd) v(clk)
.control
set halvings = 12
set bisect_step = 0.05n
set decide_step = 0.02n
set overdrives = ( 1m )
let lo = -20e-3
let hi = 20e-3
let k = 0
while k < $halvings
  let mid = (lo + hi)/2
  alter vt dc = mid
  tran $bisect_step 124n
  meas tran vo find v(outp) at=124n
  meas tran vs find v(vdd) at=124n
  if vo > vs/2
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let trip = (lo + hi)/2
alter vt dc = trip
set trip_v = "$&trip"
foreach od $overdrives
  alter @vo[pwl] = [ 0 0 125n 0 125.1n -$od 250n -$od 250.1n $od 375n $od 375.1n -$od ]
  tran $decide_step 500n
  let vh = v(vdd)[0]/2
  meas tran tc3 when v(clk)=vh fall=3
  meas tran tc4 when v(clk)=vh fall=4
  meas tran tr when v(outp)=vh rise=1 from=312n
  meas tran tf when v(outp)=vh fall=1 from=437n
  meas tran vlow find v(outp) at=310n
  let t_rise = (tr - tc3)*1e9
  let t_fall = (tf - tc4)*1e9
  let t_dec = t_rise
  if t_fall > t_rise
    let t_dec = t_fall
  end
  let sr_low_ok = vlow lt vh
  echo "decide $od: t_rise_ns $&t_rise, t_fall_ns $&t_fall, sr_low_ok $&sr_low_ok"
end
let trip_mv = $trip_v*1e3
echo "sr_low_ok = $&sr_low_ok"
echo "trip_mv = $&trip_mv"
echo "t_rise_ns = $&t_rise"
echo "t_fall_ns = $&t_fall"
echo "t_decide_ns = $&t_dec"
.endc
