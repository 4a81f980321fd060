* comp_parts: the comparator's offset split into its parts, on the same devices and seeds as comp_offset
* (the same circuit lines in the same order, so each seed draws the same mismatch).
* comp_offset_mv: the comparator's trip point, found as in comp_offset (it must equal comp_offset's).
* preamp_offset_mv: the differential input that zeroes the preamp's differential output (DC sweep,
*   latch precharged, 0.1 mV steps, linear interpolation: the same figures to the printed digit as at
*   0.02 mV on a tt draw, in 21 s of one ngspice thread against 93 s).
* latch_offset_mv: the latch's own trip point, the preamp's differential output (at the latch inputs)
*   with the comparator at its trip point, DC.
* gain: the preamp's differential DC gain near its zero (slope over +-1 mV), for reference.
.include $ROOT/spice/naksar_comparator.spice
vdd vdd 0 {vdd}
ib vdd ibias 10u
ven en 0 {vdd}
vsam sample 0 0
vlen len 0 {vdd}
vclk clk 0 pulse({vdd} 0 10n 0.1n 0.1n 62.4n 125n)
vcm cm 0 0.9
vd d 0 dc 0
* inp = cm + vd/2, inn = cm - vd/2, ideal, through the preamp's isolation switches (sample low)
ep inp cm d 0 0.5
en inn cm d 0 -0.5
x1 inp inn clk en len sample ibias outp outn vdd 0 naksar_comparator
* the logic's flip-flop inputs on the SR outputs
clp outp 0 5f
cln outn 0 5f
.save v(outp) v(vdd) v(x1.pop) v(x1.pon)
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
echo "comp_offset_mv = $&offset"
echo "bracket_ok = $&ok"
* the preamp alone: zero of its differential output
dc vd -10m 10m 0.1m
let vod = v(x1.pop) - v(x1.pon)
meas dc vz when vod=0 cross=1
let preoff = vz*1e3
echo "preamp_offset_mv = $&preoff"
meas dc va find vod at=-1m
meas dc vb find vod at=1m
let gain = (vb - va)/2e-3
echo "gain = $&gain"
destroy all
* the latch alone: its input at the comparator's trip point
let vtrip = offset*1e-3
alter vd dc = vtrip
op
let latoff = (v(x1.pop) - v(x1.pon))*1e3
echo "latch_offset_mv = $&latoff"
.endc
