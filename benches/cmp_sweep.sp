Comparator delay over the whole common-mode range

.include "$ROOT/build/xschem/sar_comparator.spice"
.include "$ROOT/build/xschem/sar_sample.spice"
.include "$ROOT/spice/sar_cdac.spice"
.include "$ROOT/spice/sar_well_bias.spice"
.include "$ROOT/spice/sar_well_parasitics.spice"

* Common-mode steps, overdrive and strength
* The common mode steps by at most 25 mV from 0 to VDD, and the sign of the 4 mV overdrive
* alternates from step to step. Mode 0 times the x4 stages and mode 1 the x1 stages.
.param mode=0
.param steps={ceil(vdd/25m-1e-6)} overdrive=4m

* Timing
* The samplers start open so that their boost capacitors charge before the first sample.
.param edge=0.3n lead=200n rest=30n track=300n gap=20n window=12u
.param low={rest+track+gap} cycle={low+window}
.param first_held={lead+rest+track} last_held={lead+steps*cycle+rest+track}
* The run goes on for one rest after the last window so that its evaluation closes.
.param stop={lead+(steps+1)*cycle+rest}
.csparam steps={steps} mode={mode} stop={stop} overdrive={overdrive} supply={vdd}

* Run control
* Each step is sampled at the configuration's tolerance and timed at a tight one, from 10 ns
* before CLKC rises until VALID rises. The run ends once the last window closes.
* Options given while a run is paused take effect on resume only in a run started by run, so the
* deck runs its .tran line.
.csparam half={vdd/2} cycle={cycle} first_clock={lead+low} window={window} ahead=10n
.tran 1n {stop} 0 500n

* Supply and reference
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 500

* Input
* A ramp sets the common mode that each sample holds, and a square wave flips the overdrive.
vcm cm_source 0 pwl(0 0 {first_held} 0 {last_held} {vdd})
vsign_p inp_source cm_source pulse({overdrive/2} {-overdrive/2} {lead+cycle+rest/2} 1n 1n {cycle-1n} {2*cycle})
vsign_n inn_source cm_source pulse({-overdrive/2} {overdrive/2} {lead+cycle+rest/2} 1n 1n {cycle-1n} {2*cycle})
rinp inp_source inp 1k
rinn inn_source inn 1k

* Logic drives
vsample sample_source 0 pulse(0 {vdd} {lead+rest} {edge} {edge} {track} {cycle})
rsample sample_source sample 200
vclkc clkc_source 0 pulse(0 {vdd} {lead+low} {edge} {edge} {window} {cycle})
rclkc clkc_source clkc 200
vfast fast_source 0 {vdd*(1-mode)}
rfast fast_source fast 200

* Samplers, sized as in the ADC core
xsample_hp inp top_hp sample vdd 0 sar_sample w=1.5
xsample_hn inn top_hn sample vdd 0 sar_sample w=1.5
xsample_lp inp top_lp sample vdd 0 sar_sample w=1.5
xsample_ln inn top_ln sample vdd 0 sar_sample w=1.5

* DAC copies in their sampling state
xdac_hp top_hp 0 0 0 0 0 0 0 0 0 sar_cdac
xdac_hn top_hn 0 0 0 0 0 0 0 0 0 sar_cdac
xdac_lp top_lp vref vref vref vref vref vref vref vref vref sar_cdac
xdac_ln top_ln vref vref vref vref vref vref vref vref vref sar_cdac

* Comparator
* Q drives one flip-flop D input and its wire, about 4 fF estimated. VALID has a probe.
xcmp top_hp top_hn top_lp top_ln clkc fast q valid vdd 0 pwell_bias nwell_bias sar_comparator
cq q 0 4f
cvalid valid 0 2f

* Well bias and the wells' bipolars, as in the ADC core
xwell_bias pwell_bias nwell_bias vdd 0 sar_well_bias
xwells pwell_bias nwell_bias vdd 0 sar_well_parasitics

.control
* One thread a run: unless told, ngspice evaluates its devices in two OpenMP threads
set num_threads=1
save v(vdd) v(fast) v(clkc) v(valid) v(q) v(top_hp) v(top_hn) v(top_lp) v(top_ln) v(inp_source) v(inn_source)
option klu
let step = 0
let clock = 0
let until = 0
let close = 0
let ended = 0
while step <= steps
  let clock = first_clock + step * cycle
  let close = clock + window - 1n

  * Sample at the eased tolerance
  let until = clock - ahead
  option reltol=1e-4 trtol=7
  stop when v(clkc) < $&half when time > $&until
  if step = 0
    run
  else
    resume
  end
  delete all

  * Decide at the tight tolerance
  option reltol=3e-5 trtol=1
  stop when v(valid) > $&half when time > $&clock when time < $&close
  stop when v(clkc) < $&half when time > $&close
  resume
  delete all

  * Ease the rest of the window
  let ended = time[length(time) - 1]
  if ended < close
    option reltol=1e-4 trtol=7
    stop when v(clkc) < $&half when time > $&close
    resume
    delete all
  end
  let step = step + 1
end

* Write the waveform
set wr_singlescale
set wr_vecnames
wrdata cmp_sweep.txt v(vdd) v(fast) v(clkc) v(valid) v(q) v(top_hp) v(top_hn) v(top_lp) v(top_ln) v(inp_source) v(inn_source)

* List every step with its common mode and overdrive
set strength = fast
if mode = 1
  set strength = lp
end
let step = 0
let input = 0
let common = 0
let evaluation = 0
echo "kind input_v common_v file window" > cmp_sweep_steps.txt
while step <= steps
  let input = overdrive * (1 - 2 * (step % 2))
  let common = step * supply / steps
  let evaluation = step + 1
  echo "$strength $&input $&common cmp_sweep.txt $&evaluation" >> cmp_sweep_steps.txt
  let step = step + 1
end
rusage time
.endc

.end
