* Test input for the unit count: a sar_cdac with wire loads and no units
.subckt sar_cdac TOP B7 B6 B5 B4 B3 B2 B1 B0 BD
CWTOP TOP 0 5f
.ends sar_cdac
