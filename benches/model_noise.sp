Model noise of one comparator stage
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ROOT/spice/sar_well_parasitics.spice"

* Stage, strength, operating point and noise band
* stage 0 is the NAND3 stage with the NOR3 inputs held at VDD, stage 1 the NOR3 stage with the
* NAND3 inputs held at VSS, as in the delay runs.
.param stage=0 fast=1 operating=0.4
.param start=1e3 bandwidth=10e6

* Supply and logic
vdd vdd 0 {vdd}
vclkc clkc 0 {vdd}
vfast fast 0 {fast * vdd}

* Differential input on the stage under test, the other stage at its rail
vcommon common 0 {operating}
vdiff in_p common dc 0 ac 1
vheld held 0 {stage > 0.5 ? 0 : vdd}
.param on=1 off=1e12
rhp in_p in_hp {stage > 0.5 ? off : on}
rhn common in_hn {stage > 0.5 ? off : on}
rlp in_p in_lp {stage > 0.5 ? on : off}
rln common in_ln {stage > 0.5 ? on : off}
rhp_held held in_hp {stage > 0.5 ? on : off}
rhn_held held in_hn {stage > 0.5 ? on : off}
rlp_held held in_lp {stage > 0.5 ? off : on}
rln_held held in_ln {stage > 0.5 ? off : on}

* Comparator, Q loaded as in the delay runs
xcmp in_hp in_hn in_lp in_ln clkc fast q valid vdd 0 pwell_bias nwell_bias sar_comparator
cq q 0 4f
cvalid valid 0 2f

* Hold the stage's evaluation clock on
* With equal inputs the DC solution has VALID set, so the self-stop would precharge the stage.
* These sources overdrive the comparator's own EVAL nets through 1 ohm to keep it evaluating.
veval eval_source 0 {vdd}
veval_n eval_n_source 0 0
reval4 eval_source xcmp.eval4 {fast > 0.5 ? on : off}
reval4_n eval_n_source xcmp.eval4_n {fast > 0.5 ? on : off}
reval1 eval_source xcmp.eval1 {fast > 0.5 ? off : on}
reval1_n eval_n_source xcmp.eval1_n {fast > 0.5 ? off : on}

* Well bias and the wells' bipolars, as in the ADC core
xwell_bias pwell_bias nwell_bias vdd 0 sar_well_bias
xwells pwell_bias nwell_bias vdd 0 sar_well_parasitics

* Start the pair at its balance point
* A cold start lets the pair fall to one side. From a symmetric start Newton stays on the
* unstable balance point that the noise is linearised about.
.nodeset v(xcmp.high_p4)={vdd / 2} v(xcmp.high_n4)={vdd / 2} v(xcmp.high_p1)={vdd / 2} v(xcmp.high_n1)={vdd / 2}
.nodeset v(xcmp.low_p4)={vdd / 2} v(xcmp.low_n4)={vdd / 2} v(xcmp.low_p1)={vdd / 2} v(xcmp.low_n1)={vdd / 2}

.csparam stage={stage} fast={fast} start={start} bandwidth={bandwidth}

.control
op
if stage > 0.5
  if fast > 0.5
    let pair_p = v(xcmp.low_p4)
    let pair_n = v(xcmp.low_n4)
  else
    let pair_p = v(xcmp.low_p1)
    let pair_n = v(xcmp.low_n1)
  end
else
  if fast > 0.5
    let pair_p = v(xcmp.high_p4)
    let pair_n = v(xcmp.high_n4)
  else
    let pair_p = v(xcmp.high_p1)
    let pair_n = v(xcmp.high_n1)
  end
end
echo "pair_p = $&pair_p"
echo "pair_n = $&pair_n"

* Noise at the pair's differential output, referred to the input
if stage > 0.5
  if fast > 0.5
    noise v(xcmp.low_p4, xcmp.low_n4) vdiff dec 20 $&start $&bandwidth
  else
    noise v(xcmp.low_p1, xcmp.low_n1) vdiff dec 20 $&start $&bandwidth
  end
else
  if fast > 0.5
    noise v(xcmp.high_p4, xcmp.high_n4) vdiff dec 20 $&start $&bandwidth
  else
    noise v(xcmp.high_p1, xcmp.high_n1) vdiff dec 20 $&start $&bandwidth
  end
end
rusage time

* Gain at both ends of the band, and the integrated figures
setplot noise1
let gain = onoise_spectrum / inoise_spectrum
let last = length(gain) - 1
let gain_start = gain[0]
let gain_stop = gain[last]
let density_start = inoise_spectrum[0]
let density_stop = inoise_spectrum[last]
echo "gain_start = $&gain_start"
echo "gain_stop = $&gain_stop"
echo "density_start = $&density_start"
echo "density_stop = $&density_stop"
setplot noise2
echo "noise_output = $&onoise_total"
echo "noise_input = $&inoise_total"
.endc
.end
