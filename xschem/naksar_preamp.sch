v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -1400 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -1400 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -1400 -280 0 0 {name=p4 lab=outn}
C {iopin.sym} -1400 -240 0 0 {name=p5 lab=ibias}
C {ipin.sym} -1400 -200 0 0 {name=p6 lab=en}
C {ipin.sym} -1400 -160 0 0 {name=p7 lab=sample}
C {iopin.sym} -1400 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -1400 -80 0 0 {name=p9 lab=vss}
T {naksar_preamp: input isolation (iso, gp, gn), resistor-loaded NMOS pair, tail mirrored 2:1 from ibias} -1400 -480 0 0 0.3 0.3 {}
T {Drawn by layout/naksar_core.tcl (section naksar_preamp), and placed with the latch as naksar_comparator (section naksar_comparator): the benches that hold the comparator run on the drawn comparator's one extraction (this cell, the latch and the route between them), those of the preamp alone on this cell's; the figures in these notes are from the drawn comparator unless a note says otherwise.} -1400 -440 0 0 0.2 0.2 {}
T {Nodes: gp, gn = isolated pair gates; iso (high) / isob = isolation switches on; sh / shb = gate short on;} -1400 0 0 0 0.2 0.2 {}
T {sd = sample delayed by the RC (RDLY1-5, MCN, MCP; node rc); nt = tail gate; tail = pair sources.} -1400 20 0 0 0.2 0.2 {}
T {sample rise: iso = NOR(sample, sd) falls at once, short = AND(sample, sd) closes after the delay (break before make).} -1400 40 0 0 0.2 0.2 {}
T {sample fall: short opens at once (AND), iso closes only when sd has fallen (the RC delay).} -1400 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=MIPN L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 -370 0 0 {name=l11 lab=gp}
C {lab_pin.sym} -20 -400 0 0 {name=l12 lab=iso}
C {lab_pin.sym} 20 -400 0 0 {name=l13 lab=vss}
T {MIPN: isolation inp-gp, LVT: a standard 1.8 V NMOS or PMOS switch is near off at 0.89 V at ss_cold (DC sweep: over 1 Mohm). W 3.36: the pair's gate and its drain-to-gate coupling (times the gain, less what CN1 and CN2 take back) load gp through this switch; at 0.84 the first extracted preamp reached 29.4 MHz at ss_cold, CM 0.89 V (preamp_ac; row 30); with 3.36 and the pair as now drawn, 41.6} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -270 0 0 {name=MIPP L=0.35 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -300 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 20 -240 0 0 {name=l15 lab=gp}
C {lab_pin.sym} -20 -270 0 0 {name=l16 lab=isob}
C {lab_pin.sym} 20 -270 0 0 {name=l17 lab=vdd}
T {MIPP: isolation PMOS half, LVT, W 4.5 for the bandwidth at CM 0.99 V (preamp_ac: 34.8 MHz at ss_hot). With MIPN: Ron at most 3.9 kohm over 0.6-1.45 V at the four corners (scratch DC sweep); not larger, as its junction (1.3 um2) loads the top plate} 60 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -140 0 0 {name=MINN L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 20 -110 0 0 {name=l19 lab=gn}
C {lab_pin.sym} -20 -140 0 0 {name=l20 lab=iso}
C {lab_pin.sym} 20 -140 0 0 {name=l21 lab=vss}
T {MINN: isolation inn-gn, as MIPN} 60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -10 0 0 {name=MINP L=0.35 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -40 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 20 20 0 0 {name=l23 lab=gn}
C {lab_pin.sym} -20 -10 0 0 {name=l24 lab=isob}
C {lab_pin.sym} 20 -10 0 0 {name=l25 lab=vdd}
T {MINP: as MIPP} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=MSHN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l26 lab=gp}
C {lab_pin.sym} 20 150 0 0 {name=l27 lab=gn}
C {lab_pin.sym} -20 120 0 0 {name=l28 lab=sh}
C {lab_pin.sym} 20 120 0 0 {name=l29 lab=vss}
T {MSHN: gate short while sampling, small: it only equalises gp and gn within the 250 ns of sampling} 60 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 250 0 0 {name=MSHP L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l30 lab=gp}
C {lab_pin.sym} 20 280 0 0 {name=l31 lab=gn}
C {lab_pin.sym} -20 250 0 0 {name=l32 lab=shb}
C {lab_pin.sym} 20 250 0 0 {name=l33 lab=vdd}
T {MSHP: PMOS half of the short, LVT as the isolation switches} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 380 0 0 {name=MD1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 20 410 0 0 {name=l35 lab=s1b}
C {lab_pin.sym} -20 380 0 0 {name=l36 lab=sample}
C {lab_pin.sym} 20 380 0 0 {name=l37 lab=vdd}
T {MD1P: delay driver: inverts sample} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 510 0 0 {name=MD1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 480 0 0 {name=l38 lab=s1b}
C {lab_pin.sym} 20 540 0 0 {name=l39 lab=vss}
C {lab_pin.sym} -20 510 0 0 {name=l40 lab=sample}
C {lab_pin.sym} 20 510 0 0 {name=l41 lab=vss}
T {MD1N: minimum: drives only RDLY1-5} 60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 770 0 0 {name=MCN L=3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 740 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l46 lab=vss}
C {lab_pin.sym} -20 770 0 0 {name=l47 lab=rc}
C {lab_pin.sym} 20 770 0 0 {name=l48 lab=vss}
T {MCN: delay C to vss (MOS gate), inverted while rc is high} 60 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MCP L=3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 20 930 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l51 lab=rc}
C {lab_pin.sym} 20 900 0 0 {name=l52 lab=vdd}
T {MCP: delay C to vdd, inverted while rc is low: the pair keeps C even over the swing} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1030 0 0 {name=MD2P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1000 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 20 1060 0 0 {name=l54 lab=x2}
C {lab_pin.sym} -20 1030 0 0 {name=l55 lab=rc}
C {lab_pin.sym} 20 1030 0 0 {name=l56 lab=vdd}
T {MD2P: first stage after the RC: long L limits its crowbar current on the slow edge} 60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1160 0 0 {name=MD2N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l57 lab=x2}
C {lab_pin.sym} 20 1190 0 0 {name=l58 lab=vss}
C {lab_pin.sym} -20 1160 0 0 {name=l59 lab=rc}
C {lab_pin.sym} 20 1160 0 0 {name=l60 lab=vss}
T {MD2N: long L as MD2P} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1290 0 0 {name=MD3P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1260 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 20 1320 0 0 {name=l62 lab=sdb}
C {lab_pin.sym} -20 1290 0 0 {name=l63 lab=x2}
C {lab_pin.sym} 20 1290 0 0 {name=l64 lab=vdd}
T {MD3P: restores the edge} 60 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1420 0 0 {name=MD3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1390 0 0 {name=l65 lab=sdb}
C {lab_pin.sym} 20 1450 0 0 {name=l66 lab=vss}
C {lab_pin.sym} -20 1420 0 0 {name=l67 lab=x2}
C {lab_pin.sym} 20 1420 0 0 {name=l68 lab=vss}
T {MD3N: minimum logic inverter} 60 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1550 0 0 {name=MD4P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1520 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 20 1580 0 0 {name=l70 lab=sd}
C {lab_pin.sym} -20 1550 0 0 {name=l71 lab=sdb}
C {lab_pin.sym} 20 1550 0 0 {name=l72 lab=vdd}
T {MD4P: sd = sample delayed (four inversions)} 60 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=MD4N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l73 lab=sd}
C {lab_pin.sym} 1820 -370 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1780 -400 0 0 {name=l75 lab=sdb}
C {lab_pin.sym} 1820 -400 0 0 {name=l76 lab=vss}
T {MD4N: minimum logic inverter} 1860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -270 0 0 {name=MA1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -300 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1820 -240 0 0 {name=l78 lab=shb}
C {lab_pin.sym} 1780 -270 0 0 {name=l79 lab=sample}
C {lab_pin.sym} 1820 -270 0 0 {name=l80 lab=vdd}
T {MA1P: NAND(sample, sd) = shb} 1860 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -140 0 0 {name=MA2P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -170 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1820 -110 0 0 {name=l82 lab=shb}
C {lab_pin.sym} 1780 -140 0 0 {name=l83 lab=sd}
C {lab_pin.sym} 1820 -140 0 0 {name=l84 lab=vdd}
T {MA2P: NAND pull-up on sd} 1860 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -10 0 0 {name=MA1N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -40 0 0 {name=l85 lab=shb}
C {lab_pin.sym} 1820 20 0 0 {name=l86 lab=na}
C {lab_pin.sym} 1780 -10 0 0 {name=l87 lab=sample}
C {lab_pin.sym} 1820 -10 0 0 {name=l88 lab=vss}
T {MA1N: NAND series pull-down, 2x width for the stack} 1860 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 120 0 0 {name=MA2N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 90 0 0 {name=l89 lab=na}
C {lab_pin.sym} 1820 150 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1780 120 0 0 {name=l91 lab=sd}
C {lab_pin.sym} 1820 120 0 0 {name=l92 lab=vss}
T {MA2N: NAND series pull-down, as MA1N} 1860 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=MA3P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 220 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1820 280 0 0 {name=l94 lab=sh}
C {lab_pin.sym} 1780 250 0 0 {name=l95 lab=shb}
C {lab_pin.sym} 1820 250 0 0 {name=l96 lab=vdd}
T {MA3P: sh = AND(sample, sd): short on} 1860 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 380 0 0 {name=MA3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 350 0 0 {name=l97 lab=sh}
C {lab_pin.sym} 1820 410 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1780 380 0 0 {name=l99 lab=shb}
C {lab_pin.sym} 1820 380 0 0 {name=l100 lab=vss}
T {MA3N: minimum inverter} 1860 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 510 0 0 {name=MO1P L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 480 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1820 540 0 0 {name=l102 lab=no}
C {lab_pin.sym} 1780 510 0 0 {name=l103 lab=sample}
C {lab_pin.sym} 1820 510 0 0 {name=l104 lab=vdd}
T {MO1P: NOR(sample, sd) = iso: isolation on only when both are low} 1860 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 640 0 0 {name=MO2P L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 610 0 0 {name=l105 lab=no}
C {lab_pin.sym} 1820 670 0 0 {name=l106 lab=iso}
C {lab_pin.sym} 1780 640 0 0 {name=l107 lab=sd}
C {lab_pin.sym} 1820 640 0 0 {name=l108 lab=vdd}
T {MO2P: NOR series pull-up, 4x width for the stack} 1860 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 770 0 0 {name=MO1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 740 0 0 {name=l109 lab=iso}
C {lab_pin.sym} 1820 800 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1780 770 0 0 {name=l111 lab=sample}
C {lab_pin.sym} 1820 770 0 0 {name=l112 lab=vss}
T {MO1N: NOR pull-down on sample: iso falls at once when sample rises} 1860 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=MO2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l113 lab=iso}
C {lab_pin.sym} 1820 930 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1780 900 0 0 {name=l115 lab=sd}
C {lab_pin.sym} 1820 900 0 0 {name=l116 lab=vss}
T {MO2N: NOR pull-down on sd} 1860 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1030 0 0 {name=MO3P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1000 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1820 1060 0 0 {name=l118 lab=isob}
C {lab_pin.sym} 1780 1030 0 0 {name=l119 lab=iso}
C {lab_pin.sym} 1820 1030 0 0 {name=l120 lab=vdd}
T {MO3P: isob drives the isolation PMOS} 1860 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1160 0 0 {name=MO3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1130 0 0 {name=l121 lab=isob}
C {lab_pin.sym} 1820 1190 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1780 1160 0 0 {name=l123 lab=iso}
C {lab_pin.sym} 1820 1160 0 0 {name=l124 lab=vss}
T {MO3N: minimum inverter} 1860 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1290 0 0 {name=MEIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1260 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1820 1320 0 0 {name=l126 lab=enb}
C {lab_pin.sym} 1780 1290 0 0 {name=l127 lab=en}
C {lab_pin.sym} 1820 1290 0 0 {name=l128 lab=vdd}
T {MEIP: enb = not en} 1860 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1420 0 0 {name=MEIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1390 0 0 {name=l129 lab=enb}
C {lab_pin.sym} 1820 1450 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 1780 1420 0 0 {name=l131 lab=en}
C {lab_pin.sym} 1820 1420 0 0 {name=l132 lab=vss}
T {MEIN: minimum inverter} 1860 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1550 0 0 {name=MB L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1520 0 0 {name=l133 lab=ibias}
C {lab_pin.sym} 1820 1580 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1780 1550 0 0 {name=l135 lab=ibias}
C {lab_pin.sym} 1820 1550 0 0 {name=l136 lab=vss}
T {MB: bias diode, W/L 8, the tail's over 2.5: takes the bench 10 uA at all times, so ibias never floats (preamp_iq), and sets a tail of 25 uA (preamp_iq i_on_ua 34.0 at tt with the bias; row 40). 2 fingers of 8 um, drawn between MT's halves. W/L 10 (a 20 uA tail) until the comparator was drawn as placed: the bandwidth (docs/failures.md)} 1860 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -400 0 0 {name=MEP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -430 0 0 {name=l137 lab=ibias}
C {lab_pin.sym} 3620 -370 0 0 {name=l138 lab=nt}
C {lab_pin.sym} 3580 -400 0 0 {name=l139 lab=en}
C {lab_pin.sym} 3620 -400 0 0 {name=l140 lab=vss}
T {MEP: passes the diode gate to the tail while en is high} 3660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -270 0 0 {name=MEO L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -300 0 0 {name=l141 lab=nt}
C {lab_pin.sym} 3620 -240 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 3580 -270 0 0 {name=l143 lab=enb}
C {lab_pin.sym} 3620 -270 0 0 {name=l144 lab=vss}
T {MEO: holds the tail gate at vss while en is low: preamp branches off} 3660 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -140 0 0 {name=MT L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -170 0 0 {name=l145 lab=tail}
C {lab_pin.sym} 3620 -110 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 3580 -140 0 0 {name=l147 lab=nt}
C {lab_pin.sym} 3620 -140 0 0 {name=l148 lab=vss}
T {MT: tail, 2.5 times the diode: 25 uA; W/L 20 for a Vdsat of 81 mV (ss_cold) to 133 mV (ss_hot), so its Vds - Vdsat is 77.7 mV or more over input CM 0.85-1.0 V (preamp_headroom; W/L 5 left 15 mV at ss_cold); 4 fingers of 10 um, drawn as two halves either side of MB} 3660 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 250 0 0 {name=M1 L=1 W=36 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 220 0 0 {name=l155 lab=outn}
C {lab_pin.sym} 3620 280 0 0 {name=l156 lab=tail}
C {lab_pin.sym} 3580 250 0 0 {name=l157 lab=gp}
C {lab_pin.sym} 3620 250 0 0 {name=l158 lab=vss}
T {M1: input pair, W 36 L 1, 4 fingers of 9 um. W L = 36 um2 for the offset: the plan's 23 um2 (offset sigma 1.0 mV, Avt 3.356 mV um) left no margin; with 24 um2 the drawn cell's preamp alone had 1.13 mV sigma (comp_parts, 40 seeds, tt; row 1.05), with 36 (as 24/1.5) 0.88, and 0.97 once CN1 and CN2 were drawn; 0.74 with the pair at 36/1 in the drawn comparator (the latch alone 4.33). W/L 36 (24/1.5 until the comparator was drawn as placed, docs/failures.md): at 12.5 uA a side the pair is near weak inversion, so its gm/Id keeps the gain (15.1 at tt, 11.5 at ff_hot, preamp_ac) with only 0.72 (ff_hot) to 0.93 V (ss_hot) across the loads, and the outputs stay high enough that the pair keeps out of triode at input CM 1.125 V at ss_hot, where 24/1.5 at 25 uA gave a top plate of 663 fF (scratch run; row 650). Drawn with M2 as a cross-coupled quad of two-finger units (row 1: M1 M2, row 2: M2 M1), a dummy at each row end} 3660 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 380 0 0 {name=M2 L=1 W=36 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 350 0 0 {name=l159 lab=outp}
C {lab_pin.sym} 3620 410 0 0 {name=l160 lab=tail}
C {lab_pin.sym} 3580 380 0 0 {name=l161 lab=gn}
C {lab_pin.sym} 3620 380 0 0 {name=l162 lab=vss}
T {M2: input pair, as M1 (gn high pulls outp low)} 3660 360 0 0 0.2 0.2 {}
C {naksar_cap_mim_m3_1.sym} 3600 510 0 0 {name=CN1 model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 480 0 0 {name=l163 lab=outp}
C {lab_pin.sym} 3600 540 0 0 {name=l164 lab=gp}
T {CN1: neutralization of M1, gp to outp: outp moves against outn, so CN1 takes back the Miller current of M1's gate-drain capacitance (device and wiring, times the gain), which made the first drawn preamp's input 349 fF at tt (preamp_ac cin_ff) and a top plate's parasitic 800 fF at ss_hot, CM 1.125 V (top_plate; row 650). MIM 2.7 x 2.7 um: 16.2 fF at tt, 19.3 at the ss corners, 13.5 at ff_hot (kit model), and its drawn wiring beside it. As CN grows the top plate falls and the bandwidth with it (CN loads the outputs); sized on the extracted comparator with the pair at 36/1 and 25 uA (scratch runs): at 2.5 um a top plate of 555 fF at ff_hot, at 2.7 um 535 fF and 35.3 MHz at ss_hot. Drawn at 2.7: top_plate 535.6 fF at ff_hot (its largest corner), preamp_ac 34.0 MHz at ss_hot, CM 0.89 V, cin 149 fF at tt; the input stays capacitive at every corner (cin 75 fF at ss_cold, where the gain is highest) and the response has no peak (scratch AC run). 2.2 um until the comparator was drawn as placed. Top plate on outp: the bottom plate's edges couple to the substrate, which costs the gate a fF of top plate but an output bandwidth} 3660 490 0 0 0.2 0.2 {}
C {naksar_cap_mim_m3_1.sym} 3600 640 0 0 {name=CN2 model=cap_mim_m3_1 W=2.7 L=2.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 610 0 0 {name=l165 lab=outn}
C {lab_pin.sym} 3600 670 0 0 {name=l166 lab=gn}
T {CN2: neutralization of M2, as CN1 (gn to outn)} 3660 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5400 -400 0 0 {name=RDLY1 W=0.35 L=31.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 -430 0 0 {name=l200 lab=s1b}
C {lab_pin.sym} 5400 -370 0 0 {name=l201 lab=rd1}
C {lab_pin.sym} 5380 -400 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5400 -270 0 0 {name=RDLY2 W=0.35 L=31.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 -300 0 0 {name=l203 lab=rd1}
C {lab_pin.sym} 5400 -240 0 0 {name=l204 lab=rd2}
C {lab_pin.sym} 5380 -270 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5400 -140 0 0 {name=RDLY3 W=0.35 L=31.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 -170 0 0 {name=l206 lab=rd2}
C {lab_pin.sym} 5400 -110 0 0 {name=l207 lab=rd3}
C {lab_pin.sym} 5380 -140 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5400 -10 0 0 {name=RDLY4 W=0.35 L=31.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 -40 0 0 {name=l209 lab=rd3}
C {lab_pin.sym} 5400 20 0 0 {name=l210 lab=rd4}
C {lab_pin.sym} 5380 -10 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5400 120 0 0 {name=RDLY5 W=0.35 L=31.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 90 0 0 {name=l212 lab=rd4}
C {lab_pin.sym} 5400 150 0 0 {name=l213 lab=rc}
C {lab_pin.sym} 5380 120 0 0 {name=l214 lab=vss}
T {RDLY1-5: delay R, about 160 kohm, into MCN+MCP: a poly RC moves little over the corners: on the drawn cell iso closes 16.1 ns (ff_hot) to 21.1 ns (ss_hot) after sample falls (preamp_iso). Drawn as five series strips of 0.35 x 31.2 um, the resistance of one 160 um strip within 0.1% at tt} 5460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5400 250 0 0 {name=RLP1 W=0.69 L=16.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 220 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 5400 280 0 0 {name=l216 lab=rlp1}
C {lab_pin.sym} 5380 250 0 0 {name=l217 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5400 380 0 0 {name=RLP2 W=0.69 L=16.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 350 0 0 {name=l218 lab=rlp1}
C {lab_pin.sym} 5400 410 0 0 {name=l219 lab=rlp2}
C {lab_pin.sym} 5380 380 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5400 510 0 0 {name=RLP3 W=0.69 L=16.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 480 0 0 {name=l221 lab=rlp2}
C {lab_pin.sym} 5400 540 0 0 {name=l222 lab=rlp3}
C {lab_pin.sym} 5380 510 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5400 640 0 0 {name=RLP4 W=0.69 L=16.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 610 0 0 {name=l224 lab=rlp3}
C {lab_pin.sym} 5400 670 0 0 {name=l225 lab=rlp4}
C {lab_pin.sym} 5380 640 0 0 {name=l226 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5400 770 0 0 {name=RLP5 W=0.69 L=16.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 740 0 0 {name=l227 lab=rlp4}
C {lab_pin.sym} 5400 800 0 0 {name=l228 lab=rlp5}
C {lab_pin.sym} 5380 770 0 0 {name=l229 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5400 900 0 0 {name=RLP6 W=0.69 L=16.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 870 0 0 {name=l230 lab=rlp5}
C {lab_pin.sym} 5400 930 0 0 {name=l231 lab=rlp6}
C {lab_pin.sym} 5380 900 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5400 1030 0 0 {name=RLP7 W=0.69 L=16.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 1000 0 0 {name=l233 lab=rlp6}
C {lab_pin.sym} 5400 1060 0 0 {name=l234 lab=rlp7}
C {lab_pin.sym} 5380 1030 0 0 {name=l235 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5400 1160 0 0 {name=RLP8 W=0.69 L=16.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 1130 0 0 {name=l236 lab=rlp7}
C {lab_pin.sym} 5400 1190 0 0 {name=l237 lab=outp}
C {lab_pin.sym} 5380 1160 0 0 {name=l238 lab=vss}
T {RLP1-8: load of outp, 64.5 kohm at tt (70.3 ss_cold, 76.4 ss_hot, 59.2 ff_hot; kit model, 0.8 V across): with the tail's 12.5 uA a side, 0.72 V (ff_hot) to 0.93 V (ss_hot) across it; gain >= 11.5 at ff_hot and 34.0 MHz at ss_hot (preamp_ac); W L = 88 um2 >= 70 for <= 0.3 mV offset. Eight series strips of 0.69 x 16.0 um, drawn interleaved with RLN's, a guard ring between each P and N pair of strips, a dummy strip at each end. 88 kohm (eight strips of 22.15 um) with the 20 uA tail until the comparator was drawn as placed: the bandwidth (docs/failures.md)} 5460 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5400 1290 0 0 {name=RLN1 W=0.69 L=16.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 1260 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 5400 1320 0 0 {name=l240 lab=rln1}
C {lab_pin.sym} 5380 1290 0 0 {name=l241 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5400 1420 0 0 {name=RLN2 W=0.69 L=16.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 1390 0 0 {name=l242 lab=rln1}
C {lab_pin.sym} 5400 1450 0 0 {name=l243 lab=rln2}
C {lab_pin.sym} 5380 1420 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5400 1550 0 0 {name=RLN3 W=0.69 L=16.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 1520 0 0 {name=l245 lab=rln2}
C {lab_pin.sym} 5400 1580 0 0 {name=l246 lab=rln3}
C {lab_pin.sym} 5380 1550 0 0 {name=l247 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5400 1680 0 0 {name=RLN4 W=0.69 L=16.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 1650 0 0 {name=l248 lab=rln3}
C {lab_pin.sym} 5400 1710 0 0 {name=l249 lab=rln4}
C {lab_pin.sym} 5380 1680 0 0 {name=l250 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5400 1810 0 0 {name=RLN5 W=0.69 L=16.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 1780 0 0 {name=l251 lab=rln4}
C {lab_pin.sym} 5400 1840 0 0 {name=l252 lab=rln5}
C {lab_pin.sym} 5380 1810 0 0 {name=l253 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5400 1940 0 0 {name=RLN6 W=0.69 L=16.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 1910 0 0 {name=l254 lab=rln5}
C {lab_pin.sym} 5400 1970 0 0 {name=l255 lab=rln6}
C {lab_pin.sym} 5380 1940 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5400 2070 0 0 {name=RLN7 W=0.69 L=16.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 2040 0 0 {name=l257 lab=rln6}
C {lab_pin.sym} 5400 2100 0 0 {name=l258 lab=rln7}
C {lab_pin.sym} 5380 2070 0 0 {name=l259 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 5400 2200 0 0 {name=RLN8 W=0.69 L=16.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5400 2170 0 0 {name=l260 lab=rln7}
C {lab_pin.sym} 5400 2230 0 0 {name=l261 lab=outn}
C {lab_pin.sym} 5380 2200 0 0 {name=l262 lab=vss}
T {RLN1-8: load of outn, as RLP1-8} 5460 1270 0 0 0.2 0.2 {}
