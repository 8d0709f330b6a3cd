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
T {Every device is the same unit on one bulk (VSS). A leg is three units on VG in series
and one switch unit to S or D, and a series element is two units on VG in series.
The kit's model gives a saturated unit 0.92 to 1.17 times the current that the linear
units' law predicts over the legs' currents. The switch is the only saturated device of
a leg and sets a quarter of its resistance, so a quarter of that reaches the division.
Current enters at S and D and leaves at L, so S and D are the drains.} -200 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MG6A
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=G6_1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=L}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {unit, W/L 16 keeps the MSB switch near
moderate inversion; L 3 and 144 um2 for matching} 60 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MG6B
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 sig_type=std_logic lab=G6_2}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 sig_type=std_logic lab=G6_1}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {bit 6 leg, unit 2 of 3 on VG} 60 170 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MG6C
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=M6}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 sig_type=std_logic lab=G6_2}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {bit 6 leg, unit 3 of 3 on VG} 60 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MS6
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 20 -230 0 0 {name=l13 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l14 sig_type=std_logic lab=B6}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l15 sig_type=std_logic lab=M6}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {bit 6 switch to S, unit} 60 -180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -200 0 0 {name=MD6
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 270 -230 0 0 {name=l17 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 230 -200 0 0 {name=l18 sig_type=std_logic lab=B6_N}
C {devices/lab_pin.sym} 270 -170 0 0 {name=l19 sig_type=std_logic lab=M6}
C {devices/lab_pin.sym} 270 -200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {bit 6 switch to D, unit} 310 -180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MA6
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 320 570 0 0 {name=l21 sig_type=std_logic lab=A6}
C {devices/lab_pin.sym} 280 600 0 0 {name=l22 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 320 630 0 0 {name=l23 sig_type=std_logic lab=L}
C {devices/lab_pin.sym} 320 600 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {series, unit 1 of 2} 360 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=MB6
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 320 420 0 0 {name=l25 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 280 450 0 0 {name=l26 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 320 480 0 0 {name=l27 sig_type=std_logic lab=A6}
C {devices/lab_pin.sym} 320 450 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {series, unit 2 of 2} 360 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MG5A
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 620 270 0 0 {name=l29 sig_type=std_logic lab=G5_1}
C {devices/lab_pin.sym} 580 300 0 0 {name=l30 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 620 330 0 0 {name=l31 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 620 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {bit 5 leg, unit 1 of 3 on VG} 660 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MG5B
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 620 120 0 0 {name=l33 sig_type=std_logic lab=G5_2}
C {devices/lab_pin.sym} 580 150 0 0 {name=l34 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 620 180 0 0 {name=l35 sig_type=std_logic lab=G5_1}
C {devices/lab_pin.sym} 620 150 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {bit 5 leg, unit 2 of 3 on VG} 660 170 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MG5C
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 620 -30 0 0 {name=l37 sig_type=std_logic lab=M5}
C {devices/lab_pin.sym} 580 0 0 0 {name=l38 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 620 30 0 0 {name=l39 sig_type=std_logic lab=G5_2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {bit 5 leg, unit 3 of 3 on VG} 660 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MS5
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 620 -230 0 0 {name=l41 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l42 sig_type=std_logic lab=B5}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l43 sig_type=std_logic lab=M5}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {bit 5 switch to S, unit} 660 -180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 -200 0 0 {name=MD5
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 870 -230 0 0 {name=l45 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 830 -200 0 0 {name=l46 sig_type=std_logic lab=B5_N}
C {devices/lab_pin.sym} 870 -170 0 0 {name=l47 sig_type=std_logic lab=M5}
C {devices/lab_pin.sym} 870 -200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {bit 5 switch to D, unit} 910 -180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MA5
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 920 570 0 0 {name=l49 sig_type=std_logic lab=A5}
C {devices/lab_pin.sym} 880 600 0 0 {name=l50 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 920 630 0 0 {name=l51 sig_type=std_logic lab=N5}
C {devices/lab_pin.sym} 920 600 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {series, unit 1 of 2} 960 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=MB5
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 920 420 0 0 {name=l53 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 880 450 0 0 {name=l54 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 920 480 0 0 {name=l55 sig_type=std_logic lab=A5}
C {devices/lab_pin.sym} 920 450 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {series, unit 2 of 2} 960 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MG4A
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 1220 270 0 0 {name=l57 sig_type=std_logic lab=G4_1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l58 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l59 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {bit 4 leg, unit 1 of 3 on VG} 1260 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MG4B
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 1220 120 0 0 {name=l61 sig_type=std_logic lab=G4_2}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l62 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l63 sig_type=std_logic lab=G4_1}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {bit 4 leg, unit 2 of 3 on VG} 1260 170 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MG4C
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l65 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l66 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l67 sig_type=std_logic lab=G4_2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {bit 4 leg, unit 3 of 3 on VG} 1260 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MS4
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l69 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l70 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l71 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {bit 4 switch to S, unit} 1260 -180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -200 0 0 {name=MD4
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 1470 -230 0 0 {name=l73 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1430 -200 0 0 {name=l74 sig_type=std_logic lab=B4_N}
C {devices/lab_pin.sym} 1470 -170 0 0 {name=l75 sig_type=std_logic lab=M4}
C {devices/lab_pin.sym} 1470 -200 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {bit 4 switch to D, unit} 1510 -180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MA4
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 1520 570 0 0 {name=l77 sig_type=std_logic lab=A4}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l78 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l79 sig_type=std_logic lab=N4}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {series, unit 1 of 2} 1560 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=MB4
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 1520 420 0 0 {name=l81 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l82 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1520 480 0 0 {name=l83 sig_type=std_logic lab=A4}
C {devices/lab_pin.sym} 1520 450 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {series, unit 2 of 2} 1560 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MG3A
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 1820 270 0 0 {name=l85 sig_type=std_logic lab=G3_1}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l86 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l87 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {bit 3 leg, unit 1 of 3 on VG} 1860 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=MG3B
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 1820 120 0 0 {name=l89 sig_type=std_logic lab=G3_2}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l90 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l91 sig_type=std_logic lab=G3_1}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {bit 3 leg, unit 2 of 3 on VG} 1860 170 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MG3C
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l93 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l94 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l95 sig_type=std_logic lab=G3_2}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {bit 3 leg, unit 3 of 3 on VG} 1860 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=MS3
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l97 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l98 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l99 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {bit 3 switch to S, unit} 1860 -180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -200 0 0 {name=MD3
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 2070 -230 0 0 {name=l101 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 2030 -200 0 0 {name=l102 sig_type=std_logic lab=B3_N}
C {devices/lab_pin.sym} 2070 -170 0 0 {name=l103 sig_type=std_logic lab=M3}
C {devices/lab_pin.sym} 2070 -200 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {bit 3 switch to D, unit} 2110 -180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MA3
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 2120 570 0 0 {name=l105 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l106 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l107 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {series, unit 1 of 2} 2160 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 450 0 0 {name=MB3
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 2120 420 0 0 {name=l109 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 2080 450 0 0 {name=l110 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2120 480 0 0 {name=l111 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 2120 450 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {series, unit 2 of 2} 2160 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MG2A
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 2420 270 0 0 {name=l113 sig_type=std_logic lab=G2_1}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l114 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l115 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {bit 2 leg, unit 1 of 3 on VG} 2460 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=MG2B
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 2420 120 0 0 {name=l117 sig_type=std_logic lab=G2_2}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l118 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2420 180 0 0 {name=l119 sig_type=std_logic lab=G2_1}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {bit 2 leg, unit 2 of 3 on VG} 2460 170 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MG2C
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l121 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l122 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l123 sig_type=std_logic lab=G2_2}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {bit 2 leg, unit 3 of 3 on VG} 2460 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=MS2
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l125 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l126 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l127 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {bit 2 switch to S, unit} 2460 -180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2650 -200 0 0 {name=MD2
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 2670 -230 0 0 {name=l129 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 2630 -200 0 0 {name=l130 sig_type=std_logic lab=B2_N}
C {devices/lab_pin.sym} 2670 -170 0 0 {name=l131 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 2670 -200 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {bit 2 switch to D, unit} 2710 -180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 600 0 0 {name=MA2
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 2720 570 0 0 {name=l133 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l134 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2720 630 0 0 {name=l135 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 2720 600 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {series, unit 1 of 2} 2760 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 450 0 0 {name=MB2
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 2720 420 0 0 {name=l137 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 2680 450 0 0 {name=l138 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2720 480 0 0 {name=l139 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 2720 450 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {series, unit 2 of 2} 2760 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=MG1A
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 3020 270 0 0 {name=l141 sig_type=std_logic lab=G1_1}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l142 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 3020 330 0 0 {name=l143 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 3020 300 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {bit 1 leg, unit 1 of 3 on VG} 3060 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 150 0 0 {name=MG1B
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 3020 120 0 0 {name=l145 sig_type=std_logic lab=G1_2}
C {devices/lab_pin.sym} 2980 150 0 0 {name=l146 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 3020 180 0 0 {name=l147 sig_type=std_logic lab=G1_1}
C {devices/lab_pin.sym} 3020 150 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {bit 1 leg, unit 2 of 3 on VG} 3060 170 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MG1C
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l149 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l150 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l151 sig_type=std_logic lab=G1_2}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {bit 1 leg, unit 3 of 3 on VG} 3060 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -200 0 0 {name=MS1
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 3020 -230 0 0 {name=l153 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l154 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 3020 -170 0 0 {name=l155 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 3020 -200 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {bit 1 switch to S, unit} 3060 -180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3250 -200 0 0 {name=MD1
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 3270 -230 0 0 {name=l157 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 3230 -200 0 0 {name=l158 sig_type=std_logic lab=B1_N}
C {devices/lab_pin.sym} 3270 -170 0 0 {name=l159 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 3270 -200 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {bit 1 switch to D, unit} 3310 -180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 600 0 0 {name=MA1
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 3320 570 0 0 {name=l161 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 3280 600 0 0 {name=l162 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 3320 630 0 0 {name=l163 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 3320 600 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {series, unit 1 of 2} 3360 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 450 0 0 {name=MB1
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 3320 420 0 0 {name=l165 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 3280 450 0 0 {name=l166 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 3320 480 0 0 {name=l167 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 3320 450 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {series, unit 2 of 2} 3360 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 300 0 0 {name=MG0A
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 3620 270 0 0 {name=l169 sig_type=std_logic lab=G0_1}
C {devices/lab_pin.sym} 3580 300 0 0 {name=l170 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 3620 330 0 0 {name=l171 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 3620 300 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {bit 0 leg, unit 1 of 3 on VG} 3660 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 150 0 0 {name=MG0B
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 3620 120 0 0 {name=l173 sig_type=std_logic lab=G0_2}
C {devices/lab_pin.sym} 3580 150 0 0 {name=l174 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 3620 180 0 0 {name=l175 sig_type=std_logic lab=G0_1}
C {devices/lab_pin.sym} 3620 150 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {bit 0 leg, unit 2 of 3 on VG} 3660 170 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MG0C
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l177 sig_type=std_logic lab=M0}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l178 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l179 sig_type=std_logic lab=G0_2}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {bit 0 leg, unit 3 of 3 on VG} 3660 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -200 0 0 {name=MS0
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 3620 -230 0 0 {name=l181 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 3580 -200 0 0 {name=l182 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 3620 -170 0 0 {name=l183 sig_type=std_logic lab=M0}
C {devices/lab_pin.sym} 3620 -200 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {bit 0 switch to S, unit} 3660 -180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3850 -200 0 0 {name=MD0
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 3870 -230 0 0 {name=l185 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 3830 -200 0 0 {name=l186 sig_type=std_logic lab=B0_N}
C {devices/lab_pin.sym} 3870 -170 0 0 {name=l187 sig_type=std_logic lab=M0}
C {devices/lab_pin.sym} 3870 -200 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {bit 0 switch to D, unit} 3910 -180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 300 0 0 {name=MTA
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 4220 270 0 0 {name=l189 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 4180 300 0 0 {name=l190 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 4220 330 0 0 {name=l191 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 4220 300 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {termination, unit 1 of 3 on VG} 4260 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 150 0 0 {name=MTB
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 4220 120 0 0 {name=l193 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 4180 150 0 0 {name=l194 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 4220 180 0 0 {name=l195 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 4220 150 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {termination, unit 2 of 3 on VG} 4260 170 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=MTC
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l197 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l198 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 4220 30 0 0 {name=l199 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 4220 0 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {termination, unit 3 of 3 on VG} 4260 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -200 0 0 {name=MT
L=3
W=48
nf=4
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
C {devices/lab_pin.sym} 4220 -230 0 0 {name=l201 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 4180 -200 0 0 {name=l202 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 4220 -170 0 0 {name=l203 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 4220 -200 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {termination, always-on switch unit} 4260 -180 0 0 0.18 0.18 {}
