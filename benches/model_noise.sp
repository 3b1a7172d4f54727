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

* Hold the timed pair's outputs at their precharge rail and sense the current each one takes
* Evaluation starts there, with the input pair in saturation and its gain at its highest, and
* the pair integrates its current onto its outputs until they have moved a quarter of VDD
* (integration in the delay runs). The pinned outputs make the gain a transconductance, and the
* noise referred to the input is the output current noise over that transconductance.
.param nor3={stage > 0.5 ? 1 : 0} nand3={stage > 0.5 ? 0 : 1}
vpin pin 0 {stage > 0.5 ? 0 : vdd}
vsense_p pin sense_p 0
vsense_n pin sense_n 0
rpin_lp4 sense_p xcmp.low_p4 {nor3 * fast > 0.5 ? on : off}
rpin_ln4 sense_n xcmp.low_n4 {nor3 * fast > 0.5 ? on : off}
rpin_lp1 sense_p xcmp.low_p1 {nor3 * (1 - fast) > 0.5 ? on : off}
rpin_ln1 sense_n xcmp.low_n1 {nor3 * (1 - fast) > 0.5 ? on : off}
rpin_hp4 sense_p xcmp.high_p4 {nand3 * fast > 0.5 ? on : off}
rpin_hn4 sense_n xcmp.high_n4 {nand3 * fast > 0.5 ? on : off}
rpin_hp1 sense_p xcmp.high_p1 {nand3 * (1 - fast) > 0.5 ? on : off}
rpin_hn1 sense_n xcmp.high_n1 {nand3 * (1 - fast) > 0.5 ? on : off}

* Differential output current, as a voltage of 1 V/A
hcurrent_p current_p 0 vsense_p 1
hcurrent_n current_n 0 vsense_n 1

.csparam stage={stage} fast={fast} start={start} bandwidth={bandwidth}

.control
* One thread a run: unless told, ngspice evaluates its devices in two OpenMP threads
set num_threads=1
op
let pin_current_p = i(vsense_p)
let pin_current_n = i(vsense_n)
echo "pin_current_p = $&pin_current_p"
echo "pin_current_n = $&pin_current_n"

* Noise of the differential output current, referred to the input
noise v(current_p, current_n) vdiff dec 20 $&start $&bandwidth
rusage time

* Transconductance at both ends of the band, and the integrated figures
setplot noise1
let gm = onoise_spectrum / inoise_spectrum
let last = length(gm) - 1
let gm_start = gm[0]
let gm_stop = gm[last]
let density_start = inoise_spectrum[0]
let density_stop = inoise_spectrum[last]
echo "gm_start = $&gm_start"
echo "gm_stop = $&gm_stop"
echo "density_start = $&density_start"
echo "density_stop = $&density_stop"
setplot noise2
echo "noise_output = $&onoise_total"
echo "noise_input = $&inoise_total"
.endc
.end
