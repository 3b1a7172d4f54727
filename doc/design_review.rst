Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirement and the plan. They worked concrete cases through it by hand and by arithmetic, and the first finding was confirmed with single-device runs of the kit's models (ss, 0 C, 1.0 V). A second review of the revised plan added rows 16 and 17, and a review of the first cut, measured from a clean clone, added rows 18 to 25. Every fix below is in the architecture, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At the slow corner with every comparator input near 0.5 V, the NAND3 input device passes a few nA and the NOR3 hvt PMOS about 0.1 nA, so a decision takes microseconds and every mid-supply conversion misses its half period.
     - high
     - Two DAC copies a side. The high copy samples with its bottom plates at VSS and feeds the NAND3 stages at Vcm + VREF/2, the low copy samples at VREF and feeds the NOR3 stages at Vcm - VREF/2, so one stage always has drive. The comparator alone at mid-supply stays slow and its delay rows are measured as they stand.
     - dc at the slow corner, cmp_delay, cmp_sweep
   * - 2
     - A self-timed decision that ends within a nanosecond of the next clock edge could be written twice or not at all, skipping a bit or taking a stale Q.
     - high
     - Decisions are synchronous. The comparator evaluates while CLK is low and stops itself, and the logic takes Q at the rising edge and never reads VALID.
     - convert (inputs 0.4 LSB off transitions)
   * - 3
     - The DC test inputs lie exactly on transitions, so a comparator that resolves nothing still returns a code with zero error.
     - high
     - The dc and convert benches time every decision and give no code error for a conversion with more than one unresolved decision. convert adds inputs 0.4 LSB off transitions.
     - dc, convert, unit tests of scripts/conversion.tcl
   * - 4
     - At the slow corner a bottom plate pushed above VREF drains through a transmission gate with only 0.5 V of drive, so a low-copy plate is still high when its sampler opens.
     - high
     - The lvt NMOS is sized for that sink current, every switch scales with C_k(1 - C_k/C_T), and the settle bench judges the held top plate after the bottom plates settle.
     - settle, dc at the slow corner, power
   * - 5
     - The kit's cell netlists carry no junction areas, so the comparator looks 15 to 20% fast.
     - medium
     - The comparator's cells are simulated from the kit's C-extracted views until the comparator is drawn.
     - cmp_delay on those views
   * - 6
     - A mid-frame change from low-power to fast mode speeds the clock at once while the x1 stages are still selected, so the last bits time out.
     - medium
     - FAST is high whenever the latched MODE or the synchronised pin says fast. The frame length follows the latched MODE.
     - convert (a mode change each way in mid-frame, with its clock change)
   * - 7
     - The DC error budget was closed at half scale while the convert rows run near full scale, where a 1% top-plate parasitic alone costs 2.1 LSB.
     - medium
     - Top-plate parasitic at most 0.75% of a copy, and the budget is closed at full scale (1.8 LSB).
     - convert near both ends of full scale
   * - 8
     - At the fast corner and 1.2 V, a sampler that turns on into a jump from 0 V to 1.2 V boosts its gate while the top-plate side still sits low, and Vgd reaches 1.9 to 2.0 V.
     - medium
     - The sampler keeps Vgs and Vgd at or under 1.8 V while it turns on into a full-range jump.
     - oxide_stress through convert (first sample after enable with an input near VDD)
   * - 9
     - A mismatch sample that decides 4 mV in 280 ns passes its 300 ns row but cannot decide small residues in the 250 ns half period.
     - medium
     - The comparator is designed to 60 ns (x4) and 250 ns (x1) at the ADC's operating points, and cmp_mismatch prints how many samples decide within 250 ns.
     - cmp_mismatch
   * - 10
     - The CPU budget did not close: too many whole-circuit conversions for 30 minutes on 8 cores.
     - high
     - Each bench keeps to the fewest conversions its rows need, and every bench's CPU time is measured and recorded.
     - the CPU table in the README
   * - 11
     - The plan claimed the comparator works with both stages near mid-supply, where the hvt PMOS is dead at every corner.
     - medium
     - Corrected in the plan, and the ADC no longer relies on it.
     - cmp_delay
   * - 12
     - An earlier plan counted 18 DAC switches and a sampling state that needed VREF at the top of the input range.
     - medium
     - Superseded by row 1: 34 switches, four samplers and the shifted sampling states.
     - settle, dc
   * - 13
     - At the fast corner in low-power mode, with the input common mode at 0.25 V and Vid = +0.488 V, the first trial takes a low top plate to -0.24 V for 2 us, and a wide sampler with its gate at VSS leaks 1 to 8 LSB.
     - high
     - The low-copy sampler is narrow, its hold bias is chosen by measurement, and the model carries the remaining leakage.
     - convert at cm_pos 0 (low-power frame near full scale), settle
   * - 14
     - With all four dummies tied to their sampling-state rails, the comparison at trial code D is not (D - 128) LSB, so 0 V converts to 127 and the full-scale error reaches 2.3 LSB.
     - medium
     - Every P dummy is at VREF and every N dummy at VSS during conversion, so the high P dummy and the low N dummy switch with the first trial.
     - dc, convert near both ends of full scale
   * - 15
     - The convert bench grew to about twelve conversions and 320 us a corner, over the 10 minute longest-run budget.
     - medium
     - The convert rows run once for each extreme common mode with about seven conversions each.
     - the CPU table in the README
   * - 16
     - The comparator delay rows sample the common mode at five points, while at the slow corner the slowest common mode lies near 0.43 V, between two of them, where both stages are weakest.
     - high
     - cmp_sweep steps the common mode by at most 25 mV from ground to VDD and reports the slowest delay of each strength. Any body bias is to be sized at that point.
     - cmp_sweep (own rows comparator_delay_sweep_fast and comparator_delay_sweep_lp)
   * - 17
     - Near the common mode where the NAND3 and NOR3 stages are equally fast, opposite stage offsets let a slower, opposite report overwrite Q, and no other bench has mismatch there.
     - medium
     - cmp_mismatch also runs every sample at that common mode, steps the residue across both stage offsets and requires one clean threshold.
     - cmp_mismatch (own row comparator_race_threshold, at cm_pos 0.7 with the chosen sampling state)
   * - 18
     - At the slow corner the first cut's +-VREF/2 shift put the NOR3 inputs at ground at cm_pos 0 and the NAND3 inputs at VDD at cm_pos 1. An input device that is fully on in a three-device stack gives almost no gain, so decision times doubled as the residue halved and dc left four or five decisions unresolved.
     - high
     - The stages' own-type wells are forward-biased, and the sampling state was re-chosen by offset and delay: every copy now shifts down by 3 VREF/8, which leaves no input at a rail and puts the point where the stages are equally fast at cm_pos 0.66 of the slow corner, covered by a sweep of cm_pos.
     - dc and convert at the slow corner, cmp_mismatch, the sampling-state table in the design notes
   * - 19
     - The comparator alone at the slow corner took 1022 ns at cm_frac 0, 2.9 us at 0.5 and 785 ns at 1 (x4, 4 mV), so the delay rows failed everywhere but cm_frac 0.75.
     - high
     - sar_well_bias forward-biases the NAND3 p-well and the NOR3 n-well, servoed on a replica of each stage's input device.
     - comparator_delay_fast on the drawn comparator (sar_comparator configuration), comparator_delay_lp, cmp_sweep
   * - 20
     - CLKC, SAMPLE and FAST reached the analog blocks as ideal bridge ramps with the same edges at every corner, and VDDD drove nothing.
     - medium
     - Kit buffer cells on VDDD, simulated from their C-extracted views, drive CLKC, SAMPLE and FAST between the bridges and the core.
     - dc and convert at every corner, powerup
   * - 21
     - A clean-clone CI run took 43 min on 8 cores, two thirds of it in cmp_mismatch and dc.
     - medium
     - Windows and searches sized by the rows they serve, and every bench's CPU time recorded in the README.
     - the README's run-time table
   * - 22
     - The shifted sampling state and a bias sized for the slow corner could together take the typical fast-mode power over 2 uW.
     - high
     - The bias current falls at typical and at hot, the latch is not biased, and the total was measured with the bias, its bipolars and the new sampling state before the layout was used.
     - power_fast with the well bias and the bipolars included
   * - 23
     - Each biased well is the base of a parasitic bipolar that no cell view contains, whose collector current could reach microwatts at typical.
     - high
     - npn_05v5 and pnp_05v5 devices scaled to each well's emitting diffusion stand beside the comparator in sar_core and in every comparator bench.
     - power at every corner, powerup
   * - 24
     - Biasing both wells of the latch cells would forward-bias both junctions of a four-layer thyristor with no tap on either well, which can fire during power-up.
     - high
     - Only the stages' own-type wells are biased. The latch, the self-stop and the clock cells keep their wells tapped to VDDA and VSS, and a power-up run ramps VDDA at the slow and the fast corner.
     - powerup_idle_current and powerup_idle_settled
   * - 25
     - With a reduced shift the point where neither stage is fast moves inside the input range, between the tested cm_pos 0, 0.5 and 1.
     - medium
     - The chosen state puts that point at cm_pos 0.5 of the slow corner, where it is measured. A sweep of cm_pos in steps of 0.05 is still to be run.
     - cmp_mismatch and dc at cm_pos 0.5, signoff/pending
   * - 26
     - With CLKC from buf_2, x4 decisions at 4 mV went wrong near VDD (typical, fast) and cm_pos 0 offset spread grew.
     - low
     - Results and datasheet give those cells in words and name the power bench's input.
     - README, datasheet
