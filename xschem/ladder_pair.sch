v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ladder_pair.sch   Ladders A and B with sign swap and V_G rail
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -600 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -670 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -640 0 0 {name=p3 lab=VCM}
C {devices/iopin.sym} -600 -610 0 0 {name=p4 lab=IB_LAD}
C {devices/iopin.sym} -600 -580 0 0 {name=p5 lab=IB_CAS}
C {devices/iopin.sym} -600 -550 0 0 {name=p6 lab=HN}
C {devices/iopin.sym} -600 -520 0 0 {name=p7 lab=HP}
C {devices/ipin.sym} -600 -490 0 0 {name=p8 lab=SGN}
C {devices/ipin.sym} -600 -460 0 0 {name=p9 lab=D6}
C {devices/ipin.sym} -600 -430 0 0 {name=p10 lab=D5}
C {devices/ipin.sym} -600 -400 0 0 {name=p11 lab=D4}
C {devices/ipin.sym} -600 -370 0 0 {name=p12 lab=D3}
C {devices/ipin.sym} -600 -340 0 0 {name=p13 lab=D2}
C {devices/ipin.sym} -600 -310 0 0 {name=p14 lab=D1}
C {devices/ipin.sym} -600 -280 0 0 {name=p15 lab=D0}
C {devices/iopin.sym} -600 -250 0 0 {name=p16 lab=L_A}
C {devices/iopin.sym} -600 -220 0 0 {name=p17 lab=L_B}
C {devices/iopin.sym} -600 -190 0 0 {name=p18 lab=S_A}
C {devices/iopin.sym} -600 -160 0 0 {name=p19 lab=S_B}
C {devices/iopin.sym} -600 -130 0 0 {name=p20 lab=D_A}
C {devices/iopin.sym} -600 -100 0 0 {name=p21 lab=D_B}
C {m2m_ladder.sym} 0 0 0 0 {name=XLA}
C {devices/lab_pin.sym} -120 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 20 0 0 {name=l23 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} -120 40 0 0 {name=l24 sig_type=std_logic lab=L_A}
C {devices/lab_pin.sym} -120 60 0 0 {name=l25 sig_type=std_logic lab=S_A}
C {devices/lab_pin.sym} -120 80 0 0 {name=l26 sig_type=std_logic lab=D_A}
C {devices/lab_pin.sym} -120 100 0 0 {name=l27 sig_type=std_logic lab=B6}
C {devices/lab_pin.sym} -120 120 0 0 {name=l28 sig_type=std_logic lab=B5}
C {devices/lab_pin.sym} -120 140 0 0 {name=l29 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} -120 160 0 0 {name=l30 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} -120 180 0 0 {name=l31 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} -120 200 0 0 {name=l32 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} -120 220 0 0 {name=l33 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} -120 240 0 0 {name=l34 sig_type=std_logic lab=B6_N}
C {devices/lab_pin.sym} -120 260 0 0 {name=l35 sig_type=std_logic lab=B5_N}
C {devices/lab_pin.sym} -120 280 0 0 {name=l36 sig_type=std_logic lab=B4_N}
C {devices/lab_pin.sym} -120 300 0 0 {name=l37 sig_type=std_logic lab=B3_N}
C {devices/lab_pin.sym} -120 320 0 0 {name=l38 sig_type=std_logic lab=B2_N}
C {devices/lab_pin.sym} -120 340 0 0 {name=l39 sig_type=std_logic lab=B1_N}
C {devices/lab_pin.sym} -120 360 0 0 {name=l40 sig_type=std_logic lab=B0_N}
C {m2m_ladder.sym} 600 0 0 0 {name=XLB}
C {devices/lab_pin.sym} 480 0 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 20 0 0 {name=l42 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 480 40 0 0 {name=l43 sig_type=std_logic lab=L_B}
C {devices/lab_pin.sym} 480 60 0 0 {name=l44 sig_type=std_logic lab=S_B}
C {devices/lab_pin.sym} 480 80 0 0 {name=l45 sig_type=std_logic lab=D_B}
C {devices/lab_pin.sym} 480 100 0 0 {name=l46 sig_type=std_logic lab=B6}
C {devices/lab_pin.sym} 480 120 0 0 {name=l47 sig_type=std_logic lab=B5}
C {devices/lab_pin.sym} 480 140 0 0 {name=l48 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 480 160 0 0 {name=l49 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 480 180 0 0 {name=l50 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 480 200 0 0 {name=l51 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 480 220 0 0 {name=l52 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 480 240 0 0 {name=l53 sig_type=std_logic lab=B6_N}
C {devices/lab_pin.sym} 480 260 0 0 {name=l54 sig_type=std_logic lab=B5_N}
C {devices/lab_pin.sym} 480 280 0 0 {name=l55 sig_type=std_logic lab=B4_N}
C {devices/lab_pin.sym} 480 300 0 0 {name=l56 sig_type=std_logic lab=B3_N}
C {devices/lab_pin.sym} 480 320 0 0 {name=l57 sig_type=std_logic lab=B2_N}
C {devices/lab_pin.sym} 480 340 0 0 {name=l58 sig_type=std_logic lab=B1_N}
C {devices/lab_pin.sym} 480 360 0 0 {name=l59 sig_type=std_logic lab=B0_N}
C {sign_swap.sym} 1200 0 0 0 {name=XSW}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 20 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 40 0 0 {name=l62 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l63 sig_type=std_logic lab=IB_CAS}
C {devices/lab_pin.sym} 1080 80 0 0 {name=l64 sig_type=std_logic lab=SGN}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l65 sig_type=std_logic lab=HN}
C {devices/lab_pin.sym} 1080 120 0 0 {name=l66 sig_type=std_logic lab=HP}
C {devices/lab_pin.sym} 1080 140 0 0 {name=l67 sig_type=std_logic lab=L_A}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l68 sig_type=std_logic lab=L_B}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MI6P
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 420 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 450 0 0 {name=l70 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 20 480 0 0 {name=l71 sig_type=std_logic lab=D6_N}
C {devices/lab_pin.sym} 20 450 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {logic} 60 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MI6N
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=D6_N}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {logic} 60 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MD6P
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 0 {name=l77 sig_type=std_logic lab=B6_N}
C {devices/lab_pin.sym} -20 800 0 0 {name=l78 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 20 830 0 0 {name=l79 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 20 800 0 0 {name=l80 sig_type=std_logic lab=VG}
T {driver on VG, on-level is VG} 60 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=MD6N
L=0.15
W=1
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
C {devices/lab_pin.sym} 20 920 0 0 {name=l81 sig_type=std_logic lab=B6_N}
C {devices/lab_pin.sym} -20 950 0 0 {name=l82 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 20 980 0 0 {name=l83 sig_type=std_logic lab=VOFF}
C {devices/lab_pin.sym} 20 950 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {driver to VOFF} 60 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MB6P
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l85 sig_type=std_logic lab=B6}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l86 sig_type=std_logic lab=D6_N}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l87 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l88 sig_type=std_logic lab=VG}
T {driver on VG} 60 1120 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=MB6N
L=0.15
W=1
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
C {devices/lab_pin.sym} 20 1220 0 0 {name=l89 sig_type=std_logic lab=B6}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l90 sig_type=std_logic lab=D6_N}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l91 sig_type=std_logic lab=VOFF}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {driver to VOFF} 60 1270 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 450 0 0 {name=MI5P
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 420 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 450 0 0 {name=l94 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 220 480 0 0 {name=l95 sig_type=std_logic lab=D5_N}
C {devices/lab_pin.sym} 220 450 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {logic} 260 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MI5N
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 220 570 0 0 {name=l97 sig_type=std_logic lab=D5_N}
C {devices/lab_pin.sym} 180 600 0 0 {name=l98 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 220 630 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 600 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {logic} 260 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MD5P
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 770 0 0 {name=l101 sig_type=std_logic lab=B5_N}
C {devices/lab_pin.sym} 180 800 0 0 {name=l102 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 220 830 0 0 {name=l103 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 220 800 0 0 {name=l104 sig_type=std_logic lab=VG}
T {driver on VG, on-level is VG} 260 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 950 0 0 {name=MD5N
L=0.15
W=1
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
C {devices/lab_pin.sym} 220 920 0 0 {name=l105 sig_type=std_logic lab=B5_N}
C {devices/lab_pin.sym} 180 950 0 0 {name=l106 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 220 980 0 0 {name=l107 sig_type=std_logic lab=VOFF}
C {devices/lab_pin.sym} 220 950 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {driver to VOFF} 260 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MB5P
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l109 sig_type=std_logic lab=B5}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l110 sig_type=std_logic lab=D5_N}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l111 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l112 sig_type=std_logic lab=VG}
T {driver on VG} 260 1120 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1250 0 0 {name=MB5N
L=0.15
W=1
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
C {devices/lab_pin.sym} 220 1220 0 0 {name=l113 sig_type=std_logic lab=B5}
C {devices/lab_pin.sym} 180 1250 0 0 {name=l114 sig_type=std_logic lab=D5_N}
C {devices/lab_pin.sym} 220 1280 0 0 {name=l115 sig_type=std_logic lab=VOFF}
C {devices/lab_pin.sym} 220 1250 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {driver to VOFF} 260 1270 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 450 0 0 {name=MI4P
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 420 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 450 0 0 {name=l118 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 420 480 0 0 {name=l119 sig_type=std_logic lab=D4_N}
C {devices/lab_pin.sym} 420 450 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {logic} 460 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MI4N
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 420 570 0 0 {name=l121 sig_type=std_logic lab=D4_N}
C {devices/lab_pin.sym} 380 600 0 0 {name=l122 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 420 630 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 600 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {logic} 460 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MD4P
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 770 0 0 {name=l125 sig_type=std_logic lab=B4_N}
C {devices/lab_pin.sym} 380 800 0 0 {name=l126 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 420 830 0 0 {name=l127 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 420 800 0 0 {name=l128 sig_type=std_logic lab=VG}
T {driver on VG, on-level is VG} 460 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 950 0 0 {name=MD4N
L=0.15
W=1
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
C {devices/lab_pin.sym} 420 920 0 0 {name=l129 sig_type=std_logic lab=B4_N}
C {devices/lab_pin.sym} 380 950 0 0 {name=l130 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 420 980 0 0 {name=l131 sig_type=std_logic lab=VOFF}
C {devices/lab_pin.sym} 420 950 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {driver to VOFF} 460 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=MB4P
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l133 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l134 sig_type=std_logic lab=D4_N}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l135 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l136 sig_type=std_logic lab=VG}
T {driver on VG} 460 1120 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1250 0 0 {name=MB4N
L=0.15
W=1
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
C {devices/lab_pin.sym} 420 1220 0 0 {name=l137 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 380 1250 0 0 {name=l138 sig_type=std_logic lab=D4_N}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l139 sig_type=std_logic lab=VOFF}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {driver to VOFF} 460 1270 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=MI3P
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 420 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 450 0 0 {name=l142 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 620 480 0 0 {name=l143 sig_type=std_logic lab=D3_N}
C {devices/lab_pin.sym} 620 450 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {logic} 660 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MI3N
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 620 570 0 0 {name=l145 sig_type=std_logic lab=D3_N}
C {devices/lab_pin.sym} 580 600 0 0 {name=l146 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 620 630 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 600 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {logic} 660 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MD3P
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 770 0 0 {name=l149 sig_type=std_logic lab=B3_N}
C {devices/lab_pin.sym} 580 800 0 0 {name=l150 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 620 830 0 0 {name=l151 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 620 800 0 0 {name=l152 sig_type=std_logic lab=VG}
T {driver on VG, on-level is VG} 660 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 950 0 0 {name=MD3N
L=0.15
W=1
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
C {devices/lab_pin.sym} 620 920 0 0 {name=l153 sig_type=std_logic lab=B3_N}
C {devices/lab_pin.sym} 580 950 0 0 {name=l154 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 620 980 0 0 {name=l155 sig_type=std_logic lab=VOFF}
C {devices/lab_pin.sym} 620 950 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {driver to VOFF} 660 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=MB3P
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l157 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l158 sig_type=std_logic lab=D3_N}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l159 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l160 sig_type=std_logic lab=VG}
T {driver on VG} 660 1120 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1250 0 0 {name=MB3N
L=0.15
W=1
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
C {devices/lab_pin.sym} 620 1220 0 0 {name=l161 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l162 sig_type=std_logic lab=D3_N}
C {devices/lab_pin.sym} 620 1280 0 0 {name=l163 sig_type=std_logic lab=VOFF}
C {devices/lab_pin.sym} 620 1250 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {driver to VOFF} 660 1270 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 450 0 0 {name=MI2P
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 420 0 0 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 450 0 0 {name=l166 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 820 480 0 0 {name=l167 sig_type=std_logic lab=D2_N}
C {devices/lab_pin.sym} 820 450 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {logic} 860 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MI2N
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 820 570 0 0 {name=l169 sig_type=std_logic lab=D2_N}
C {devices/lab_pin.sym} 780 600 0 0 {name=l170 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 820 630 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 600 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {logic} 860 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MD2P
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 770 0 0 {name=l173 sig_type=std_logic lab=B2_N}
C {devices/lab_pin.sym} 780 800 0 0 {name=l174 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 820 830 0 0 {name=l175 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 820 800 0 0 {name=l176 sig_type=std_logic lab=VG}
T {driver on VG, on-level is VG} 860 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 950 0 0 {name=MD2N
L=0.15
W=1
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
C {devices/lab_pin.sym} 820 920 0 0 {name=l177 sig_type=std_logic lab=B2_N}
C {devices/lab_pin.sym} 780 950 0 0 {name=l178 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 820 980 0 0 {name=l179 sig_type=std_logic lab=VOFF}
C {devices/lab_pin.sym} 820 950 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {driver to VOFF} 860 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1100 0 0 {name=MB2P
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l181 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l182 sig_type=std_logic lab=D2_N}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l183 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l184 sig_type=std_logic lab=VG}
T {driver on VG} 860 1120 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1250 0 0 {name=MB2N
L=0.15
W=1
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
C {devices/lab_pin.sym} 820 1220 0 0 {name=l185 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 780 1250 0 0 {name=l186 sig_type=std_logic lab=D2_N}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l187 sig_type=std_logic lab=VOFF}
C {devices/lab_pin.sym} 820 1250 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {driver to VOFF} 860 1270 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 450 0 0 {name=MI1P
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 450 0 0 {name=l190 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l191 sig_type=std_logic lab=D1_N}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l192 sig_type=std_logic lab=VDD}
T {logic} 1060 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MI1N
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 1020 570 0 0 {name=l193 sig_type=std_logic lab=D1_N}
C {devices/lab_pin.sym} 980 600 0 0 {name=l194 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {logic} 1060 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MD1P
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l197 sig_type=std_logic lab=B1_N}
C {devices/lab_pin.sym} 980 800 0 0 {name=l198 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l199 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l200 sig_type=std_logic lab=VG}
T {driver on VG, on-level is VG} 1060 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 950 0 0 {name=MD1N
L=0.15
W=1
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
C {devices/lab_pin.sym} 1020 920 0 0 {name=l201 sig_type=std_logic lab=B1_N}
C {devices/lab_pin.sym} 980 950 0 0 {name=l202 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1020 980 0 0 {name=l203 sig_type=std_logic lab=VOFF}
C {devices/lab_pin.sym} 1020 950 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {driver to VOFF} 1060 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1100 0 0 {name=MB1P
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1070 0 0 {name=l205 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l206 sig_type=std_logic lab=D1_N}
C {devices/lab_pin.sym} 1020 1130 0 0 {name=l207 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l208 sig_type=std_logic lab=VG}
T {driver on VG} 1060 1120 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1250 0 0 {name=MB1N
L=0.15
W=1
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
C {devices/lab_pin.sym} 1020 1220 0 0 {name=l209 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 980 1250 0 0 {name=l210 sig_type=std_logic lab=D1_N}
C {devices/lab_pin.sym} 1020 1280 0 0 {name=l211 sig_type=std_logic lab=VOFF}
C {devices/lab_pin.sym} 1020 1250 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {driver to VOFF} 1060 1270 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 450 0 0 {name=MI0P
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l213 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l214 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l215 sig_type=std_logic lab=D0_N}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l216 sig_type=std_logic lab=VDD}
T {logic} 1260 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MI0N
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 1220 570 0 0 {name=l217 sig_type=std_logic lab=D0_N}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l218 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {logic} 1260 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MD0P
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l221 sig_type=std_logic lab=B0_N}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l222 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l223 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l224 sig_type=std_logic lab=VG}
T {driver on VG, on-level is VG} 1260 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 950 0 0 {name=MD0N
L=0.15
W=1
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
C {devices/lab_pin.sym} 1220 920 0 0 {name=l225 sig_type=std_logic lab=B0_N}
C {devices/lab_pin.sym} 1180 950 0 0 {name=l226 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 1220 980 0 0 {name=l227 sig_type=std_logic lab=VOFF}
C {devices/lab_pin.sym} 1220 950 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {driver to VOFF} 1260 970 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=MB0P
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l229 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l230 sig_type=std_logic lab=D0_N}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l231 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l232 sig_type=std_logic lab=VG}
T {driver on VG} 1260 1120 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1250 0 0 {name=MB0N
L=0.15
W=1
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
C {devices/lab_pin.sym} 1220 1220 0 0 {name=l233 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l234 sig_type=std_logic lab=D0_N}
C {devices/lab_pin.sym} 1220 1280 0 0 {name=l235 sig_type=std_logic lab=VOFF}
C {devices/lab_pin.sym} 1220 1250 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {driver to VOFF} 1260 1270 0 0 0.18 0.18 {}
T {Leg gates swing from VOFF to VG, not from VSS, to cut the charge drawn from VG
at a code change. Both driver inputs swing the full supply, so the PMOS is off
when its gate is at VDD and the NMOS is off when its gate is at VSS.} 0 1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MGT
L=2
W=4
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
C {devices/lab_pin.sym} 20 1370 0 0 {name=l237 sig_type=std_logic lab=IB_LAD}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l238 sig_type=std_logic lab=IB_LAD}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {IB_LAD termination} 60 1420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=MGC
L=2
W=4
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
C {devices/lab_pin.sym} 320 1370 0 0 {name=l241 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l242 sig_type=std_logic lab=IB_LAD}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l243 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {copy to PMOS diode} 360 1420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=MGD
L=1
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l245 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l246 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l247 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l248 sig_type=std_logic lab=VDD}
T {wide PMOS, stays saturated
with VG 0.2 V below VDD} 660 1420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1400 0 0 {name=MGO
L=1
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1370 0 0 {name=l249 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l250 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 920 1430 0 0 {name=l251 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l252 sig_type=std_logic lab=VDD}
T {VG feed, 5 uA} 960 1420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1700 0 0 {name=MGF
L=1
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1670 0 0 {name=l253 sig_type=std_logic lab=VOFF}
C {devices/lab_pin.sym} 880 1700 0 0 {name=l254 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 920 1730 0 0 {name=l255 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1700 0 0 {name=l256 sig_type=std_logic lab=VDD}
T {VOFF feed, 5 uA} 960 1720 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1700 0 0 {name=MOF
L=2
W=4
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
C {devices/lab_pin.sym} 620 1670 0 0 {name=l257 sig_type=std_logic lab=VOFF}
C {devices/lab_pin.sym} 580 1700 0 0 {name=l258 sig_type=std_logic lab=VOFF}
C {devices/lab_pin.sym} 620 1730 0 0 {name=l259 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1700 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {VOFF diode, same as MGT} 660 1720 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1700 0 0 {name=CO model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1670 0 0 {name=l261 sig_type=std_logic lab=VOFF}
C {devices/lab_pin.sym} 300 1730 0 0 {name=l262 sig_type=std_logic lab=VSS}
T {VOFF hold, 3 pF} 340 1700 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MR00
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
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l263 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l264 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l265 sig_type=std_logic lab=R0_1}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l266 sig_type=std_logic lab=VSS}
T {replica, 2 x 5 units: 5 uA here
matches 25 uA in a ladder} 1260 1420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1400 0 0 {name=MR01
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
C {devices/lab_pin.sym} 1420 1370 0 0 {name=l267 sig_type=std_logic lab=R0_1}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l268 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l269 sig_type=std_logic lab=R0_2}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l270 sig_type=std_logic lab=VSS}
T {replica unit} 1460 1420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1400 0 0 {name=MR02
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
C {devices/lab_pin.sym} 1620 1370 0 0 {name=l271 sig_type=std_logic lab=R0_2}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l272 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1620 1430 0 0 {name=l273 sig_type=std_logic lab=R0_3}
C {devices/lab_pin.sym} 1620 1400 0 0 {name=l274 sig_type=std_logic lab=VSS}
T {replica unit} 1660 1420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=MR03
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
C {devices/lab_pin.sym} 1820 1370 0 0 {name=l275 sig_type=std_logic lab=R0_3}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l276 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=l277 sig_type=std_logic lab=R0_4}
C {devices/lab_pin.sym} 1820 1400 0 0 {name=l278 sig_type=std_logic lab=VSS}
T {replica unit} 1860 1420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1400 0 0 {name=MR04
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
C {devices/lab_pin.sym} 2020 1370 0 0 {name=l279 sig_type=std_logic lab=R0_4}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l280 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2020 1430 0 0 {name=l281 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 2020 1400 0 0 {name=l282 sig_type=std_logic lab=VSS}
T {replica unit} 2060 1420 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1700 0 0 {name=MR10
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
C {devices/lab_pin.sym} 1220 1670 0 0 {name=l283 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1180 1700 0 0 {name=l284 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1220 1730 0 0 {name=l285 sig_type=std_logic lab=R1_1}
C {devices/lab_pin.sym} 1220 1700 0 0 {name=l286 sig_type=std_logic lab=VSS}
T {replica unit} 1260 1720 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1700 0 0 {name=MR11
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
C {devices/lab_pin.sym} 1420 1670 0 0 {name=l287 sig_type=std_logic lab=R1_1}
C {devices/lab_pin.sym} 1380 1700 0 0 {name=l288 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1420 1730 0 0 {name=l289 sig_type=std_logic lab=R1_2}
C {devices/lab_pin.sym} 1420 1700 0 0 {name=l290 sig_type=std_logic lab=VSS}
T {replica unit} 1460 1720 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1700 0 0 {name=MR12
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
C {devices/lab_pin.sym} 1620 1670 0 0 {name=l291 sig_type=std_logic lab=R1_2}
C {devices/lab_pin.sym} 1580 1700 0 0 {name=l292 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1620 1730 0 0 {name=l293 sig_type=std_logic lab=R1_3}
C {devices/lab_pin.sym} 1620 1700 0 0 {name=l294 sig_type=std_logic lab=VSS}
T {replica unit} 1660 1720 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1700 0 0 {name=MR13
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
C {devices/lab_pin.sym} 1820 1670 0 0 {name=l295 sig_type=std_logic lab=R1_3}
C {devices/lab_pin.sym} 1780 1700 0 0 {name=l296 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1820 1730 0 0 {name=l297 sig_type=std_logic lab=R1_4}
C {devices/lab_pin.sym} 1820 1700 0 0 {name=l298 sig_type=std_logic lab=VSS}
T {replica unit} 1860 1720 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1700 0 0 {name=MR14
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
C {devices/lab_pin.sym} 2020 1670 0 0 {name=l299 sig_type=std_logic lab=R1_4}
C {devices/lab_pin.sym} 1980 1700 0 0 {name=l300 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2020 1730 0 0 {name=l301 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 2020 1700 0 0 {name=l302 sig_type=std_logic lab=VSS}
T {replica unit} 2060 1720 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1400 0 0 {name=RREF
W=0.35
L=107
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 2400 1370 0 0 {name=l303 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 2400 1430 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 1400 0 0 {name=l305 sig_type=std_logic lab=VSS}
T {REF at 0.5 V with 5 uA} 2440 1400 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1400 0 0 {name=CG model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 1370 0 0 {name=l306 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2700 1430 0 0 {name=l307 sig_type=std_logic lab=VSS}
T {VG hold, 20 pF, absorbs
the leg gate charge at a code change} 2740 1400 0 0 0.18 0.18 {}
