v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped sampling switch} -300 -720 0 0 0.6 0.6 {}
T {Switch} 40 -600 0 0 0.3 0.3 {}
T {MS width w is set per instance. At 1.5 um a top plate tracks
a 0.5 V step to 0.4 mV in 500 ns at the slow corner, and a low
copy pushed 0.25 V below ground leaks 3.4 mV in 2 us at the fast
corner. At 1 um the leak is 2.2 mV but tracking misses by 1.5 mV.} 40 -420 0 0 0.22 0.22 {}
T {Bottom-plate feed and clamp} 340 -640 0 0 0.3 0.3 {}
T {MI at 1 um carries VIN to CB. MK1 and MK2 at 1 um pull CB
toward TOP while TOP lags VIN, so G never runs more than
the boost above TOP. With 2 pF on VIN, G - TOP stays
at 1.51 V for a 1.2 V jump at the fast corner.} 560 -360 0 0 0.22 0.22 {}
T {Boost capacitor and recharge} 40 -340 0 0 0.3 0.3 {}
T {C1 at 296 fF boosts G by 0.9 VDD against the 25 fF
on G and CT. MC1 and MC2 at 1 um recharge it in hold.} 40 -160 0 0 0.22 0.22 {}
T {Gate drive} 640 -340 0 0 0.3 0.3 {}
T {MP at 1 um boosts G within 6 ns at the slow corner. MX and MXG
are minimum so that MXS at 1 um wins at turn-on.
The PMOS wells sit at CT, the highest node.} 900 -60 0 0 0.22 0.22 {}
T {Turn-off} 40 20 0 0 0.3 0.3 {}
T {MIP at 4 um, MIN at 1 um and MG1, MG2 at 2 um turn the
switch off within 0.7 ns of SAMPLE at the slow corner.
MG1 keeps the drain of MG2 under VDD.} 40 280 0 0 0.22 0.22 {}
T {Estimated wire load, with the n-well on CT} 640 20 0 0 0.3 0.3 {}
C {iopin.sym} -260 -620 0 0 {name=p1 lab=VIN}
C {iopin.sym} -260 -590 0 0 {name=p2 lab=TOP}
C {ipin.sym} -260 -560 0 0 {name=p3 lab=SAMPLE}
C {iopin.sym} -260 -530 0 0 {name=p4 lab=VDD}
C {iopin.sym} -260 -500 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -500 0 0 {name=MS
L=0.15
W=w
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
C {lab_pin.sym} 120 -530 0 1 {name=l1 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 80 -500 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 120 -470 0 1 {name=l3 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 120 -500 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=MI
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
C {lab_pin.sym} 420 -530 0 1 {name=l5 sig_type=std_logic lab=CB}
C {lab_pin.sym} 380 -500 0 0 {name=l6 sig_type=std_logic lab=G}
C {lab_pin.sym} 420 -470 0 1 {name=l7 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 420 -500 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -560 0 0 {name=MK1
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
C {lab_pin.sym} 720 -590 0 1 {name=l9 sig_type=std_logic lab=CB}
C {lab_pin.sym} 680 -560 0 0 {name=l10 sig_type=std_logic lab=G}
C {lab_pin.sym} 720 -530 0 1 {name=l11 sig_type=std_logic lab=K}
C {lab_pin.sym} 720 -560 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -440 0 0 {name=MK2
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
C {lab_pin.sym} 720 -470 0 1 {name=l13 sig_type=std_logic lab=K}
C {lab_pin.sym} 680 -440 0 0 {name=l14 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 720 -410 0 1 {name=l15 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 720 -440 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -220 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -250 0 1 {name=l17 sig_type=std_logic lab=CT}
C {lab_pin.sym} 100 -190 0 1 {name=l18 sig_type=std_logic lab=CB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -260 0 0 {name=MC1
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
C {lab_pin.sym} 420 -290 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -260 0 0 {name=l20 sig_type=std_logic lab=G}
C {lab_pin.sym} 420 -230 0 1 {name=l21 sig_type=std_logic lab=CT}
C {lab_pin.sym} 420 -260 0 1 {name=l22 sig_type=std_logic lab=CT}
C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 0 {name=MC2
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
C {lab_pin.sym} 420 -150 0 1 {name=l23 sig_type=std_logic lab=CB}
C {lab_pin.sym} 380 -120 0 0 {name=l24 sig_type=std_logic lab=SB}
C {lab_pin.sym} 420 -90 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -120 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -260 0 0 {name=MP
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
C {lab_pin.sym} 720 -290 0 1 {name=l27 sig_type=std_logic lab=CT}
C {lab_pin.sym} 680 -260 0 0 {name=l28 sig_type=std_logic lab=X}
C {lab_pin.sym} 720 -230 0 1 {name=l29 sig_type=std_logic lab=G}
C {lab_pin.sym} 720 -260 0 1 {name=l30 sig_type=std_logic lab=CT}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -260 0 0 {name=MX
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
C {lab_pin.sym} 1020 -290 0 1 {name=l31 sig_type=std_logic lab=CT}
C {lab_pin.sym} 980 -260 0 0 {name=l32 sig_type=std_logic lab=G}
C {lab_pin.sym} 1020 -230 0 1 {name=l33 sig_type=std_logic lab=X}
C {lab_pin.sym} 1020 -260 0 1 {name=l34 sig_type=std_logic lab=CT}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -120 0 0 {name=MXG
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
C {lab_pin.sym} 1020 -150 0 1 {name=l35 sig_type=std_logic lab=X}
C {lab_pin.sym} 980 -120 0 0 {name=l36 sig_type=std_logic lab=G}
C {lab_pin.sym} 1020 -90 0 1 {name=l37 sig_type=std_logic lab=CB}
C {lab_pin.sym} 1020 -120 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -120 0 0 {name=MXS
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
C {lab_pin.sym} 1220 -150 0 1 {name=l39 sig_type=std_logic lab=X}
C {lab_pin.sym} 1180 -120 0 0 {name=l40 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 1220 -90 0 1 {name=l41 sig_type=std_logic lab=CB}
C {lab_pin.sym} 1220 -120 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MG1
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 70 0 1 {name=l43 sig_type=std_logic lab=G}
C {lab_pin.sym} 80 100 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 130 0 1 {name=l45 sig_type=std_logic lab=N1}
C {lab_pin.sym} 120 100 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 220 0 0 {name=MG2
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 190 0 1 {name=l47 sig_type=std_logic lab=N1}
C {lab_pin.sym} 80 220 0 0 {name=l48 sig_type=std_logic lab=SB}
C {lab_pin.sym} 120 250 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 220 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MIP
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 70 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=l52 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 420 130 0 1 {name=l53 sig_type=std_logic lab=SB}
C {lab_pin.sym} 420 100 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=MIN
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
C {lab_pin.sym} 420 190 0 1 {name=l55 sig_type=std_logic lab=SB}
C {lab_pin.sym} 380 220 0 0 {name=l56 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 420 250 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 220 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {capa.sym} 700 100 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 70 0 1 {name=l59 sig_type=std_logic lab=G}
C {lab_pin.sym} 700 130 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {capa.sym} 850 100 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 850 70 0 1 {name=l61 sig_type=std_logic lab=CT}
C {lab_pin.sym} 850 130 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {capa.sym} 1000 100 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 70 0 1 {name=l63 sig_type=std_logic lab=CB}
C {lab_pin.sym} 1000 130 0 1 {name=l64 sig_type=std_logic lab=VSS}
