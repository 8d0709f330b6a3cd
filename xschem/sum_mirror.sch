v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sum_mirror.sch   regulated summing mirror with output steering} 0 -260 0 0 0.50 0.50 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=VS}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=IB_SUM}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=CAL}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=S_A}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=S_B}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=D_A}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=D_B}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=IOUT}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=CMPI}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l19 sig_type=std_logic lab=IB_SUM}
C {devices/lab_pin.sym} -20 0 0 0 {name=l20 sig_type=std_logic lab=IB_SUM}
C {devices/lab_pin.sym} 20 30 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {IB_SUM termination, 5 uA} 40 40 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNBP W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l25 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=IB_SUM}
C {devices/lab_pin.sym} 20 250 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 220 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {1 uA into the VCP stack} 40 260 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MBP1 W=1 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l31 sig_type=std_logic lab=NP1}
C {devices/lab_pin.sym} -20 440 0 0 {name=l32 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 20 410 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 440 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {long top device, sets Vsd of the sources} 40 480 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MBP2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l37 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -20 660 0 0 {name=l38 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 20 630 0 0 {name=l39 sig_type=std_logic lab=NP1}
C {devices/lab_pin.sym} 20 660 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {cascode replica} 40 700 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MNPB W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 0 {name=l43 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -20 880 0 0 {name=l44 sig_type=std_logic lab=IB_SUM}
C {devices/lab_pin.sym} 20 910 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 880 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {1 uA into the PMOS bias diode} 40 920 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MPPB W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l49 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l50 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {PMOS bias diode} 40 1140 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MPVN W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l55 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l56 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l58 sig_type=std_logic lab=VDD}
T {1 uA into the VCN stack} 40 1360 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=MBN1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1510 0 0 {name=l61 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l62 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l63 sig_type=std_logic lab=NN1}
C {devices/lab_pin.sym} 20 1540 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {NMOS cascode replica} 40 1580 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MBN2 W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l67 sig_type=std_logic lab=NN1}
C {devices/lab_pin.sym} 300 0 0 0 {name=l68 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 340 30 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 0 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {long bottom device, sets Vds of the NMOS mirror} 360 40 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=MPS_SA W=100 L=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 30 0 0 {name=l73 sig_type=std_logic lab=Y_SA}
C {devices/lab_pin.sym} 620 0 0 0 {name=l74 sig_type=std_logic lab=G_SA}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l75 sig_type=std_logic lab=E_SA}
C {devices/lab_pin.sym} 660 0 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {regulated source, W/L 40 for Vsd under 0.2 V at 25 uA, 250 um2 for copy gain, more slows the regulation loop} 680 40 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 220 0 0 {name=MPC_SA W=100 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 250 0 0 {name=l79 sig_type=std_logic lab=S_A}
C {devices/lab_pin.sym} 620 220 0 0 {name=l80 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 660 190 0 0 {name=l81 sig_type=std_logic lab=Y_SA}
C {devices/lab_pin.sym} 660 220 0 0 {name=l82 sig_type=std_logic lab=Y_SA}
T {cascode in its own well at Y_SA and W100, which lower its Vsg so that the source keeps its headroom up to the +40 uA overload at ss_cold} 680 260 0 0 0.20 0.20 {}
C {reg_amp.sym} 640 440 0 0 {name=XAMP_SA}
C {devices/lab_pin.sym} 560 440 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 460 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 480 0 0 {name=l87 sig_type=std_logic lab=IB_SUM}
C {devices/lab_pin.sym} 560 500 0 0 {name=l88 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 560 520 0 0 {name=l89 sig_type=std_logic lab=S_A}
C {devices/lab_pin.sym} 720 440 0 0 {name=l90 sig_type=std_logic lab=S_A}
C {devices/lab_pin.sym} 720 460 0 0 {name=l91 sig_type=std_logic lab=G_SA}
T {regulation amplifier of S_A} 680 510 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 660 0 0 {name=MNS_SA W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 630 0 0 {name=l94 sig_type=std_logic lab=S_A}
C {devices/lab_pin.sym} 620 660 0 0 {name=l95 sig_type=std_logic lab=IB_SUM}
C {devices/lab_pin.sym} 660 690 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 660 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {standing sink 1 uA, S_A and S_B matched, large area} 680 700 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 880 0 0 {name=MPS_SB W=100 L=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 910 0 0 {name=l100 sig_type=std_logic lab=Y_SB}
C {devices/lab_pin.sym} 620 880 0 0 {name=l101 sig_type=std_logic lab=G_SB}
C {devices/lab_pin.sym} 660 850 0 0 {name=l102 sig_type=std_logic lab=E_SB}
C {devices/lab_pin.sym} 660 880 0 0 {name=l103 sig_type=std_logic lab=VDD}
T {regulated source, W/L 40 for Vsd under 0.2 V at 25 uA, 250 um2 for copy gain, more slows the regulation loop} 680 920 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1100 0 0 {name=MPC_SB W=100 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1130 0 0 {name=l106 sig_type=std_logic lab=S_B}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l107 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 660 1070 0 0 {name=l108 sig_type=std_logic lab=Y_SB}
C {devices/lab_pin.sym} 660 1100 0 0 {name=l109 sig_type=std_logic lab=Y_SB}
T {cascode, own well at Y_SB, W100 as MPC_SA} 680 1140 0 0 0.20 0.20 {}
C {reg_amp.sym} 640 1320 0 0 {name=XAMP_SB}
C {devices/lab_pin.sym} 560 1320 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 1340 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 1360 0 0 {name=l114 sig_type=std_logic lab=IB_SUM}
C {devices/lab_pin.sym} 560 1380 0 0 {name=l115 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 560 1400 0 0 {name=l116 sig_type=std_logic lab=S_B}
C {devices/lab_pin.sym} 720 1320 0 0 {name=l117 sig_type=std_logic lab=S_B}
C {devices/lab_pin.sym} 720 1340 0 0 {name=l118 sig_type=std_logic lab=G_SB}
T {regulation amplifier of S_B} 680 1390 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1540 0 0 {name=MNS_SB W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1510 0 0 {name=l121 sig_type=std_logic lab=S_B}
C {devices/lab_pin.sym} 620 1540 0 0 {name=l122 sig_type=std_logic lab=IB_SUM}
C {devices/lab_pin.sym} 660 1570 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 1540 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {standing sink 1 uA, S_A and S_B matched, large area} 680 1580 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MPS_DA W=60 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 0 {name=l127 sig_type=std_logic lab=Y_DA}
C {devices/lab_pin.sym} 940 0 0 0 {name=l128 sig_type=std_logic lab=G_DA}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l130 sig_type=std_logic lab=VDD}
T {regulated source, W/L 40 for Vsd under 0.2 V at 25 uA, area for copy matching} 1000 40 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 220 0 0 {name=MPC_DA W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 250 0 0 {name=l133 sig_type=std_logic lab=D_A}
C {devices/lab_pin.sym} 940 220 0 0 {name=l134 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 980 190 0 0 {name=l135 sig_type=std_logic lab=Y_DA}
C {devices/lab_pin.sym} 980 220 0 0 {name=l136 sig_type=std_logic lab=Y_DA}
T {cascode, own well at Y_DA, W40 since the dump source carries little current at full scale} 1000 260 0 0 0.20 0.20 {}
C {reg_amp.sym} 960 440 0 0 {name=XAMP_DA}
C {devices/lab_pin.sym} 880 440 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 460 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 480 0 0 {name=l141 sig_type=std_logic lab=IB_SUM}
C {devices/lab_pin.sym} 880 500 0 0 {name=l142 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 880 520 0 0 {name=l143 sig_type=std_logic lab=D_A}
C {devices/lab_pin.sym} 1040 440 0 0 {name=l144 sig_type=std_logic lab=D_A}
C {devices/lab_pin.sym} 1040 460 0 0 {name=l145 sig_type=std_logic lab=G_DA}
T {regulation amplifier of D_A} 1000 510 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 660 0 0 {name=MNS_DA W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 630 0 0 {name=l148 sig_type=std_logic lab=D_A}
C {devices/lab_pin.sym} 940 660 0 0 {name=l149 sig_type=std_logic lab=IB_SUM}
C {devices/lab_pin.sym} 980 690 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 660 0 0 {name=l151 sig_type=std_logic lab=VSS}
T {standing sink 2 uA, keeps the dump loop fast} 1000 700 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 880 0 0 {name=MPS_DB W=60 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 910 0 0 {name=l154 sig_type=std_logic lab=Y_DB}
C {devices/lab_pin.sym} 940 880 0 0 {name=l155 sig_type=std_logic lab=G_DB}
C {devices/lab_pin.sym} 980 850 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 880 0 0 {name=l157 sig_type=std_logic lab=VDD}
T {regulated source, W/L 40 for Vsd under 0.2 V at 25 uA, area for copy matching} 1000 920 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1100 0 0 {name=MPC_DB W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1130 0 0 {name=l160 sig_type=std_logic lab=D_B}
C {devices/lab_pin.sym} 940 1100 0 0 {name=l161 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 980 1070 0 0 {name=l162 sig_type=std_logic lab=Y_DB}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l163 sig_type=std_logic lab=Y_DB}
T {cascode, own well at Y_DB, W40 as MPC_DA} 1000 1140 0 0 0.20 0.20 {}
C {reg_amp.sym} 960 1320 0 0 {name=XAMP_DB}
C {devices/lab_pin.sym} 880 1320 0 0 {name=l166 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 1340 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 1360 0 0 {name=l168 sig_type=std_logic lab=IB_SUM}
C {devices/lab_pin.sym} 880 1380 0 0 {name=l169 sig_type=std_logic lab=VS}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l170 sig_type=std_logic lab=D_B}
C {devices/lab_pin.sym} 1040 1320 0 0 {name=l171 sig_type=std_logic lab=D_B}
C {devices/lab_pin.sym} 1040 1340 0 0 {name=l172 sig_type=std_logic lab=G_DB}
T {regulation amplifier of D_B} 1000 1390 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1540 0 0 {name=MNS_DB W=8 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1510 0 0 {name=l175 sig_type=std_logic lab=D_B}
C {devices/lab_pin.sym} 940 1540 0 0 {name=l176 sig_type=std_logic lab=IB_SUM}
C {devices/lab_pin.sym} 980 1570 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 1540 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {standing sink 2 uA, keeps the dump loop fast} 1000 1580 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=MPA W=100 L=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l181 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l182 sig_type=std_logic lab=G_SA}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l183 sig_type=std_logic lab=E_A}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {copy of the S_A source, sized as XMPS_SA} 1320 40 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 220 0 0 {name=MPAO W=100 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l187 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l188 sig_type=std_logic lab=VCPO}
C {devices/lab_pin.sym} 1300 190 0 0 {name=l189 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 1300 220 0 0 {name=l190 sig_type=std_logic lab=YA}
T {steering cascode to IOUT, well at YA, W100 to match MPC_SA so that XMPA sees the Vsd of XMPS_SA} 1320 260 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 440 0 0 {name=MPAC W=100 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 470 0 0 {name=l193 sig_type=std_logic lab=CMPI}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l194 sig_type=std_logic lab=VCPC}
C {devices/lab_pin.sym} 1300 410 0 0 {name=l195 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 1300 440 0 0 {name=l196 sig_type=std_logic lab=YA}
T {steering cascode to CMPI, well at YA, W100 as MPAO} 1320 480 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 660 0 0 {name=MPB W=100 L=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 690 0 0 {name=l199 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l200 sig_type=std_logic lab=G_SB}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l201 sig_type=std_logic lab=E_B}
C {devices/lab_pin.sym} 1300 660 0 0 {name=l202 sig_type=std_logic lab=VDD}
T {copy of the S_B source, sized as XMPS_SB} 1320 700 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 880 0 0 {name=MPBC W=100 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 910 0 0 {name=l205 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 1260 880 0 0 {name=l206 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1300 850 0 0 {name=l207 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 1300 880 0 0 {name=l208 sig_type=std_logic lab=YB}
T {cascode, keeps Vsd of the copy equal to the source, well at YB, W100 as MPC_SB} 1320 920 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1100 0 0 {name=MNM1 W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1070 0 0 {name=l211 sig_type=std_logic lab=NA1}
C {devices/lab_pin.sym} 1260 1100 0 0 {name=l212 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 1300 1130 0 0 {name=l213 sig_type=std_logic lab=E_N1}
C {devices/lab_pin.sym} 1300 1100 0 0 {name=l214 sig_type=std_logic lab=VSS}
T {NMOS mirror input, 160 um2 for 0.2 % turn-around gain} 1320 1140 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1320 0 0 {name=MNMC1 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1290 0 0 {name=l217 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 1260 1320 0 0 {name=l218 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1300 1350 0 0 {name=l219 sig_type=std_logic lab=NA1}
C {devices/lab_pin.sym} 1300 1320 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {mirror input cascode} 1320 1360 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1540 0 0 {name=MNM2 W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1510 0 0 {name=l223 sig_type=std_logic lab=NA2}
C {devices/lab_pin.sym} 1260 1540 0 0 {name=l224 sig_type=std_logic lab=NI}
C {devices/lab_pin.sym} 1300 1570 0 0 {name=l225 sig_type=std_logic lab=E_N2}
C {devices/lab_pin.sym} 1300 1540 0 0 {name=l226 sig_type=std_logic lab=VSS}
T {NMOS mirror output, sized as XMNM1} 1320 1580 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNO W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l229 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l230 sig_type=std_logic lab=VCNO}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l231 sig_type=std_logic lab=NA2}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {steering cascode to IOUT} 1640 40 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=MNC W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l235 sig_type=std_logic lab=CMPI}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l236 sig_type=std_logic lab=VCNC}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l237 sig_type=std_logic lab=NA2}
C {devices/lab_pin.sym} 1620 220 0 0 {name=l238 sig_type=std_logic lab=VSS}
T {steering cascode to CMPI} 1640 260 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 440 0 0 {name=MPI W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l241 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l242 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 1620 410 0 0 {name=l243 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 440 0 0 {name=l244 sig_type=std_logic lab=VDD}
T {CAL inverter} 1640 480 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 660 0 0 {name=MNI W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l247 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l248 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 1620 690 0 0 {name=l249 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 660 0 0 {name=l250 sig_type=std_logic lab=VSS}
T {CAL inverter} 1640 700 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MTPO_N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l253 sig_type=std_logic lab=VCPO}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l254 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l255 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l256 sig_type=std_logic lab=VSS}
T {VCP to VCPO when CAL = 0} 1960 40 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 220 0 0 {name=MTPO_P W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 250 0 0 {name=l259 sig_type=std_logic lab=VCPO}
C {devices/lab_pin.sym} 1900 220 0 0 {name=l260 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 1940 190 0 0 {name=l261 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1940 220 0 0 {name=l262 sig_type=std_logic lab=VDD}
T {VCP to VCPO when CAL = 0} 1960 260 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 440 0 0 {name=MOFF_PO W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 470 0 0 {name=l265 sig_type=std_logic lab=VCPO}
C {devices/lab_pin.sym} 1900 440 0 0 {name=l266 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 1940 410 0 0 {name=l267 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1940 440 0 0 {name=l268 sig_type=std_logic lab=VDD}
T {VCPO off when CAL = 1} 1960 480 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 660 0 0 {name=MTPC_N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 630 0 0 {name=l271 sig_type=std_logic lab=VCPC}
C {devices/lab_pin.sym} 1900 660 0 0 {name=l272 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 1940 690 0 0 {name=l273 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1940 660 0 0 {name=l274 sig_type=std_logic lab=VSS}
T {VCP to VCPC when CAL = 1} 1960 700 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 880 0 0 {name=MTPC_P W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 910 0 0 {name=l277 sig_type=std_logic lab=VCPC}
C {devices/lab_pin.sym} 1900 880 0 0 {name=l278 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 1940 850 0 0 {name=l279 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1940 880 0 0 {name=l280 sig_type=std_logic lab=VDD}
T {VCP to VCPC when CAL = 1} 1960 920 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1100 0 0 {name=MOFF_PC W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1130 0 0 {name=l283 sig_type=std_logic lab=VCPC}
C {devices/lab_pin.sym} 1900 1100 0 0 {name=l284 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 1940 1070 0 0 {name=l285 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1940 1100 0 0 {name=l286 sig_type=std_logic lab=VDD}
T {VCPC off when CAL = 0} 1960 1140 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=MTNO_N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -30 0 0 {name=l289 sig_type=std_logic lab=VCNO}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l290 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 2260 30 0 0 {name=l291 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l292 sig_type=std_logic lab=VSS}
T {VCN to VCNO when CAL = 0} 2280 40 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 220 0 0 {name=MTNO_P W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 250 0 0 {name=l295 sig_type=std_logic lab=VCNO}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l296 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 2260 190 0 0 {name=l297 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 2260 220 0 0 {name=l298 sig_type=std_logic lab=VDD}
T {VCN to VCNO when CAL = 0} 2280 260 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 440 0 0 {name=MOFF_NO W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 410 0 0 {name=l301 sig_type=std_logic lab=VCNO}
C {devices/lab_pin.sym} 2220 440 0 0 {name=l302 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 2260 470 0 0 {name=l303 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 440 0 0 {name=l304 sig_type=std_logic lab=VSS}
T {VCNO off when CAL = 1} 2280 480 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 660 0 0 {name=MTNC_N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 630 0 0 {name=l307 sig_type=std_logic lab=VCNC}
C {devices/lab_pin.sym} 2220 660 0 0 {name=l308 sig_type=std_logic lab=CAL}
C {devices/lab_pin.sym} 2260 690 0 0 {name=l309 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 2260 660 0 0 {name=l310 sig_type=std_logic lab=VSS}
T {VCN to VCNC when CAL = 1} 2280 700 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 880 0 0 {name=MTNC_P W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 910 0 0 {name=l313 sig_type=std_logic lab=VCNC}
C {devices/lab_pin.sym} 2220 880 0 0 {name=l314 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 2260 850 0 0 {name=l315 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 2260 880 0 0 {name=l316 sig_type=std_logic lab=VDD}
T {VCN to VCNC when CAL = 1} 2280 920 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1100 0 0 {name=MOFF_NC W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1070 0 0 {name=l319 sig_type=std_logic lab=VCNC}
C {devices/lab_pin.sym} 2220 1100 0 0 {name=l320 sig_type=std_logic lab=CALB}
C {devices/lab_pin.sym} 2260 1130 0 0 {name=l321 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 1100 0 0 {name=l322 sig_type=std_logic lab=VSS}
T {VCNC off when CAL = 0} 2280 1140 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 2560 0 0 0 {name=RSA W=11.46 L=174 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2560 -30 0 0 {name=l325 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2560 30 0 0 {name=l326 sig_type=std_logic lab=E_SA}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l327 sig_type=std_logic lab=VSS}
T {degeneration of the S_A source, 5 kohm, wide for matching} 2600 40 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 2560 220 0 0 {name=RA W=11.46 L=174 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2560 190 0 0 {name=l328 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2560 250 0 0 {name=l329 sig_type=std_logic lab=E_A}
C {devices/lab_pin.sym} 2540 220 0 0 {name=l330 sig_type=std_logic lab=VSS}
T {degeneration of the path A copy, equal to RSA} 2600 260 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 2560 440 0 0 {name=RSB W=11.46 L=174 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2560 410 0 0 {name=l331 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2560 470 0 0 {name=l332 sig_type=std_logic lab=E_SB}
C {devices/lab_pin.sym} 2540 440 0 0 {name=l333 sig_type=std_logic lab=VSS}
T {degeneration of the S_B source, 5 kohm, wide for matching} 2600 480 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 2560 660 0 0 {name=RB W=11.46 L=174 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2560 630 0 0 {name=l334 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2560 690 0 0 {name=l335 sig_type=std_logic lab=E_B}
C {devices/lab_pin.sym} 2540 660 0 0 {name=l336 sig_type=std_logic lab=VSS}
T {degeneration of the path B copy, equal to RSB} 2600 700 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 2560 880 0 0 {name=RNM1 W=11.46 L=174 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2560 850 0 0 {name=l337 sig_type=std_logic lab=E_N1}
C {devices/lab_pin.sym} 2560 910 0 0 {name=l338 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2540 880 0 0 {name=l339 sig_type=std_logic lab=VSS}
T {degeneration of the NMOS mirror input, 5 kohm} 2600 920 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 2560 1100 0 0 {name=RNM2 W=11.46 L=174 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2560 1070 0 0 {name=l340 sig_type=std_logic lab=E_N2}
C {devices/lab_pin.sym} 2560 1130 0 0 {name=l341 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2540 1100 0 0 {name=l342 sig_type=std_logic lab=VSS}
T {degeneration of the NMOS mirror output, equal to RNM1} 2600 1140 0 0 0.20 0.20 {}
