naksar sample_order: at sample's fall, the switches off before the preamp reconnects (second review, case 1)
* The sampling network of naksar_core with its own line buffer, at Vd = -1.1, 0 and +1.1 V (pins
* 0.35 to 1.45 V) through 1 kohm a side; sample is high from 100 to 350 ns. On sample's fall the
* order must be: the sampling switch off and the preamp's gate short off, then the isolation
* switches on; else the source charges the preamp's gates before the sample is held (the gate charge
* the plan puts at 2 to 5 LSB), or the short joins the two top plates. A device counts as on while
* its gate-source voltage, against the lower of its channel terminals (the higher for a PMOS),
* exceeds 0.2 V, below any threshold of the kit's 1.8 V devices:
*   sampling switch off: v(gate) - min(vin, top) falls below 0.2 V (naksar_bootstrap's node gate);
*   short off:           both the NMOS (sh) and the PMOS (shb) of the gate short are off;
*   isolation on:        the first of the NMOS (iso) and PMOS (isob) isolation devices comes on.
* Printed, worst over the three inputs and both sides: order_switch_ns = t(isolation on) - t(switch
* off) and order_short_ns = t(isolation on) - t(short off); rows: at least 1 ns at every corner.
* Also printed: the worst switch turn-off and isolation turn-on times after sample's fall. A device
* that is off (or on) already 1 ns before sample falls counts from that instant (the preamp's gates
* float while isolated, so the short's PMOS can be off all along).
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
vhi hi 0 {vdd}
vlo lo 0 0

vvd vd 0 dc 0
bsp sp 0 v = 0.9 + v(vd)/2
bsn sn 0 v = 0.9 - v(vd)/2
rsp sp vinp 1k
rsn sn vinn 1k

* bottom plates at their start levels: the up set (k = 0, 3, 6, 8, 11) at 0 V, the down set at vref
xcore vinp vinn vref ibias clk en len sample
+ hi hi lo hi hi lo hi lo hi hi lo hi hi lo
+ hi hi lo hi hi lo hi lo hi hi lo hi hi lo
+ cmp vdd 0 naksar_core

.control
save v(vinp) v(vinn) v(xcore.top_p) v(xcore.top_n) v(xcore.xana.xsw_xswp_gate) v(xcore.xana.xsw_xswn_gate)
+ v(xcore.xana.xcmp_xpre_iso) v(xcore.xana.xcmp_xpre_isob) v(xcore.xana.xcmp_xpre_sh) v(xcore.xana.xcmp_xpre_shb)
+ v(xcore.xana.xcmp_xpre_gp) v(xcore.xana.xcmp_xpre_gn) v(xcore.sample_i)
let vdlist = vector(3)
let vdlist[0] = -1.1
let vdlist[1] = 0
let vdlist[2] = 1.1
let order_switch_ns = 1e9
let order_short_ns = 1e9
let t_switch_off_ns = 0
let t_iso_on_ns = 1e9
let k = 0
while k < 3
  alter vvd dc = vdlist[k]
  tran 0.02n 450n 300n
  * elementwise min and max of two vectors
  let lo_p = (v(vinp) + v(xcore.top_p) - abs(v(vinp) - v(xcore.top_p)))/2
  let lo_n = (v(vinn) + v(xcore.top_n) - abs(v(vinn) - v(xcore.top_n)))/2
  let ov_swp = v(xcore.xana.xsw_xswp_gate) - lo_p
  let ov_swn = v(xcore.xana.xsw_xswn_gate) - lo_n
  let gp = v(xcore.xana.xcmp_xpre_gp)
  let gn = v(xcore.xana.xcmp_xpre_gn)
  let tp = v(xcore.top_p)
  let tn = v(xcore.top_n)
  let ov_isonp = v(xcore.xana.xcmp_xpre_iso) - (tp + gp - abs(tp - gp))/2
  let ov_isopp = (tp + gp + abs(tp - gp))/2 - v(xcore.xana.xcmp_xpre_isob)
  let ov_isonn = v(xcore.xana.xcmp_xpre_iso) - (tn + gn - abs(tn - gn))/2
  let ov_isopn = (tn + gn + abs(tn - gn))/2 - v(xcore.xana.xcmp_xpre_isob)
  let ov_shn = v(xcore.xana.xcmp_xpre_sh) - (gp + gn - abs(gp - gn))/2
  let ov_shp = (gp + gn + abs(gp - gn))/2 - v(xcore.xana.xcmp_xpre_shb)
  meas tran ts when v(xcore.sample_i)=0.9 fall=1
  * a device already off (or already on) just before sample falls takes that instant, 349 ns: a
  * switch or short that was never on is off from the start, an isolation device already on
  * breaks the order and gives a negative margin
  meas tran o_swp find ov_swp at=349n
  meas tran o_swn find ov_swn at=349n
  meas tran o_shn find ov_shn at=349n
  meas tran o_shp find ov_shp at=349n
  meas tran o_inp find ov_isonp at=349n
  meas tran o_ipp find ov_isopp at=349n
  meas tran o_inn find ov_isonn at=349n
  meas tran o_ipn find ov_isopn at=349n
  let tswp = 349e-9
  let tswn = 349e-9
  let tshn = 349e-9
  let tshp = 349e-9
  let tinp = 349e-9
  let tipp = 349e-9
  let tinn = 349e-9
  let tipn = 349e-9
  if o_swp > 0.2
    meas tran tswp when ov_swp=0.2 fall=1 td=349n
  end
  if o_swn > 0.2
    meas tran tswn when ov_swn=0.2 fall=1 td=349n
  end
  if o_shn > 0.2
    meas tran tshn when ov_shn=0.2 fall=1 td=349n
  end
  if o_shp > 0.2
    meas tran tshp when ov_shp=0.2 fall=1 td=349n
  end
  if o_inp < 0.2
    meas tran tinp when ov_isonp=0.2 rise=1 td=349n
  end
  if o_ipp < 0.2
    meas tran tipp when ov_isopp=0.2 rise=1 td=349n
  end
  if o_inn < 0.2
    meas tran tinn when ov_isonn=0.2 rise=1 td=349n
  end
  if o_ipn < 0.2
    meas tran tipn when ov_isopn=0.2 rise=1 td=349n
  end
  * isolation on: the first device of each side; switch and short off: the later
  let ton_p = (tinp + tipp - abs(tinp - tipp))/2
  let ton_n = (tinn + tipn - abs(tinn - tipn))/2
  let ton = (ton_p + ton_n - abs(ton_p - ton_n))/2
  let tsw = (tswp + tswn + abs(tswp - tswn))/2
  let tsh = (tshn + tshp + abs(tshn - tshp))/2
  let m1 = (ton - tsw)*1e9
  let m2 = (ton - tsh)*1e9
  if m1 < order_switch_ns
    let order_switch_ns = m1
  end
  if m2 < order_short_ns
    let order_short_ns = m2
  end
  if (tsw - ts)*1e9 > t_switch_off_ns
    let t_switch_off_ns = (tsw - ts)*1e9
  end
  if (ton - ts)*1e9 < t_iso_on_ns
    let t_iso_on_ns = (ton - ts)*1e9
  end
  destroy
  let k = k + 1
end
echo "t_switch_off_ns = $&t_switch_off_ns"
echo "t_iso_on_ns = $&t_iso_on_ns"
echo "order_switch_ns = $&order_switch_ns"
echo "order_short_ns = $&order_short_ns"
.endc
.end
