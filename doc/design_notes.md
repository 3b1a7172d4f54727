# Design notes

Each entry is a failure met while building punch-sar, with its cause and the fix. Figures name the run that showed them.

## Comparator

**Input on the NAND3 A pin flipped small decisions.** With the input on A, next to the output, the stack nodes precharged to the input less a threshold and remembered the previous decision, which flipped a 4.8 mV decision at 0.825 V (typical). The clock now drives A, the cross-coupling B and the input C, next to ground.

**The kit cells could not be found.** Every kit `[[cell]]` entry inherited the `[library]` schematic path and signoff looked for `build/xschem/sky130_fd_sc_hd__*.spice`. Each kit cell now sets `schematic = ""`.

**Regeneration is slow at the slow corner.** At 1.0 V, ss and 0 C, Vtn plus the hvt |Vtp| exceeds VDD, so both stage outputs settle near mid-supply where the cross-coupled devices carry nanoamperes. cmp_delay gives 0.8 to 4.9 us at the slow corner against 200 ns, and 106 to 1014 ns at the ADC's own operating points against the 60 ns design target. Not fixed yet. Forward body bias through VNB and VPB is the next step.

**The comparator stalls with all inputs at one common mode.** Near 0.5 V (typical) the winning output stops part-way because the input gate's own complementary device conducts, about 0.60 V on NAND3 and 0.36 V on NOR3. cmp_sweep then gives no decision at that step. The ADC avoids it because one stage is always strongly driven, but the sweep rows stay open.

**The NAND3 stage loses its gain at the top of the range.** At cm_pos 1 the NAND3 input gates sit near VDD and act as closed switches, so the clock and cross-coupled devices set the current and the mismatch offset exceeds 250 mV at the slow corner. The dc bench at the slow corner, cm_pos 1, converted +VREF/2 to 127. Not fixed yet. The NAND3 inputs need to sit near 0.6 to 0.8 V, or the devices must grow.

**The dc bench at the slow corner.** In the first full `make test` the dc bench at the slow corner and mid common mode (cm_pos 0.5) converted all six inputs with no code error. In fast mode each run left exactly one decision unresolved, the one whose residue is zero because 0 and +-VREF/2 lie on transitions, and the slowest resolved decision took 110 to 143 ns. In low-power mode the slowest took 89 to 218 ns. At cm_pos 0 and 1 the fast-mode runs left 4 or 5 decisions unresolved (slowest resolved 161 to 206 ns), and at cm_pos 0 the low-power runs at +-VREF/2 left 2, so those 8 runs give no code error. The same comparator limit leaves convert unmeasured at the slow corner.

**The first drawn comparator had tens of millivolts of systematic offset.** Its extracted netlist decided 4 mV the wrong way at cm_frac 0, 0.75 and 1 (x4) and at every common mode (x1), where the schematic decided all of them. The clock and evaluation wires coupled unequally onto the two nodes of each regenerative pair, for example 0.36 fF from EVAL1 onto HIGH_P1 against 0.92 fF onto HIGH_N1, and 0.23 fF from CLKC onto LOW_P4 against 1.02 fF onto LOW_N4, so every clock edge kicked a differential charge into the pair. The layout is now mirror-symmetric about one vertical axis, each pair swaps tracks at the axis, VSS fences shield the pairs from the clock cells' drops, and every pair's capacitance to every switching net agrees within 15 aF (node totals within 3 aF). cmp_delay on the extraction then gave 153 ns (x4) and 259 ns (x1) at worst, at cm_frac 0.4 (slow corner), and its area grew from 417 to 619 um2.

**The NAND3 stage loses its gain above about 0.6 V at 1.0 V.** cmp_mismatch with all four inputs at one common mode (no shift, 6 samples, slow corner, drawn comparator with the well bias) gave an offset sigma of 57 mV at 0.10 V, 18 mV at 0.20 V, 6 mV at 0.35 V, 21 mV at 0.50 V and 66 mV at 0.65 V, and at 0.80 and 0.90 V every sample's offset lay beyond the 250 mV search. With its inputs near VDD the NAND3 stage is a clocked latch whose input devices are closed switches, and it still reports first. The first cut's sampling state, which shifts the high copies up by VREF/2, put the NAND3 inputs at VDD at cm_pos 1, where all six samples had offsets beyond 250 mV at the slow corner and at the fast corner.

**The mismatch search read Q before the latch had set it.** cmp_mismatch stopped each run 10 ns after VALID rose and read Q at the last point. In one sample at the slow corner, cm_pos 0.5, the latch set Q 11 ns after VALID, so a Q at 0.39 V counted as low, the search turned the wrong way and reported an offset of 467 mV with 20 ns decisions (study run, 8 samples). The 232 mV sample at cm_pos 0.5 in a 40-sample study run of the second state was most likely the same misreading; it was not run again. The sample beyond 250 mV at cm_pos 0 in the clean-clone run of 7e77f07 was not run again. The bench now stops 50 ns after VALID, comparator.tcl times a decision at the later of VALID's rise and Q's last edge in the window, and an evaluation whose Q lies within a quarter of VDD of mid-supply where it is read fails. The 467 mV sample then gave -11 mV and 88 ns. The offset search now spans +-500 mV in ten halvings.

## Well bias

**Forward-biased junctions without areas drew microamperes.** The kit's cell netlists and their C-extracted views give no ad, as, pd or ps, and BSIM4 then gives each junction a 1e-14 A saturation current. One 0.65 um nfet with its body at 0.6 V drew 3.6 uA this way (ss, 0 C) where its drawn junction areas give 8 nA. With ideal well sources on those views, more bias made the comparator slower (x4 at 0.40 VDD: 325 ns at 0.6 V, 463 ns at 0.7 V), because each forward-biased drain fed its output node. The drawn comparator's extraction carries the areas, so every forward-bias figure is judged on it. The bias was sized in runs of the C-extracted cells with as = ad = 0.29 w and ps = pd = 2(w + 0.29) added, a scratch model of the drawn cells and not a signoff run: with ideal sources of 0.6 V and 0.65 V on both wells the slowest x4 decision was 204 ns and 172 ns (both at 0.40 VDD, slow corner), and 274 ns and 221 ns for x1.

**A fixed feed current could not serve both corners.** 0.65 V at the slow corner takes about 0.9 uA into the p-well, and the same current at the typical corner gives 0.56 V and about 1.5 uA with the collector current, so a feed by long pfets alone gave 0.47 V at the slow corner (6 nA) and rose to 0.37 V only at the fast corner. The bias is now a servo for each well: a replica of the stage's input device, at 0.4 VDD from a divider of equal lvt diodes and in the biased well, is held at a current set by a poly resistor from VDD, so the bias rises where the devices are slow and falls to zero where they are fast.

**The servo's mirrors had no headroom at 1.0 V.** With pfet_01v8 mirrors the diode needed 0.9 V at the slow corner, the replica's drain fell to 0.12 V and both loops stayed at their limit (p-well 0.60 V with the driver fully on). The mirrors and the p-well driver are lvt pfets.

**Raising the target raised the typical power.** Doubling the target current lifted the slow-corner bias from 0.60 and 0.58 V to 0.65 and 0.69 V, but the bias then drew 438 nA at the typical corner, 0.48 uW against its 0.4 uW budget. The reference current was halved (1960 um of xhigh_po, about 50 nA) and each loop's mirror divides the replica current by two, which gives 0.68 V (p-well) and 0.65 V (n-well) at the slow corner and 354 nA at the typical corner, where the wells sit at 0.47 and 0.26 V (idle runs of the comparator with the bias, C-extracted cells with areas added).

**More bias at mid-range cost typical power.** Two more bias changes were tried for the gap at cm_pos 0.5 before the sampling state moved (idle runs of the bias with the extracted comparator, and dc at the slow corner, cm_pos 0.5, +-VREF/2, fast mode). Replicas at a third of VDD (p-well) and at half VDD (n-well), from a divider of six diodes, raised the slow-corner wells to 0.74 and 0.72 V but drew 1.44 uA at the typical corner and 9.4 uA of collector current at the slow corner. Mirrors of 4 to 1 with the n-well replica at twice its current resolved every decision but the one on a transition (slowest 238 ns) and drew 415 nA at typical, 0.46 uW against the 0.4 uW budget. Neither was kept; the bias is unchanged. The same idle runs show where the fast corner's bias current goes: each replica branch draws what its replica passes (586 nA for the p-well replica) and the divider 106 nA, 2.3 uA in all.

**ngspice drops the xhigh_po temperature coefficient.** The reference resistor is simulated at its 25 C value at every corner, while the kit gives about -2.5e-3 per kelvin, so at 0 C the real reference current is about 6% lower than simulated and the slow-corner bias a few millivolts lower.

## Operating points

**The second sampling state was chosen by offset first.** Each state was run at the slow corner with the drawn comparator and the well bias: cmp_mismatch with 6 samples and the dc bench in fast mode (study runs outside the sign-off configuration). Shifts are given for the high and the low copies, and the offset sigma and the slowest decision at offset +-4 mV for cm_pos 0, 0.5 and 1.

| Shift (high, low) | cm_pos 0 | cm_pos 0.5 | cm_pos 1 | dc, slowest decision |
|---|---|---|---|---|
| +VREF/2, -VREF/2 (first cut) | 27 mV, 78 ns | 52 mV, 45 ns | beyond 250 mV in 6 of 6 | 187 ns, all codes right |
| +3VREF/8, -3VREF/8 | 41 mV, 89 ns | 51 mV, 52 ns | beyond 250 mV | 205 ns, all codes right |
| +VREF/4, -VREF/4 | 38 mV, 143 ns | 43 mV, 82 ns | beyond 250 mV in 5 of 6 | 204 ns, all codes right |
| -VREF/2, 0 | 9 mV, 131 ns | 5 mV, 1398 ns | 21 mV, 98 ns | 5 decisions unresolved at cm_pos 0.5 |
| -VREF/4, -VREF/8 | 21 mV, 145 ns | 10 mV, 316 ns | 51 mV, 72 ns | |
| -3VREF/8, -VREF/8 (second choice) | 21 mV, 146 ns | 6 mV, 318 ns | 27 mV, 67 ns | 244 ns, 2 decisions unresolved at cm_pos 0.5 for +-VREF/2 |

Every upward shift of the high copies leaves the ADC with offsets of hundreds of millivolts at the top of the input range, at the fast corner too, so the high copies were shifted down and the low copies a little down. At the fast corner (1.2 V) the chosen state gave offset sigmas of 67, 6 and 25 mV and decisions within 10 ns. Its cost is the gap at cm_pos 0.5 of the slow corner, where the NAND3 inputs sit at 0.31 V and the NOR3 inputs at 0.44 V and neither stage is fast: the slowest decision at offset +-4 mV took 318 ns against 300 ns, and two decisions of a dc conversion stayed unresolved. Raising the NOR3 well's target current twofold resolved all but the transition decision there (234 ns), but it took the bias to 493 nA at the typical corner, so it was not kept.

These offsets came from the search that read Q 10 ns after VALID (see the entry on the mismatch search below), so an offset beyond 250 mV in this table may be a misreading. These states were not run again.

**The gap at cm_pos 0.5 closed with a larger shift of the low copies.** The second state left the NOR3 inputs at 0.44 V at cm_pos 0.5 (slow corner), where the NOR3 stage alone took about 240 ns at 4 mV and the NAND3 stage at 0.31 V about 800 ns. cmp_delay with one stage's inputs held at a rail (study decks, slow corner, x4) gives each stage alone against its input common mode: the NAND3 stage takes 1142 ns at 0.30 V, 153 ns at 0.40 V and 54 ns at 0.55 V, and does not decide below 0.30 V; the NOR3 stage takes 131 ns at 0.05 V, 96 ns at 0.275 V, 169 ns at 0.40 V and 519 ns at 0.50 V, and does not decide above 0.525 V. Study runs at the slow corner, 8 samples, with the corrected search:

| Shift (high, low) | cm_pos 0 | cm_pos 0.5 | cm_pos 1 | dc at cm_pos 0.5, +-VREF/2, fast mode |
|---|---|---|---|---|
| -3VREF/8, -VREF/4 | 38 mV, 175 ns | 6 mV, 206 ns | 26 mV, 72 ns | all decisions resolved, slowest 197 ns |
| -3VREF/8, -3VREF/8 (chosen) | 68 mV, 194 ns | 6.5 mV, 149 ns | 26 mV, 72 ns | all decisions resolved, slowest 152 ns |

Each cell gives the offset sigma and the slowest decision at offset +-4 mV. The two stages are equally fast where the faster one is slowest. With -VREF/4 on the low copies that point lies near cm_pos 0.61, where each stage alone takes about 225 ns, and 12 samples at cm_pos 0.65 gave a slowest decision of 368 ns. With -3VREF/8 on both it lies near cm_pos 0.66 at about 160 ns, and 12 samples at cm_pos 0.7 gave 237 ns. The chosen state costs offset at the bottom of the range, where the NOR3 inputs sit at 0.06 V and the stage has lost gain: 68 mV sigma at cm_pos 0 against 38 mV with -VREF/4. The stretch row of 10 mV is missed at the ends of the range in every state tried. At the fast corner the -VREF/4 state gave 92, 7 and 25 mV (6 samples); the chosen state was not run there outside CI. Both copies now take the same state, so they are electrically alike; they stay separate because each stage's kickback and input capacitance load only its own copy.

**The sweep of cm_pos at the slow corner.** With the chosen state, cmp_mismatch with 12 samples at each point (sweep off) and one fast-mode dc conversion of +0.3 VREF at each point, slow corner, study runs of the product decks (the points from 0.6 to 0.9 come from runs of the same deck before it was committed):

| cm_pos | input CM (V) | samples | offset sigma (mV) | slowest decision at +-4 mV (ns) | dc 0.3 VREF: code error (LSB), slowest decision (ns) |
|---|---|---|---|---|---|
| 0 | 0.250 | 12 | 68.8 | 194 | 0.0000, 165.83 |
| 0.05 | 0.275 | 12 | 55.5 | 186 | 0.0000, 161.34 |
| 0.1 | 0.300 | 12 | 43.6 | 180 | 0.0000, 155.64 |
| 0.15 | 0.325 | 12 | 33.7 | 167 | 0.0000, 148.97 |
| 0.2 | 0.350 | 12 | 25.4 | 162 | 0.0000, 142.47 |
| 0.25 | 0.375 | 12 | 18.6 | 152 | 0.0000, 136.53 |
| 0.3 | 0.400 | 12 | 13.3 | 140 | 0.0000, 132.36 |
| 0.35 | 0.425 | 12 | 10.0 | 133 | 0.0000, 128.85 |
| 0.4 | 0.450 | 12 | 8.3 | 132 | 0.0000, 126.82 |
| 0.45 | 0.475 | 12 | 7.6 | 139 | 0.0000, 129.09 |
| 0.5 | 0.500 | 12 | 7.4 | 153 | 0.0000, 135.14 |
| 0.55 | 0.525 | 12 | 7.3 | 176 | 0.0000, 145.45 |
| 0.6 | 0.550 | 12 | 7.8 | 173 | 0.0000, 164.93 |
| 0.65 | 0.575 | 12 | 10.5 | 210 | 0.0000, 193.49 |
| 0.7 | 0.600 | 12 | 15.0 | 237 | 0.0000, 165.12 |
| 0.75 | 0.625 | 12 | 19.9 | 224 | 0.0000, 127.84 |
| 0.8 | 0.650 | 12 | 22.3 | 150 | 0.0000, 104.13 |
| 0.85 | 0.675 | 12 | 22.9 | 116 | 0.0000, 88.46 |
| 0.9 | 0.700 | 12 | 23.5 | 97 | 0.0000, 79.49 |
| 0.95 | 0.725 | 12 | 24.9 | 82 | 0.0000, 74.37 |
| 1 | 0.750 | 12 | 28.3 | 73 | 0.0000, 75.23 |

The slowest decisions lie at cm_pos 0.65 to 0.75, where the NAND3 stage takes over from the NOR3 stage, and every conversion was right. cm_pos 0.7 is kept as the row comparator_mismatch_worst_cm with 40 samples, and comparator_race_threshold moves there too, near cm_pos 0.66, where the stages alone are equally fast, and both rows read the same 40 runs. In the clean-clone run of a6147a5 they gave 237 ns at worst and one threshold in each of the 40 samples, and the offsets of all 120 samples at cm_pos 0, 0.5 and 1 lay inside the +-500 mV search (sigma 55.2, 10.8 and 33.8 mV).

## Crossings

`make crossings` runs each block's shortest bench once at eight crossings of process, supply, temperature and passives (crossings/punch_sar_crossings.toml, outside CI): cmp_delay at cm_frac 0.5 for the comparator and its bias, settle at cm_pos 1 for the samplers and DAC, one fast-mode dc conversion of +VREF/2 at cm_pos 0.5 for the whole ADC, and powerup for the bias's start-up. Its rows carry the limits of the sign-off rows of the same names.

**The first run failed at sf, 1.2 V, 70 C and at the 1.0 V, 0 C crossings.** With the second sampling state (low copies down by VREF/8) the dc conversion left 6 of 8 decisions unresolved at sf, 1.2 V, 70 C, with VALID flat for the whole 250 ns half period, and the first conversion after power-up read 159 against 166 with 5 unresolved. cmp_delay passed there (7.2 and 11.7 ns), because its four inputs share one common mode. At ss and sf, 1.0 V, 0 C, and at ss with res and cap low, dc and power-up each left 2 decisions unresolved (slowest resolved 200 to 247 ns), the gap at cm_pos 0.5. Every other row passed. That run took 30.6 CPU-minutes.

**With the chosen sampling state every crossing passes.** The second run (the state with both copies down by 3 VREF/8, 47 CPU-minutes at four runs at a time on a loaded machine):

| Crossing | cmp_delay x4 / x1 (ns) | settle (mV) | dc code error (LSB) | power-up code error (LSB) | idle current (uA) | well shift (mV) |
|---|---|---|---|---|---|---|
| ss, 1.0 V, 0 C | 62.625 / 91.435 | 0.3988 | 0 | 0 | 4.1774 | 2.07 |
| ff, 1.0 V, 70 C | 19.762 / 38.223 | 0.4643 | 0 | 0 | 0.85125 | 19.13 |
| sf, 1.0 V, 0 C | 47.433 / 76.103 | 0.4623 | 0 | 0 | 7.0893 | 4.21 |
| fs, 1.0 V, 0 C | 49.225 / 83.392 | 0.3734 | 0 | 0 | 2.7668 | 11.54 |
| sf, 1.2 V, 70 C | 7.5985 / 12.103 | 0.7736 | 0 | 0 | 0.77973 | 12.96 |
| fs, 1.2 V, 70 C | 14.141 / 27.925 | 0.5088 | 0 | 0 | 3.1819 | 18.08 |
| ss, 1.0 V, 0 C, res and cap low | 61.896 / 89.347 | 0.4329 | 0 | 0 | 5.5914 | 2.19 |
| ff, 1.2 V, 70 C, res and cap high | 5.9222 / 9.9015 | 0.6257 | 0 | 0 | 2.5444 | 18.02 |

The dc conversions' slowest decisions were 137 ns (ss, 1.0 V, 0 C), 107 ns (sf, 1.0 V, 0 C), 127 ns (ss with res and cap low) and 11 ns (sf, 1.2 V, 70 C). cmp_delay times each decision from Q's last edge where it comes after VALID, which added 3.2 ns at ss, 1.0 V, 0 C against the first run.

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

## Model

**The model's comparator noise from .noise was first overstated by a factor of about 30.** ngspice's devices are silent in transient, so the model takes each stage's input-referred noise from a .noise run (benches/model_noise.sp). Attempts, each judged by the sndr bench (signoff sim, one corner at a time):
1. With CLKC high and equal inputs the DC solution had VALID set and the self-stop precharging both stages, so there was nothing to linearise. The deck then held the stage's own EVAL nets at their evaluating levels through 1 ohm, started the pair at VDD/2 by .nodeset so that Newton stayed on the balance point, and integrated the input-referred density from 1 kHz to 1/(2 t) with t the stage's delay at 4 mV. This gave 8.6 mV rms for the fast NOR3 stage at typical, and the model's SNDR fell from 49.6 to 33.7 dB at typical (37.6 dB slow, 40.5 dB fast). At the balance point the pair's gain from the input was only 0.04 to 0.09, because the input pfets sit in triode there, and the cross-coupled devices carried about 87% of the noise power.
2. A sweep of the fast NOR3 pair's outputs, held at 0 to 0.5 V by a source, showed where the gain is (typical corner, scratch decks): the transconductance from the input falls from 17.2 uS at 0 V through 14.3 uS at 0.2 V and 10.4 uS at 0.3 V to 0.76 uS at 0.5 V, while the output current noise at 100 MHz stays between 4.7e-13 and 3.3e-13 A/rtHz. A transient at 4 mV showed the pair's outputs rising together from VSS, the difference growing from 5 mV at 3 ns to 43 mV at 12 ns, and the decision at 27 ns. The deck now holds the pair's outputs at their precharge rail, where evaluation starts, takes the output current noise over the transconductance, and integrates from 1 kHz to 1/(2 T), with T the time from the evaluation clock's edge until the pair's common mode has moved a quarter of VDD (about 0.3 V at typical, where the transconductance has fallen to about two thirds), timed in the delay runs at 4 mV. This gave 0.30 mV rms for the fast NOR3 stage at typical (T = 3.5 ns), 0.30 mV at slow and 0.38 mV at fast, and sndr_fast 49.30, 49.16 and 49.15 dB.
3. A transient-noise check of attempt 2, run once from a scratch deck that is not committed: the fast NOR3 stage alone at typical, inputs at the operating point, CLKC at 80 ns with 50 ns evaluation, and white current noise of 3.42e-13 A/rtHz (trnoise at 0.1 ns steps) into each of the pair's outputs, the density of attempt 2 at precharge and so more than the pair makes near balance. Thirteen differential inputs from -1.5 to +1.5 mV in 0.25 mV steps, 50 decisions each with fixed seeds 1 to 13, read Q 48 ns after each CLKC edge. The fraction of ones went from 0 at -0.75 mV through 1, 10, 22 and 46 of 50 at -0.5, -0.25, 0 and +0.25 mV to 50 of 50 at +0.75 mV (46 of 50 at +0.5 mV, where one Q was still between the rails). A maximum-likelihood fit of a Gaussian gave 0.27 mV rms and 0.005 mV offset, against the 0.30 mV of attempt 2. The check took 13 runs of about 13 minutes of ngspice analysis each, too long for CI, and the flicker noise and the device noise's fall near balance were left out of it.
The logic bench ran the model without noise (+noiseless) while the estimate stood at 8.6 mV, about 2 LSB, because it checks the logic's codes within 2 LSB; with attempt 2 it carries the noise, and its run at typical (tclsh scripts/logic_bench.tcl --model model/typical.params) gave 0 failed checks. model_dc runs the model without noise, because the transistor-level circuit it is compared with is silent in transient.

**The zero input of model_dc sits on a transition.** The differential ADC's threshold between codes 127 and 128 is at 0 V, so the circuit's tiny systematic offset sets which of the two it gives, and the model, whose offsets are zero without mismatch, gave 127 where the circuit gave 128 at typical and fast. Runs of the model_dc bench (signoff sim, one corner each) gave 1 LSB at typical, 0 at slow and 1 at fast; the four other inputs agreed at every corner. They took 6.7, 5.1 and 5.7 CPU-minutes, nearly all of it the whole-circuit run.

**The unit count read the units' names.** The first characterisation counted XC<bit>_ names in sar_cdac, so a unit named for one bit but wired to another plate would have left the model unchanged while the circuit changed. It now counts each unit on the pin its bottom plate connects to, fails on a unit wired to a net that is no plate or drawn at another size, and accepts an empty plate.

## Logic and co-simulation

**A 46-bit output vector lost its upper bits.** Icarus co-simulation passes at most 32 bits through one port, so the wrapper splits the outputs into a 14-bit control vector and a 32-bit reference vector.

**A co-simulation path without the .vvp suffix failed silently.** vvp reported that it could not open the file, ngspice raised no error and every output stayed at 0. The model names the file exactly. A dead logic now fails every whole-circuit bench, because DVALID never rises and conversion.tcl finds no conversion. The first cut's stand-alone co-simulation deck was removed: no configuration ran it, and it still expected the first cut's sampling state.

**The adc_bridge's unknown band clocked the Verilog twice.** An input between in_low and in_high reads as unknown, and 0 to x to 1 is two edges. The bridges use one threshold at VDD/2.

**d_cosim has its own 1 ns delay.** It is set to 3 ns with the bridges, the edge of a sky130_fd_sc_hd__buf_2 into 5 fF at ss, 1.0 V, 0 C.

**Reset and enable edges on a clock edge made the frame start uncertain by one cycle.** The benches move RST_N and EN to mid-cycle.

**The logic died after `alterparam` and `reset`.** ngspice reloads the co-simulation on `reset` and the second run had no ports, so the power bench's low-power half ran with dead logic. The power bench now runs one transient and changes MODE and the clock in mid-run.

**The kit has no Liberty at the ADC's supply.** sky130_fd_sc_hd's slowest view is ss at -40 C and 1.28 V and its fastest ff at -40 C and 1.95 V, so flow/ times the routed logic there, not at 1.0 V and 1.2 V. The slow view gave 8.1 ns of setup slack on Q to DOUT (about 12 ns of the 20 ns that the SDC leaves Q after a comparator decision at the end of its half period); at 1.0 V that path is likely slower, and no run checks it. The whole-circuit benches co-simulate the RTL with 3 ns bridge delays, which do not time the gates either. Hold repair put 3.9 ns of buffers on Q at the slow view, because the SDC counts port delays from an ideal clock.

**The comparator clock gate became the kit's gating cell for synthesis.** With `assign CLKC = ~CLK & evaluate` the flow saw CLKC as data. Under SYNTHESIS the RTL now instantiates sky130_fd_sc_hd__dlclkp_1 on the inverted clock, whose latch holds the window through the low half; Icarus and d_cosim keep the plain gate. The two differ only when reset falls in the low half: the gated cell ends CLKC at the next rising edge, the plain gate at once.

## Simulation

**Whole-circuit runs were twenty times too slow.** ngspice takes the print step as the largest time step when none is given, so `.tran 0.2n` forced 0.2 ns steps through 28 us. The benches give a 1 ns print step and a 20 ns step limit, and the demo run fell from an estimated 40 min to 3 min.

**The default tolerance flipped a comparator decision.** At the typical corner and cm_pos 1 the NAND3 stage balanced near 0.5 V and resolved a 64 mV residue the wrong way with reltol at 1e-3 (convert gave 36.6 LSB of error). The whole-circuit benches run at reltol 1e-4, which gave 0.6 LSB, and the comparator benches, which time decisions of a few millivolts, at 1e-5 or 3e-5 with trtol 1. An 18 us whole-circuit check gave the same codes at 1e-4 and 3e-5.

**signoff refused a deck that used cm_pos only inside an expression.** Each deck names `{cm_pos}` (and every other row parameter) on a line of its own.

**The benches spent most of their time after the answer was known.** cmp_mismatch timed every search step to the end of a 3 us window at reltol 3e-5, and dc ran on after its hand-off. The comparator benches now run tracking and settling at the configuration's tolerance, switch to the tight one from 10 ns before CLKC rises until VALID rises, and stop 10 ns after VALID; dc stops 20 ns after DVALID, and dc and convert use KLU with a 100 ns step limit. Single runs before and after gave the same codes and offsets, one offset moved by one search step, and decision times moved by at most 2.5% (6.4% for the sample whose offset moved). Per run the CPU time fell by about half for cmp_mismatch, cmp_sweep and cmp_delay, and by about a third for dc and convert. The tolerance switch relies on ngspice 45 applying options given while a run started by `run` is paused, which no check in the decks confirms.

**Buffering every logic output slowed the whole circuit by a third.** With kit buffers on all 37 outputs into the core a single conversion took 37 to 43 s instead of 27 to 30 s. Only SAMPLE, CLKC and FAST, which time the samplers and the comparator, keep their buffers. Without buffers on the DAC selects the samplers still open 9.6 ns before the first bottom plate moves at the slow corner, against 13.9 ns with them (first-cut sampling state).

**The whole-circuit benches spend their time in switching events.** A fast-mode dc run at the slow corner takes about 750 Newton iterations for each DAC step, 300 to 600 for each comparator evaluation and about 25 for each clock edge, and its quiet stretches already sit at the 100 ns step limit; the stretch before the first sample is 3 to 4% of a run. Attempts at the CI time, each compared against the previous deck on the same logic:
1. dc releases reset before the first clock edge and ends 50 ns plus 12.25 periods in (the top plates and bootstrap capacitors at the first sample agree to five decimals), and convert's idle clock sources became three counted pulse sources and it stops 25 ns after its last hand-off: 2 to 3% less CPU, every code and figure the same.
2. power runs with KLU and a 100 ns step limit, and its fast clock stops after the 57th pulse: 16 to 64% less CPU a run, every figure within 0.0003 uW.
3. cmp_mismatch decided its first five halvings at reltol 1e-4 instead of 3e-5: no measurable change in CPU over 12 samples at cm_pos 0, and two offsets moved by one step, so it was not kept.
Tried and left out: a 10 ns print step (no change), a 1 us step limit (more iterations in low-power mode, and the MSB decision of a zero input moved by 9 ns), Gear integration (25% more iterations), and xtrtol = 7, which cut iterations by a third but moved low-power decision times by up to 13%.

**Every ngspice run used two threads.** ngspice 45 here is built with OpenMP and evaluates its devices in two threads unless the deck sets num_threads, whatever OMP_NUM_THREADS says, and gdb showed the second thread in libgomp. One fast-mode dc run alone took 46.6 s and 75.8 CPU-seconds with two threads, and 53.9 s and 53.2 CPU-seconds with one; eight copies of it at once took 118 s each, against 51 s each for four copies, because sixteen threads shared eight cores. Every deck now sets num_threads to 1 before its first analysis; the sndr bench at typical gave the same 49.3 dB.
