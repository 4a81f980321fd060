* preamp_ac: the preamp's differential gain and -3 dB bandwidth, in its place in the comparator
* (loaded by the latch, precharged as while the DAC settles; the drawn comparator extracted: both
* cells and the route between them, with their wiring), driven by ideal sources through its
* isolation switches (sample low, en high).
* Prints gain_089, bw_089_mhz, gain_099, bw_099_mhz (input CM 0.89 and 0.99 V), gain_1125 (CM 1.125 V,
* decision 1: only its sign is asked for), and cin_ff: the differential input capacitance of one
* side at CM 0.99 V (what the preamp adds to a top plate), from the input current at 100 kHz.
.include $ROOT/spice/naksar_comparator.spice
vdd vdd 0 {vdd}
ib vdd ibias 10u
ven en 0 {vdd}
vsam sample 0 0
vlen len 0 {vdd}
vclk clk 0 {vdd}
vcm cm 0 0.99
vp inp cm dc 0 ac 0.5
vn cm inn dc 0 ac 0.5
x1 inp inn clk en len sample ibias outp outn vdd 0 naksar_comparator
clp outp 0 5f
cln outn 0 5f
.control
foreach cm 0.89 0.99 1.125
  alter vcm dc = $cm
  ac dec 40 1e5 1e10
  let g = abs(v(x1.pop) - v(x1.pon))
  let gr = real(v(x1.pop) - v(x1.pon))
  meas ac g0 find g at=1e5
  meas ac gs find gr at=1e5
  let g3 = g0/sqrt(2)
  meas ac f3 when g=g3 fall=1
  let bw = f3/1e6
  let ci = -imag(i(vp))/(2*pi*1e5*0.5)*1e15
  meas ac cin find ci at=1e5
  if $cm = 0.89
    echo "gain_089 = $&gs"
    echo "bw_089_mhz = $&bw"
  end
  if $cm = 0.99
    echo "gain_099 = $&gs"
    echo "bw_099_mhz = $&bw"
    echo "cin_ff = $&cin"
  end
  if $cm = 1.125
    echo "gain_1125 = $&gs"
  end
  destroy all
end
.endc
