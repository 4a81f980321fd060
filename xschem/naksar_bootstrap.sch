v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vout}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=gate}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vin}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=bb}
T {main switch, W 10 (two fingers of 5 um on one vout strip): Ron <= 89 ohm at tt and ss_cold,
<= 133 ohm at ss_hot and ff_hot (budget 300; sw_ron on the drawn switch, b39ff79); small gate:
the pedestal's spread over the input 0.20-0.30 LSB at the four corners (sw_droop). Drawn, its
own strips put 1.5 fF between vin and vout: 0.08 LSB of held charge for a 1.1 V step of the source
in hold (sw_hold_off, sw_droop). Bulk at bb (isolated p-well, see the note below)} 70 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MX L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l5 lab=vin}
C {lab_pin.sym} -20 400 0 1 {name=l6 lab=gate}
C {lab_pin.sym} 20 430 0 0 {name=l7 lab=bb}
C {lab_pin.sym} 20 400 0 0 {name=l8 lab=bb}
T {ties bb to vin while tracking; 0.42/1, weak on purpose: at the start of tracking
the well (with CB, MCB, CBK, about 1 pF) climbs to vin over some 10 ns, while the top
plate follows the boosted gate ahead of it, so bb never leads vout, whatever the source.
With MX at 1/0.15 (d08bae0) bb reached vin in about 2 ns, ahead of vout, and an ideal
source forward-biased the well by 0.51 V at tt and 0.57 V at ff_hot, 2 ns into tracking
(a scratch copy of sw_stress with its source at 1 mohm; docs/failures.md)} 70 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CB W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=bb}
C {lab_pin.sym} 500 30 0 0 {name=l10 lab=bt}
T {boot capacitor, 16 x 16 um (525 fF), about 10 x the gate-side load:
gate - vin 1.45-1.57 V while tracking (0.78-0.89 vdd; sw_ron's vgsw on the drawn switch)} 570 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MBT L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 480 400 0 1 {name=l12 lab=gate}
C {lab_pin.sym} 520 430 0 0 {name=l13 lab=bt}
C {lab_pin.sym} 520 400 0 0 {name=l14 lab=bt}
T {recharges bt to vdd in hold (gate at 0); well at bt,
off while tracking (gate = bt)} 570 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MCB L=2 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 480 800 0 1 {name=l16 lab=bb}
C {lab_pin.sym} 520 830 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 520 800 0 0 {name=l18 lab=vss}
T {load on bb, 24 x 2 um (about 0.4 pF): keeps bb near its level while the
edges kick px and the gate's charge falls into bb; with 12 x 2 um the largest
stress at ff_hot rose by 12 mV (bb 10 mV further below vss at the start of tracking)} 570 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=MBB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l19 lab=bb}
C {lab_pin.sym} 480 1200 0 1 {name=l20 lab=sbd}
C {lab_pin.sym} 520 1230 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 520 1200 0 0 {name=l22 lab=vss}
T {bb to vss in hold, from the delayed sbd: the boot domain
falls only once gate has fallen to bb; holds bb at the start of tracking} 570 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MGP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l23 lab=bt}
C {lab_pin.sym} 1080 0 0 1 {name=l24 lab=px}
C {lab_pin.sym} 1120 30 0 0 {name=l25 lab=gate}
C {lab_pin.sym} 1120 0 0 0 {name=l26 lab=bt}
T {floating inverter, gate = not px between bt and bb:
pulls gate to bt while tracking} 1170 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=MGN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l27 lab=gate}
C {lab_pin.sym} 1080 400 0 1 {name=l28 lab=px}
C {lab_pin.sym} 1120 430 0 0 {name=l29 lab=bb}
C {lab_pin.sym} 1120 400 0 0 {name=l30 lab=bb}
T {pulls gate to bb at turn-off: gate falls to vin first,
then to 0 with bb, so no pair of terminals sees vin + vdd} 1170 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=MPP L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l31 lab=bt}
C {lab_pin.sym} 1080 800 0 1 {name=l32 lab=gate}
C {lab_pin.sym} 1120 830 0 0 {name=l33 lab=px}
C {lab_pin.sym} 1120 800 0 0 {name=l34 lab=bt}
T {latch feedback px = not gate; W 1.5: px follows bt down while
the domain falls, yet MQA/MQB win at the start of tracking} 1170 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1200 0 0 {name=MPN L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 0 {name=l35 lab=px}
C {lab_pin.sym} 1080 1200 0 1 {name=l36 lab=gate}
C {lab_pin.sym} 1120 1230 0 0 {name=l37 lab=bb}
C {lab_pin.sym} 1120 1200 0 0 {name=l38 lab=bb}
T {latch feedback, 0.42/0.3: weak, so that the turn-off kick
on px wins; holds px at bb while tracking} 1170 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1600 0 0 {name=CK W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1100 1570 0 0 {name=l39 lab=sb}
C {lab_pin.sym} 1100 1630 0 0 {name=l40 lab=px}
T {kick, 6 x 6 um (about 80 fF, 3 to 4 x the px node): sb rising lifts px (turn-off),
sb falling pulls px down (start of tracking). The size sets a window of load on px: with
4 x 4 um the switch stayed on in hold once px carried 12 fF more than its devices (the wiring
of the first drawing), with 6 x 6 um it turns off and on again with up to 40 fF more at every
corner (a scratch copy of sw_hold that also reads the gate while tracking, a capacitor on px;
docs/failures.md)} 1170 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MQA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l41 lab=px}
C {lab_pin.sym} 1680 0 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1720 30 0 0 {name=l43 lab=q}
C {lab_pin.sym} 1720 0 0 0 {name=l44 lab=vss}
T {protects MQB: px reaches vin + vdd in hold transitions,
q stays near vdd then} 1770 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=MQB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 370 0 0 {name=l45 lab=q}
C {lab_pin.sym} 1680 400 0 1 {name=l46 lab=sample}
C {lab_pin.sym} 1720 430 0 0 {name=l47 lab=bb}
C {lab_pin.sym} 1720 400 0 0 {name=l48 lab=vss}
T {start of tracking: pulls px to bb (= 0, held by MBB) through MQA, beside
the kick. Gate on sample itself: at turn-off it cuts q from bb three stages
before sb rises, so the kick finds q (a few fF, nothing holding it) and no
path into bb. 0.42 um: its gate couples sample's edge into that small q
(1 um: q 38 mV over vdd at ff_hot, px 0.17 V under vss at ss_cold)} 1770 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 800 0 0 {name=MQC L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 770 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1680 800 0 1 {name=l50 lab=sx}
C {lab_pin.sym} 1720 830 0 0 {name=l51 lab=q}
C {lab_pin.sym} 1720 800 0 0 {name=l52 lab=vss}
T {lifts q to vdd - Vt at turn-off (lvt: high enough at ss_cold), so that MQA
sees at most vdd while px rides at vin + vdd (without it MQA's Vds reached
1.83 V at ss_cold); gate at 0 while tracking: no leakage into bb} 1770 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1200 0 0 {name=MQP L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1170 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1680 1200 0 1 {name=l54 lab=sy}
C {lab_pin.sym} 1720 1230 0 0 {name=l55 lab=q}
C {lab_pin.sym} 1720 1200 0 0 {name=l56 lab=vdd}
T {finishes q at vdd in hold; 0.5/0.5: little leakage into bb
while tracking at ff_hot} 1770 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1600 0 0 {name=CBK W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 0 {name=l57 lab=bb}
C {lab_pin.sym} 1700 1630 0 0 {name=l58 lab=sy}
T {kick on bb, 3 x 3 um (about 20 fF) from sy: sy falls a stage before CK lifts
px at turn-off, so bb starts lower by what the kick and the gate's charge then
add (the well's forward bias at turn-off, the largest before, falls to the level
of the start of tracking), and sy rises with the gate at the start of tracking,
giving back what the gate takes from CB, so bb stays near vss. MCQ, the
17 fF load on q that it replaces, shared the turn-off kick with px while q was
low (the race of docs/failures.md), and the kick now depends on no lift of q} 1770 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 800 0 0 {name=MI1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 770 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2880 800 0 1 {name=l62 lab=sample}
C {lab_pin.sym} 2920 830 0 0 {name=l63 lab=sx}
C {lab_pin.sym} 2920 800 0 0 {name=l64 lab=vdd}
T {input stage 1, minimum size into the MCX load: light load on sample,
and slower edges onward keep the overshoot of sb and q small} 2970 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1200 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1170 0 0 {name=l65 lab=sx}
C {lab_pin.sym} 2880 1200 0 1 {name=l66 lab=sample}
C {lab_pin.sym} 2920 1230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2920 1200 0 0 {name=l68 lab=vss}
T {input buffer, stage 1} 2970 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1600 0 0 {name=MCX L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 1570 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 2880 1600 0 1 {name=l70 lab=sx}
C {lab_pin.sym} 2920 1630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2920 1600 0 0 {name=l72 lab=vss}
T {load on sx, 2 x 1 um, with MCXP: sx is the weakest-driven node (MI1, minimum size), and the
edges of sample couple into it through MI1 and, once drawn, through the wiring (about 1 fF);
MCX holds it while high, MCXP while low. With MCX at 1 x 1 um alone the drawn cell took sx 49 mV
below vss at ff_hot as sample fell (MI1P's Vds 1.949 V against 1.95)} 2970 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1600 0 0 {name=MCXP L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1570 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 3480 1600 0 1 {name=l114 lab=sx}
C {lab_pin.sym} 3520 1630 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 3520 1600 0 0 {name=l116 lab=vdd}
T {load on sx while low, 2 x 1 um (see MCX)} 3570 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MI2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 3480 0 0 1 {name=l74 lab=sx}
C {lab_pin.sym} 3520 30 0 0 {name=l75 lab=sy}
C {lab_pin.sym} 3520 0 0 0 {name=l76 lab=vdd}
T {input stage 2 (2/1): sy = sample, buffered; drives the sb
inverter, MQB and MQP} 3570 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 400 0 0 {name=MI2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 370 0 0 {name=l77 lab=sy}
C {lab_pin.sym} 3480 400 0 1 {name=l78 lab=sx}
C {lab_pin.sym} 3520 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 3520 400 0 0 {name=l80 lab=vss}
T {input stage 2} 3570 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=MIP L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2280 0 0 1 {name=l82 lab=sy}
C {lab_pin.sym} 2320 30 0 0 {name=l83 lab=sb}
C {lab_pin.sym} 2320 0 0 0 {name=l84 lab=vdd}
T {sb = not sy; drives CK. Strong pull-up (16) holds sb
at vdd while px moves (overshoot 33 mV at ff_hot)} 2370 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=MIN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=l85 lab=sb}
C {lab_pin.sym} 2280 400 0 1 {name=l86 lab=sy}
C {lab_pin.sym} 2320 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2320 400 0 0 {name=l88 lab=vss}
T {sb pull-down} 2370 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 800 0 0 {name=MD1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 770 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2280 800 0 1 {name=l90 lab=sb}
C {lab_pin.sym} 2320 830 0 0 {name=l91 lab=sd1}
C {lab_pin.sym} 2320 800 0 0 {name=l92 lab=vdd}
T {delay stage: small inverter into a gate load} 2370 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1200 0 0 {name=MD1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 0 {name=l93 lab=sd1}
C {lab_pin.sym} 2280 1200 0 1 {name=l94 lab=sb}
C {lab_pin.sym} 2320 1230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2320 1200 0 0 {name=l96 lab=vss}
T {delay stage} 2370 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1600 0 0 {name=MDC L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1570 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 2280 1600 0 1 {name=l98 lab=sd1}
C {lab_pin.sym} 2320 1630 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2320 1600 0 0 {name=l100 lab=vss}
T {delay load, 4 x 2 um: sbd follows sb by 0.5 ns (tt),
once gate has fallen to bb} 2370 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 0 {name=MD2P L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 2880 0 0 1 {name=l102 lab=sd1}
C {lab_pin.sym} 2920 30 0 0 {name=l103 lab=sbd}
C {lab_pin.sym} 2920 0 0 0 {name=l104 lab=vdd}
T {sbd driver; strong (6/3) so that MBB's gate coupling
does not bump sbd} 2970 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 400 0 0 {name=MD2N L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 370 0 0 {name=l105 lab=sbd}
C {lab_pin.sym} 2880 400 0 1 {name=l106 lab=sd1}
C {lab_pin.sym} 2920 430 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 2920 400 0 0 {name=l108 lab=vss}
T {sbd driver} 2970 350 0 0 0.2 0.2 {}
T {isolated p-well of MS, MX, MGN, MPN at bb, in a deep n-well at vdd: their bulk is vin while
tracking and 0 in hold, and falls with their gates at turn-off, so that no gate sees more than
1.95 V to its bulk without a channel (sw_vgb_nochan). bb stays below vdd: the well's junction to
the deep n-well is never forward. The well against the n+ regions in it (vin, vout, gate, px):
at the start of tracking MX lets bb climb slower than vout, and at turn-off CBK takes bb down
before the kick and the gate's charge lift it, so that an ideal source as well as the bench's
1 kohm keeps the forward bias far below 0.3 V (rows sw_well_forward and sw_well_forward_stiff).
The two junctions of the deep n-well (to the p-well, bb to vdd; to the substrate, vdd to vss)
are no devices here: Magic extracts them as area capacitance (0.12 fF/um2 between p-well and
deep n-well, the same from the deep n-well to the substrate), which every bench of the drawn
cell simulates. The kit's diode_pw2dn puts about 0.38 fF/um2 and 0.37 fF/um of edge on that
junction; its model stalls a transient (docs/failures.md), and more capacitance on bb only
slows its moves, which lowers the forward bias and the stress (a scratch run with 50 fF more
from bb to vdd: docs/failures.md)} 570 1950 0 0 0.2 0.2 {}
C {ipin.sym} -500 0 0 0 {name=p1 lab=vin}
C {opin.sym} -500 40 0 0 {name=p2 lab=vout}
C {ipin.sym} -500 80 0 0 {name=p3 lab=sample}
C {iopin.sym} -500 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -500 160 0 0 {name=p5 lab=vss}
T {naksar_bootstrap: bootstrapped NMOS sampling switch (one per side), top-plate sampling.
Ports: vin vout sample vdd vss. sample high = track; it drives only the gates of MI1P/MI1N (0.84 um)
and MQB (0.42 um). The main switch's gate is the node "gate" (probe v(x....gate) from a level above).
Hold (sample low): bb = 0, bt = vdd (CB charged), gate = bb = 0, px = bt.
Tracking: px = bb = vin, gate = bt = vin + 0.83-0.92 vdd; MGP/MGN and MPP/MPN form a latch floating on CB.
Turn-off: sample falls and MQB cuts q from bb; sb rises three stages later and CK kicks px up: MGN pulls
gate down to bb (= vin) and the latch flips; then sbd (about 0.5 ns later) lets MBB take bb, bt and gate
down together, so no device sees vin + vdd across two of its terminals. The kick meets no path into bb
(MQB is off) and only q's own few fF beyond MQA, so it flips the latch whether or not MQC has lifted q
yet (MQC and MQP set q at vdd for MQA's sake, not for the turn-off).
Start of tracking: MQB pulls q and, through MQA, px to bb (held at 0 by MBB); CK pulls px down,
MGP raises gate, MX ties bb to vin (slowly: see MX). MS, MX, MGN, MPN sit in a p-well at bb (deep n-well
at vdd), never at vin in hold (bb = 0); the other nfets' bulk is vss; the pfets at bt sit in an n-well
tied to bt. Sizes: see the note beside each device. Stress, Ron, droop and turn-off: benches/sw_*.sp.} -500 -500 0 0 0.3 0.3 {}
