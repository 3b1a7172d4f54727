* Parasitic bipolars of the comparator's biased wells

.subckt sar_well_parasitics PWELL_BIAS NWELL_BIAS VDD VSS

* NAND3 stage p-well in its deep n-well: vertical npn, n+ sources and drains as emitter
* Emitter area of the eight NAND3 cells is about 7.5 um2, so four 2 um2 devices; mult would not scale the device
xpw1 VDD PWELL_BIAS VSS VSS sky130_fd_pr__npn_05v5_W1p00L2p00
xpw2 VDD PWELL_BIAS VSS VSS sky130_fd_pr__npn_05v5_W1p00L2p00
xpw3 VDD PWELL_BIAS VSS VSS sky130_fd_pr__npn_05v5_W1p00L2p00
xpw4 VDD PWELL_BIAS VSS VSS sky130_fd_pr__npn_05v5_W1p00L2p00

* NOR3 stage n-well over the substrate: vertical pnp, p+ sources and drains as emitter
* Emitter area of the eight NOR3 cells is about 10.7 um2, one 11.6 um2 device
xnw1 VSS NWELL_BIAS VDD sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends sar_well_parasitics
