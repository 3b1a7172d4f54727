Comparator delay at one common mode

.include "$ROOT/build/xschem/sar_comparator.spice"
.include "$ROOT/build/xschem/sar_sample.spice"
.include "$ROOT/spice/sar_cdac.spice"
.include "$ROOT/spice/sar_well_bias.spice"
.include "$ROOT/spice/sar_well_parasitics.spice"

* Common mode and overdrive
.param cm_frac=0.5
.param cm={cm_frac*vdd} overdrive=4m

* Timing
* The samplers start open so that their boost capacitors charge before the first sample.
* Windows are long enough to time the slow corner at mid-supply, where the stages starve.
.param edge=0.3n start1=200n first=1u track=500n gap=20n rest=30n window4=10u window1=30u
.param clock1={start1+first+gap}
.param start2={clock1+window4+rest} clock2={start2+track+gap}
.param start3={clock2+window4+rest} clock3={start3+track+gap}
.param start4={clock3+window1+rest} clock4={start4+track+gap}
.param stop={clock4+window1+rest}
.csparam stop={stop} overdrive={overdrive} common={cm}

* Run control
* Each evaluation is sampled at the configuration's tolerance and timed at a tight one, from 10 ns
* before CLKC rises until VALID rises. The run ends once the last window closes.
* Options given while a run is paused take effect on resume only in a run started by run, so the
* deck runs its .tran line.
.csparam half={vdd/2} ahead=10n
.csparam clock1={clock1} clock2={clock2} clock3={clock3} clock4={clock4} window4={window4} window1={window1}
.tran 1n {stop} 0 500n

* Supply and reference
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 500

* Differential input, positive then negative, once for each strength
vinp inp_source 0 pwl(0 {cm+overdrive/2} {start2-rest/2} {cm+overdrive/2} {start2-rest/2+1n} {cm-overdrive/2}
+ {start3-rest/2} {cm-overdrive/2} {start3-rest/2+1n} {cm+overdrive/2}
+ {start4-rest/2} {cm+overdrive/2} {start4-rest/2+1n} {cm-overdrive/2})
vinn inn_source 0 pwl(0 {cm-overdrive/2} {start2-rest/2} {cm-overdrive/2} {start2-rest/2+1n} {cm+overdrive/2}
+ {start3-rest/2} {cm+overdrive/2} {start3-rest/2+1n} {cm-overdrive/2}
+ {start4-rest/2} {cm-overdrive/2} {start4-rest/2+1n} {cm+overdrive/2})
rinp inp_source inp 1k
rinn inn_source inn 1k

* Logic drives
vsample sample_source 0 pwl(0 0 {start1} 0 {start1+edge} {vdd} {start1+first} {vdd} {start1+first+edge} 0
+ {start2} 0 {start2+edge} {vdd} {start2+track} {vdd} {start2+track+edge} 0
+ {start3} 0 {start3+edge} {vdd} {start3+track} {vdd} {start3+track+edge} 0
+ {start4} 0 {start4+edge} {vdd} {start4+track} {vdd} {start4+track+edge} 0)
rsample sample_source sample 200
vclkc clkc_source 0 pwl(0 0 {clock1} 0 {clock1+edge} {vdd} {clock1+window4} {vdd} {clock1+window4+edge} 0
+ {clock2} 0 {clock2+edge} {vdd} {clock2+window4} {vdd} {clock2+window4+edge} 0
+ {clock3} 0 {clock3+edge} {vdd} {clock3+window1} {vdd} {clock3+window1+edge} 0
+ {clock4} 0 {clock4+edge} {vdd} {clock4+window1} {vdd} {clock4+window1+edge} 0)
rclkc clkc_source clkc 200
vfast fast_source 0 pwl(0 {vdd} {start3} {vdd} {start3+edge} 0)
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
compose clocks values $&clock1 $&clock2 $&clock3 $&clock4
compose windows values $&window4 $&window4 $&window1 $&window1
let evaluation = 0
let until = 0
let close = 0
let ended = 0
while evaluation < 4
  let close = clocks[evaluation] + windows[evaluation] - 1n

  * Sample at the eased tolerance
  let until = clocks[evaluation] - ahead
  option reltol=1e-4 trtol=7
  stop when v(clkc) < $&half when time > $&until
  if evaluation = 0
    run
  else
    resume
  end
  delete all

  * Decide at the tight tolerance
  let until = clocks[evaluation]
  option reltol=1e-5 trtol=1
  stop when v(valid) > $&half when time > $&until when time < $&close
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
  let evaluation = evaluation + 1
end

* Write the waveform
set wr_singlescale
set wr_vecnames
wrdata cmp_delay.txt v(vdd) v(fast) v(clkc) v(valid) v(q) v(top_hp) v(top_hn) v(top_lp) v(top_ln) v(inp_source) v(inn_source)

* List the evaluations in the order the sources apply them
let negative = -overdrive
echo "kind input_v common_v file window" > cmp_delay_steps.txt
echo "fast $&overdrive $&common cmp_delay.txt 1" >> cmp_delay_steps.txt
echo "fast $&negative $&common cmp_delay.txt 2" >> cmp_delay_steps.txt
echo "lp $&overdrive $&common cmp_delay.txt 3" >> cmp_delay_steps.txt
echo "lp $&negative $&common cmp_delay.txt 4" >> cmp_delay_steps.txt
rusage time
.endc

.end
