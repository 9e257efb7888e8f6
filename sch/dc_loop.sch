v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DC-balance loop} -600 -700 0 0 0.6 0.6 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=READY}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=OUTP}
C {ipin.sym} -600 -450 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -600 -420 0 0 {name=p7 lab=PD}
C {iopin.sym} -600 -390 0 0 {name=p8 lab=PDD}
C {ipin.sym} -600 -360 0 0 {name=p9 lab=VBP_IB}
C {ipin.sym} -600 -330 0 0 {name=p10 lab=VBN_GM}
C {ipin.sym} -600 -300 0 0 {name=p11 lab=VBP_GM}
C {opin.sym} -600 -270 0 0 {name=p12 lab=VCTL}
T {Sense low-pass} -200 -650 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -200 -550 0 0 {name=RSP W=0.35 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -580 0 1 {name=l1 lab=SP1}
C {lab_pin.sym} -200 -520 0 1 {name=l2 lab=SP}
C {lab_pin.sym} -220 -550 0 0 {name=l3 lab=VSS}
T {10 kOhm in fast acquire} -140 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -550 0 0 {name=RSP2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -580 0 1 {name=ls1 lab=OUTP}
C {lab_pin.sym} 100 -520 0 1 {name=ls2 lab=SP1}
C {lab_pin.sym} 80 -550 0 0 {name=ls3 lab=VSS}
T {90 kOhm more in slow mode} 140 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -650 0 0 {name=MBP L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -650 0 0 {name=ls4 lab=FASTB}
C {lab_pin.sym} 420 -680 0 1 {name=ls5 lab=OUTP}
C {lab_pin.sym} 420 -620 0 1 {name=ls6 lab=SP1}
C {lab_pin.sym} 420 -650 0 1 {name=ls7 lab=VDD}
T {bypass of RSP2 in fast acquire} 440 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 -400 0 0 {name=RSN W=0.35 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -430 0 1 {name=l4 lab=SN1}
C {lab_pin.sym} -200 -370 0 1 {name=l5 lab=SN}
C {lab_pin.sym} -220 -400 0 0 {name=l6 lab=VSS}
T {matches RSP} -140 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -400 0 0 {name=RSN2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -430 0 1 {name=ls8 lab=OUTN}
C {lab_pin.sym} 100 -370 0 1 {name=ls9 lab=SN1}
C {lab_pin.sym} 80 -400 0 0 {name=ls10 lab=VSS}
T {matches RSP2} 140 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MBN L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=ls11 lab=FASTB}
C {lab_pin.sym} 420 -330 0 1 {name=ls12 lab=OUTN}
C {lab_pin.sym} 420 -270 0 1 {name=ls13 lab=SN1}
C {lab_pin.sym} 420 -300 0 1 {name=ls14 lab=VDD}
T {matches MBP} 440 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -550 0 0 {name=CSP W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -580 0 1 {name=l7 lab=SP}
C {lab_pin.sym} 600 -520 0 1 {name=l8 lab=VSS}
T {sense corner, 3 MHz slow and 30 MHz fast} 660 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=CSN W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 1 {name=l9 lab=SN}
C {lab_pin.sym} 600 -370 0 1 {name=l10 lab=VSS}
T {matches CSP} 660 -410 0 0 0.2 0.2 {}
T {Integrating OTA} -200 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=MTO L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -200 0 0 {name=l11 lab=VBN_GM}
C {lab_pin.sym} -180 -200 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} -180 -230 0 1 {name=l13 lab=QD}
C {lab_pin.sym} -180 -170 0 1 {name=l14 lab=VSS}
T {VBN_GM unit for the divider} -140 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=MQ L=4 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l15 lab=QD}
C {lab_pin.sym} 220 -200 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 220 -230 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 220 -170 0 1 {name=l18 lab=QD}
T {divider diode, 10 uA} 260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MQS L=4 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l19 lab=QD}
C {lab_pin.sym} 620 -200 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 620 -230 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 620 -170 0 1 {name=l22 lab=ND}
T {5 uA copy} 660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MN L=4 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l23 lab=ND}
C {lab_pin.sym} 1020 -200 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 1020 -230 0 1 {name=l25 lab=ND}
C {lab_pin.sym} 1020 -170 0 1 {name=l26 lab=VSS}
T {5 uA diode} 1060 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=MTS L=4 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -200 0 0 {name=l27 lab=ND}
C {lab_pin.sym} 1420 -200 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 1420 -230 0 1 {name=l29 lab=OTAT}
C {lab_pin.sym} 1420 -170 0 1 {name=l30 lab=VSS}
T {slow tail} 1460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -50 0 0 {name=M1 L=2 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -50 0 0 {name=l31 lab=SP}
C {lab_pin.sym} -180 -50 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} -180 -80 0 1 {name=l33 lab=D1}
C {lab_pin.sym} -180 -20 0 1 {name=l34 lab=S1}
T {slow pair. Its gates are crossed, because the output converter inverts.} -140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=M2 L=2 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -50 0 0 {name=l35 lab=SN}
C {lab_pin.sym} 620 -50 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 620 -80 0 1 {name=l37 lab=X}
C {lab_pin.sym} 620 -20 0 1 {name=l38 lab=S2}
T {matches M1} 660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 100 0 0 {name=M3 L=6 W=72 nf=1 mult=1 ad=20.88 pd=144.58 as=20.88 ps=144.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -220 100 0 0 {name=l39 lab=D1}
C {lab_pin.sym} -180 100 0 1 {name=l40 lab=S3}
C {lab_pin.sym} -180 70 0 1 {name=l41 lab=S3}
C {lab_pin.sym} -180 130 0 1 {name=l42 lab=D1}
T {slow loads. Large area, because the pair degeneration passes their mismatch to the input about four times larger.} -140 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 100 0 0 {name=M4 L=6 W=72 nf=1 mult=1 ad=20.88 pd=144.58 as=20.88 ps=144.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l43 lab=D1}
C {lab_pin.sym} 620 100 0 1 {name=l44 lab=S4}
C {lab_pin.sym} 620 70 0 1 {name=l45 lab=S4}
C {lab_pin.sym} 620 130 0 1 {name=l46 lab=X}
T {matches M3} 660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 250 0 0 {name=M6 L=1 W=192 nf=1 mult=1 ad=55.68 pd=384.58 as=55.68 ps=384.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -220 250 0 0 {name=l47 lab=X}
C {lab_pin.sym} -180 250 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} -180 220 0 1 {name=l49 lab=S6R}
C {lab_pin.sym} -180 280 0 1 {name=l50 lab=VINT}
T {second stage. L of 1 puts M6 at the current density of M3, so X rests at the level of D1.} -140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M8 L=1 W=16 nf=4 mult=1 ad=2.32 pd=9.16 as=3.48 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l51 lab=VBN_GM}
C {lab_pin.sym} 620 250 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 620 220 0 1 {name=l53 lab=VINT}
C {lab_pin.sym} 620 280 0 1 {name=l54 lab=S8}
T {VINT sink, four VBN_GM units. Keep it at this size on the bias line, because a weaker sink lets X drag VINT up through CINT in acquire.} 660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 450 0 0 {name=CINT W=53 L=53 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 420 0 1 {name=l55 lab=X}
C {lab_pin.sym} 1000 480 0 1 {name=l56 lab=CZ}
T {Miller capacitor, 5.6 pF, for a unity gain of 290 to 600 kHz} 1060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 450 0 0 {name=RZ W=1 L=36 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 420 0 1 {name=l57 lab=CZ}
C {lab_pin.sym} 1400 480 0 1 {name=l58 lab=VINT}
C {lab_pin.sym} 1380 450 0 0 {name=l59 lab=VSS}
T {zero-nulling resistor, near 1/gm of M6} 1460 440 0 0 0.2 0.2 {}
T {Acquire stage} -200 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 850 0 0 {name=MTF1 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 850 0 0 {name=l60 lab=VBN_GM}
C {lab_pin.sym} -180 850 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} -180 820 0 1 {name=l62 lab=TFD}
C {lab_pin.sym} -180 880 0 1 {name=l63 lab=VSS}
T {acquire tail, two VBN_GM units. The tail is switched in series, so VBN_GM sees no switching charge.} -140 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 850 0 0 {name=MTF2 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 850 0 0 {name=l64 lab=VBN_GM}
C {lab_pin.sym} 220 850 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 220 820 0 1 {name=l66 lab=TFD}
C {lab_pin.sym} 220 880 0 1 {name=l67 lab=VSS}
T {VBN_GM unit} 260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 850 0 0 {name=MTFS L=0.15 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 850 0 0 {name=l84 lab=FASTD}
C {lab_pin.sym} 2220 850 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 2220 820 0 1 {name=l86 lab=OTATF}
C {lab_pin.sym} 2220 880 0 1 {name=l87 lab=TFD}
T {tail switch. It is driven one inverter after MXF, so the stage leaves X before its current stops.} 2260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M1F L=2 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 700 0 0 {name=l88 lab=SP}
C {lab_pin.sym} 220 700 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 220 670 0 1 {name=l90 lab=D1F}
C {lab_pin.sym} 220 730 0 1 {name=l91 lab=SF1}
T {acquire pair} 260 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M2F L=2 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 700 0 0 {name=l92 lab=SN}
C {lab_pin.sym} 620 700 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 620 670 0 1 {name=l94 lab=XF}
C {lab_pin.sym} 620 730 0 1 {name=l95 lab=SF2}
T {matches M1F} 660 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 550 0 0 {name=RF1 W=1 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 520 0 1 {name=l96 lab=SF1}
C {lab_pin.sym} 200 580 0 1 {name=l97 lab=OTATF}
C {lab_pin.sym} 180 550 0 0 {name=l98 lab=VSS}
T {22.6 kOhm degeneration} 260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 550 0 0 {name=RF2 W=1 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 520 0 1 {name=l99 lab=SF2}
C {lab_pin.sym} 600 580 0 1 {name=l100 lab=OTATF}
C {lab_pin.sym} 580 550 0 0 {name=l101 lab=VSS}
T {matches RF1} 660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 700 0 0 {name=M3F L=2 W=96 nf=1 mult=1 ad=27.84 pd=192.58 as=27.84 ps=192.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 700 0 0 {name=l102 lab=D1F}
C {lab_pin.sym} 1020 700 0 1 {name=l103 lab=S3F}
C {lab_pin.sym} 1020 670 0 1 {name=l104 lab=S3F}
C {lab_pin.sym} 1020 730 0 1 {name=l105 lab=D1F}
T {acquire loads. Their source resistors cut the gm that turns load mismatch into handover offset.} 1060 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 700 0 0 {name=M4F L=2 W=96 nf=1 mult=1 ad=27.84 pd=192.58 as=27.84 ps=192.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 700 0 0 {name=l106 lab=D1F}
C {lab_pin.sym} 1420 700 0 1 {name=l107 lab=S4F}
C {lab_pin.sym} 1420 670 0 1 {name=l108 lab=S4F}
C {lab_pin.sym} 1420 730 0 1 {name=l109 lab=XF}
T {matches M3F} 1460 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -450 0 0 {name=MXF L=0.35 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 -450 0 0 {name=l110 lab=FASTB}
C {lab_pin.sym} 3020 -450 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 3020 -480 0 1 {name=l112 lab=X}
C {lab_pin.sym} 3020 -420 0 1 {name=l113 lab=XF}
T {X switch. It opens before the acquire tail stops, because the lagging M4F mirror would dump about 1 pC on X.} 3060 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -450 0 0 {name=MXFN L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 -450 0 0 {name=l114 lab=FAST}
C {lab_pin.sym} 3420 -450 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 3420 -480 0 1 {name=l116 lab=X}
C {lab_pin.sym} 3420 -420 0 1 {name=l117 lab=XF}
T {X switch, n half} 3460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MH6 L=0.15 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l118 lab=RST}
C {lab_pin.sym} 1420 200 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1420 170 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 1420 230 0 1 {name=l121 lab=S6}
T {M6 header. Standard threshold, because the wide lvt M6 leaks about 0.1 uA at ff_hot.} 1460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MRST L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l122 lab=RST}
C {lab_pin.sym} 1820 200 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1820 170 0 1 {name=l124 lab=VCTL}
C {lab_pin.sym} 1820 230 0 1 {name=l125 lab=VREF}
T {VCTL to VREF in reset} 1860 190 0 0 0.2 0.2 {}
T {Acquire timer} 1800 350 0 0 0.3 0.3 {}
T {Logic at L of 0.5 against leakage} 1800 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 450 0 0 {name=MNA1 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 450 0 0 {name=l126 lab=EN}
C {lab_pin.sym} 1820 450 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 1820 420 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 1820 480 0 1 {name=l129 lab=RST}
T {NAND of EN and delayed READY} 1860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 450 0 0 {name=MNA2 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 450 0 0 {name=l130 lab=READYD}
C {lab_pin.sym} 2220 450 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 2220 420 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 2220 480 0 1 {name=l133 lab=RST}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MNA3 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 600 0 0 {name=l134 lab=EN}
C {lab_pin.sym} 1820 600 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1820 570 0 1 {name=l136 lab=RST}
C {lab_pin.sym} 1820 630 0 1 {name=l137 lab=NAX}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=MNA4 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 600 0 0 {name=l138 lab=READYD}
C {lab_pin.sym} 2220 600 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 2220 570 0 1 {name=l140 lab=NAX}
C {lab_pin.sym} 2220 630 0 1 {name=l141 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 450 0 0 {name=MIR1 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 450 0 0 {name=l142 lab=RST}
C {lab_pin.sym} 2620 450 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 2620 420 0 1 {name=l144 lab=VDD}
C {lab_pin.sym} 2620 480 0 1 {name=l145 lab=RUN}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=MIR2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 600 0 0 {name=l146 lab=RST}
C {lab_pin.sym} 2620 600 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 2620 570 0 1 {name=l148 lab=RUN}
C {lab_pin.sym} 2620 630 0 1 {name=l149 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 800 0 0 {name=RT W=0.35 L=640 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 770 0 1 {name=l150 lab=RUN}
C {lab_pin.sym} 1800 830 0 1 {name=l151 lab=DLY}
C {lab_pin.sym} 1780 800 0 0 {name=l152 lab=VSS}
T {acquire time, about 0.8 us. A shorter acquire hands the pattern wander to the slow loop sooner, which leaves it more time.} 1860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 800 0 0 {name=CT W=31 L=31 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2200 770 0 1 {name=l153 lab=DLY}
C {lab_pin.sym} 2200 830 0 1 {name=l154 lab=VSS}
T {timer capacitor} 2260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MNO1 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1000 0 0 {name=l155 lab=RST}
C {lab_pin.sym} 1820 1000 0 1 {name=l156 lab=VDD}
C {lab_pin.sym} 1820 970 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 1820 1030 0 1 {name=l158 lab=NOX}
T {NOR of RST and DLY} 1860 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1150 0 0 {name=MNO2 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1150 0 0 {name=l159 lab=DLY}
C {lab_pin.sym} 1820 1150 0 1 {name=l160 lab=VDD}
C {lab_pin.sym} 1820 1120 0 1 {name=l161 lab=NOX}
C {lab_pin.sym} 1820 1180 0 1 {name=l162 lab=FAST}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1000 0 0 {name=MNO3 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1000 0 0 {name=l163 lab=RST}
C {lab_pin.sym} 2220 1000 0 1 {name=l164 lab=VSS}
C {lab_pin.sym} 2220 970 0 1 {name=l165 lab=FAST}
C {lab_pin.sym} 2220 1030 0 1 {name=l166 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1150 0 0 {name=MNO4 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1150 0 0 {name=l167 lab=DLY}
C {lab_pin.sym} 2220 1150 0 1 {name=l168 lab=VSS}
C {lab_pin.sym} 2220 1120 0 1 {name=l169 lab=FAST}
C {lab_pin.sym} 2220 1180 0 1 {name=l170 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1000 0 0 {name=MIF1 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 1000 0 0 {name=l171 lab=FAST}
C {lab_pin.sym} 2620 1000 0 1 {name=l172 lab=VDD}
C {lab_pin.sym} 2620 970 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 2620 1030 0 1 {name=l174 lab=FASTB}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1150 0 0 {name=MIF2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 1150 0 0 {name=l175 lab=FAST}
C {lab_pin.sym} 2620 1150 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 2620 1120 0 1 {name=l177 lab=FASTB}
C {lab_pin.sym} 2620 1180 0 1 {name=l178 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1000 0 0 {name=MID1 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 1000 0 0 {name=l179 lab=FASTB}
C {lab_pin.sym} 3020 1000 0 1 {name=l180 lab=VDD}
C {lab_pin.sym} 3020 970 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 3020 1030 0 1 {name=l182 lab=FASTD}
T {tail switch delay} 3060 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1150 0 0 {name=MID2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 1150 0 0 {name=l183 lab=FASTB}
C {lab_pin.sym} 3020 1150 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} 3020 1120 0 1 {name=l185 lab=FASTD}
C {lab_pin.sym} 3020 1180 0 1 {name=l186 lab=VSS}
T {Steering pair} -200 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 1300 0 0 {name=MT1 L=2 W=24 nf=1 mult=1 ad=6.96 pd=48.58 as=6.96 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 1300 0 0 {name=l187 lab=VBP_IB}
C {lab_pin.sym} -180 1300 0 1 {name=l188 lab=VDD}
C {lab_pin.sym} -180 1270 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} -180 1330 0 1 {name=l190 lab=STAIL}
T {steering tail, three VBP_IB units} -140 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=MT2 L=2 W=24 nf=1 mult=1 ad=6.96 pd=48.58 as=6.96 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1300 0 0 {name=l191 lab=VBP_IB}
C {lab_pin.sym} 220 1300 0 1 {name=l192 lab=VDD}
C {lab_pin.sym} 220 1270 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 220 1330 0 1 {name=l194 lab=STAIL}
T {VBP_IB unit} 260 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=MT3 L=2 W=24 nf=1 mult=1 ad=6.96 pd=48.58 as=6.96 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1300 0 0 {name=l195 lab=VBP_IB}
C {lab_pin.sym} 620 1300 0 1 {name=l196 lab=VDD}
C {lab_pin.sym} 620 1270 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 620 1330 0 1 {name=l198 lab=STAIL}
T {VBP_IB unit} 660 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 1400 0 0 {name=RSA1 W=1 L=23.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 1370 0 1 {name=lRSA1_p lab=STAIL}
C {lab_pin.sym} -200 1430 0 1 {name=lRSA1_m lab=SA1}
C {lab_pin.sym} -220 1400 0 0 {name=lRSA1_b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 1500 0 0 {name=MSA1 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -220 1500 0 0 {name=lMSA1_g lab=VCTL}
C {lab_pin.sym} -180 1500 0 1 {name=lMSA1_b lab=STAIL}
C {lab_pin.sym} -180 1470 0 1 {name=lMSA1_s lab=SA1}
C {lab_pin.sym} -180 1530 0 1 {name=lMSA1_d lab=PD}
C {sky130_fd_pr/res_high_po.sym} 200 1400 0 0 {name=RSA2 W=1 L=23.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1370 0 1 {name=lRSA2_p lab=STAIL}
C {lab_pin.sym} 200 1430 0 1 {name=lRSA2_m lab=SA2}
C {lab_pin.sym} 180 1400 0 0 {name=lRSA2_b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1500 0 0 {name=MSA2 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 1500 0 0 {name=lMSA2_g lab=VCTL}
C {lab_pin.sym} 220 1500 0 1 {name=lMSA2_b lab=STAIL}
C {lab_pin.sym} 220 1470 0 1 {name=lMSA2_s lab=SA2}
C {lab_pin.sym} 220 1530 0 1 {name=lMSA2_d lab=PD}
C {sky130_fd_pr/res_high_po.sym} 600 1400 0 0 {name=RSA3 W=1 L=23.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1370 0 1 {name=lRSA3_p lab=STAIL}
C {lab_pin.sym} 600 1430 0 1 {name=lRSA3_m lab=SA3}
C {lab_pin.sym} 580 1400 0 0 {name=lRSA3_b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1500 0 0 {name=MSA3 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 1500 0 0 {name=lMSA3_g lab=VCTL}
C {lab_pin.sym} 620 1500 0 1 {name=lMSA3_b lab=STAIL}
C {lab_pin.sym} 620 1470 0 1 {name=lMSA3_s lab=SA3}
C {lab_pin.sym} 620 1530 0 1 {name=lMSA3_d lab=PD}
C {sky130_fd_pr/res_high_po.sym} 1000 1400 0 0 {name=RSB1 W=1 L=23.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1370 0 1 {name=lRSB1_p lab=STAIL}
C {lab_pin.sym} 1000 1430 0 1 {name=lRSB1_m lab=SB1}
C {lab_pin.sym} 980 1400 0 0 {name=lRSB1_b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1500 0 0 {name=MSB1 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 1500 0 0 {name=lMSB1_g lab=VREF}
C {lab_pin.sym} 1020 1500 0 1 {name=lMSB1_b lab=STAIL}
C {lab_pin.sym} 1020 1470 0 1 {name=lMSB1_s lab=SB1}
C {lab_pin.sym} 1020 1530 0 1 {name=lMSB1_d lab=PDD}
C {sky130_fd_pr/res_high_po.sym} 1400 1400 0 0 {name=RSB2 W=1 L=23.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1370 0 1 {name=lRSB2_p lab=STAIL}
C {lab_pin.sym} 1400 1430 0 1 {name=lRSB2_m lab=SB2}
C {lab_pin.sym} 1380 1400 0 0 {name=lRSB2_b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1500 0 0 {name=MSB2 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 1500 0 0 {name=lMSB2_g lab=VREF}
C {lab_pin.sym} 1420 1500 0 1 {name=lMSB2_b lab=STAIL}
C {lab_pin.sym} 1420 1470 0 1 {name=lMSB2_s lab=SB2}
C {lab_pin.sym} 1420 1530 0 1 {name=lMSB2_d lab=PDD}
C {sky130_fd_pr/res_high_po.sym} 1800 1400 0 0 {name=RSB3 W=1 L=23.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1370 0 1 {name=lRSB3_p lab=STAIL}
C {lab_pin.sym} 1800 1430 0 1 {name=lRSB3_m lab=SB3}
C {lab_pin.sym} 1780 1400 0 0 {name=lRSB3_b lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1500 0 0 {name=MSB3 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1500 0 0 {name=lMSB3_g lab=VREF}
C {lab_pin.sym} 1820 1500 0 1 {name=lMSB3_b lab=STAIL}
C {lab_pin.sym} 1820 1470 0 1 {name=lMSB3_s lab=SB3}
C {lab_pin.sym} 1820 1530 0 1 {name=lMSB3_d lab=PDD}
T {steering unit, 4/1 with 7.5 kOhm. Each side is three separate units, so each draws its own mismatch and a replica can copy one.} -140 1540 0 0 0.2 0.2 {}
T {matches MSA1. All units sit in one well on STAIL, so the supply moves no threshold.} 1060 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 1600 0 0 {name=MRF L=1 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -220 1600 0 0 {name=l207 lab=VB}
C {lab_pin.sym} -180 1600 0 1 {name=l208 lab=VDD}
C {lab_pin.sym} -180 1570 0 1 {name=l209 lab=SR}
C {lab_pin.sym} -180 1630 0 1 {name=l210 lab=VREF}
T {reference converter, matches MCV} -140 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1600 0 0 {name=RREF W=1 L=50.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1570 0 1 {name=l211 lab=VREF}
C {lab_pin.sym} 600 1630 0 1 {name=l212 lab=VSS}
C {lab_pin.sym} 580 1600 0 0 {name=l213 lab=VSS}
T {16 kOhm, matches RCTL} 660 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1600 0 0 {name=RSR W=1 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1570 0 1 {name=lRSR_p lab=VDD}
C {lab_pin.sym} 1000 1630 0 1 {name=lRSR_m lab=SR}
C {lab_pin.sym} 980 1600 0 0 {name=lRSR_b lab=VSS}
T {matches RSC} 1060 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1600 0 0 {name=CFR W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 1570 0 1 {name=lCFR_p lab=VREF}
C {lab_pin.sym} 1400 1630 0 1 {name=lCFR_m lab=VSS}
T {matches CFC} 1460 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1450 0 0 {name=CST W=45 L=45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 1420 0 1 {name=lCST_p lab=STAIL}
C {lab_pin.sym} 1800 1480 0 1 {name=lCST_m lab=VSS}
T {tail capacitor, 4 pF. It takes the supply-driven tail current at high frequency, which the pair would split unevenly under light.} 1860 1440 0 0 0.2 0.2 {}
T {Output converter} -200 1800 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -200 1900 0 0 {name=RSC W=1 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 1870 0 1 {name=lRSC_p lab=VDD}
C {lab_pin.sym} -200 1930 0 1 {name=lRSC_m lab=SC}
C {lab_pin.sym} -220 1900 0 0 {name=lRSC_b lab=VSS}
T {10 kOhm degeneration} -140 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1900 0 0 {name=MCV L=1 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 1900 0 0 {name=lMCV_g lab=VINT}
C {lab_pin.sym} 220 1900 0 1 {name=lMCV_b lab=VDD}
C {lab_pin.sym} 220 1870 0 1 {name=lMCV_s lab=SC}
C {lab_pin.sym} 220 1930 0 1 {name=lMCV_d lab=VCTL}
T {converter, weak inversion} 260 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1900 0 0 {name=RCTL W=1 L=50.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1870 0 1 {name=lRCTL_p lab=VCTL}
C {lab_pin.sym} 600 1930 0 1 {name=lRCTL_m lab=VSS}
C {lab_pin.sym} 580 1900 0 0 {name=lRCTL_b lab=VSS}
T {16 kOhm, matches RREF. Both steering gates see the same impedance to VSS, so supply ripple stays common mode.} 660 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1900 0 0 {name=CFC W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 1870 0 1 {name=lCFC_p lab=VCTL}
C {lab_pin.sym} 1000 1930 0 1 {name=lCFC_m lab=VSS}
T {gate filter, 2 pF} 1060 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1900 0 0 {name=CVD W=29 L=29 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 1870 0 1 {name=lCVD_p lab=VINT}
C {lab_pin.sym} 1400 1930 0 1 {name=lCVD_m lab=VDD}
T {VINT held to VDD, 1.7 pF, bottom plate on VDD} 1460 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 2100 0 0 {name=RSD W=1 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 2070 0 1 {name=lRSD_p lab=VDD}
C {lab_pin.sym} -200 2130 0 1 {name=lRSD_m lab=SDD}
C {lab_pin.sym} -220 2100 0 0 {name=lRSD_b lab=VSS}
T {matches RSC} -140 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2100 0 0 {name=MD L=1 W=40 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 2100 0 0 {name=lMD_g lab=VB}
C {lab_pin.sym} 220 2100 0 1 {name=lMD_b lab=VDD}
C {lab_pin.sym} 220 2070 0 1 {name=lMD_s lab=SDD}
C {lab_pin.sym} 220 2130 0 1 {name=lMD_d lab=VB}
T {replica of MCV at 20 uA, reset level of VINT} 260 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=MBS1 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2100 0 0 {name=lMBS1_g lab=VBN_GM}
C {lab_pin.sym} 620 2100 0 1 {name=lMBS1_b lab=VSS}
C {lab_pin.sym} 620 2070 0 1 {name=lMBS1_d lab=VBC}
C {lab_pin.sym} 620 2130 0 1 {name=lMBS1_s lab=VSS}
T {VBN_GM unit} 660 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2100 0 0 {name=MBS2 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2100 0 0 {name=lMBS2_g lab=VBN_GM}
C {lab_pin.sym} 1020 2100 0 1 {name=lMBS2_b lab=VSS}
C {lab_pin.sym} 1020 2070 0 1 {name=lMBS2_d lab=VBC}
C {lab_pin.sym} 1020 2130 0 1 {name=lMBS2_s lab=VSS}
T {VBN_GM unit} 1060 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2100 0 0 {name=MRV L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2100 0 0 {name=lMRV_g lab=RUN}
C {lab_pin.sym} 1420 2100 0 1 {name=lMRV_b lab=VDD}
C {lab_pin.sym} 1420 2070 0 1 {name=lMRV_s lab=VB}
C {lab_pin.sym} 1420 2130 0 1 {name=lMRV_d lab=VINT}
T {reset pass gate, p half} 1460 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2100 0 0 {name=MS8 L=0.15 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2100 0 0 {name=lMS8_g lab=RUN}
C {lab_pin.sym} 1820 2100 0 1 {name=lMS8_b lab=VSS}
C {lab_pin.sym} 1820 2070 0 1 {name=lMS8_d lab=S8}
C {lab_pin.sym} 1820 2130 0 1 {name=lMS8_s lab=VSS}
T {M8 off in reset} 1860 2090 0 0 0.2 0.2 {}
T {Release delay} 3400 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3400 450 0 0 {name=RDL W=0.35 L=410 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3400 420 0 1 {name=lRDL_p lab=READY}
C {lab_pin.sym} 3400 480 0 1 {name=lRDL_m lab=RDLY}
C {lab_pin.sym} 3380 450 0 0 {name=lRDL_b lab=VSS}
T {Holds the reset about 0.3 us past READY, so VB has settled and VINT sits on it when the loop runs.} 3460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 450 0 0 {name=CDL W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3800 420 0 1 {name=lCDL_p lab=RDLY}
C {lab_pin.sym} 3800 480 0 1 {name=lCDL_m lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 600 0 0 {name=MDL1 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 600 0 0 {name=lMDL1_g lab=RDLY}
C {lab_pin.sym} 3420 600 0 1 {name=lMDL1_b lab=VDD}
C {lab_pin.sym} 3420 570 0 1 {name=lMDL1_s lab=VDD}
C {lab_pin.sym} 3420 630 0 1 {name=lMDL1_d lab=READYN}
C {sky130_fd_pr/nfet_01v8.sym} 3400 750 0 0 {name=MDL2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 750 0 0 {name=lMDL2_g lab=RDLY}
C {lab_pin.sym} 3420 750 0 1 {name=lMDL2_b lab=VSS}
C {lab_pin.sym} 3420 720 0 1 {name=lMDL2_d lab=READYN}
C {lab_pin.sym} 3420 780 0 1 {name=lMDL2_s lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3800 600 0 0 {name=MDL3 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3780 600 0 0 {name=lMDL3_g lab=READYN}
C {lab_pin.sym} 3820 600 0 1 {name=lMDL3_b lab=VDD}
C {lab_pin.sym} 3820 570 0 1 {name=lMDL3_s lab=VDD}
C {lab_pin.sym} 3820 630 0 1 {name=lMDL3_d lab=READYD}
C {sky130_fd_pr/nfet_01v8.sym} 3800 750 0 0 {name=MDL4 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3780 750 0 0 {name=lMDL4_g lab=READYN}
C {lab_pin.sym} 3820 750 0 1 {name=lMDL4_b lab=VSS}
C {lab_pin.sym} 3820 720 0 1 {name=lMDL4_d lab=READYD}
C {lab_pin.sym} 3820 780 0 1 {name=lMDL4_s lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2300 0 0 {name=MBC L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 2300 0 0 {name=lMBC_g lab=VBCG}
C {lab_pin.sym} 620 2300 0 1 {name=lMBC_b lab=VSS}
C {lab_pin.sym} 620 2270 0 1 {name=lMBC_d lab=VB}
C {lab_pin.sym} 620 2330 0 1 {name=lMBC_s lab=VBC}
T {replica cascode. With CVB it holds VB to VDD, so VBN_GM ripple reaches VREF less. Its gate has its own line, because on VBN_GM it left MBS1 and MBS2 short of V_DSAT at the hot corners.} 660 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2500 0 0 {name=MBCS L=1 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2500 0 0 {name=lMBCS_g lab=VBP_GM}
C {lab_pin.sym} 620 2500 0 1 {name=lMBCS_b lab=VDD}
C {lab_pin.sym} 620 2470 0 1 {name=lMBCS_s lab=VDD}
C {lab_pin.sym} 620 2530 0 1 {name=lMBCS_d lab=VBCG}
T {VBP_GM unit} 660 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2500 0 0 {name=MBCD L=1 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2500 0 0 {name=lMBCD_g lab=VBCG}
C {lab_pin.sym} 1020 2500 0 1 {name=lMBCD_b lab=VSS}
C {lab_pin.sym} 1020 2470 0 1 {name=lMBCD_d lab=VBCG}
C {lab_pin.sym} 1020 2530 0 1 {name=lMBCD_s lab=VSS}
T {cascode gate, 1/1 on one VBP_GM unit. At four times the sinks' current density it sets VBCG 0.15 to 0.20 V above VBN_GM, so MBS1 and MBS2 keep 0.12 to 0.14 V beyond V_DSAT at every corner.} 1060 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2300 0 0 {name=CVB W=29 L=29 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 2270 0 1 {name=lCVB_p lab=VB}
C {lab_pin.sym} 1000 2330 0 1 {name=lCVB_m lab=VDD}
T {matches CVD} 1060 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 2300 0 0 {name=MRVN L=0.9 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1380 2300 0 0 {name=lMRVN_g lab=RST}
C {lab_pin.sym} 1420 2300 0 1 {name=lMRVN_b lab=VSS}
C {lab_pin.sym} 1420 2270 0 1 {name=lMRVN_d lab=VB}
C {lab_pin.sym} 1420 2330 0 1 {name=lMRVN_s lab=VINT}
T {reset pass gate, native n half. It conducts at ss_cold, where MRV is off.} 1460 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 2300 0 0 {name=MXR L=0.35 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2300 0 0 {name=lMXR_g lab=RUN}
C {lab_pin.sym} 1820 2300 0 1 {name=lMXR_b lab=VDD}
C {lab_pin.sym} 1820 2270 0 1 {name=lMXR_s lab=D1}
C {lab_pin.sym} 1820 2330 0 1 {name=lMXR_d lab=X}
T {holds X at the level of D1 in reset, so M6 starts at the current of M8 and does not kick VINT at release} 1860 2290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 -50 0 0 {name=RS1 W=1 L=124 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 -80 0 1 {name=lRS1_p lab=S1}
C {lab_pin.sym} 4000 -20 0 1 {name=lRS1_m lab=OTAT}
C {lab_pin.sym} 3980 -50 0 0 {name=lRS1_b lab=VSS}
T {40 kOhm degeneration. Four times the current at the same Gm widens the linear range, so the data ripple leaves the loop its speed.} 4060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4400 -50 0 0 {name=RS2 W=1 L=124 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 -80 0 1 {name=lRS2_p lab=S2}
C {lab_pin.sym} 4400 -20 0 1 {name=lRS2_m lab=OTAT}
C {lab_pin.sym} 4380 -50 0 0 {name=lRS2_b lab=VSS}
T {matches RS1} 4460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 100 0 0 {name=RL3 W=1 L=62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 70 0 1 {name=lRL3_p lab=VDD}
C {lab_pin.sym} 4000 130 0 1 {name=lRL3_m lab=S3}
C {lab_pin.sym} 3980 100 0 0 {name=lRL3_b lab=VSS}
T {20 kOhm load degeneration} 4060 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4400 100 0 0 {name=RL4 W=1 L=62 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 70 0 1 {name=lRL4_p lab=VDD}
C {lab_pin.sym} 4400 130 0 1 {name=lRL4_m lab=S4}
C {lab_pin.sym} 4380 100 0 0 {name=lRL4_b lab=VSS}
T {matches RL3} 4460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 250 0 0 {name=R6 W=2 L=7.75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 220 0 1 {name=lR6_p lab=S6}
C {lab_pin.sym} 4000 280 0 1 {name=lR6_m lab=S6R}
C {lab_pin.sym} 3980 250 0 0 {name=lR6_b lab=VSS}
T {1.25 kOhm, the load drop at the current of M6} 4060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 700 0 0 {name=RL3F W=1 L=15.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 670 0 1 {name=lRL3F_p lab=VDD}
C {lab_pin.sym} 4000 730 0 1 {name=lRL3F_m lab=S3F}
C {lab_pin.sym} 3980 700 0 0 {name=lRL3F_b lab=VSS}
T {5 kOhm load degeneration} 4060 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4400 700 0 0 {name=RL4F W=1 L=15.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 670 0 1 {name=lRL4F_p lab=VDD}
C {lab_pin.sym} 4400 730 0 1 {name=lRL4F_m lab=S4F}
C {lab_pin.sym} 4380 700 0 0 {name=lRL4F_b lab=VSS}
T {matches RL3F} 4460 690 0 0 0.2 0.2 {}
T {Timer clear} 4000 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1100 0 0 {name=MEN1 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 1100 0 0 {name=lMEN1_g lab=EN}
C {lab_pin.sym} 4020 1100 0 1 {name=lMEN1_b lab=VDD}
C {lab_pin.sym} 4020 1070 0 1 {name=lMEN1_d lab=VDD}
C {lab_pin.sym} 4020 1130 0 1 {name=lMEN1_s lab=ENB}
T {EN inverter} 4060 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1250 0 0 {name=MEN2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 1250 0 0 {name=lMEN2_g lab=EN}
C {lab_pin.sym} 4020 1250 0 1 {name=lMEN2_b lab=VSS}
C {lab_pin.sym} 4020 1220 0 1 {name=lMEN2_d lab=ENB}
C {lab_pin.sym} 4020 1280 0 1 {name=lMEN2_s lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1400 0 0 {name=MCD L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 1400 0 0 {name=lMCD_g lab=ENB}
C {lab_pin.sym} 4020 1400 0 1 {name=lMCD_b lab=VSS}
C {lab_pin.sym} 4020 1370 0 1 {name=lMCD_d lab=RDLY}
C {lab_pin.sym} 4020 1430 0 1 {name=lMCD_s lab=VSS}
T {clears the reset delay while EN is low, so a short power-down still waits for READY} 4060 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1550 0 0 {name=MCT L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 1550 0 0 {name=lMCT_g lab=RST}
C {lab_pin.sym} 4020 1550 0 1 {name=lMCT_b lab=VSS}
C {lab_pin.sym} 4020 1520 0 1 {name=lMCT_d lab=DLY}
C {lab_pin.sym} 4020 1580 0 1 {name=lMCT_s lab=VSS}
T {clears the acquire timer in reset, so every enable runs a whole acquire} 4060 1540 0 0 0.2 0.2 {}
