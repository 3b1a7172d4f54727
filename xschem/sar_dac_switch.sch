v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC bottom-plate switch} -300 -720 0 0 0.6 0.6 {}
T {Select delay} 40 -600 0 0 0.3 0.3 {}
T {MD1N and MD2N at L = 4 um into C1 and C2 (5 fF) give each
inverter a slow falling edge, so SD follows SEL late on both
edges. No switch acts within 2.5 ns of SEL at the fast corner,
so the samplers are off before a plate moves. The rest is minimum.} 40 -300 0 0 0.22 0.22 {}
T {GN = NOR(SD, X)} 40 -260 0 0 0.3 0.3 {}
T {GTN = NOR(SDB, GN)} 440 -260 0 0 0.3 0.3 {}
T {GTP and X} 840 -260 0 0 0.3 0.3 {}
T {Each gate waits for the other side to turn off, X after the
PMOS, so the plate never sees VREF and VSS at once. Logic at
minimum size, since the 230 ns settling leaves room for slow edges.} 40 130 0 0 0.22 0.22 {}
T {Switches} 40 200 0 0 0.3 0.3 {}
T {wn, wtn and wtp scale with C_k(1 - C_k/C_T) from 0.6, 4 and 20 um at bit 7,
which bring a low-copy plate back to VREF before the sampler opens
at the slow corner. There both lvt gates have only 0.5 V of drive.
The PMOS n-well sits at VREF, which gives it four times the
conductance, so the PMOS sinks a plate pushed above VREF and
the NMOS charges a plate from below.} 40 360 0 0 0.22 0.22 {}
C {iopin.sym} -260 -620 0 0 {name=p1 lab=BP}
C {ipin.sym} -260 -590 0 0 {name=p2 lab=SEL}
C {iopin.sym} -260 -560 0 0 {name=p3 lab=VREF}
C {iopin.sym} -260 -530 0 0 {name=p4 lab=VDD}
C {iopin.sym} -260 -500 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=MD1P
L=0.15
W=0.42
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
C {lab_pin.sym} 120 -530 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -500 0 0 {name=l2 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 120 -470 0 1 {name=l3 sig_type=std_logic lab=N1}
C {lab_pin.sym} 120 -500 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 -380 0 0 {name=MD1N
L=4
W=0.42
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
C {lab_pin.sym} 120 -410 0 1 {name=l5 sig_type=std_logic lab=N1}
C {lab_pin.sym} 80 -380 0 0 {name=l6 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 120 -350 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -380 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -380 0 0 {name=C1 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 -410 0 1 {name=l9 sig_type=std_logic lab=N1}
C {lab_pin.sym} 260 -350 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -500 0 0 {name=MD2P
L=0.15
W=0.42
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
C {lab_pin.sym} 520 -530 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -500 0 0 {name=l12 sig_type=std_logic lab=N1}
C {lab_pin.sym} 520 -470 0 1 {name=l13 sig_type=std_logic lab=SD}
C {lab_pin.sym} 520 -500 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -380 0 0 {name=MD2N
L=4
W=0.42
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
C {lab_pin.sym} 520 -410 0 1 {name=l15 sig_type=std_logic lab=SD}
C {lab_pin.sym} 480 -380 0 0 {name=l16 sig_type=std_logic lab=N1}
C {lab_pin.sym} 520 -350 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -380 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -380 0 0 {name=C2 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 -410 0 1 {name=l19 sig_type=std_logic lab=SD}
C {lab_pin.sym} 660 -350 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=MBP
L=0.15
W=0.42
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
C {lab_pin.sym} 920 -530 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -500 0 0 {name=l22 sig_type=std_logic lab=SD}
C {lab_pin.sym} 920 -470 0 1 {name=l23 sig_type=std_logic lab=SDB}
C {lab_pin.sym} 920 -500 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -380 0 0 {name=MBN
L=0.15
W=0.42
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
C {lab_pin.sym} 920 -410 0 1 {name=l25 sig_type=std_logic lab=SDB}
C {lab_pin.sym} 880 -380 0 0 {name=l26 sig_type=std_logic lab=SD}
C {lab_pin.sym} 920 -350 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -380 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -180 0 0 {name=MG1
L=0.15
W=0.42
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
C {lab_pin.sym} 120 -210 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -180 0 0 {name=l30 sig_type=std_logic lab=SD}
C {lab_pin.sym} 120 -150 0 1 {name=l31 sig_type=std_logic lab=P2}
C {lab_pin.sym} 120 -180 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=MG2
L=0.15
W=0.42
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
C {lab_pin.sym} 120 -90 0 1 {name=l33 sig_type=std_logic lab=P2}
C {lab_pin.sym} 80 -60 0 0 {name=l34 sig_type=std_logic lab=X}
C {lab_pin.sym} 120 -30 0 1 {name=l35 sig_type=std_logic lab=GN}
C {lab_pin.sym} 120 -60 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=MG3
L=0.15
W=0.42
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
C {lab_pin.sym} 120 30 0 1 {name=l37 sig_type=std_logic lab=GN}
C {lab_pin.sym} 80 60 0 0 {name=l38 sig_type=std_logic lab=SD}
C {lab_pin.sym} 120 90 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 60 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MG4
L=0.15
W=0.42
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
C {lab_pin.sym} 320 30 0 1 {name=l41 sig_type=std_logic lab=GN}
C {lab_pin.sym} 280 60 0 0 {name=l42 sig_type=std_logic lab=X}
C {lab_pin.sym} 320 90 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 60 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -180 0 0 {name=MT1
L=0.15
W=0.42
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
C {lab_pin.sym} 520 -210 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -180 0 0 {name=l46 sig_type=std_logic lab=SDB}
C {lab_pin.sym} 520 -150 0 1 {name=l47 sig_type=std_logic lab=P1}
C {lab_pin.sym} 520 -180 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=MT2
L=0.15
W=0.42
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
C {lab_pin.sym} 520 -90 0 1 {name=l49 sig_type=std_logic lab=P1}
C {lab_pin.sym} 480 -60 0 0 {name=l50 sig_type=std_logic lab=GN}
C {lab_pin.sym} 520 -30 0 1 {name=l51 sig_type=std_logic lab=GTN}
C {lab_pin.sym} 520 -60 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=MT3
L=0.15
W=0.42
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
C {lab_pin.sym} 520 30 0 1 {name=l53 sig_type=std_logic lab=GTN}
C {lab_pin.sym} 480 60 0 0 {name=l54 sig_type=std_logic lab=SDB}
C {lab_pin.sym} 520 90 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 60 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 60 0 0 {name=MT4
L=0.15
W=0.42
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
C {lab_pin.sym} 720 30 0 1 {name=l57 sig_type=std_logic lab=GTN}
C {lab_pin.sym} 680 60 0 0 {name=l58 sig_type=std_logic lab=GN}
C {lab_pin.sym} 720 90 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 60 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -180 0 0 {name=MI1
L=0.15
W=0.42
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
C {lab_pin.sym} 920 -210 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -180 0 0 {name=l62 sig_type=std_logic lab=GTN}
C {lab_pin.sym} 920 -150 0 1 {name=l63 sig_type=std_logic lab=GTP}
C {lab_pin.sym} 920 -180 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -60 0 0 {name=MI2
L=0.15
W=0.42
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
C {lab_pin.sym} 920 -90 0 1 {name=l65 sig_type=std_logic lab=GTP}
C {lab_pin.sym} 880 -60 0 0 {name=l66 sig_type=std_logic lab=GTN}
C {lab_pin.sym} 920 -30 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -60 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -180 0 0 {name=MX1
L=0.15
W=0.42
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
C {lab_pin.sym} 1120 -210 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -180 0 0 {name=l70 sig_type=std_logic lab=GTP}
C {lab_pin.sym} 1120 -150 0 1 {name=l71 sig_type=std_logic lab=X}
C {lab_pin.sym} 1120 -180 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -60 0 0 {name=MX2
L=0.15
W=0.42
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
C {lab_pin.sym} 1120 -90 0 1 {name=l73 sig_type=std_logic lab=X}
C {lab_pin.sym} 1080 -60 0 0 {name=l74 sig_type=std_logic lab=GTP}
C {lab_pin.sym} 1120 -30 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -60 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MS0
L=0.15
W=wn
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
C {lab_pin.sym} 120 270 0 1 {name=l77 sig_type=std_logic lab=BP}
C {lab_pin.sym} 80 300 0 0 {name=l78 sig_type=std_logic lab=GN}
C {lab_pin.sym} 120 330 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 300 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MSN
L=0.35
W=wtn
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 270 0 1 {name=l81 sig_type=std_logic lab=BP}
C {lab_pin.sym} 380 300 0 0 {name=l82 sig_type=std_logic lab=GTN}
C {lab_pin.sym} 420 330 0 1 {name=l83 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 420 300 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 300 0 0 {name=MSP
L=0.35
W=wtp
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 270 0 1 {name=l85 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 680 300 0 0 {name=l86 sig_type=std_logic lab=GTP}
C {lab_pin.sym} 720 330 0 1 {name=l87 sig_type=std_logic lab=BP}
C {lab_pin.sym} 720 300 0 1 {name=l88 sig_type=std_logic lab=VREF}
