Comparator offset and decision time of one mismatch sample

.include "$ROOT/build/xschem/sar_comparator.spice"

* Operating point
* The input common mode is 0.25 V + cm_pos * (VDD - 0.5 V). Both DAC copies of each side sample it
* and then take the first trial code, 1000 0000, which shifts the high copies up and the low copies
* down by about VREF/2.
.param cm_pos=0.5 sweep=0
.param vcm={0.25+cm_pos*(vdd-0.5)}

* Search and sweep
.param range=250m halvings=11 overdrive=4m span=20m spacing=2m

* Timing of one sample and decision
.param edge=0.3n rest=200n track=300n settle=50n window=3u
.param switch_at={rest+track+5n} clock_at={rest+track+settle} cycle={rest+track+settle+window+20n}
.csparam cycle={cycle} clock_at={clock_at} window={window} half={vdd/2} common={vcm}
.csparam range={range} halvings={halvings} overdrive={overdrive} span={span} spacing={spacing} sweep={sweep}

* Sweep of the residue around the offset, one value a cycle from the second cycle on
* Steps of spacing run from -span to +span, with points at one and half a spacing either side of
* the offset in place of the offset itself.
.param sweep_points=24
.csparam sweep_points={sweep_points}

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
* High copies sample on VSS and low copies on VREF. The plates that the first trial code moves
* are driven from bench sources behind 500 ohm, the rest sit on their sampling rails.
vrise rise_source 0 pulse(0 {vref} {switch_at} 2n 2n {cycle-switch_at+rest/4} {cycle})
vfall fall_source 0 pulse({vref} 0 {switch_at} 2n 2n {cycle-switch_at+rest/4} {cycle})
rplates_hp rise_source plates_hp 500
rplate_hn rise_source plate_hn 500
rplate_lp fall_source plate_lp 500
rplates_ln fall_source plates_ln 500

* Samplers, sized as in the ADC core
xsample_hp inp top_hp sample vdd 0 sar_sample w=1.5
xsample_hn inn top_hn sample vdd 0 sar_sample w=1.5
xsample_lp inp top_lp sample vdd 0 sar_sample w=1.5
xsample_ln inn top_ln sample vdd 0 sar_sample w=1.5

* DAC copies
xdac_hp top_hp 0 plates_hp plates_hp plates_hp plates_hp plates_hp plates_hp plates_hp plates_hp sar_cdac
xdac_hn top_hn plate_hn 0 0 0 0 0 0 0 0 sar_cdac
xdac_lp top_lp plate_lp vref vref vref vref vref vref vref vref sar_cdac
xdac_ln top_ln vref plates_ln plates_ln plates_ln plates_ln plates_ln plates_ln plates_ln plates_ln sar_cdac

* Comparator, fast mode
* Q drives one flip-flop D input and its wire, about 4 fF estimated. VALID has a probe.
xcmp top_hp top_hn top_lp top_ln clkc fast q valid vdd 0 sar_comparator
cq q 0 4f
cvalid valid 0 2f

.control
save v(vdd) v(fast) v(clkc) v(valid) v(q) v(top_hp) v(top_hn) v(top_lp) v(top_ln) v(inp_source) v(inn_source)
set wr_singlescale
set wr_vecnames

* Declare every vector before the first analysis, since each tran starts a new plot
let late = clock_at + window - 1n
let stop = cycle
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
let point = 1
let residue = 0
let evaluation = 0
echo "kind input_v common_v file window" > cmp_mismatch_steps.txt

* Search the offset by halving
* A decision that is still open at the end of its window lies within noise of the offset, so the
* search ends there. The post script judges every step again from its waveform.
option reltol=3e-5 trtol=1
while halving < halvings
  let trial = (low + high) / 2
  let trial_half = trial / 2
  let trial_minus = -trial / 2
  alter vtrial_p $&trial_half
  alter vtrial_n $&trial_minus
  tran 1n $&stop 0 500n
  set file = "cmp_mismatch_search_{$&halving}.txt"
  wrdata $file v(vdd) v(fast) v(clkc) v(valid) v(q) v(top_hp) v(top_hn) v(top_lp) v(top_ln) v(inp_source) v(inn_source)
  echo "search $&trial $&common $file 1" >> cmp_mismatch_steps.txt
  meas tran valid_peak max v(valid) from=$&clock_at to=$&late
  meas tran q_end find v(q) at=$&late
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
end
let offset = (low + high) / 2

* Time decisions at 4 mV either side of the offset
option reltol=1e-5 trtol=1
while side < 2
  let trial = offset + overdrive * (1 - 2 * side)
  let trial_half = trial / 2
  let trial_minus = -trial / 2
  alter vtrial_p $&trial_half
  alter vtrial_n $&trial_minus
  tran 1n $&stop 0 500n
  set file = "cmp_mismatch_timing_{$&side}.txt"
  wrdata $file v(vdd) v(fast) v(clkc) v(valid) v(q) v(top_hp) v(top_hn) v(top_lp) v(top_ln) v(inp_source) v(inn_source)
  echo "timing $&trial $&common $file 1" >> cmp_mismatch_steps.txt
  let side = side + 1
end

* Sweep the residue around the offset
* Point p is evaluated in cycle p, so it is the run's evaluation p + 1.
if sweep = 1
  option reltol=3e-5 trtol=1
  let offset_half = offset / 2
  let offset_minus = -offset / 2
  alter vtrial_p $&offset_half
  alter vtrial_n $&offset_minus
  let stop = (sweep_points + 1) * cycle
  tran 1n $&stop 0 500n
  wrdata cmp_mismatch_sweep.txt v(vdd) v(fast) v(clkc) v(valid) v(q) v(top_hp) v(top_hn) v(top_lp) v(top_ln) v(inp_source) v(inn_source)

  * List each point's residue as the step sources apply it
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
