Model characterisation of one comparator stage
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ROOT/spice/sar_well_parasitics.spice"

* Stage, strength, operating point and residues
* stage 0 times the NAND3 stage with the NOR3 inputs held at VDD, stage 1 the NOR3 stage with
* the NAND3 inputs held at VSS, so that the held stage never reports.
.param stage=0 fast=1 operating=0.4
.param residue1=1m residue2=4m residue3=16m

* Timing, one sample and one evaluation for each residue
.param edge=0.3n lead=1u track=500n gap=20n rest=30n window={fast > 0.5 ? 1u : 2u}
.param cycle={track + gap + window + rest}
.param sample1={lead} clock1={sample1 + track + gap}
.param sample2={sample1 + cycle} clock2={sample2 + track + gap}
.param sample3={sample2 + cycle} clock3={sample3 + track + gap}
.param stop={sample3 + cycle}

* Supply and reference
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 500

* Residues, positive, through 1 kohm per side
vinp inp_source 0 pwl(0 {operating + residue1 / 2} {sample2 - rest} {operating + residue1 / 2}
+ {sample2 - rest + 1n} {operating + residue2 / 2} {sample3 - rest} {operating + residue2 / 2}
+ {sample3 - rest + 1n} {operating + residue3 / 2})
vinn inn_source 0 pwl(0 {operating - residue1 / 2} {sample2 - rest} {operating - residue1 / 2}
+ {sample2 - rest + 1n} {operating - residue2 / 2} {sample3 - rest} {operating - residue2 / 2}
+ {sample3 - rest + 1n} {operating - residue3 / 2})
rinp inp_source inp 1k
rinn inn_source inn 1k

* Logic drives
vsample sample_source 0 pwl(0 0 {sample1} 0 {sample1 + edge} {vdd} {sample1 + track} {vdd} {sample1 + track + edge} 0
+ {sample2} 0 {sample2 + edge} {vdd} {sample2 + track} {vdd} {sample2 + track + edge} 0
+ {sample3} 0 {sample3 + edge} {vdd} {sample3 + track} {vdd} {sample3 + track + edge} 0)
rsample sample_source sample 200
vclkc clkc_source 0 pwl(0 0 {clock1} 0 {clock1 + edge} {vdd} {clock1 + window} {vdd} {clock1 + window + edge} 0
+ {clock2} 0 {clock2 + edge} {vdd} {clock2 + window} {vdd} {clock2 + window + edge} 0
+ {clock3} 0 {clock3 + edge} {vdd} {clock3 + window} {vdd} {clock3 + window + edge} 0)
rclkc clkc_source clkc 200
vfast fast_source 0 {fast * vdd}
rfast fast_source fast 200

* Timed stage on its two DAC copies, held in their trial state
xsample_p inp top_p sample vdd 0 sar_sample w=1.5
xsample_n inn top_n sample vdd 0 sar_sample w=1.5
xdac_p top_p 0 0 0 0 0 0 0 0 0 sar_cdac
xdac_n top_n 0 0 0 0 0 0 0 0 0 sar_cdac

* Steer the timed copies to one stage and hold the other stage's inputs at its rail
vheld held 0 {stage > 0.5 ? 0 : vdd}
.param on=1 off=1e12
rhp top_p in_hp {stage > 0.5 ? off : on}
rhn top_n in_hn {stage > 0.5 ? off : on}
rlp top_p in_lp {stage > 0.5 ? on : off}
rln top_n in_ln {stage > 0.5 ? on : off}
rhp_held held in_hp {stage > 0.5 ? on : off}
rhn_held held in_hn {stage > 0.5 ? on : off}
rlp_held held in_lp {stage > 0.5 ? off : on}
rln_held held in_ln {stage > 0.5 ? off : on}

* Comparator, Q loaded by one flip-flop input and its wire
xcmp in_hp in_hn in_lp in_ln clkc fast q valid vdd 0 pwell_bias nwell_bias sar_comparator
cq q 0 4f
cvalid valid 0 2f

* Well bias and the wells' bipolars, as in the ADC core
xwell_bias pwell_bias nwell_bias vdd 0 sar_well_bias
xwells pwell_bias nwell_bias vdd 0 sar_well_parasitics

.tran 1n {stop} 0 10n
.csparam stage={stage} fast={fast} half={vdd / 2} quarter={vdd / 4} supply={vdd} window={window}
.csparam clock1={clock1} clock2={clock2} clock3={clock3}

.control
* One thread a run: unless told, ngspice evaluates its devices in two OpenMP threads
set num_threads=1
option klu
run
rusage time

* The timed stage's evaluation clock and how far its pair has moved from precharge, both rising
* The NOR3 stage evaluates on EVAL_N falling and its outputs rise from VSS; the NAND3 stage
* evaluates on EVAL rising and its outputs fall from VDD.
if stage > 0.5
  if fast > 0.5
    let evaluating = supply - v(xcmp.eval4_n)
    let moved = (v(xcmp.low_p4) + v(xcmp.low_n4)) / 2
  else
    let evaluating = supply - v(xcmp.eval1_n)
    let moved = (v(xcmp.low_p1) + v(xcmp.low_n1)) / 2
  end
else
  if fast > 0.5
    let evaluating = v(xcmp.eval4)
    let moved = supply - (v(xcmp.high_p4) + v(xcmp.high_n4)) / 2
  else
    let evaluating = v(xcmp.eval1)
    let moved = supply - (v(xcmp.high_p1) + v(xcmp.high_n1)) / 2
  end
end

* Delay from CLKC to VALID in each window, and the decision taken
* The integration time runs from the evaluation clock's edge until the pair's common mode has
* moved a quarter of VDD from its precharge rail, past which the input pair leaves saturation.
let index = 1
while index <= 3
  if index = 1
    let clock = clock1
  end
  if index = 2
    let clock = clock2
  end
  if index = 3
    let clock = clock3
  end
  let close = clock + window - 2n
  let valid_at = -1
  meas tran valid_at when v(valid) = $&half rise=1 from=$&clock
  meas tran q_end find v(q) at=$&close
  let delay = valid_at - clock
  if valid_at < 0
    let delay = -1
  end
  if delay > window - 3n
    let delay = -1
  end
  let evaluate_at = -1
  let moved_at = -1
  meas tran evaluate_at when evaluating = $&half rise=1 from=$&clock
  meas tran moved_at when moved = $&quarter rise=1 from=$&clock
  let integration = moved_at - evaluate_at
  if evaluate_at < 0
    let integration = -1
  end
  if moved_at < 0
    let integration = -1
  end
  echo "residue_$&index delay = $&delay q = $&q_end"
  echo "integration_$&index = $&integration"
  let index = index + 1
end
.endc
.end
