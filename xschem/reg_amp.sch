v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reg_amp.sch   regulation amplifier with Miller network} 0 -260 0 0 0.50 0.50 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=NB}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=REF}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=FB}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=CC}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=OUT}
T {FB takes only a gate, so a loop probe can be inserted in series with it.} 0 -220 0 0 0.25 0.25 {}
T {Above the RZ CC zero the loop gain levels off at gm(M1) RZ. RZ is sized to keep that shelf 10 dB below unity, not to place the zero on the second pole.} 0 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l16 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l17 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {tail 0.5 uA, sets gm for a unity-gain frequency near 0.8 MHz} 40 40 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l22 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} -20 220 0 0 {name=l23 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 20 250 0 0 {name=l24 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 220 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {input pair, narrow for Vgs so the pair keeps Vds at ss_cold} 40 260 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l28 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} -20 440 0 0 {name=l29 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 20 470 0 0 {name=l30 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 440 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {input pair} 40 480 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MP1 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l34 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} -20 660 0 0 {name=l35 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 660 0 0 {name=l37 sig_type=std_logic lab=VDD}
T {load diode} 40 700 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MP2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 0 {name=l40 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} -20 880 0 0 {name=l41 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 20 850 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 880 0 0 {name=l43 sig_type=std_logic lab=VDD}
T {load diode} 40 920 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MP3 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 30 0 0 {name=l46 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 300 0 0 0 {name=l47 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 0 0 0 {name=l49 sig_type=std_logic lab=VDD}
T {output pull-up, B = 1} 360 40 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 220 0 0 {name=MP4 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 250 0 0 {name=l52 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 300 220 0 0 {name=l53 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 340 190 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 220 0 0 {name=l55 sig_type=std_logic lab=VDD}
T {turnaround} 360 260 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 440 0 0 {name=MN3 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 410 0 0 {name=l58 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 300 440 0 0 {name=l59 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 340 470 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 440 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {turnaround diode} 360 480 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 660 0 0 {name=MN4 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 630 0 0 {name=l64 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 300 660 0 0 {name=l65 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 340 690 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 660 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {output pull-down, swings to 0.1 V for the ss_cold gate drive} 360 700 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 0 0 0 {name=RZ L=44 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l70 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 640 30 0 0 {name=l71 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 620 0 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {nulling resistor, about 40 kohm, gm(M1) RZ at most 0.3 (ff cold, high passives)} 680 40 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 220 0 0 {name=CC model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 190 0 0 {name=l75 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 640 250 0 0 {name=l76 sig_type=std_logic lab=CC}
T {Miller capacitor from S to the source gate, sets the unity-gain frequency. 24 um square restores the phase margin that the boost copies take from P1 and P2.} 680 260 0 0 0.20 0.20 {}
T {Adaptive tail. Each boost adds tail current in proportion to the excess of one pair current over 1.5 times the other. It is off near balance, so the small-signal loop is unchanged, and it lifts the slew current at a code step about fivefold.} 960 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MPU W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 0 {name=l80 sig_type=std_logic lab=XU}
C {devices/lab_pin.sym} 940 0 0 0 {name=l81 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l83 sig_type=std_logic lab=VDD}
T {copy of the M1 current, as MP1} 1000 40 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 220 0 0 {name=MNUS W=1.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 190 0 0 {name=l84 sig_type=std_logic lab=XU}
C {devices/lab_pin.sym} 940 220 0 0 {name=l85 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 980 250 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 220 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {1.5 times the M2 current, sets the dead zone} 1000 260 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 440 0 0 {name=MNUD W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 410 0 0 {name=l88 sig_type=std_logic lab=XU}
C {devices/lab_pin.sym} 940 440 0 0 {name=l89 sig_type=std_logic lab=XU}
C {devices/lab_pin.sym} 980 470 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 440 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {excess diode} 1000 480 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 660 0 0 {name=MTU W=1.6 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 630 0 0 {name=l92 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 940 660 0 0 {name=l93 sig_type=std_logic lab=XU}
C {devices/lab_pin.sym} 980 690 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 660 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {boost, 0.8 of the excess, below 1 so the boost cannot hold itself} 1000 700 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 880 0 0 {name=MCS W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 850 0 0 {name=l120 sig_type=std_logic lab=CC}
C {devices/lab_pin.sym} 940 880 0 0 {name=l121 sig_type=std_logic lab=XU}
C {devices/lab_pin.sym} 980 910 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 880 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {Discharge of the regulated node, equal to the excess. It drains the node when a code step leaves it far above REF, because the standing sink alone takes microseconds to bring it back. More hides the error from the pair and slows the gate.} 1000 920 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MPD W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l96 sig_type=std_logic lab=XD}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l97 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l99 sig_type=std_logic lab=VDD}
T {copy of the M2 current, as MP2} 1320 40 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 220 0 0 {name=MPC W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l100 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l101 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1300 190 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 220 0 0 {name=l103 sig_type=std_logic lab=VDD}
T {copy of the M1 current, as MP1} 1320 260 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 440 0 0 {name=MNC W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 410 0 0 {name=l104 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l105 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 1300 470 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 440 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {M1 current diode, as MN3} 1320 480 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 660 0 0 {name=MNDS W=1.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l108 sig_type=std_logic lab=XD}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l109 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 1300 690 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 660 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {1.5 times the M1 current, sets the dead zone} 1320 700 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 880 0 0 {name=MNDD W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 850 0 0 {name=l112 sig_type=std_logic lab=XD}
C {devices/lab_pin.sym} 1260 880 0 0 {name=l113 sig_type=std_logic lab=XD}
C {devices/lab_pin.sym} 1300 910 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 880 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {excess diode} 1320 920 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1100 0 0 {name=MTD W=1.6 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1070 0 0 {name=l116 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1260 1100 0 0 {name=l117 sig_type=std_logic lab=XD}
C {devices/lab_pin.sym} 1300 1130 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 1100 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {boost, 0.8 of the excess, below 1 so the boost cannot hold itself} 1320 1140 0 0 0.20 0.20 {}
