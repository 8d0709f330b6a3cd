v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sign_swap.sch   Steered half-sink cascodes and VCAS replica
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -470 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -440 0 0 {name=p3 lab=VCM}
C {devices/iopin.sym} -400 -410 0 0 {name=p4 lab=IB_CAS}
C {devices/ipin.sym} -400 -380 0 0 {name=p5 lab=SGN}
C {devices/iopin.sym} -400 -350 0 0 {name=p6 lab=HN}
C {devices/iopin.sym} -400 -320 0 0 {name=p7 lab=HP}
C {devices/iopin.sym} -400 -290 0 0 {name=p8 lab=L_A}
C {devices/iopin.sym} -400 -260 0 0 {name=p9 lab=L_B}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA
L=0.5
W=56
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l10 sig_type=std_logic lab=L_A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=CAS0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l12 sig_type=std_logic lab=HN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {cascode, weak inversion up to 24 uA
keeps V(HN) flat and Vds small} 60 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNB
L=0.5
W=56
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
C {devices/lab_pin.sym} 320 -30 0 0 {name=l14 sig_type=std_logic lab=L_B}
C {devices/lab_pin.sym} 280 0 0 0 {name=l15 sig_type=std_logic lab=CAS1}
C {devices/lab_pin.sym} 320 30 0 0 {name=l16 sig_type=std_logic lab=HN}
C {devices/lab_pin.sym} 320 0 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {cascode HN to L_B} 360 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MPA
L=0.5
W=56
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
C {devices/lab_pin.sym} 620 -30 0 0 {name=l18 sig_type=std_logic lab=L_A}
C {devices/lab_pin.sym} 580 0 0 0 {name=l19 sig_type=std_logic lab=CAS1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l20 sig_type=std_logic lab=HP}
C {devices/lab_pin.sym} 620 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {cascode HP to L_A} 660 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MPB
L=0.5
W=56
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
C {devices/lab_pin.sym} 920 -30 0 0 {name=l22 sig_type=std_logic lab=L_B}
C {devices/lab_pin.sym} 880 0 0 0 {name=l23 sig_type=std_logic lab=CAS0}
C {devices/lab_pin.sym} 920 30 0 0 {name=l24 sig_type=std_logic lab=HP}
C {devices/lab_pin.sym} 920 0 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {cascode HP to L_B} 960 20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MT0N
L=0.15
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
C {devices/lab_pin.sym} 20 270 0 0 {name=l26 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l27 sig_type=std_logic lab=SGN_N}
C {devices/lab_pin.sym} 20 330 0 0 {name=l28 sig_type=std_logic lab=CAS0}
C {devices/lab_pin.sym} 20 300 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {pass gate, PMOS carries VCAS at ss_cold} 60 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MT0P
L=0.15
W=8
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
C {devices/lab_pin.sym} 320 270 0 0 {name=l30 sig_type=std_logic lab=CAS0}
C {devices/lab_pin.sym} 280 300 0 0 {name=l31 sig_type=std_logic lab=SGN_B}
C {devices/lab_pin.sym} 320 330 0 0 {name=l32 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 320 300 0 0 {name=l33 sig_type=std_logic lab=VDD}
T {wide PMOS, Vsg is only VCAS} 360 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MR0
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
C {devices/lab_pin.sym} 620 270 0 0 {name=l34 sig_type=std_logic lab=CAS0}
C {devices/lab_pin.sym} 580 300 0 0 {name=l35 sig_type=std_logic lab=SGN_B}
C {devices/lab_pin.sym} 620 330 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 300 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {clamp to VSS} 660 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MT1N
L=0.15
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
C {devices/lab_pin.sym} 20 570 0 0 {name=l38 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l39 sig_type=std_logic lab=SGN_B}
C {devices/lab_pin.sym} 20 630 0 0 {name=l40 sig_type=std_logic lab=CAS1}
C {devices/lab_pin.sym} 20 600 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {pass gate, NMOS half} 60 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MT1P
L=0.15
W=8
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
C {devices/lab_pin.sym} 320 570 0 0 {name=l42 sig_type=std_logic lab=CAS1}
C {devices/lab_pin.sym} 280 600 0 0 {name=l43 sig_type=std_logic lab=SGN_N}
C {devices/lab_pin.sym} 320 630 0 0 {name=l44 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 320 600 0 0 {name=l45 sig_type=std_logic lab=VDD}
T {wide PMOS, Vsg is only VCAS} 360 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MR1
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
C {devices/lab_pin.sym} 620 570 0 0 {name=l46 sig_type=std_logic lab=CAS1}
C {devices/lab_pin.sym} 580 600 0 0 {name=l47 sig_type=std_logic lab=SGN_N}
C {devices/lab_pin.sym} 620 630 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 600 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {clamp to VSS} 660 620 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MI1P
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
C {devices/lab_pin.sym} 920 270 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 300 0 0 {name=l51 sig_type=std_logic lab=SGN}
C {devices/lab_pin.sym} 920 330 0 0 {name=l52 sig_type=std_logic lab=SGN_N}
C {devices/lab_pin.sym} 920 300 0 0 {name=l53 sig_type=std_logic lab=VDD}
T {logic inverters} 960 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=MI1N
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
C {devices/lab_pin.sym} 920 420 0 0 {name=l54 sig_type=std_logic lab=SGN_N}
C {devices/lab_pin.sym} 880 450 0 0 {name=l55 sig_type=std_logic lab=SGN}
C {devices/lab_pin.sym} 920 480 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 450 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {logic} 960 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MI2P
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
C {devices/lab_pin.sym} 1220 270 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l59 sig_type=std_logic lab=SGN_N}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l60 sig_type=std_logic lab=SGN_B}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l61 sig_type=std_logic lab=VDD}
T {logic} 1260 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=MI2N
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
C {devices/lab_pin.sym} 1220 420 0 0 {name=l62 sig_type=std_logic lab=SGN_B}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l63 sig_type=std_logic lab=SGN_N}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {logic} 1260 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MBT
L=1
W=10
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
C {devices/lab_pin.sym} 20 870 0 0 {name=l66 sig_type=std_logic lab=IB_CAS}
C {devices/lab_pin.sym} -20 900 0 0 {name=l67 sig_type=std_logic lab=IB_CAS}
C {devices/lab_pin.sym} 20 930 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 900 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {IB_CAS termination, W/L 10
for a 0.3 V copy at RC} 60 920 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MBC
L=1
W=10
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
C {devices/lab_pin.sym} 320 870 0 0 {name=l70 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 280 900 0 0 {name=l71 sig_type=std_logic lab=IB_CAS}
C {devices/lab_pin.sym} 320 930 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 900 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {copy to PMOS diode} 360 920 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MBR
L=1
W=10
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
C {devices/lab_pin.sym} 620 870 0 0 {name=l74 sig_type=std_logic lab=RC}
C {devices/lab_pin.sym} 580 900 0 0 {name=l75 sig_type=std_logic lab=IB_CAS}
C {devices/lab_pin.sym} 620 930 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 900 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {replica sink, 2 uA} 660 920 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=MPD
L=1
W=8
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
C {devices/lab_pin.sym} 920 870 0 0 {name=l78 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 880 900 0 0 {name=l79 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 920 930 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 900 0 0 {name=l81 sig_type=std_logic lab=VDD}
T {tail mirror, low Vdsat} 960 920 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MPT
L=1
W=8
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
C {devices/lab_pin.sym} 1220 870 0 0 {name=l82 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l83 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l85 sig_type=std_logic lab=VDD}
T {tail, 2 uA} 1260 920 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MA1
L=1
W=8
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
C {devices/lab_pin.sym} 20 1170 0 0 {name=l86 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l87 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l88 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l89 sig_type=std_logic lab=TAIL}
T {OTA pair, bulk at TAIL for headroom} 60 1220 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MA2
L=1
W=8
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
C {devices/lab_pin.sym} 320 1170 0 0 {name=l90 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l91 sig_type=std_logic lab=RC}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l92 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l93 sig_type=std_logic lab=TAIL}
T {OTA pair} 360 1220 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MM1
L=2
W=2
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
C {devices/lab_pin.sym} 620 1170 0 0 {name=l94 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l95 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {OTA load} 660 1220 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MM2
L=2
W=2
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
C {devices/lab_pin.sym} 920 1170 0 0 {name=l98 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l99 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {OTA load} 960 1220 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MRC
L=0.5
W=11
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
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l103 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l104 sig_type=std_logic lab=RC}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l105 sig_type=std_logic lab=VSS}
T {replica, W set so that HN sits at VCM
near 7 uA, the middle of 2 to 24 uA} 1260 1220 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1200 0 0 {name=CV model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l106 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {VCAS hold, 3 pF} 1540 1200 0 0 0.18 0.18 {}
T {Replica loop holds RC at VCM through a gate-only VCM input.
The pair sees RC on the output side, so a rise in RC pulls VCAS down.} 0 1400 0 0 0.25 0.25 {}
