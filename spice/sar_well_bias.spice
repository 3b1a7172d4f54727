* Comparator well bias

.subckt sar_well_bias PWELL_BIAS NWELL_BIAS VDD VSS

* Supply divider, five equal lvt diodes in their own wells, taps at 0.2 to 0.8 VDD
xdivide4 tap4 tap4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdivide3 tap3 tap3 tap4 tap4 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdivide2 tap2 tap2 tap3 tap3 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdivide1 tap1 tap1 tap2 tap2 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdivide0 VSS VSS tap1 tap1 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reference current, about 100 nA at the slow corner
xreference VDD ref VSS sky130_fd_pr__res_xhigh_po_0p35 l=1960
xreference_n ref ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=1 ad=0.18 as=0.18 pd=1.84 ps=1.84

* P-well loop: replica of the NAND3 input at 0.4 VDD held at a third of the reference
xreplica_n replica_n tap2 VSS PWELL_BIAS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmirror_nd replica_n replica_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmirror_n error_n replica_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtarget_n error_n ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcompensate_n VDD error_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive_n PWELL_BIAS error_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* N-well loop: replica of the NOR3 input at 0.4 VDD held at a third of the reference
xsource_nd source_p ref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsource_pd source_p source_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtarget_p error_p source_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreplica_p replica_p tap2 VDD NWELL_BIAS sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmirror_pd replica_p replica_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmirror_p error_p replica_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcompensate_p VSS error_p VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive_p NWELL_BIAS error_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sar_well_bias
