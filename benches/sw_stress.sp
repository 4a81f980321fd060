naksar_bootstrap stress and settling: full-scale steps both ways
* The DAC array is modelled by the kit's MIM of its 1200 units (one instance, m = mult = 1200, so
* that it follows the corner's MIM and draws the array's mismatch) and a fixed 1.30 pF beside it,
* from vout to vss: the drawn top plate at tt is 12.39 pF, 11.09 pF of MIM, 1.00 pF of the units'
* own fringe that the extraction adds to the weights and 0.30 pF besides (benches/top_plate.sp:
* carray_ff, cp_max_ff; benches/dac_cap.sp: cu_ff).
* The source resistance is the parameter rsrc, 1 kohm (the benches' source) unless a row sets it:
* sw_well_forward_stiff runs at 1 mohm (an ideal source, as a buffer in front of the IP) and
* sw_settle_source_max at 2 kohm (the largest source resistance that the IP takes).
* sample: tracking 250 ns every 500 ns from 10 ns (100 ps edges), hold in between. The source
* moves only in hold, each time in a 1 ns ramp, so that each tracking phase starts
* with the top plate at the previous input, as the bottom-plate reset leaves it:
*   0.3 V (tracking at 10 ns) -> 1.5 V (at 400 ns; tracking at 510 ns) -> 0.3 V (900; 1010)
*   -> 0.35 V (1400; 1510) -> 1.45 V (1900; 2010) -> 0.35 V (2400; 2510).
* The first three phases are the stress rule's extremes (inputs 0.3 to 1.5 V); the last two are the
* full-scale steps of 1.1 V a side whose settling is judged.
* The cell starts in its hold state (gate low, px high: the operating point of the idle latch
* is otherwise its metastable point).
* hold_step_lsb: change of the held vout while the source steps by 1.1 V in hold (1900 and 2400 ns),
* the worse of both steps, in LSB (shows that the switch turned off).
* settle_err_lsb: |vout - source| when sample starts to fall (2260 and 2760 ns), 250 ns after it
* starts to rise, in LSB of 2 mV, the worse of both steps.
* vgs/vgd/vds_max_v: the largest magnitude of any device's Vgs, Vgd, Vds over the whole run
* (gate to bulk excluded, as the stress rule says); time step at most 10 ps (the peaks move by
* less than 1 mV at 5 ps).
* vgb_nochan_max_v: the largest |Vgb| of any device, each against its own bulk (MS, MX, MGN, MPN
* the p-well at bb, the other nfets vss; the pfets MBT, MGP, MPP the n-well at bt, the other pfets
* vdd), counted only while the device has no channel at either end (design review R4: gate to
* bulk is exempt only while the channel is inverted; first-cut review C4). No channel: for an
* nfet, max(Vgs, Vgd) < vth; for a pfet, min(Vgs, Vgd) > -|vth| (ngspice gives a pfet's vth as a
* magnitude). vth is BSIM4's own threshold of that device (its op parameter vth, saved over the
* transient): it carries the device's size, corner, temperature, body bias and DIBL at each
* instant, where one fixed figure would not. So a device counts while neither end of its channel
* is inverted; weak inversion and accumulation (gate past its source the other way) are counted
* too, which is the stricter reading. The drawn cell's devices are renumbered in its extraction, so
* each device's vth comes from a replica beside the cell: a device of the same model and size whose
* gate, drain, source and bulk copy the cell's labelled nets through ideal sources (as
* benches/preamp_headroom.sp reads the preamp's tail); it carries the same bias at every instant.
* A device drawn as parallel one-finger devices (MCB 6 x 4 um, MIP 4 x 4 um, MD2P 2 x 3 um) has a
* replica of one finger, the width that the extraction simulates and the kit's model bins.
* well_fwd_max_v: the largest forward bias of the p-well at bb against the n+ regions in it (vin,
* vout, gate, px): rows sw_well_forward (1 kohm) and sw_well_forward_stiff (ideal source).
* Timing: one transient of 2.9 us at a 10 ps largest step, about a minute and a half at tt.

.param rsrc = 1k
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsrc src 0 PWL(0 0.3 400n 0.3 401n 1.5 900n 1.5 901n 0.3 1400n 0.3 1401n 0.35 1900n 0.35 1901n 1.45 2400n 1.45 2401n 0.35)
Rsrc src vin {rsrc}
Vsam sample 0 PULSE(0 {vdd} 10n 100p 100p 249.9n 500n)
X1 vin vout sample vdd vss naksar_bootstrap
xcdac vout vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1200 mult=1200
cfix vout vss 1.30p
.ic v(vout)=0.3 v(x1.gate)=0 v(x1.px)={vdd}

* Replicas for BSIM4's threshold of every device (the gate-to-bulk reading): the cell's nets
* copied by ideal sources onto r_NET, and one device of each model and size on them
Er_bb r_bb 0 x1.bb 0 1
Er_bt r_bt 0 x1.bt 0 1
Er_gate r_gate 0 x1.gate 0 1
Er_px r_px 0 x1.px 0 1
Er_q r_q 0 x1.q 0 1
Er_sb r_sb 0 x1.sb 0 1
Er_sbd r_sbd 0 x1.sbd 0 1
Er_sd1 r_sd1 0 x1.sd1 0 1
Er_sx r_sx 0 x1.sx 0 1
Er_sy r_sy 0 x1.sy 0 1
Er_vin r_vin 0 vin 0 1
Er_vout r_vout 0 vout 0 1
Er_sample r_sample 0 sample 0 1
Er_vdd r_vdd 0 vdd 0 1
Er_vss r_vss 0 vss 0 1
xr_ms r_vout r_gate r_vin r_bb sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1
xr_mx r_vin r_gate r_bb r_bb sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1
xr_mbt r_bt r_gate r_vdd r_bt sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1
xr_mcb r_vss r_bb r_vss r_vss sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1
xr_mbb r_bb r_sbd r_vss r_vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
xr_mgp r_gate r_px r_bt r_bt sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1
xr_mgn r_gate r_px r_bb r_bb sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
xr_mpp r_px r_gate r_bt r_bt sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 nf=1
xr_mpn r_px r_gate r_bb r_bb sky130_fd_pr__nfet_01v8 l=0.3 w=0.42 nf=1
xr_mqa r_px r_vdd r_q r_vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
xr_mqb r_q r_sample r_bb r_vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
xr_mqc r_vdd r_sx r_q r_vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1
xr_mqp r_q r_sy r_vdd r_vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 nf=1
xr_mi1p r_sx r_sample r_vdd r_vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1
xr_mi1n r_sx r_sample r_vss r_vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
xr_mcx r_vss r_sx r_vss r_vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1
xr_mcxp r_vdd r_sx r_vdd r_vdd sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1
xr_mi2p r_sy r_sx r_vdd r_vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1
xr_mi2n r_sy r_sx r_vss r_vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
xr_mip r_sb r_sy r_vdd r_vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1
xr_min r_sb r_sy r_vss r_vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1
xr_md1p r_sd1 r_sb r_vdd r_vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
xr_md1n r_sd1 r_sb r_vss r_vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
xr_mdc r_vss r_sd1 r_vss r_vss sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1
xr_md2p r_sbd r_sd1 r_vdd r_vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1
xr_md2n r_sbd r_sd1 r_vss r_vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1
.save v(vdd) v(vss) v(vin) v(vout) v(src) v(sample) v(x1.bb) v(x1.bt) v(x1.gate) v(x1.px) v(x1.q) v(x1.sb) v(x1.sbd) v(x1.sd1) v(x1.sx) v(x1.sy)
.save @m.xr_ms.msky130_fd_pr__nfet_01v8[vth] @m.xr_mx.msky130_fd_pr__nfet_01v8[vth] @m.xr_mbt.msky130_fd_pr__pfet_01v8[vth] @m.xr_mcb.msky130_fd_pr__nfet_01v8[vth] @m.xr_mbb.msky130_fd_pr__nfet_01v8[vth] @m.xr_mgp.msky130_fd_pr__pfet_01v8[vth] @m.xr_mgn.msky130_fd_pr__nfet_01v8[vth] @m.xr_mpp.msky130_fd_pr__pfet_01v8[vth] @m.xr_mpn.msky130_fd_pr__nfet_01v8[vth]
.save @m.xr_mqa.msky130_fd_pr__nfet_01v8[vth] @m.xr_mqb.msky130_fd_pr__nfet_01v8[vth] @m.xr_mqc.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xr_mqp.msky130_fd_pr__pfet_01v8[vth] @m.xr_mi1p.msky130_fd_pr__pfet_01v8[vth] @m.xr_mi1n.msky130_fd_pr__nfet_01v8[vth] @m.xr_mcx.msky130_fd_pr__nfet_01v8[vth] @m.xr_mcxp.msky130_fd_pr__pfet_01v8[vth] @m.xr_mi2p.msky130_fd_pr__pfet_01v8[vth] @m.xr_mi2n.msky130_fd_pr__nfet_01v8[vth]
.save @m.xr_mip.msky130_fd_pr__pfet_01v8[vth] @m.xr_min.msky130_fd_pr__nfet_01v8[vth] @m.xr_md1p.msky130_fd_pr__pfet_01v8[vth] @m.xr_md1n.msky130_fd_pr__nfet_01v8[vth] @m.xr_mdc.msky130_fd_pr__nfet_01v8[vth] @m.xr_md2p.msky130_fd_pr__pfet_01v8[vth] @m.xr_md2n.msky130_fd_pr__nfet_01v8[vth]
.tran 10p 2900n 0 10p

.control
run
* node vectors by net name, for the stress loop below
let nv_vin = v(vin)
let nv_vout = v(vout)
let nv_sample = v(sample)
let nv_vdd = v(vdd)
let nv_vss = v(vss)
let nv_bb = v(x1.bb)
let nv_bt = v(x1.bt)
let nv_gate = v(x1.gate)
let nv_px = v(x1.px)
let nv_q = v(x1.q)
let nv_sb = v(x1.sb)
let nv_sbd = v(x1.sbd)
let nv_sd1 = v(x1.sd1)
let nv_sx = v(x1.sx)
let nv_sy = v(x1.sy)
* BSIM4's threshold of each device by its name (its replica), for the gate-to-bulk loop below
let vt_ms = @m.xr_ms.msky130_fd_pr__nfet_01v8[vth]
let vt_mx = @m.xr_mx.msky130_fd_pr__nfet_01v8[vth]
let vt_mbt = @m.xr_mbt.msky130_fd_pr__pfet_01v8[vth]
let vt_mcb = @m.xr_mcb.msky130_fd_pr__nfet_01v8[vth]
let vt_mbb = @m.xr_mbb.msky130_fd_pr__nfet_01v8[vth]
let vt_mgp = @m.xr_mgp.msky130_fd_pr__pfet_01v8[vth]
let vt_mgn = @m.xr_mgn.msky130_fd_pr__nfet_01v8[vth]
let vt_mpp = @m.xr_mpp.msky130_fd_pr__pfet_01v8[vth]
let vt_mpn = @m.xr_mpn.msky130_fd_pr__nfet_01v8[vth]
let vt_mqa = @m.xr_mqa.msky130_fd_pr__nfet_01v8[vth]
let vt_mqb = @m.xr_mqb.msky130_fd_pr__nfet_01v8[vth]
let vt_mqc = @m.xr_mqc.msky130_fd_pr__nfet_01v8_lvt[vth]
let vt_mqp = @m.xr_mqp.msky130_fd_pr__pfet_01v8[vth]
let vt_mi1p = @m.xr_mi1p.msky130_fd_pr__pfet_01v8[vth]
let vt_mi1n = @m.xr_mi1n.msky130_fd_pr__nfet_01v8[vth]
let vt_mcx = @m.xr_mcx.msky130_fd_pr__nfet_01v8[vth]
let vt_mcxp = @m.xr_mcxp.msky130_fd_pr__pfet_01v8[vth]
let vt_mi2p = @m.xr_mi2p.msky130_fd_pr__pfet_01v8[vth]
let vt_mi2n = @m.xr_mi2n.msky130_fd_pr__nfet_01v8[vth]
let vt_mip = @m.xr_mip.msky130_fd_pr__pfet_01v8[vth]
let vt_min = @m.xr_min.msky130_fd_pr__nfet_01v8[vth]
let vt_md1p = @m.xr_md1p.msky130_fd_pr__pfet_01v8[vth]
let vt_md1n = @m.xr_md1n.msky130_fd_pr__nfet_01v8[vth]
let vt_mdc = @m.xr_mdc.msky130_fd_pr__nfet_01v8[vth]
let vt_md2p = @m.xr_md2p.msky130_fd_pr__pfet_01v8[vth]
let vt_md2n = @m.xr_md2n.msky130_fd_pr__nfet_01v8[vth]
meas tran e1 find v(vout) at=2260n
meas tran s1 find v(src) at=2260n
meas tran e2 find v(vout) at=2760n
meas tran s2 find v(src) at=2760n
let err1 = abs(e1 - s1) / 2m
let err2 = abs(e2 - s2) / 2m
let settle_err_lsb = err1
if err2 > err1
  let settle_err_lsb = err2
end
echo "settle_up_lsb = $&err1"
echo "settle_down_lsb = $&err2"
echo "settle_err_lsb = $&settle_err_lsb"
* hold check: vout while the source steps by 1.1 V in hold (1900 ns up, 2400 ns down)
meas tran h1a find v(vout) at=1850n
meas tran h1b find v(vout) at=2000n
meas tran h2a find v(vout) at=2350n
meas tran h2b find v(vout) at=2500n
let hold1 = abs(h1b - h1a) / 2m
let hold2 = abs(h2b - h2a) / 2m
let hold_step_lsb = hold1
if hold2 > hold1
  let hold_step_lsb = hold2
end
echo "hold_step_lsb = $&hold_step_lsb"

* Every transistor of the cell: name, gate, drain, source (as netlisted; bulk left out). The three
* MIM capacitors (CB, CK, CBK) are not transistors and are not listed.
set dn = ( MS   MX   MBT  MCB MBB MGP  MGN  MPP  MPN  MQA MQB    MQC MQP MI1P   MI1N   MCX MCXP MI2P MI2N MIP MIN MD1P MD1N MDC MD2P MD2N )
set dg = ( gate gate gate bb  sbd px   px   gate gate vdd sample sx  sy  sample sample sx  sx   sx   sx   sy  sy  sb   sb   sd1 sd1  sd1  )
set dd = ( vout vin  bt   vss bb  gate gate px   px   px  q      vdd q   sx     sx     vss vdd  sy   sy   sb  sb  sd1  sd1  vss sbd  sbd  )
set ds = ( vin  bb   vdd  vss vss bt   bb   bt   bb   q   bb     q   vdd vdd    vss    vss vdd  vdd  vss  vdd vss vdd  vss  vss vdd  vss  )
let vgs_max_v = 0
let vgd_max_v = 0
let vds_max_v = 0
let i = 0
foreach nm $dn
  let i = i + 1
  set k = "$&i"
  set g = $dg[$k]
  set d = $dd[$k]
  set s = $ds[$k]
  let a = vecmax(abs(nv_$g - nv_$s))
  let b = vecmax(abs(nv_$g - nv_$d))
  let c = vecmax(abs(nv_$d - nv_$s))
  echo "stress $nm vgs $&a vgd $&b vds $&c"
  if a > vgs_max_v
    let vgs_max_v = a
  end
  if b > vgd_max_v
    let vgd_max_v = b
  end
  if c > vds_max_v
    let vds_max_v = c
  end
end
* Gate to bulk of every device while it has no channel (see the header). Bulk and model of each
* device, in the order of dn; type 1 for an nfet (MQC is the lvt one), 3 for a pfet.
set db = ( bb   bb   bt   vss vss bt   bb   bt   bb   vss vss    vss vdd vdd    vss    vss vdd  vdd  vss  vdd vss vdd  vss  vss vdd  vss  )
set dm = ( 1    1    3    1   1   3    1    3    1    1   1      1   3   3      1      1   3    3    1    3   1   3    1    1   3    1    )
let vgb_nochan_max_v = 0
let i = 0
foreach nm $dn
  let i = i + 1
  set k = "$&i"
  set g = $dg[$k]
  set d = $dd[$k]
  set s = $ds[$k]
  set b = $db[$k]
  set m = $dm[$k]
  let vt = vt_$nm
  let gs = nv_$g - nv_$s
  let gd = nv_$g - nv_$d
  if $m = 3
    let drive = (gs + gd - abs(gs - gd)) / 2
    let nochan = (drive + abs(vt)) gt 0
  else
    let drive = (gs + gd + abs(gs - gd)) / 2
    let nochan = (drive - vt) lt 0
  end
  let a = vecmax(abs(nv_$g - nv_$b) * nochan)
  let vtlo = vecmin(vt)
  let vthi = vecmax(vt)
  echo "gate-bulk $nm no channel $&a (vth $&vtlo to $&vthi)"
  if a > vgb_nochan_max_v
    let vgb_nochan_max_v = a
  end
end
echo "vgb_nochan_max_v = $&vgb_nochan_max_v"
* The p-well at bb against the n+ regions in it (vin, vout, gate, px): its largest forward bias
let nlo1 = (nv_vin + nv_vout - abs(nv_vin - nv_vout)) / 2
let nlo2 = (nv_gate + nv_px - abs(nv_gate - nv_px)) / 2
let nlo = (nlo1 + nlo2 - abs(nlo1 - nlo2)) / 2
let well_fwd_max_v = vecmax(nv_bb - nlo)
echo "well_fwd_max_v = $&well_fwd_max_v"
echo "vgs_max_v = $&vgs_max_v"
echo "vgd_max_v = $&vgd_max_v"
echo "vds_max_v = $&vds_max_v"
.endc
.end
