Comparator offset and decision time of one mismatch sample

.include "$ROOT/build/xschem/sar_comparator.spice"
.include "$ROOT/build/xschem/sar_sample.spice"
.include "$ROOT/spice/sar_cdac.spice"
.include "$ROOT/spice/sar_well_bias.spice"
.include "$ROOT/spice/sar_well_parasitics.spice"

* Operating point
* The input common mode is 0.25 V + cm_pos * (VDD - 0.5 V). Both DAC copies of each side sample it
* in the logic's sampling state (high copies 1110 0000, low copies 1101 1111) and then take the
* first trial code, 1000 0000, which shifts every copy down by 3 VREF/8.
.param cm_pos=0.5 sweep=0
.param vcm={0.25+cm_pos*(vdd-0.5)}

* Search and sweep
* Ten halvings of +-500 mV place the offset within 1 mV. At +-250 mV one sample's offset lay
* beyond the search (slow corner, cm_pos 0).
.param range=500m halvings=10 overdrive=4m span=20m spacing=2m

* Timing of one sample and decision
* A decision still open after 1 us has already missed its 300 ns row, so the window ends there.
.param edge=0.3n rest=200n track=300n settle=50n window=1u
.param switch_at={rest+track+5n} clock_at={rest+track+settle} cycle={rest+track+settle+window+20n}
.csparam cycle={cycle} clock_at={clock_at} window={window} half={vdd/2} common={vcm}
.csparam range={range} halvings={halvings} overdrive={overdrive} span={span} spacing={spacing} sweep={sweep}

* Sweep of the residue around the offset, one value a cycle from the second cycle on
* Steps of spacing run from -span to +span, with points at one and half a spacing either side of
* the offset in place of the offset itself.
.param sweep_points=24
.csparam sweep_points={sweep_points}

* Run control
* Each evaluation is sampled at the configuration's tolerance and decided at a tight one, from 10 ns
* before CLKC rises until VALID rises. The held inputs move by microvolts with the tolerance, while
* the trip point moves by millivolts. A run stops 50 ns after VALID rises, or once CLKC falls on an
* open decision. The latch can set Q after VALID rises (11 ns later in one sample at the slow
* corner, cm_pos 0.5), and a Q read 10 ns after VALID turned that sample's search the wrong way.
* Options given while a run is paused take effect on resume only in a run started by run, so every
* run uses the .tran line below.
.param follow=50n ahead=10n
.csparam follow={follow} ahead={ahead} tighten={clock_at-ahead} late={clock_at+window-1n}
.tran 1n {(sweep_points+1)*cycle} 0 500n

* Supply and reference
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 500

* Input
* The trial and the sweep step are ideal bench sources in series with the common mode, ahead of
* the 1 kohm source resistance.
vcm cm_source 0 {vcm}
vtrial_p trial_p cm_source 0
vtrial_n trial_n cm_source 0
vstep_p inp_source trial_p pwl(0 0
+ {1*cycle+rest/2} 0 {1*cycle+rest/2+1n} {(-span)/2}
+ {2*cycle+rest/2} {(-span)/2} {2*cycle+rest/2+1n} {(-span+1*spacing)/2}
+ {3*cycle+rest/2} {(-span+1*spacing)/2} {3*cycle+rest/2+1n} {(-span+2*spacing)/2}
+ {4*cycle+rest/2} {(-span+2*spacing)/2} {4*cycle+rest/2+1n} {(-span+3*spacing)/2}
+ {5*cycle+rest/2} {(-span+3*spacing)/2} {5*cycle+rest/2+1n} {(-span+4*spacing)/2}
+ {6*cycle+rest/2} {(-span+4*spacing)/2} {6*cycle+rest/2+1n} {(-span+5*spacing)/2}
+ {7*cycle+rest/2} {(-span+5*spacing)/2} {7*cycle+rest/2+1n} {(-span+6*spacing)/2}
+ {8*cycle+rest/2} {(-span+6*spacing)/2} {8*cycle+rest/2+1n} {(-span+7*spacing)/2}
+ {9*cycle+rest/2} {(-span+7*spacing)/2} {9*cycle+rest/2+1n} {(-span+8*spacing)/2}
+ {10*cycle+rest/2} {(-span+8*spacing)/2} {10*cycle+rest/2+1n} {(-span+9*spacing)/2}
+ {11*cycle+rest/2} {(-span+9*spacing)/2} {11*cycle+rest/2+1n} {(-spacing)/2}
+ {12*cycle+rest/2} {(-spacing)/2} {12*cycle+rest/2+1n} {(-spacing/2)/2}
+ {13*cycle+rest/2} {(-spacing/2)/2} {13*cycle+rest/2+1n} {(spacing/2)/2}
+ {14*cycle+rest/2} {(spacing/2)/2} {14*cycle+rest/2+1n} {(spacing)/2}
+ {15*cycle+rest/2} {(spacing)/2} {15*cycle+rest/2+1n} {(span-9*spacing)/2}
+ {16*cycle+rest/2} {(span-9*spacing)/2} {16*cycle+rest/2+1n} {(span-8*spacing)/2}
+ {17*cycle+rest/2} {(span-8*spacing)/2} {17*cycle+rest/2+1n} {(span-7*spacing)/2}
+ {18*cycle+rest/2} {(span-7*spacing)/2} {18*cycle+rest/2+1n} {(span-6*spacing)/2}
+ {19*cycle+rest/2} {(span-6*spacing)/2} {19*cycle+rest/2+1n} {(span-5*spacing)/2}
+ {20*cycle+rest/2} {(span-5*spacing)/2} {20*cycle+rest/2+1n} {(span-4*spacing)/2}
+ {21*cycle+rest/2} {(span-4*spacing)/2} {21*cycle+rest/2+1n} {(span-3*spacing)/2}
+ {22*cycle+rest/2} {(span-3*spacing)/2} {22*cycle+rest/2+1n} {(span-2*spacing)/2}
+ {23*cycle+rest/2} {(span-2*spacing)/2} {23*cycle+rest/2+1n} {(span-1*spacing)/2}
+ {24*cycle+rest/2} {(span-1*spacing)/2} {24*cycle+rest/2+1n} {(span)/2})
vstep_n inn_source trial_n pwl(0 0
+ {1*cycle+rest/2} 0 {1*cycle+rest/2+1n} {-(-span)/2}
+ {2*cycle+rest/2} {-(-span)/2} {2*cycle+rest/2+1n} {-(-span+1*spacing)/2}
+ {3*cycle+rest/2} {-(-span+1*spacing)/2} {3*cycle+rest/2+1n} {-(-span+2*spacing)/2}
+ {4*cycle+rest/2} {-(-span+2*spacing)/2} {4*cycle+rest/2+1n} {-(-span+3*spacing)/2}
+ {5*cycle+rest/2} {-(-span+3*spacing)/2} {5*cycle+rest/2+1n} {-(-span+4*spacing)/2}
+ {6*cycle+rest/2} {-(-span+4*spacing)/2} {6*cycle+rest/2+1n} {-(-span+5*spacing)/2}
+ {7*cycle+rest/2} {-(-span+5*spacing)/2} {7*cycle+rest/2+1n} {-(-span+6*spacing)/2}
+ {8*cycle+rest/2} {-(-span+6*spacing)/2} {8*cycle+rest/2+1n} {-(-span+7*spacing)/2}
+ {9*cycle+rest/2} {-(-span+7*spacing)/2} {9*cycle+rest/2+1n} {-(-span+8*spacing)/2}
+ {10*cycle+rest/2} {-(-span+8*spacing)/2} {10*cycle+rest/2+1n} {-(-span+9*spacing)/2}
+ {11*cycle+rest/2} {-(-span+9*spacing)/2} {11*cycle+rest/2+1n} {-(-spacing)/2}
+ {12*cycle+rest/2} {-(-spacing)/2} {12*cycle+rest/2+1n} {-(-spacing/2)/2}
+ {13*cycle+rest/2} {-(-spacing/2)/2} {13*cycle+rest/2+1n} {-(spacing/2)/2}
+ {14*cycle+rest/2} {-(spacing/2)/2} {14*cycle+rest/2+1n} {-(spacing)/2}
+ {15*cycle+rest/2} {-(spacing)/2} {15*cycle+rest/2+1n} {-(span-9*spacing)/2}
+ {16*cycle+rest/2} {-(span-9*spacing)/2} {16*cycle+rest/2+1n} {-(span-8*spacing)/2}
+ {17*cycle+rest/2} {-(span-8*spacing)/2} {17*cycle+rest/2+1n} {-(span-7*spacing)/2}
+ {18*cycle+rest/2} {-(span-7*spacing)/2} {18*cycle+rest/2+1n} {-(span-6*spacing)/2}
+ {19*cycle+rest/2} {-(span-6*spacing)/2} {19*cycle+rest/2+1n} {-(span-5*spacing)/2}
+ {20*cycle+rest/2} {-(span-5*spacing)/2} {20*cycle+rest/2+1n} {-(span-4*spacing)/2}
+ {21*cycle+rest/2} {-(span-4*spacing)/2} {21*cycle+rest/2+1n} {-(span-3*spacing)/2}
+ {22*cycle+rest/2} {-(span-3*spacing)/2} {22*cycle+rest/2+1n} {-(span-2*spacing)/2}
+ {23*cycle+rest/2} {-(span-2*spacing)/2} {23*cycle+rest/2+1n} {-(span-1*spacing)/2}
+ {24*cycle+rest/2} {-(span-1*spacing)/2} {24*cycle+rest/2+1n} {-(span)/2})
rinp inp_source inp 1k
rinn inn_source inn 1k

* Logic drives
* The samplers open at the end of tracking, and the bottom plates take the first trial code 5 ns later.
vsample sample_source 0 pulse(0 {vdd} {rest} {edge} {edge} {track} {cycle})
rsample sample_source sample 200
vclkc clkc_source 0 pulse(0 {vdd} {clock_at} {edge} {edge} {window} {cycle})
rclkc clkc_source clkc 200
rfast vdd fast 200

* Bottom plates
* The plates that the first trial code moves are driven from bench sources, each copy's group
* behind 500 ohm, and the rest sit on their rails.
vrise rise_source 0 pulse(0 {vref} {switch_at} 2n 2n {cycle-switch_at+rest/4} {cycle})
vfall fall_source 0 pulse({vref} 0 {switch_at} 2n 2n {cycle-switch_at+rest/4} {cycle})
rrising_hp rise_source rising_hp 500
rfalling_hp fall_source falling_hp 500
rfalling_hn fall_source falling_hn 500
rrising_lp rise_source rising_lp 500
rfalling_lp fall_source falling_lp 500
rfalling_ln fall_source falling_ln 500

* Samplers, sized as in the ADC core
xsample_hp inp top_hp sample vdd 0 sar_sample w=1.5
xsample_hn inn top_hn sample vdd 0 sar_sample w=1.5
xsample_lp inp top_lp sample vdd 0 sar_sample w=1.5
xsample_ln inn top_ln sample vdd 0 sar_sample w=1.5

* DAC copies
xdac_hp top_hp falling_hp vref vref rising_hp rising_hp rising_hp rising_hp rising_hp rising_hp sar_cdac
xdac_hn top_hn vref falling_hn falling_hn 0 0 0 0 0 0 sar_cdac
xdac_lp top_lp falling_lp vref rising_lp vref vref vref vref vref vref sar_cdac
xdac_ln top_ln vref falling_ln 0 falling_ln falling_ln falling_ln falling_ln falling_ln falling_ln sar_cdac

* Comparator, fast mode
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
set wr_singlescale
set wr_vecnames
option klu

* Declare every vector before the first analysis, since each run starts a new plot
let low = -range
let high = range
let trial = 0
let trial_half = 0
let trial_minus = 0
let halving = 0
let offset = 0
let offset_half = 0
let offset_minus = 0
let side = 0
let point = 0
let residue = 0
let evaluation = 0
let tight = 3e-5
let clock = 0
let close = 0
let ended = 0
let until = 0
let valid_peak = 0
let q_end = 0
echo "kind input_v common_v file window" > cmp_mismatch_steps.txt

* Search the offset by halving, then time decisions at 4 mV either side of it
* A decision that is still open at the end of its window lies within noise of the offset, so the
* search ends there. The post script judges every step again from its waveform.
while side < 2
  if halving < halvings
    let trial = (low + high) / 2
  else
    let trial = offset + overdrive * (1 - 2 * side)
    let tight = 1e-5
  end
  let trial_half = trial / 2
  let trial_minus = -trial / 2
  alter vtrial_p $&trial_half
  alter vtrial_n $&trial_minus

  * Sample at the eased tolerance
  option reltol=1e-4 trtol=7
  stop when v(clkc) < $&half when time > $&tighten
  run
  delete all

  * Decide at the tight tolerance
  option reltol=$&tight trtol=1
  stop when v(valid) > $&half when time > $&clock_at when time < $&late
  stop when v(clkc) < $&half when time > $&late
  resume
  delete all
  let ended = time[length(time) - 1]
  let valid_peak = vecmax(v(valid) * (time gt clock_at))

  * Let Q follow a decision
  if ended < late
    let until = ended + follow
    option reltol=1e-4 trtol=7
    stop when time > $&until
    resume
    delete all
  end
  let q_end = v(q)[length(time) - 1]

  * Write the step and move the bracket
  if halving < halvings
    set file = "cmp_mismatch_search_{$&halving}.txt"
    wrdata $file v(vdd) v(fast) v(clkc) v(valid) v(q) v(top_hp) v(top_hn) v(top_lp) v(top_ln) v(inp_source) v(inn_source)
    echo "search $&trial $&common $file 1" >> cmp_mismatch_steps.txt
    if valid_peak < half
      let low = trial
      let high = trial
      let halving = halvings
    else
      if q_end > half
        let high = trial
      else
        let low = trial
      end
      let halving = halving + 1
    end
    let offset = (low + high) / 2
  else
    set file = "cmp_mismatch_timing_{$&side}.txt"
    wrdata $file v(vdd) v(fast) v(clkc) v(valid) v(q) v(top_hp) v(top_hn) v(top_lp) v(top_ln) v(inp_source) v(inn_source)
    echo "timing $&trial $&common $file 1" >> cmp_mismatch_steps.txt
    let side = side + 1
  end
end

* Sweep the residue around the offset
* Point p is evaluated in cycle p, so it is the run's evaluation p + 1.
if sweep = 1
  let offset_half = offset / 2
  let offset_minus = -offset / 2
  alter vtrial_p $&offset_half
  alter vtrial_n $&offset_minus
  while point <= sweep_points
    let clock = point * cycle + clock_at
    let close = point * cycle + late

    * Sample at the eased tolerance
    let until = clock - ahead
    option reltol=1e-4 trtol=7
    stop when v(clkc) < $&half when time > $&until
    if point = 0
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

    * Ease the rest of the window once the point has decided
    let ended = time[length(time) - 1]
    if ended < close
      option reltol=1e-4 trtol=7
      stop when v(clkc) < $&half when time > $&close
      resume
      delete all
    end
    let point = point + 1
  end
  wrdata cmp_mismatch_sweep.txt v(vdd) v(fast) v(clkc) v(valid) v(q) v(top_hp) v(top_hn) v(top_lp) v(top_ln) v(inp_source) v(inn_source)

  * List each point's residue as the step sources apply it
  let point = 1
  while point <= sweep_points
    let residue = -span + (point - 1) * spacing
    if point > 10
      let residue = -spacing
    end
    if point > 11
      let residue = -spacing / 2
    end
    if point > 12
      let residue = spacing / 2
    end
    if point > 13
      let residue = spacing
    end
    if point > 14
      let residue = span - (sweep_points - point) * spacing
    end
    let trial = offset + residue
    let evaluation = point + 1
    echo "sweep $&trial $&common cmp_mismatch_sweep.txt $&evaluation" >> cmp_mismatch_steps.txt
    let point = point + 1
  end
end
rusage time
.endc

.end
