v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
conveyor.sch   class-AB current conveyor at node X
----------------------------------------------------------------} 0 -260 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=X}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=SENSE}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=VCM}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=HN}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=HP}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=IB_CONV1}
T {bias} -60 -110 0 0 0.45 0.45 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IB_CONV1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB_CONV1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {bias diode, 2 uA in} 40 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=IB_CONV1}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {PMOS bias leg, 2 uA} 460 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M3 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {PMOS bias diode} 880 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M4 W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=CPB}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=IB_CONV1}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {cascode bias leg, 0.5 uA} 1300 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M5 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l17 sig_type=std_logic lab=CPM}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=CPB}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {triode top, sets the room of MP} 1720 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M6 W=0.75 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l21 sig_type=std_logic lab=CPB}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=CPB}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l23 sig_type=std_logic lab=CPM}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {cascode replica diode} 2140 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M7 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l25 sig_type=std_logic lab=CNB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 270 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {CNB replica leg, 2 uA} 40 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=M8 W=11 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 270 0 0 {name=l29 sig_type=std_logic lab=CNB}
C {devices/lab_pin.sym} 400 300 0 0 {name=l30 sig_type=std_logic lab=CNB}
C {devices/lab_pin.sym} 440 330 0 0 {name=l31 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 440 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {VCM plus Vgs, replica of the ladder cascode bias device} 460 350 0 0 0.25 0.25 {}
T {input pair} -60 490 0 0 0.45 0.45 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M10 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l33 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 570 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 600 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {tail 2 uA, low Vdsat} 40 650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 600 0 0 {name=M11 W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 630 0 0 {name=l37 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 400 600 0 0 {name=l38 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 440 570 0 0 {name=l39 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 440 600 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {pair, weak inversion} 460 650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 600 0 0 {name=M12 W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 630 0 0 {name=l41 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 820 600 0 0 {name=l42 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 860 570 0 0 {name=l43 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 860 600 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {pair, weak inversion} 880 650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 600 0 0 {name=M13 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l45 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l46 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {load diode, long L} 1300 650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 600 0 0 {name=M14 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 570 0 0 {name=l49 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l50 sig_type=std_logic lab=OD}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 600 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {load, long L for gain} 1720 650 0 0 0.25 0.25 {}
T {push-pull NMOS half} -60 790 0 0 0.45 0.45 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MN W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l53 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} -20 900 0 0 {name=l54 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 20 930 0 0 {name=l55 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 20 900 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {push-pull sink, 59 mV over Vdsat at 22 uA, ff_hot} 40 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 900 0 0 {name=MNC W=80 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 870 0 0 {name=l57 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 400 900 0 0 {name=l58 sig_type=std_logic lab=CNB}
C {devices/lab_pin.sym} 440 930 0 0 {name=l59 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 440 900 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {steering cascode replica in triode, drops MN drain to V(HN), wide for MN room} 460 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 900 0 0 {name=MHN W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 870 0 0 {name=l61 sig_type=std_logic lab=HN}
C {devices/lab_pin.sym} 820 900 0 0 {name=l62 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 860 930 0 0 {name=l63 sig_type=std_logic lab=SHN}
C {devices/lab_pin.sym} 860 900 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {half copy of MN} 880 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1260 900 0 0 {name=RN W=4 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 870 0 0 {name=l65 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1260 930 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 900 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {degeneration, 40 mV at 20 uA} 1300 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1680 900 0 0 {name=RHN W=4 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 870 0 0 {name=l68 sig_type=std_logic lab=SHN}
C {devices/lab_pin.sym} 1680 930 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 900 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {degeneration as RN} 1720 950 0 0 0.25 0.25 {}
T {class-AB control} -60 1090 0 0 0.45 0.45 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M20_0 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l71 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l72 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l74 sig_type=std_logic lab=VDD}
T {split current, unit 1 of 9} 40 1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1200 0 0 {name=M20_1 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1230 0 0 {name=l75 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l76 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 440 1170 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l78 sig_type=std_logic lab=VDD}
T {split current, unit 2 of 9} 460 1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1200 0 0 {name=M20_2 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1230 0 0 {name=l79 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l80 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 860 1170 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l82 sig_type=std_logic lab=VDD}
T {split current, unit 3 of 9} 880 1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1200 0 0 {name=M20_3 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1230 0 0 {name=l83 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l84 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1280 1170 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l86 sig_type=std_logic lab=VDD}
T {split current, unit 4 of 9} 1300 1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1200 0 0 {name=M20_4 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1230 0 0 {name=l87 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l88 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1700 1170 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 1200 0 0 {name=l90 sig_type=std_logic lab=VDD}
T {split current, unit 5 of 9} 1720 1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1200 0 0 {name=M20_5 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1230 0 0 {name=l200 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 2500 1200 0 0 {name=l201 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2540 1170 0 0 {name=l202 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2540 1200 0 0 {name=l203 sig_type=std_logic lab=VDD}
T {split current, unit 6 of 9} 2560 1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 1200 0 0 {name=M20_6 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2960 1230 0 0 {name=l204 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 2920 1200 0 0 {name=l205 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 2960 1170 0 0 {name=l206 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2960 1200 0 0 {name=l207 sig_type=std_logic lab=VDD}
T {split current, unit 7 of 9} 2980 1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 1200 0 0 {name=M20_7 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 1230 0 0 {name=l208 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 3340 1200 0 0 {name=l209 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 3380 1170 0 0 {name=l210 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 1200 0 0 {name=l211 sig_type=std_logic lab=VDD}
T {split current, unit 8 of 9} 3400 1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3780 1200 0 0 {name=M20_8 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3800 1230 0 0 {name=l212 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 3760 1200 0 0 {name=l213 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 3800 1170 0 0 {name=l214 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3800 1200 0 0 {name=l215 sig_type=std_logic lab=VDD}
T {split current, unit 9 of 9, nine units set the PMOS ceiling above 40 uA} 3820 1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=M21 W=116 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l91 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l92 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l93 sig_type=std_logic lab=S21}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {steals 5.8 x I(MN) from G, so that nine split units leave about 3 uA of quiescent current a side} 2140 1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=R21 W=23.2 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l95 sig_type=std_logic lab=S21}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {degeneration as RN, scaled} 40 1550 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1500 0 0 {name=M22 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1470 0 0 {name=l98 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 400 1500 0 0 {name=l99 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 440 1530 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 1500 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {remainder diode} 460 1550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1500 0 0 {name=M26 W=3.6 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1530 0 0 {name=l102 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l103 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 860 1470 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 1500 0 0 {name=l105 sig_type=std_logic lab=VDD}
T {replica of quiescent I(G)} 880 1550 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1500 0 0 {name=M27 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1470 0 0 {name=l106 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 1240 1500 0 0 {name=l107 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 1280 1530 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 1500 0 0 {name=l109 sig_type=std_logic lab=VSS}
T {replica of M22 at quiescent} 1300 1550 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 1500 0 0 {name=R2 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1470 0 0 {name=l110 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1680 1530 0 0 {name=l111 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 1660 1500 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {bleed, holds the G pole near the hand-over} 1720 1550 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1500 0 0 {name=M23 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1470 0 0 {name=l113 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l114 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 1500 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {drives the PMOS diode, ratio 3} 2140 1550 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M24 W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l117 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l118 sig_type=std_logic lab=CNB}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l119 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {holds NC near VCM, wide for 20 uA} 40 1850 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1800 0 0 {name=M25 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1770 0 0 {name=l121 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 400 1800 0 0 {name=l122 sig_type=std_logic lab=IB_CONV1}
C {devices/lab_pin.sym} 440 1830 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 1800 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {PMOS side floor, half of M1, about 1 uA. The idle ladder carries the floor at full scale, and its division error at a few uA enters the output} 460 1850 0 0 0.25 0.25 {}
T {push-pull PMOS half} -60 1990 0 0 0.45 0.45 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=M30 W=30 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l125 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l126 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {mirror diode, full copy of MP for a fast GP pole} 40 2150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2100 0 0 {name=M31 W=26 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2130 0 0 {name=l129 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 400 2100 0 0 {name=l130 sig_type=std_logic lab=CPB}
C {devices/lab_pin.sym} 440 2070 0 0 {name=l131 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 440 2100 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {diode cascode, 125 mV over Vdsat at the floor, ff_hot} 460 2150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2100 0 0 {name=MP0 W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2130 0 0 {name=l133 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 820 2100 0 0 {name=l134 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 860 2070 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 2100 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {push-pull source, unit 1 of 3} 880 2150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2100 0 0 {name=MPC0 W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2130 0 0 {name=l137 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1240 2100 0 0 {name=l138 sig_type=std_logic lab=CPB}
C {devices/lab_pin.sym} 1280 2070 0 0 {name=l139 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1280 2100 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {output cascode, unit 1 of 3} 1300 2150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2100 0 0 {name=MP1 W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2130 0 0 {name=l141 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1660 2100 0 0 {name=l142 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1700 2070 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 2100 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {push-pull source, unit 2 of 3} 1720 2150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2100 0 0 {name=MPC1 W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2130 0 0 {name=l145 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2080 2100 0 0 {name=l146 sig_type=std_logic lab=CPB}
C {devices/lab_pin.sym} 2120 2070 0 0 {name=l147 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 2120 2100 0 0 {name=l148 sig_type=std_logic lab=VDD}
T {output cascode, unit 2 of 3} 2140 2150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MP2 W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l149 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l150 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {push-pull source, unit 3 of 3} 40 2450 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2400 0 0 {name=MPC2 W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2430 0 0 {name=l153 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 400 2400 0 0 {name=l154 sig_type=std_logic lab=CPB}
C {devices/lab_pin.sym} 440 2370 0 0 {name=l155 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 440 2400 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {output cascode, unit 3 of 3} 460 2450 0 0 0.25 0.25 {}
T {HP copy} -60 2590 0 0 0.45 0.45 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=MHP0 W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l157 sig_type=std_logic lab=HD}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l158 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {half copy of MP0} 40 2750 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2700 0 0 {name=MHPC0 W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2730 0 0 {name=l161 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 400 2700 0 0 {name=l162 sig_type=std_logic lab=CPB}
C {devices/lab_pin.sym} 440 2670 0 0 {name=l163 sig_type=std_logic lab=HD}
C {devices/lab_pin.sym} 440 2700 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {copy cascode 1 of 3, drain at XP} 460 2750 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2700 0 0 {name=MHP1 W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2730 0 0 {name=l165 sig_type=std_logic lab=HD}
C {devices/lab_pin.sym} 820 2700 0 0 {name=l166 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 860 2670 0 0 {name=l167 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 2700 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {half copy of MP1} 880 2750 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2700 0 0 {name=MHPC1 W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2730 0 0 {name=l169 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1240 2700 0 0 {name=l170 sig_type=std_logic lab=CPB}
C {devices/lab_pin.sym} 1280 2670 0 0 {name=l171 sig_type=std_logic lab=HD}
C {devices/lab_pin.sym} 1280 2700 0 0 {name=l172 sig_type=std_logic lab=VDD}
T {copy cascode 2 of 3, drain at XP} 1300 2750 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2700 0 0 {name=MHP2 W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2730 0 0 {name=l173 sig_type=std_logic lab=HD}
C {devices/lab_pin.sym} 1660 2700 0 0 {name=l174 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1700 2670 0 0 {name=l175 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 2700 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {half copy of MP2} 1720 2750 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2700 0 0 {name=MHPC2 W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2730 0 0 {name=l177 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 2080 2700 0 0 {name=l178 sig_type=std_logic lab=CPB}
C {devices/lab_pin.sym} 2120 2670 0 0 {name=l179 sig_type=std_logic lab=HD}
C {devices/lab_pin.sym} 2120 2700 0 0 {name=l180 sig_type=std_logic lab=VDD}
T {copy cascode 3 of 3, drain at XP} 2140 2750 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=MHC W=56 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l181 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l182 sig_type=std_logic lab=CNB}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l183 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {steering cascode replica, ND within 13 mV of HP} 40 3050 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3000 0 0 {name=MHD W=64 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2970 0 0 {name=l185 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 400 3000 0 0 {name=l186 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 440 3030 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 3000 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {HP mirror input, W/L 16 for Vdsat below 0.2 V} 460 3050 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3000 0 0 {name=MHO W=64 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2970 0 0 {name=l189 sig_type=std_logic lab=HP}
C {devices/lab_pin.sym} 820 3000 0 0 {name=l190 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 860 3030 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 3000 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {HP mirror output} 880 3050 0 0 0.25 0.25 {}
T {compensation} -60 3190 0 0 0.45 0.45 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 3300 0 0 {name=R1 L=16 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3270 0 0 {name=l193 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 0 3330 0 0 {name=l194 sig_type=std_logic lab=XZ}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l195 sig_type=std_logic lab=VSS}
T {zero nulling} 40 3350 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 3300 0 0 {name=C1 W=45 L=45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 420 3270 0 0 {name=l196 sig_type=std_logic lab=XZ}
C {devices/lab_pin.sym} 420 3330 0 0 {name=l197 sig_type=std_logic lab=GN}
T {Miller 4 pF} 460 3350 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 3300 0 0 {name=C2 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 840 3270 0 0 {name=l198 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 840 3330 0 0 {name=l199 sig_type=std_logic lab=VSS}
T {5.0 pF, slows the PMOS local loop, for 6 dB of gain margin near zero input at ss_cold with the 1 uA floor} 880 3350 0 0 0.25 0.25 {}
