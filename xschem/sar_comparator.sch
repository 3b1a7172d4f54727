v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rail-to-rail dynamic comparator} -420 -1020 0 0 0.6 0.6 {}
T {NAND3 stages take the input on C, nearest VSS, and the clock on A, nearest the output.
With the clock on C the stack nodes precharge to the input less a threshold,
which at the slow corner outweighs a few millivolts of input.} 0 -940 0 0 0.25 0.25 {}
T {The first stage to report sets the lock-out pair, which ignores any later report
and stops both strengths until CLKC falls. Q holds through precharge.} 1000 490 0 0 0.25 0.25 {}
T {Ports} -420 -860 0 0 0.4 0.4 {}
T {Clock gating} 0 -840 0 0 0.4 0.4 {}
T {High-side NAND3 stages} 0 -520 0 0 0.4 0.4 {}
T {Low-side NOR3 stages} 0 -200 0 0 0.4 0.4 {}
T {Reports and lock-out} 0 120 0 0 0.4 0.4 {}
T {Output latch} 1400 120 0 0 0.4 0.4 {}
T {About 0.15 fF for each micrometre of route between cells} 0 600 0 0 0.25 0.25 {}
C {ipin.sym} -340 -800 0 0 {name=p1 lab=INP_H}
C {ipin.sym} -340 -760 0 0 {name=p2 lab=INN_H}
C {ipin.sym} -340 -720 0 0 {name=p3 lab=INP_L}
C {ipin.sym} -340 -680 0 0 {name=p4 lab=INN_L}
C {ipin.sym} -340 -640 0 0 {name=p5 lab=CLKC}
C {ipin.sym} -340 -600 0 0 {name=p6 lab=FAST}
C {opin.sym} -340 -560 0 0 {name=p7 lab=Q}
C {opin.sym} -340 -520 0 0 {name=p8 lab=VALID}
C {iopin.sym} -340 -480 0 0 {name=p9 lab=VDD}
C {iopin.sym} -340 -440 0 0 {name=p10 lab=VSS}
C {iopin.sym} -340 -400 0 0 {name=p11 lab=PWELL_BIAS}
C {iopin.sym} -340 -360 0 0 {name=p12 lab=NWELL_BIAS}
C {sky130_stdcells/inv_1.sym} 100 -740 0 0 {name=xfast_n VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {x1, FAST is static in a frame} 40 -680 0 0 0.2 0.2 {}
C {sky130_stdcells/nand4_1.sym} 400 -740 0 0 {name=xeval4_n VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {x1, two nor3_4 clock pins} 340 -660 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 660 -740 0 0 {name=xeval4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {x2, two nand3_4 clock pins} 600 -680 0 0 0.2 0.2 {}
C {sky130_stdcells/nand4_1.sym} 960 -740 0 0 {name=xeval1_n VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {x1, two nor3_1 clock pins} 900 -660 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1220 -740 0 0 {name=xeval1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {x1, two nand3_1 clock pins} 1160 -680 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 100 -420 0 0 {name=xdummy_h4a VGND=VSS VNB=PWELL_BIAS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {row-end dummy} 40 -360 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_4.sym} 400 -420 0 0 {name=xhigh_p4 VGND=VSS VNB=PWELL_BIAS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {x4, fast-mode strength} 340 -360 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_4.sym} 700 -420 0 0 {name=xhigh_n4 VGND=VSS VNB=PWELL_BIAS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {x4, fast-mode strength} 640 -360 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 1000 -420 0 0 {name=xdummy_h4b VGND=VSS VNB=PWELL_BIAS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {row-end dummy} 940 -360 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 1300 -420 0 0 {name=xdummy_h1a VGND=VSS VNB=PWELL_BIAS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {row-end dummy} 1240 -360 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 1600 -420 0 0 {name=xhigh_p1 VGND=VSS VNB=PWELL_BIAS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {x1, low-power strength} 1540 -360 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 1900 -420 0 0 {name=xhigh_n1 VGND=VSS VNB=PWELL_BIAS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {x1, low-power strength} 1840 -360 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 2200 -420 0 0 {name=xdummy_h1b VGND=VSS VNB=PWELL_BIAS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {row-end dummy} 2140 -360 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 100 -100 0 0 {name=xdummy_l4a VGND=VSS VNB=VSS VPB=NWELL_BIAS VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {row-end dummy} 40 -40 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_4.sym} 400 -100 0 0 {name=xlow_p4 VGND=VSS VNB=VSS VPB=NWELL_BIAS VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {x4, fast-mode strength} 340 -40 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_4.sym} 700 -100 0 0 {name=xlow_n4 VGND=VSS VNB=VSS VPB=NWELL_BIAS VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {x4, fast-mode strength} 640 -40 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 1000 -100 0 0 {name=xdummy_l4b VGND=VSS VNB=VSS VPB=NWELL_BIAS VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {row-end dummy} 940 -40 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 1300 -100 0 0 {name=xdummy_l1a VGND=VSS VNB=VSS VPB=NWELL_BIAS VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {row-end dummy} 1240 -40 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 1600 -100 0 0 {name=xlow_p1 VGND=VSS VNB=VSS VPB=NWELL_BIAS VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {x1, low-power strength} 1540 -40 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 1900 -100 0 0 {name=xlow_n1 VGND=VSS VNB=VSS VPB=NWELL_BIAS VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {x1, low-power strength} 1840 -40 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 2200 -100 0 0 {name=xdummy_l1b VGND=VSS VNB=VSS VPB=NWELL_BIAS VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {row-end dummy} 2140 -40 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 100 220 0 0 {name=xlow_set_n VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {x1, equal load on each output} 40 280 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 400 220 0 0 {name=xset VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {x1, equal load on each output} 340 280 0 0 0.2 0.2 {}
C {sky130_stdcells/o211ai_1.sym} 720 220 0 0 {name=xwon_set_n VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {x1, lock-out pair} 660 300 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 980 220 0 0 {name=xwon_set VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {x1, holds the lock} 920 280 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 100 340 0 0 {name=xlow_reset_n VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {x1, equal load on each output} 40 400 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 400 340 0 0 {name=xreset VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {x1, equal load on each output} 340 400 0 0 0.2 0.2 {}
C {sky130_stdcells/o211ai_1.sym} 720 380 0 0 {name=xwon_reset_n VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {x1, lock-out pair} 660 460 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 980 380 0 0 {name=xwon_reset VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {x1, holds the lock} 920 440 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1500 220 0 0 {name=xlatch_q VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {x1, holds Q} 1440 280 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1500 340 0 0 {name=xlatch_qb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {x1, holds Q} 1440 400 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1780 340 0 0 {name=xq VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {x1, one flip-flop input} 1720 400 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 2100 220 0 0 {name=xvalid VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
T {x1, self-stop and probe} 2040 280 0 0 0.2 0.2 {}
N 60 -740 40 -740 {lab=FAST}
N 140 -740 160 -740 {lab=FAST_N}
N 340 -800 320 -800 {lab=CLKC}
N 340 -760 320 -760 {lab=FAST}
N 340 -720 320 -720 {lab=WON_SET_N}
N 340 -680 320 -680 {lab=WON_RESET_N}
N 460 -740 480 -740 {lab=EVAL4_N}
N 620 -740 600 -740 {lab=EVAL4_N}
N 700 -740 720 -740 {lab=EVAL4}
N 900 -800 880 -800 {lab=CLKC}
N 900 -760 880 -760 {lab=FAST_N}
N 900 -720 880 -720 {lab=WON_SET_N}
N 900 -680 880 -680 {lab=WON_RESET_N}
N 1020 -740 1040 -740 {lab=EVAL1_N}
N 1180 -740 1160 -740 {lab=EVAL1_N}
N 1260 -740 1280 -740 {lab=EVAL1}
N 40 -460 20 -460 {lab=VSS}
N 40 -420 20 -420 {lab=VSS}
N 40 -380 20 -380 {lab=VSS}
N 160 -420 180 -420 {lab=DUMMY_H4A}
N 340 -460 320 -460 {lab=EVAL4}
N 340 -420 320 -420 {lab=HIGH_N4}
N 340 -380 320 -380 {lab=INP_H}
N 460 -420 480 -420 {lab=HIGH_P4}
N 640 -460 620 -460 {lab=EVAL4}
N 640 -420 620 -420 {lab=HIGH_P4}
N 640 -380 620 -380 {lab=INN_H}
N 760 -420 780 -420 {lab=HIGH_N4}
N 940 -460 920 -460 {lab=VSS}
N 940 -420 920 -420 {lab=VSS}
N 940 -380 920 -380 {lab=VSS}
N 1060 -420 1080 -420 {lab=DUMMY_H4B}
N 1240 -460 1220 -460 {lab=VSS}
N 1240 -420 1220 -420 {lab=VSS}
N 1240 -380 1220 -380 {lab=VSS}
N 1360 -420 1380 -420 {lab=DUMMY_H1A}
N 1540 -460 1520 -460 {lab=EVAL1}
N 1540 -420 1520 -420 {lab=HIGH_N1}
N 1540 -380 1520 -380 {lab=INP_H}
N 1660 -420 1680 -420 {lab=HIGH_P1}
N 1840 -460 1820 -460 {lab=EVAL1}
N 1840 -420 1820 -420 {lab=HIGH_P1}
N 1840 -380 1820 -380 {lab=INN_H}
N 1960 -420 1980 -420 {lab=HIGH_N1}
N 2140 -460 2120 -460 {lab=VSS}
N 2140 -420 2120 -420 {lab=VSS}
N 2140 -380 2120 -380 {lab=VSS}
N 2260 -420 2280 -420 {lab=DUMMY_H1B}
N 40 -140 20 -140 {lab=VDD}
N 40 -100 20 -100 {lab=VDD}
N 40 -60 20 -60 {lab=VDD}
N 160 -100 180 -100 {lab=DUMMY_L4A}
N 340 -140 320 -140 {lab=INP_L}
N 340 -100 320 -100 {lab=LOW_N4}
N 340 -60 320 -60 {lab=EVAL4_N}
N 460 -100 480 -100 {lab=LOW_P4}
N 640 -140 620 -140 {lab=INN_L}
N 640 -100 620 -100 {lab=LOW_P4}
N 640 -60 620 -60 {lab=EVAL4_N}
N 760 -100 780 -100 {lab=LOW_N4}
N 940 -140 920 -140 {lab=VDD}
N 940 -100 920 -100 {lab=VDD}
N 940 -60 920 -60 {lab=VDD}
N 1060 -100 1080 -100 {lab=DUMMY_L4B}
N 1240 -140 1220 -140 {lab=VDD}
N 1240 -100 1220 -100 {lab=VDD}
N 1240 -60 1220 -60 {lab=VDD}
N 1360 -100 1380 -100 {lab=DUMMY_L1A}
N 1540 -140 1520 -140 {lab=INP_L}
N 1540 -100 1520 -100 {lab=LOW_N1}
N 1540 -60 1520 -60 {lab=EVAL1_N}
N 1660 -100 1680 -100 {lab=LOW_P1}
N 1840 -140 1820 -140 {lab=INN_L}
N 1840 -100 1820 -100 {lab=LOW_P1}
N 1840 -60 1820 -60 {lab=EVAL1_N}
N 1960 -100 1980 -100 {lab=LOW_N1}
N 2140 -140 2120 -140 {lab=VDD}
N 2140 -100 2120 -100 {lab=VDD}
N 2140 -60 2120 -60 {lab=VDD}
N 2260 -100 2280 -100 {lab=DUMMY_L1B}
N 40 200 20 200 {lab=LOW_N4}
N 40 240 20 240 {lab=LOW_N1}
N 160 220 180 220 {lab=LOW_SET_N}
N 340 180 320 180 {lab=HIGH_P4}
N 340 220 320 220 {lab=HIGH_P1}
N 340 260 320 260 {lab=LOW_SET_N}
N 460 220 480 220 {lab=SET}
N 640 160 620 160 {lab=SET}
N 640 200 620 200 {lab=WON_SET}
N 640 240 620 240 {lab=CLKC}
N 640 280 620 280 {lab=WON_RESET_N}
N 800 220 820 220 {lab=WON_SET_N}
N 940 220 920 220 {lab=WON_SET_N}
N 1020 220 1040 220 {lab=WON_SET}
N 40 320 20 320 {lab=LOW_P4}
N 40 360 20 360 {lab=LOW_P1}
N 160 340 180 340 {lab=LOW_RESET_N}
N 340 300 320 300 {lab=HIGH_N4}
N 340 340 320 340 {lab=HIGH_N1}
N 340 380 320 380 {lab=LOW_RESET_N}
N 460 340 480 340 {lab=RESET}
N 640 320 620 320 {lab=RESET}
N 640 360 620 360 {lab=WON_RESET}
N 640 400 620 400 {lab=CLKC}
N 640 440 620 440 {lab=WON_SET_N}
N 800 380 820 380 {lab=WON_RESET_N}
N 940 380 920 380 {lab=WON_RESET_N}
N 1020 380 1040 380 {lab=WON_RESET}
N 1440 200 1420 200 {lab=WON_SET_N}
N 1440 240 1420 240 {lab=LATCH_QB}
N 1560 220 1580 220 {lab=LATCH_Q}
N 1440 320 1420 320 {lab=WON_RESET_N}
N 1440 360 1420 360 {lab=LATCH_Q}
N 1560 340 1580 340 {lab=LATCH_QB}
N 1740 340 1720 340 {lab=LATCH_QB}
N 1820 340 1840 340 {lab=Q}
N 2040 200 2020 200 {lab=WON_SET_N}
N 2040 240 2020 240 {lab=WON_RESET_N}
N 2160 220 2180 220 {lab=VALID}
C {lab_pin.sym} 40 -740 0 0 {name=l1 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 160 -740 0 1 {name=l2 sig_type=std_logic lab=FAST_N}
C {lab_pin.sym} 320 -800 0 0 {name=l3 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 320 -760 0 0 {name=l4 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 320 -720 0 0 {name=l5 sig_type=std_logic lab=WON_SET_N}
C {lab_pin.sym} 320 -680 0 0 {name=l6 sig_type=std_logic lab=WON_RESET_N}
C {lab_pin.sym} 480 -740 0 1 {name=l7 sig_type=std_logic lab=EVAL4_N}
C {lab_pin.sym} 600 -740 0 0 {name=l8 sig_type=std_logic lab=EVAL4_N}
C {lab_pin.sym} 720 -740 0 1 {name=l9 sig_type=std_logic lab=EVAL4}
C {lab_pin.sym} 880 -800 0 0 {name=l10 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 880 -760 0 0 {name=l11 sig_type=std_logic lab=FAST_N}
C {lab_pin.sym} 880 -720 0 0 {name=l12 sig_type=std_logic lab=WON_SET_N}
C {lab_pin.sym} 880 -680 0 0 {name=l13 sig_type=std_logic lab=WON_RESET_N}
C {lab_pin.sym} 1040 -740 0 1 {name=l14 sig_type=std_logic lab=EVAL1_N}
C {lab_pin.sym} 1160 -740 0 0 {name=l15 sig_type=std_logic lab=EVAL1_N}
C {lab_pin.sym} 1280 -740 0 1 {name=l16 sig_type=std_logic lab=EVAL1}
C {lab_pin.sym} 20 -460 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -420 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -380 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -420 0 1 {name=l20 sig_type=std_logic lab=DUMMY_H4A}
C {lab_pin.sym} 320 -460 0 0 {name=l21 sig_type=std_logic lab=EVAL4}
C {lab_pin.sym} 320 -420 0 0 {name=l22 sig_type=std_logic lab=HIGH_N4}
C {lab_pin.sym} 320 -380 0 0 {name=l23 sig_type=std_logic lab=INP_H}
C {lab_pin.sym} 480 -420 0 1 {name=l24 sig_type=std_logic lab=HIGH_P4}
C {lab_pin.sym} 620 -460 0 0 {name=l25 sig_type=std_logic lab=EVAL4}
C {lab_pin.sym} 620 -420 0 0 {name=l26 sig_type=std_logic lab=HIGH_P4}
C {lab_pin.sym} 620 -380 0 0 {name=l27 sig_type=std_logic lab=INN_H}
C {lab_pin.sym} 780 -420 0 1 {name=l28 sig_type=std_logic lab=HIGH_N4}
C {lab_pin.sym} 920 -460 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -420 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -380 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 -420 0 1 {name=l32 sig_type=std_logic lab=DUMMY_H4B}
C {lab_pin.sym} 1220 -460 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -420 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -380 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 -420 0 1 {name=l36 sig_type=std_logic lab=DUMMY_H1A}
C {lab_pin.sym} 1520 -460 0 0 {name=l37 sig_type=std_logic lab=EVAL1}
C {lab_pin.sym} 1520 -420 0 0 {name=l38 sig_type=std_logic lab=HIGH_N1}
C {lab_pin.sym} 1520 -380 0 0 {name=l39 sig_type=std_logic lab=INP_H}
C {lab_pin.sym} 1680 -420 0 1 {name=l40 sig_type=std_logic lab=HIGH_P1}
C {lab_pin.sym} 1820 -460 0 0 {name=l41 sig_type=std_logic lab=EVAL1}
C {lab_pin.sym} 1820 -420 0 0 {name=l42 sig_type=std_logic lab=HIGH_P1}
C {lab_pin.sym} 1820 -380 0 0 {name=l43 sig_type=std_logic lab=INN_H}
C {lab_pin.sym} 1980 -420 0 1 {name=l44 sig_type=std_logic lab=HIGH_N1}
C {lab_pin.sym} 2120 -460 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -420 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -380 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 -420 0 1 {name=l48 sig_type=std_logic lab=DUMMY_H1B}
C {lab_pin.sym} 20 -140 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -60 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -100 0 1 {name=l52 sig_type=std_logic lab=DUMMY_L4A}
C {lab_pin.sym} 320 -140 0 0 {name=l53 sig_type=std_logic lab=INP_L}
C {lab_pin.sym} 320 -100 0 0 {name=l54 sig_type=std_logic lab=LOW_N4}
C {lab_pin.sym} 320 -60 0 0 {name=l55 sig_type=std_logic lab=EVAL4_N}
C {lab_pin.sym} 480 -100 0 1 {name=l56 sig_type=std_logic lab=LOW_P4}
C {lab_pin.sym} 620 -140 0 0 {name=l57 sig_type=std_logic lab=INN_L}
C {lab_pin.sym} 620 -100 0 0 {name=l58 sig_type=std_logic lab=LOW_P4}
C {lab_pin.sym} 620 -60 0 0 {name=l59 sig_type=std_logic lab=EVAL4_N}
C {lab_pin.sym} 780 -100 0 1 {name=l60 sig_type=std_logic lab=LOW_N4}
C {lab_pin.sym} 920 -140 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -100 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -60 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -100 0 1 {name=l64 sig_type=std_logic lab=DUMMY_L4B}
C {lab_pin.sym} 1220 -140 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -100 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -60 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -100 0 1 {name=l68 sig_type=std_logic lab=DUMMY_L1A}
C {lab_pin.sym} 1520 -140 0 0 {name=l69 sig_type=std_logic lab=INP_L}
C {lab_pin.sym} 1520 -100 0 0 {name=l70 sig_type=std_logic lab=LOW_N1}
C {lab_pin.sym} 1520 -60 0 0 {name=l71 sig_type=std_logic lab=EVAL1_N}
C {lab_pin.sym} 1680 -100 0 1 {name=l72 sig_type=std_logic lab=LOW_P1}
C {lab_pin.sym} 1820 -140 0 0 {name=l73 sig_type=std_logic lab=INN_L}
C {lab_pin.sym} 1820 -100 0 0 {name=l74 sig_type=std_logic lab=LOW_P1}
C {lab_pin.sym} 1820 -60 0 0 {name=l75 sig_type=std_logic lab=EVAL1_N}
C {lab_pin.sym} 1980 -100 0 1 {name=l76 sig_type=std_logic lab=LOW_N1}
C {lab_pin.sym} 2120 -140 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -100 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -60 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 -100 0 1 {name=l80 sig_type=std_logic lab=DUMMY_L1B}
C {lab_pin.sym} 20 200 0 0 {name=l81 sig_type=std_logic lab=LOW_N4}
C {lab_pin.sym} 20 240 0 0 {name=l82 sig_type=std_logic lab=LOW_N1}
C {lab_pin.sym} 180 220 0 1 {name=l83 sig_type=std_logic lab=LOW_SET_N}
C {lab_pin.sym} 320 180 0 0 {name=l84 sig_type=std_logic lab=HIGH_P4}
C {lab_pin.sym} 320 220 0 0 {name=l85 sig_type=std_logic lab=HIGH_P1}
C {lab_pin.sym} 320 260 0 0 {name=l86 sig_type=std_logic lab=LOW_SET_N}
C {lab_pin.sym} 480 220 0 1 {name=l87 sig_type=std_logic lab=SET}
C {lab_pin.sym} 620 160 0 0 {name=l88 sig_type=std_logic lab=SET}
C {lab_pin.sym} 620 200 0 0 {name=l89 sig_type=std_logic lab=WON_SET}
C {lab_pin.sym} 620 240 0 0 {name=l90 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 620 280 0 0 {name=l91 sig_type=std_logic lab=WON_RESET_N}
C {lab_pin.sym} 820 220 0 1 {name=l92 sig_type=std_logic lab=WON_SET_N}
C {lab_pin.sym} 920 220 0 0 {name=l93 sig_type=std_logic lab=WON_SET_N}
C {lab_pin.sym} 1040 220 0 1 {name=l94 sig_type=std_logic lab=WON_SET}
C {lab_pin.sym} 20 320 0 0 {name=l95 sig_type=std_logic lab=LOW_P4}
C {lab_pin.sym} 20 360 0 0 {name=l96 sig_type=std_logic lab=LOW_P1}
C {lab_pin.sym} 180 340 0 1 {name=l97 sig_type=std_logic lab=LOW_RESET_N}
C {lab_pin.sym} 320 300 0 0 {name=l98 sig_type=std_logic lab=HIGH_N4}
C {lab_pin.sym} 320 340 0 0 {name=l99 sig_type=std_logic lab=HIGH_N1}
C {lab_pin.sym} 320 380 0 0 {name=l100 sig_type=std_logic lab=LOW_RESET_N}
C {lab_pin.sym} 480 340 0 1 {name=l101 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 620 320 0 0 {name=l102 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 620 360 0 0 {name=l103 sig_type=std_logic lab=WON_RESET}
C {lab_pin.sym} 620 400 0 0 {name=l104 sig_type=std_logic lab=CLKC}
C {lab_pin.sym} 620 440 0 0 {name=l105 sig_type=std_logic lab=WON_SET_N}
C {lab_pin.sym} 820 380 0 1 {name=l106 sig_type=std_logic lab=WON_RESET_N}
C {lab_pin.sym} 920 380 0 0 {name=l107 sig_type=std_logic lab=WON_RESET_N}
C {lab_pin.sym} 1040 380 0 1 {name=l108 sig_type=std_logic lab=WON_RESET}
C {lab_pin.sym} 1420 200 0 0 {name=l109 sig_type=std_logic lab=WON_SET_N}
C {lab_pin.sym} 1420 240 0 0 {name=l110 sig_type=std_logic lab=LATCH_QB}
C {lab_pin.sym} 1580 220 0 1 {name=l111 sig_type=std_logic lab=LATCH_Q}
C {lab_pin.sym} 1420 320 0 0 {name=l112 sig_type=std_logic lab=WON_RESET_N}
C {lab_pin.sym} 1420 360 0 0 {name=l113 sig_type=std_logic lab=LATCH_Q}
C {lab_pin.sym} 1580 340 0 1 {name=l114 sig_type=std_logic lab=LATCH_QB}
C {lab_pin.sym} 1720 340 0 0 {name=l115 sig_type=std_logic lab=LATCH_QB}
C {lab_pin.sym} 1840 340 0 1 {name=l116 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2020 200 0 0 {name=l117 sig_type=std_logic lab=WON_SET_N}
C {lab_pin.sym} 2020 240 0 0 {name=l118 sig_type=std_logic lab=WON_RESET_N}
C {lab_pin.sym} 2180 220 0 1 {name=l119 sig_type=std_logic lab=VALID}
