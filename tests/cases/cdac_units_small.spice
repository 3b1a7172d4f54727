* Test input for the unit count: a small sar_cdac with units out of name order and an empty plate
.subckt other TOP B7
XC7_000 TOP B7 sky130_fd_pr__cap_mim_m3_1 W=2.35 L=2.35
.ends other
.subckt sar_cdac TOP B7 B6 B5 B4 B3 B2 B1 B0 BD
XC6_000 TOP B7 sky130_fd_pr__cap_mim_m3_1 W=2.35 L=2.35
XC7_000 TOP B7 sky130_fd_pr__cap_mim_m3_1 W=2.35 L=2.35
XC7_001 TOP B7 sky130_fd_pr__cap_mim_m3_1 W=2.35 L=2.35
XC5_000 TOP B5 sky130_fd_pr__cap_mim_m3_1 W=2.35 L=2.35
XC6_001 TOP B6 sky130_fd_pr__cap_mim_m3_1 W=2.35 L=2.35
XCD_000 TOP BD sky130_fd_pr__cap_mim_m3_1 W=2.35 L=2.35
CWTOP TOP 0 5f
.ends sar_cdac
