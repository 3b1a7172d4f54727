Model characterisation of the sampler and DAC
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ROOT/spice/sar_well_parasitics.spice"
.include "$ROOT/spice/sar_core.spice"

* Input common mode and steps
.param cm_pos=0.5
.param vcm={0.25 + cm_pos * (vdd - 0.5)} vid=0.2 vstep=0.1

* Timing
* The samplers start open so that their boost capacitors charge. The input steps while tracking,
* the switches open, the first trial is applied and the plates then hold for 4 us.
.param edge=1n start=200n step={700n} open={1200n} trial={1300n} settled={1550n} finish={5550n}
.param ramp=1u

* Supply, reference and input through 1 kohm per side
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 500
vinp inp_source 0 pwl(0 {vcm + vid / 2} {step} {vcm + vid / 2} {step + edge} {vcm + (vid + vstep) / 2})
vinn inn_source 0 pwl(0 {vcm - vid / 2} {step} {vcm - vid / 2} {step + edge} {vcm - (vid + vstep) / 2})
rinp inp_source inp 1k
rinn inn_source inn 1k

* Logic drives, 200 ohm behind each line
vsample sample_source 0 pwl(0 0 {start} 0 {start + edge} {vdd} {open} {vdd} {open + edge} 0)
rsample sample_source sample 200
vrise rise 0 pwl(0 0 {trial} 0 {trial + edge} {vdd})
vfall fall 0 pwl(0 {vdd} {trial} {vdd} {trial + edge} 0)
vhigh high 0 {vdd}
vlow low 0 0

* Sampling state to the first trial, as the logic steps it
rhp7 fall hp7 200
rhp6 high hp6 200
rhp5 high hp5 200
rhp4 rise hp4 200
rhp3 rise hp3 200
rhp2 rise hp2 200
rhp1 rise hp1 200
rhp0 rise hp0 200
rhn7 high hn7 200
rhn6 fall hn6 200
rhn5 fall hn5 200
rhn4 low hn4 200
rhn3 low hn3 200
rhn2 low hn2 200
rhn1 low hn1 200
rhn0 low hn0 200
rlp7 fall lp7 200
rlp6 high lp6 200
rlp5 rise lp5 200
rlp4 high lp4 200
rlp3 high lp3 200
rlp2 high lp2 200
rlp1 high lp1 200
rlp0 high lp0 200
rln7 high ln7 200
rln6 fall ln6 200
rln5 low ln5 200
rln4 fall ln4 200
rln3 fall ln3 200
rln2 fall ln2 200
rln1 fall ln1 200
rln0 fall ln0 200
rhpd rise hpd 200
rlnd fall lnd 200

* Core with the comparator precharged
xcore inp inn vref sample 0 vdd
+ hp7 hp6 hp5 hp4 hp3 hp2 hp1 hp0 hn7 hn6 hn5 hn4 hn3 hn2 hn1 hn0
+ lp7 lp6 lp5 lp4 lp3 lp2 lp1 lp0 ln7 ln6 ln5 ln4 ln3 ln2 ln1 ln0
+ hpd lnd q valid vdd 0 sar_core
cq q 0 4f
cvalid valid 0 2f

* One spare copy, top plate held, bottom plates ramped, for its capacitance
vtop spare_top 0 0
vplates plates 0 pwl(0 0 {start} 0 {start + ramp} {vref})
xspare spare_top plates plates plates plates plates plates plates plates plates sar_cdac

.tran 1n {finish} 0 20n
.csparam start={start} ramp={ramp} step={step} open={open} trial={trial} settled={settled} finish={finish}
.csparam vcm={vcm} vid={vid} vstep={vstep} reference_v={vref}

.control
* One thread a run: unless told, ngspice evaluates its devices in two OpenMP threads
set num_threads=1
option klu
run
rusage time

* Spare copy capacitance from its charging current
let from = start + 0.2 * ramp
let to = start + 0.8 * ramp
meas tran spare_current avg i(vtop) from=$&from to=$&to
let copy_capacitance = abs(spare_current) * ramp / reference_v
print copy_capacitance

* Tracking time constant of each side from the input step
let low_p = vcm + vid / 2 + 0.632 * vstep / 2
let high_p = vcm + vid / 2 + 0.865 * vstep / 2
meas tran track_63 when v(xcore.top_hp) = $&low_p cross=1 from=$&step
meas tran track_86 when v(xcore.top_hp) = $&high_p cross=1 from=$&step
let track_tau = track_86 - track_63
print track_tau

* Pedestal and hold values
let before = open - 5n
let after = open + 80n
meas tran input_p find v(inp) at=$&before
meas tran input_n find v(inn) at=$&before
meas tran held_hp find v(xcore.top_hp) at=$&after
meas tran held_hn find v(xcore.top_hn) at=$&after
meas tran held_lp find v(xcore.top_lp) at=$&after
meas tran held_ln find v(xcore.top_ln) at=$&after
let pedestal_high = (held_hp - input_p + held_hn - input_n) / 2
let pedestal_low = (held_lp - input_p + held_ln - input_n) / 2
print pedestal_high pedestal_low

* First trial step of a high copy and its settling
let trial_before = trial - 5n
meas tran trial_start find v(xcore.top_hp) at=$&trial_before
meas tran trial_end find v(xcore.top_hp) at=$&settled
meas tran vref_settled find v(vref) at=$&settled
let trial_step = trial_end - trial_start
let dac_63 = trial_start + 0.632 * trial_step
let dac_86 = trial_start + 0.865 * trial_step
meas tran settle_63 when v(xcore.top_hp) = $&dac_63 cross=1 from=$&trial
meas tran settle_86 when v(xcore.top_hp) = $&dac_86 cross=1 from=$&trial
let dac_tau = settle_86 - settle_63
print trial_step vref_settled dac_tau

* Hold droop of each copy over 4 us
meas tran hold_hp find v(xcore.top_hp) at=$&finish
meas tran hold_hn find v(xcore.top_hn) at=$&finish
meas tran hold_lp find v(xcore.top_lp) at=$&finish
meas tran hold_ln find v(xcore.top_ln) at=$&finish
meas tran start_hp find v(xcore.top_hp) at=$&settled
meas tran start_hn find v(xcore.top_hn) at=$&settled
meas tran start_lp find v(xcore.top_lp) at=$&settled
meas tran start_ln find v(xcore.top_ln) at=$&settled
let leakage_high = (hold_hp - start_hp + hold_hn - start_hn) / 2 / (finish - settled)
let leakage_low = (hold_lp - start_lp + hold_ln - start_ln) / 2 / (finish - settled)
print leakage_high leakage_low
.endc
.end
