v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
m2m_ladder.sch   Seven-bit NMOS M-2M current divider
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -400 -470 0 0 {name=p2 lab=VG}
C {devices/iopin.sym} -400 -440 0 0 {name=p3 lab=L}
C {devices/iopin.sym} -400 -410 0 0 {name=p4 lab=S}
C {devices/iopin.sym} -400 -380 0 0 {name=p5 lab=D}
C {devices/ipin.sym} -400 -350 0 0 {name=p6 lab=B6}
C {devices/ipin.sym} -400 -320 0 0 {name=p7 lab=B5}
C {devices/ipin.sym} -400 -290 0 0 {name=p8 lab=B4}
C {devices/ipin.sym} -400 -260 0 0 {name=p9 lab=B3}
C {devices/ipin.sym} -400 -230 0 0 {name=p10 lab=B2}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=B1}
C {devices/ipin.sym} -400 -170 0 0 {name=p12 lab=B0}
C {devices/ipin.sym} -400 -140 0 0 {name=p13 lab=B6_N}
C {devices/ipin.sym} -400 -110 0 0 {name=p14 lab=B5_N}
C {devices/ipin.sym} -400 -80 0 0 {name=p15 lab=B4_N}
C {devices/ipin.sym} -400 -50 0 0 {name=p16 lab=B3_N}
C {devices/ipin.sym} -400 -20 0 0 {name=p17 lab=B2_N}
C {devices/ipin.sym} -400 10 0 0 {name=p18 lab=B1_N}
C {devices/ipin.sym} -400 40 0 0 {name=p19 lab=B0_N}
T {Series and termination units sit on VG, legs on their bit lines, every bulk on VSS.
Current enters at S and D and leaves at L, so S and D are the drains.} -200 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS6
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l20 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} -20 0 0 0 {name=l21 sig_type=std_logic lab=B6}
C {devices/lab_pin.sym} 20 30 0 0 {name=l22 sig_type=std_logic lab=L}
C {devices/lab_pin.sym} 20 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {unit, W/L 16 sets the MSB legs near the
point where two stacked units carry half} 60 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MD6
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l24 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 180 0 0 0 {name=l25 sig_type=std_logic lab=B6_N}
C {devices/lab_pin.sym} 220 30 0 0 {name=l26 sig_type=std_logic lab=L}
C {devices/lab_pin.sym} 220 0 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {bit 6 leg to D, unit} 260 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MA6
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 0 {name=l28 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} -20 300 0 0 {name=l29 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 20 330 0 0 {name=l30 sig_type=std_logic lab=L}
C {devices/lab_pin.sym} 20 300 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {series, unit 1 of 2} 60 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MB6
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 270 0 0 {name=l32 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 180 300 0 0 {name=l33 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 220 330 0 0 {name=l34 sig_type=std_logic lab=L}
C {devices/lab_pin.sym} 220 300 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {series, unit 2 of 2} 260 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MS5
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l36 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 480 0 0 0 {name=l37 sig_type=std_logic lab=B5}
C {devices/lab_pin.sym} 520 30 0 0 {name=l38 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 520 0 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {bit 5 leg to S, unit} 560 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MD5
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l40 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 680 0 0 0 {name=l41 sig_type=std_logic lab=B5_N}
C {devices/lab_pin.sym} 720 30 0 0 {name=l42 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 720 0 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {bit 5 leg to D, unit} 760 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MA5
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 270 0 0 {name=l44 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 480 300 0 0 {name=l45 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 520 330 0 0 {name=l46 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 520 300 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {series, unit 1 of 2} 560 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MB5
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 270 0 0 {name=l48 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 680 300 0 0 {name=l49 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 720 330 0 0 {name=l50 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 720 300 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {series, unit 2 of 2} 760 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MS4
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l52 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 980 0 0 0 {name=l53 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l54 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {bit 4 leg to S, unit} 1060 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MD4
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l56 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l57 sig_type=std_logic lab=B4_N}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l58 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {bit 4 leg to D, unit} 1260 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MA4
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l60 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 980 300 0 0 {name=l61 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l62 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {series, unit 1 of 2} 1060 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MB4
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l64 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l65 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l66 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {series, unit 2 of 2} 1260 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MS3
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l68 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l69 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l70 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {bit 3 leg to S, unit} 1560 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MD3
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l72 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l73 sig_type=std_logic lab=B3_N}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l74 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {bit 3 leg to D, unit} 1760 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MA3
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l76 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l77 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l78 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {series, unit 1 of 2} 1560 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MB3
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l80 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l81 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l82 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {series, unit 2 of 2} 1760 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MS2
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l84 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l85 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l86 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {bit 2 leg to S, unit} 2060 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MD2
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l88 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l89 sig_type=std_logic lab=B2_N}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l90 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {bit 2 leg to D, unit} 2260 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MA2
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l92 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l93 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l94 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {series, unit 1 of 2} 2060 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=MB2
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l96 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l97 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l98 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {series, unit 2 of 2} 2260 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MS1
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l100 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l101 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l102 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {bit 1 leg to S, unit} 2560 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MD1
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l104 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l105 sig_type=std_logic lab=B1_N}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l106 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {bit 1 leg to D, unit} 2760 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=MA1
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 270 0 0 {name=l108 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l109 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2520 330 0 0 {name=l110 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 2520 300 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {series, unit 1 of 2} 2560 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 300 0 0 {name=MB1
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 270 0 0 {name=l112 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l113 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l114 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 2720 300 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {series, unit 2 of 2} 2760 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MS0
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l116 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l117 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l118 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {bit 0 leg to S, unit} 3060 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MD0
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l120 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l121 sig_type=std_logic lab=B0_N}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l122 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {bit 0 leg to D, unit} 3260 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 300 0 0 {name=MT
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 270 0 0 {name=l124 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 3480 300 0 0 {name=l125 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 3520 330 0 0 {name=l126 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 3520 300 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {termination, one unit} 3560 320 0 0 0.18 0.18 {}
