naksar_cdac reference and pre-driver charge over typical conversions, both sides of the DAC
* Two naksar_cdac sides (P and N), the drawn side's extraction, each with 0.33 pF from its top plate
* to vss for the rest of the top plate (the switch, the comparator's input and the routes between
* the blocks; the array's own 110 fF is in its extraction).
* Sampling is another helper's block: here an ideal switch (ron 100 ohm) ties each top plate to its
* input at 0.9 V +- vd/2 while sample is high (250 ns of each 2 us conversion); then the top plates
* hold their own charge. The bit lines follow the plan's single-side switching from the balanced start
* pattern, with decisions precomputed from the ideal residue for the seven inputs
* vd = 0.0, -1.0, -0.6, -0.2, 0.2, 0.6, 1.0 V, one conversion each, one every 2 us (500 kS/s).
* q_ref_pc: charge from vref per conversion, averaged over conversions 2-7 (each counted from its
* own reset at the start of its sampling); q_vdd_pc: the same from vdd (pre-drivers and the
* reference switches' gates). i_ref_ua and i_vdd_ua: those at 500 kS/s. resid_max_mv: the largest
* end-of-conversion differential residue of the seven: at tt, where the decisions were computed, it
* checks that the pattern is a true search; other corners replay the same pattern. The bit lines are
* the output of `python3 benches/dac_charge_patterns.py 10.082 439.84`: the drawn side's unit at tt
* (dac_cap's cu_ff) and 110 fF of the array's own top plate (dac_cap's ctop_par_ff) + the 0.33 pF.
* Rows, at tt (first-cut review C5): i_ref_ua at most 6 uA and i_vdd_ua at most 5 uA, the plan's
* supply budget for the DAC reference and the DAC pre-drivers; resid_max_mv at most 1.9 mV (one LSB).
.options reltol=1e-4
vdd  vdd  0 {vdd}
vss  vss  0 0
vref vref 0 {vref}
.model swi sw vt=0.9 vh=0 ron=100 roff=1e15
vsmp smp 0 pwl(0n {vdd} 250n {vdd} 250.2n 0 2000n 0 2000.2n {vdd} 2250n {vdd} 2250.2n 0 4000n 0 4000.2n {vdd} 4250n {vdd} 4250.2n 0 6000n 0 6000.2n {vdd} 6250n {vdd} 6250.2n 0 8000n 0 8000.2n {vdd} 8250n {vdd} 8250.2n 0 10000n 0 10000.2n {vdd} 10250n {vdd} 10250.2n 0 12000n 0 12000.2n {vdd} 12250n {vdd} 12250.2n 0)
vinp inp 0 pwl(0n 0.9000 1999n 0.9000 2000n 0.4000 3999n 0.4000 4000n 0.6000 5999n 0.6000 6000n 0.8000 7999n 0.8000 8000n 1.0000 9999n 1.0000 10000n 1.2000 11999n 1.2000 12000n 1.4000 13999n 1.4000)
vinn inn 0 pwl(0n 0.9000 1999n 0.9000 2000n 1.4000 3999n 1.4000 4000n 1.2000 5999n 1.2000 6000n 1.0000 7999n 1.0000 8000n 0.8000 9999n 0.8000 10000n 0.6000 11999n 0.6000 12000n 0.4000 13999n 0.4000)
ssp inp topp smp 0 swi
ssn inn topn smp 0 swi
cwp topp vss 0.33p
cwn topn vss 0.33p
vbp0 bp0 0 pwl(0n 0 375n 0 375.2n {vdd} 2000n {vdd} 2000.2n 0 2375n 0 2375.2n {vdd} 4000n {vdd} 4000.2n 0 4375n 0 4375.2n {vdd} 6000n {vdd} 6000.2n 0 6375n 0 6375.2n {vdd} 8000n {vdd} 8000.2n 0)
vbp1 bp1 0 pwl(0n {vdd} 500n {vdd} 500.2n 0 2000n 0 2000.2n {vdd} 6500n {vdd} 6500.2n 0 8000n 0 8000.2n {vdd} 10500n {vdd} 10500.2n 0 12000n 0 12000.2n {vdd} 12500n {vdd} 12500.2n 0)
vbp2 bp2 0 pwl(0n {vdd} 625n {vdd} 625.2n 0 2000n 0 2000.2n {vdd} 4625n {vdd} 4625.2n 0 6000n 0 6000.2n {vdd} 8625n {vdd} 8625.2n 0 10000n 0 10000.2n {vdd} 12625n {vdd} 12625.2n 0)
vbp3 bp3 0 pwl(0n 0 750n 0 750.2n {vdd} 2000n {vdd} 2000.2n 0 2750n 0 2750.2n {vdd} 4000n {vdd} 4000.2n 0 4750n 0 4750.2n {vdd} 6000n {vdd} 6000.2n 0 8750n 0 8750.2n {vdd} 10000n {vdd} 10000.2n 0)
vbp4 bp4 0 pwl(0n {vdd} 875n {vdd} 875.2n 0 2000n 0 2000.2n {vdd} 4875n {vdd} 4875.2n 0 6000n 0 6000.2n {vdd} 6875n {vdd} 6875.2n 0 8000n 0 8000.2n {vdd} 12875n {vdd} 12875.2n 0)
vbp5 bp5 0 pwl(0n {vdd} 1000n {vdd} 1000.2n 0 2000n 0 2000.2n {vdd} 3000n {vdd} 3000.2n 0 4000n 0 4000.2n {vdd} 9000n {vdd} 9000.2n 0 10000n 0 10000.2n {vdd} 11000n {vdd} 11000.2n 0 12000n 0 12000.2n {vdd})
vbp6 bp6 0 pwl(0n 0 1125n 0 1125.2n {vdd} 2000n {vdd} 2000.2n 0 9125n 0 9125.2n {vdd} 10000n {vdd} 10000.2n 0 11125n 0 11125.2n {vdd} 12000n {vdd} 12000.2n 0 13125n 0 13125.2n {vdd})
vbp7 bp7 0 pwl(0n {vdd} 1250n {vdd} 1250.2n 0 2000n 0 2000.2n {vdd} 9250n {vdd} 9250.2n 0 10000n 0 10000.2n {vdd} 11250n {vdd} 11250.2n 0 12000n 0 12000.2n {vdd} 13250n {vdd} 13250.2n 0)
vbp8 bp8 0 pwl(0n 0 3375n 0 3375.2n {vdd} 4000n {vdd} 4000.2n 0 7375n 0 7375.2n {vdd} 8000n {vdd} 8000.2n 0 11375n 0 11375.2n {vdd} 12000n {vdd} 12000.2n 0)
vbp9 bp9 0 pwl(0n {vdd} 3500n {vdd} 3500.2n 0 4000n 0 4000.2n {vdd} 7500n {vdd} 7500.2n 0 8000n 0 8000.2n {vdd} 11500n {vdd} 11500.2n 0 12000n 0 12000.2n {vdd})
vbp10 bp10 0 pwl(0n {vdd} 5625n {vdd} 5625.2n 0 6000n 0 6000.2n {vdd} 9625n {vdd} 9625.2n 0 10000n 0 10000.2n {vdd} 13625n {vdd} 13625.2n 0)
vbp11 bp11 0 pwl(0n 0 7750n 0 7750.2n {vdd} 8000n {vdd} 8000.2n 0 11750n 0 11750.2n {vdd} 12000n {vdd} 12000.2n 0 13750n 0 13750.2n {vdd})
vbp12 bp12 0 pwl(0n {vdd} 3875n {vdd} 3875.2n 0 4000n 0 4000.2n {vdd} 7875n {vdd} 7875.2n 0 8000n 0 8000.2n {vdd} 11875n {vdd} 11875.2n 0 12000n 0 12000.2n {vdd})
vbp13 bp13 0 pwl(0n {vdd})
vbn0 bn0 0 pwl(0n 0 8375n 0 8375.2n {vdd} 10000n {vdd} 10000.2n 0 10375n 0 10375.2n {vdd} 12000n {vdd} 12000.2n 0 12375n 0 12375.2n {vdd})
vbn1 bn1 0 pwl(0n {vdd} 2500n {vdd} 2500.2n 0 4000n 0 4000.2n {vdd} 4500n {vdd} 4500.2n 0 6000n 0 6000.2n {vdd} 8500n {vdd} 8500.2n 0 10000n 0 10000.2n {vdd})
vbn2 bn2 0 pwl(0n {vdd} 2625n {vdd} 2625.2n 0 4000n 0 4000.2n {vdd} 6625n {vdd} 6625.2n 0 8000n 0 8000.2n {vdd} 10625n {vdd} 10625.2n 0 12000n 0 12000.2n {vdd})
vbn3 bn3 0 pwl(0n 0 6750n 0 6750.2n {vdd} 8000n {vdd} 8000.2n 0 10750n 0 10750.2n {vdd} 12000n {vdd} 12000.2n 0 12750n 0 12750.2n {vdd})
vbn4 bn4 0 pwl(0n {vdd} 2875n {vdd} 2875.2n 0 4000n 0 4000.2n {vdd} 8875n {vdd} 8875.2n 0 10000n 0 10000.2n {vdd} 10875n {vdd} 10875.2n 0 12000n 0 12000.2n {vdd})
vbn5 bn5 0 pwl(0n {vdd} 5000n {vdd} 5000.2n 0 6000n 0 6000.2n {vdd} 7000n {vdd} 7000.2n 0 8000n 0 8000.2n {vdd} 13000n {vdd} 13000.2n 0)
vbn6 bn6 0 pwl(0n 0 3125n 0 3125.2n {vdd} 4000n {vdd} 4000.2n 0 5125n 0 5125.2n {vdd} 6000n {vdd} 6000.2n 0 7125n 0 7125.2n {vdd} 8000n {vdd} 8000.2n 0)
vbn7 bn7 0 pwl(0n {vdd} 3250n {vdd} 3250.2n 0 4000n 0 4000.2n {vdd} 5250n {vdd} 5250.2n 0 6000n 0 6000.2n {vdd} 7250n {vdd} 7250.2n 0 8000n 0 8000.2n {vdd})
vbn8 bn8 0 pwl(0n 0 1375n 0 1375.2n {vdd} 2000n {vdd} 2000.2n 0 5375n 0 5375.2n {vdd} 6000n {vdd} 6000.2n 0 9375n 0 9375.2n {vdd} 10000n {vdd} 10000.2n 0 13375n 0 13375.2n {vdd})
vbn9 bn9 0 pwl(0n {vdd} 1500n {vdd} 1500.2n 0 2000n 0 2000.2n {vdd} 5500n {vdd} 5500.2n 0 6000n 0 6000.2n {vdd} 9500n {vdd} 9500.2n 0 10000n 0 10000.2n {vdd} 13500n {vdd} 13500.2n 0)
vbn10 bn10 0 pwl(0n {vdd} 1625n {vdd} 1625.2n 0 2000n 0 2000.2n {vdd} 3625n {vdd} 3625.2n 0 4000n 0 4000.2n {vdd} 7625n {vdd} 7625.2n 0 8000n 0 8000.2n {vdd} 11625n {vdd} 11625.2n 0 12000n 0 12000.2n {vdd})
vbn11 bn11 0 pwl(0n 0 1750n 0 1750.2n {vdd} 2000n {vdd} 2000.2n 0 3750n 0 3750.2n {vdd} 4000n {vdd} 4000.2n 0 5750n 0 5750.2n {vdd} 6000n {vdd} 6000.2n 0 9750n 0 9750.2n {vdd} 10000n {vdd} 10000.2n 0)
vbn12 bn12 0 pwl(0n {vdd} 1875n {vdd} 1875.2n 0 2000n 0 2000.2n {vdd} 5875n {vdd} 5875.2n 0 6000n 0 6000.2n {vdd} 9875n {vdd} 9875.2n 0 10000n 0 10000.2n {vdd} 13875n {vdd} 13875.2n 0)
vbn13 bn13 0 pwl(0n {vdd})
xp topp bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref vdd vss naksar_cdac
xn topn bn13 bn12 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vdd vss naksar_cdac
.control
save v(topp) v(topn) i(vref) i(vdd)
tran 0.2n 14000n
let qr = -integ(i(vref))
let qd = -integ(i(vdd))
meas tran qr0 find qr at=1999n
meas tran qr1 find qr at=13999n
meas tran qd0 find qd at=1999n
meas tran qd1 find qd at=13999n
let q_ref_pc = 1e12*(qr1 - qr0)/6
let q_vdd_pc = 1e12*(qd1 - qd0)/6
let i_ref_ua = q_ref_pc*1e-12*500e3*1e6
let i_vdd_ua = q_vdd_pc*1e-12*500e3*1e6
let vdiff = v(topp) - v(topn)
let resid_max_mv = 0
meas tran vdend0 find vdiff at=1998n
if abs(vdend0)*1000 gt resid_max_mv
  let resid_max_mv = abs(vdend0)*1000
end
meas tran vdend1 find vdiff at=3998n
if abs(vdend1)*1000 gt resid_max_mv
  let resid_max_mv = abs(vdend1)*1000
end
meas tran vdend2 find vdiff at=5998n
if abs(vdend2)*1000 gt resid_max_mv
  let resid_max_mv = abs(vdend2)*1000
end
meas tran vdend3 find vdiff at=7998n
if abs(vdend3)*1000 gt resid_max_mv
  let resid_max_mv = abs(vdend3)*1000
end
meas tran vdend4 find vdiff at=9998n
if abs(vdend4)*1000 gt resid_max_mv
  let resid_max_mv = abs(vdend4)*1000
end
meas tran vdend5 find vdiff at=11998n
if abs(vdend5)*1000 gt resid_max_mv
  let resid_max_mv = abs(vdend5)*1000
end
meas tran vdend6 find vdiff at=13998n
if abs(vdend6)*1000 gt resid_max_mv
  let resid_max_mv = abs(vdend6)*1000
end
echo "q_ref_pc = $&q_ref_pc"
echo "i_ref_ua = $&i_ref_ua"
echo "q_vdd_pc = $&q_vdd_pc"
echo "i_vdd_ua = $&i_vdd_ua"
echo "resid_max_mv = $&resid_max_mv"
.endc
.end
