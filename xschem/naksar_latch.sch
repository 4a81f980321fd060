v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -1400 -360 0 0 {name=p2 lab=inn}
C {ipin.sym} -1400 -320 0 0 {name=p3 lab=clk}
C {ipin.sym} -1400 -280 0 0 {name=p4 lab=len}
C {opin.sym} -1400 -240 0 0 {name=p5 lab=outp}
C {opin.sym} -1400 -200 0 0 {name=p6 lab=outn}
C {iopin.sym} -1400 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -1400 -120 0 0 {name=p8 lab=vss}
T {naksar_latch: StrongARM (evaluates while ev = NOR(clk, not len) is high) with a NAND SR latch on its outputs} -1400 -480 0 0 0.3 0.3 {}
T {Layout (layout/naksar_core.tcl): every device of inp's side (MIP, MYP, MXP, MRP, MSP, the lp buffers, MS1P/N, MS2P/N) is the mirror image of its twin of inn's side about the cell's axis, wires included but for the cross wires.} -1400 -60 0 0 0.2 0.2 {}
T {Nodes: ev = evaluate (clk low and len high); lenb = not len; tl = tail; xp, xn = input pair drains;} -1400 -40 0 0 0.2 0.2 {}
T {lp, ln = latch outputs, both high in precharge; lp falls when inp > inn; sp, sn = lp, ln buffered; outp = NAND(sp, outn) rises.} -1400 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MLIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 -370 0 0 {name=l10 lab=lenb}
C {lab_pin.sym} -20 -400 0 0 {name=l11 lab=len}
C {lab_pin.sym} 20 -400 0 0 {name=l12 lab=vdd}
T {MLIP: lenb = not len} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -270 0 0 {name=MLIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -300 0 0 {name=l13 lab=lenb}
C {lab_pin.sym} 20 -240 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -20 -270 0 0 {name=l15 lab=len}
C {lab_pin.sym} 20 -270 0 0 {name=l16 lab=vss}
T {MLIN: minimum inverter} 60 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -140 0 0 {name=MG1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 20 -110 0 0 {name=l18 lab=ng}
C {lab_pin.sym} -20 -140 0 0 {name=l19 lab=clk}
C {lab_pin.sym} 20 -140 0 0 {name=l20 lab=vdd}
T {MG1P: ev = NOR(clk, lenb): evaluate only while clk is low and len is high} 60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -10 0 0 {name=MG2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -40 0 0 {name=l21 lab=ng}
C {lab_pin.sym} 20 20 0 0 {name=l22 lab=ev}
C {lab_pin.sym} -20 -10 0 0 {name=l23 lab=lenb}
C {lab_pin.sym} 20 -10 0 0 {name=l24 lab=vdd}
T {MG2P: NOR series pull-up, as MG1P} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MG1N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l25 lab=ev}
C {lab_pin.sym} 20 150 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -20 120 0 0 {name=l27 lab=clk}
C {lab_pin.sym} 20 120 0 0 {name=l28 lab=vss}
T {MG1N: NOR pull-down: clk high ends the evaluation} 60 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MG2N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l29 lab=ev}
C {lab_pin.sym} 20 280 0 0 {name=l30 lab=vss}
C {lab_pin.sym} -20 250 0 0 {name=l31 lab=lenb}
C {lab_pin.sym} 20 250 0 0 {name=l32 lab=vss}
T {MG2N: NOR pull-down: len low holds the precharge} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 380 0 0 {name=MRP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 410 0 0 {name=l34 lab=lp}
C {lab_pin.sym} -20 380 0 0 {name=l35 lab=ev}
C {lab_pin.sym} 20 380 0 0 {name=l36 lab=vdd}
T {MRP: precharge lp to vdd while ev is low} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 510 0 0 {name=MRN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 480 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 20 540 0 0 {name=l38 lab=ln}
C {lab_pin.sym} -20 510 0 0 {name=l39 lab=ev}
C {lab_pin.sym} 20 510 0 0 {name=l40 lab=vdd}
T {MRN: precharge ln} 60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MXP L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 20 670 0 0 {name=l42 lab=lp}
C {lab_pin.sym} -20 640 0 0 {name=l43 lab=ln}
C {lab_pin.sym} 20 640 0 0 {name=l44 lab=vdd}
T {MXP: cross-coupled PMOS, W L 0.6 um2: at W 1 the latch offset sigma was 5.4 mV (40-seed scratch run), over the 5 mV budget} 60 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 770 0 0 {name=MXN L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 740 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l46 lab=ln}
C {lab_pin.sym} -20 770 0 0 {name=l47 lab=lp}
C {lab_pin.sym} 20 770 0 0 {name=l48 lab=vdd}
T {MXN: as MXP} 60 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MYP L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l49 lab=lp}
C {lab_pin.sym} 20 930 0 0 {name=l50 lab=xp}
C {lab_pin.sym} -20 900 0 0 {name=l51 lab=ln}
C {lab_pin.sym} 20 900 0 0 {name=l52 lab=vss}
T {MYP: cross-coupled NMOS, W L 0.6 um2, as MXP} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1030 0 0 {name=MYN L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1000 0 0 {name=l53 lab=ln}
C {lab_pin.sym} 20 1060 0 0 {name=l54 lab=xn}
C {lab_pin.sym} -20 1030 0 0 {name=l55 lab=lp}
C {lab_pin.sym} 20 1030 0 0 {name=l56 lab=vss}
T {MYN: as MYP} 60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1160 0 0 {name=MSP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 20 1190 0 0 {name=l58 lab=xp}
C {lab_pin.sym} -20 1160 0 0 {name=l59 lab=ev}
C {lab_pin.sym} 20 1160 0 0 {name=l60 lab=vdd}
T {MSP: precharge xp: no memory of the last decision} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1290 0 0 {name=MSN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1260 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 20 1320 0 0 {name=l62 lab=xn}
C {lab_pin.sym} -20 1290 0 0 {name=l63 lab=ev}
C {lab_pin.sym} 20 1290 0 0 {name=l64 lab=vdd}
T {MSN: precharge xn} 60 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1420 0 0 {name=MIP L=0.3 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1390 0 0 {name=l65 lab=xp}
C {lab_pin.sym} 20 1450 0 0 {name=l66 lab=tl}
C {lab_pin.sym} -20 1420 0 0 {name=l67 lab=inp}
C {lab_pin.sym} 20 1420 0 0 {name=l68 lab=vss}
T {MIP: input pair, W L 2.4 um2 (>= 1.5): latch offset sigma 4.51 mV drawn and extracted (comp_parts, tt, 40 seeds, sign-off run of the issue-6 core), 3.63 mV on this schematic (another set of draws); short L and W 8 for gm at the preamp's low output CM (0.69 V at ss_hot): 10 mV decided in 1.79 ns at ss_hot drawn, 1.24 ns on the schematic (latch_decide); two fingers of 4 um, S D S, drain xp between the tail's two sources} 60 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1550 0 0 {name=MIN L=0.3 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1520 0 0 {name=l69 lab=xn}
C {lab_pin.sym} 20 1580 0 0 {name=l70 lab=tl}
C {lab_pin.sym} -20 1550 0 0 {name=l71 lab=inn}
C {lab_pin.sym} 20 1550 0 0 {name=l72 lab=vss}
T {MIN: input pair, as MIP; drawn as its mirror image about the cell's axis} 60 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=MTL L=0.15 W=2.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l73 lab=tl}
C {lab_pin.sym} 1820 -370 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1780 -400 0 0 {name=l75 lab=ev}
C {lab_pin.sym} 1820 -400 0 0 {name=l76 lab=vss}
T {MTL: clocked tail, W 5: a fast integration at the low CM; drawn as two devices of 2.5 um (mult 2), one each side of the axis with its drain inside, so that the tail node reaches MIP and MIN alike} 1860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -270 0 0 {name=MBP1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -300 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1820 -240 0 0 {name=l78 lab=lpb}
C {lab_pin.sym} 1780 -270 0 0 {name=l79 lab=lp}
C {lab_pin.sym} 1820 -270 0 0 {name=l80 lab=vdd}
T {MBP1P: lp buffer, first inverter: its load on lp is the same on both sides whatever the SR holds} 1860 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -140 0 0 {name=MBP1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -170 0 0 {name=l81 lab=lpb}
C {lab_pin.sym} 1820 -110 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1780 -140 0 0 {name=l83 lab=lp}
C {lab_pin.sym} 1820 -140 0 0 {name=l84 lab=vss}
T {MBP1N: minimum} 1860 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -10 0 0 {name=MBP2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -40 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1820 20 0 0 {name=l86 lab=sp}
C {lab_pin.sym} 1780 -10 0 0 {name=l87 lab=lpb}
C {lab_pin.sym} 1820 -10 0 0 {name=l88 lab=vdd}
T {MBP2P: second inverter: sp follows lp} 1860 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 120 0 0 {name=MBP2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 90 0 0 {name=l89 lab=sp}
C {lab_pin.sym} 1820 150 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1780 120 0 0 {name=l91 lab=lpb}
C {lab_pin.sym} 1820 120 0 0 {name=l92 lab=vss}
T {MBP2N: minimum} 1860 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=MBN1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 220 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1820 280 0 0 {name=l94 lab=lnb}
C {lab_pin.sym} 1780 250 0 0 {name=l95 lab=ln}
C {lab_pin.sym} 1820 250 0 0 {name=l96 lab=vdd}
T {MBN1P: ln buffer, as for lp} 1860 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 380 0 0 {name=MBN1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 350 0 0 {name=l97 lab=lnb}
C {lab_pin.sym} 1820 410 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1780 380 0 0 {name=l99 lab=ln}
C {lab_pin.sym} 1820 380 0 0 {name=l100 lab=vss}
T {MBN1N: minimum} 1860 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 510 0 0 {name=MBN2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 480 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1820 540 0 0 {name=l102 lab=sn}
C {lab_pin.sym} 1780 510 0 0 {name=l103 lab=lnb}
C {lab_pin.sym} 1820 510 0 0 {name=l104 lab=vdd}
T {MBN2P: as MBP2P} 1860 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 640 0 0 {name=MBN2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 610 0 0 {name=l105 lab=sn}
C {lab_pin.sym} 1820 670 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1780 640 0 0 {name=l107 lab=lnb}
C {lab_pin.sym} 1820 640 0 0 {name=l108 lab=vss}
T {MBN2N: minimum} 1860 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 770 0 0 {name=MS1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 740 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1820 800 0 0 {name=l110 lab=outp}
C {lab_pin.sym} 1780 770 0 0 {name=l111 lab=sp}
C {lab_pin.sym} 1820 770 0 0 {name=l112 lab=vdd}
T {MS1P: outp = NAND(sp, outn)} 1860 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MS2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1820 930 0 0 {name=l114 lab=outp}
C {lab_pin.sym} 1780 900 0 0 {name=l115 lab=outn}
C {lab_pin.sym} 1820 900 0 0 {name=l116 lab=vdd}
T {MS2P: NAND pull-up on outn} 1860 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1030 0 0 {name=MS1N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1000 0 0 {name=l117 lab=outp}
C {lab_pin.sym} 1820 1060 0 0 {name=l118 lab=sa}
C {lab_pin.sym} 1780 1030 0 0 {name=l119 lab=sp}
C {lab_pin.sym} 1820 1030 0 0 {name=l120 lab=vss}
T {MS1N: NAND series pull-down} 1860 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1160 0 0 {name=MS2N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1130 0 0 {name=l121 lab=sa}
C {lab_pin.sym} 1820 1190 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1780 1160 0 0 {name=l123 lab=outn}
C {lab_pin.sym} 1820 1160 0 0 {name=l124 lab=vss}
T {MS2N: NAND series pull-down} 1860 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1290 0 0 {name=MS3P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1260 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1820 1320 0 0 {name=l126 lab=outn}
C {lab_pin.sym} 1780 1290 0 0 {name=l127 lab=sn}
C {lab_pin.sym} 1820 1290 0 0 {name=l128 lab=vdd}
T {MS3P: outn = NAND(sn, outp): holds while sp = sn = 1 (precharge)} 1860 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1420 0 0 {name=MS4P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1390 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1820 1450 0 0 {name=l130 lab=outn}
C {lab_pin.sym} 1780 1420 0 0 {name=l131 lab=outp}
C {lab_pin.sym} 1820 1420 0 0 {name=l132 lab=vdd}
T {MS4P: NAND pull-up on outp} 1860 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1550 0 0 {name=MS3N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1520 0 0 {name=l133 lab=outn}
C {lab_pin.sym} 1820 1580 0 0 {name=l134 lab=sb}
C {lab_pin.sym} 1780 1550 0 0 {name=l135 lab=sn}
C {lab_pin.sym} 1820 1550 0 0 {name=l136 lab=vss}
T {MS3N: NAND series pull-down} 1860 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -400 0 0 {name=MS4N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -430 0 0 {name=l137 lab=sb}
C {lab_pin.sym} 3620 -370 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 3580 -400 0 0 {name=l139 lab=outp}
C {lab_pin.sym} 3620 -400 0 0 {name=l140 lab=vss}
T {MS4N: NAND series pull-down} 3660 -420 0 0 0.2 0.2 {}
