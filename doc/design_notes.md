# Design notes

Each entry is a failure met while building punch-sar, with its cause and the fix. Figures name the run that showed them.

## Comparator

**Input on the NAND3 A pin flipped small decisions.** With the input on A, next to the output, the stack nodes precharged to the input less a threshold and remembered the previous decision, which flipped a 4.8 mV decision at 0.825 V (typical). The clock now drives A, the cross-coupling B and the input C, next to ground.

**The kit cells could not be found.** Every kit `[[cell]]` entry inherited the `[library]` schematic path and signoff looked for `build/xschem/sky130_fd_sc_hd__*.spice`. Each kit cell now sets `schematic = ""`.

**Regeneration is slow at the slow corner.** At 1.0 V, ss and 0 C, Vtn plus the hvt |Vtp| exceeds VDD, so both stage outputs settle near mid-supply where the cross-coupled devices carry nanoamperes. cmp_delay gives 0.8 to 4.9 us at the slow corner against 200 ns, and 106 to 1014 ns at the ADC's own operating points against the 60 ns design target. Not fixed yet. Forward body bias through VNB and VPB is the next step.

**The comparator stalls with all inputs at one common mode.** Near 0.5 V (typical) the winning output stops part-way because the input gate's own complementary device conducts, about 0.60 V on NAND3 and 0.36 V on NOR3. cmp_sweep then gives no decision at that step. The ADC avoids it because one stage is always strongly driven, but the sweep rows stay open.

**The NAND3 stage loses its gain at the top of the range.** At cm_pos 1 the NAND3 input gates sit near VDD and act as closed switches, so the clock and cross-coupled devices set the current and the mismatch offset exceeds 250 mV at the slow corner. The dc bench at the slow corner, cm_pos 1, converted +VREF/2 to 127. Not fixed yet. The NAND3 inputs need to sit near 0.6 to 0.8 V, or the devices must grow.

**The dc bench at the slow corner.** In the first full `make test` the dc bench at the slow corner and mid common mode (cm_pos 0.5) converted all six inputs with no code error. In fast mode each run left exactly one decision unresolved, the one whose residue is zero because 0 and +-VREF/2 lie on transitions, and the slowest resolved decision took 110 to 143 ns. In low-power mode the slowest took 89 to 218 ns. At cm_pos 0 and 1 the fast-mode runs left 4 or 5 decisions unresolved (slowest resolved 161 to 206 ns), and at cm_pos 0 the low-power runs at +-VREF/2 left 2, so those 8 runs give no code error. The same comparator limit leaves convert unmeasured at the slow corner.

## Sampler

**The plain bootstrap overstressed its switch.** With 0.5 to 2 pF on VIN, G to TOP reached 2.0 to 2.1 V while the top plate lagged the input. A clamp (MK1, MK2) now pulls CB toward TOP, which gives at most 1.51 V.

**A gate-driven clamp discharged the top plate at turn-off** and left a 2.2 mV held error. A series device gated by SAMPLE now cuts the clamp path first.

**Holding the low-copy gate at its top plate leaked more than holding it at VSS.** The gate's charge was dumped into TOP, giving 8.3 mV against 3.5 mV over 2 us at the fast corner and 70 C. The gate is held at VSS.

**Turn-off took 1.3 to 1.7 ns at the slow corner** because the SAMPLE inverter fought MP. MIP is now 4 um and MG1, MG2 2 um, which gives 0.67 ns.

**Low-copy bottom plates were not back at VREF when the sampler opened** (slow, cm_pos 1, 6.4 mV). The input step dragged them 140 mV below VREF and the lvt pair recovered slowly. The sampler width went from 1 to 1.5 um and the bit-7 transmission gate doubled.

**The sampler never boosted when SAMPLE started high.** With SAMPLE high at t = 0 the bootstrap capacitor had never charged and the switch held 0.7 mV where 4 mV was applied. Benches start with SAMPLE low, as the logic does after reset.

## DAC switch

**The first driver broke the on-switch at once**, moving the bottom plate 0.4 ns after SEL at the fast corner, before the samplers were surely off. SEL is now delayed on both edges by two inverters with slow NMOS, followed by a break-before-make stage, and the plate first moves 2.6 ns after SEL.

**A PMOS-based slow edge spread 22 times from fast to slow** (70 ns at slow). The slow edges now come from NMOS only.

**W = 0.36 um has no nfet bin in the combined models.** Every device is at least 0.42 um wide.

## Logic and co-simulation

**A 46-bit output vector lost its upper bits.** Icarus co-simulation passes at most 32 bits through one port, so the wrapper splits the outputs into a 14-bit control vector and a 32-bit reference vector.

**A co-simulation path without the .vvp suffix failed silently.** vvp reported that it could not open the file, ngspice raised no error and every output stayed at 0. The model names the file exactly, and cosim_smoke catches a dead logic.

**The adc_bridge's unknown band clocked the Verilog twice.** An input between in_low and in_high reads as unknown, and 0 to x to 1 is two edges. The bridges use one threshold at VDD/2.

**d_cosim has its own 1 ns delay.** It is set to 3 ns with the bridges, the edge of a sky130_fd_sc_hd__buf_2 into 5 fF at ss, 1.0 V, 0 C.

**Reset and enable edges on a clock edge made the frame start uncertain by one cycle.** The benches move RST_N and EN to mid-cycle.

**The logic died after `alterparam` and `reset`.** ngspice reloads the co-simulation on `reset` and the second run had no ports, so the power bench's low-power half ran with dead logic. The power bench now runs one transient and changes MODE and the clock in mid-run.

## Simulation

**Whole-circuit runs were twenty times too slow.** ngspice takes the print step as the largest time step when none is given, so `.tran 0.2n` forced 0.2 ns steps through 28 us. The benches give a 1 ns print step and a 20 ns step limit, and the demo run fell from an estimated 40 min to 3 min.

**The default tolerance flipped a comparator decision.** At the typical corner and cm_pos 1 the NAND3 stage balanced near 0.5 V and resolved a 64 mV residue the wrong way with reltol at 1e-3 (convert gave 36.6 LSB of error). The whole-circuit benches run at reltol 1e-4, which gave 0.6 LSB, and the comparator benches, which time decisions of a few millivolts, at 1e-5 or 3e-5 with trtol 1. An 18 us whole-circuit check gave the same codes at 1e-4 and 3e-5.

**signoff refused a deck that used cm_pos only inside an expression.** Each deck names `{cm_pos}` (and every other row parameter) on a line of its own.
