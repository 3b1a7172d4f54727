* Test input for the unit count: one unit drawn larger than the others
.subckt sar_cdac TOP B7 B6 B5 B4 B3 B2 B1 B0 BD
XC7_000 TOP B7 sky130_fd_pr__cap_mim_m3_1 W=2.35 L=2.35
XC6_000 TOP B6 sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.35
.ends sar_cdac
