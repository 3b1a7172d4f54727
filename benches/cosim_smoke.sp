SAR logic co-simulation smoke test

.param vdd=1.1
.include "$ROOT/spice/sar_logic_ports.spice"

* Supply
vvdd VDD 0 {vdd}

* Clock, 2 MHz with 5 ns edges, rising at 100 ns + k * 500 ns
vclk clk_source 0 pulse(0 {vdd} 100n 5n 5n 245n 500n)
rclk clk_source CLK 100

* Reset released between edges, so the first frame starts at the edge at 1600 ns
vrst_n rst_n_source 0 pwl(0 0 400n 0 400.3n {vdd})
rrst_n rst_n_source RST_N 200

* Enable for two frames only
ven en_source 0 pwl(0 0 300n 0 300.3n {vdd} 7000n {vdd} 7000.3n 0)
ren en_source EN 200

* Fast mode
vmode mode_source 0 0
rmode mode_source MODE 200

* Comparator stand-in
* Decisions follow 1011 0010 (178) in the first frame and 0100 1101 (77)
* in the second. Each one changes 375 ns into its cycle, while CLKC is high.
vq q_source 0 pwl(0 0
+ 2475n 0 2475.3n {vdd} 2975n {vdd} 2975.3n 0 3475n 0 3475.3n {vdd}
+ 4475n {vdd} 4475.3n 0 5475n 0 5475.3n {vdd} 5975n {vdd} 5975.3n 0
+ 7975n 0 7975.3n {vdd} 8475n {vdd} 8475.3n 0 9475n 0 9475.3n {vdd}
+ 10475n {vdd} 10475.3n 0 10975n 0 10975.3n {vdd})
rq q_source Q 200

xlogic CLK RST_N EN MODE Q SAMPLE CLKC FAST
+ REF_HP7 REF_HP6 REF_HP5 REF_HP4 REF_HP3 REF_HP2 REF_HP1 REF_HP0
+ REF_HN7 REF_HN6 REF_HN5 REF_HN4 REF_HN3 REF_HN2 REF_HN1 REF_HN0
+ REF_LP7 REF_LP6 REF_LP5 REF_LP4 REF_LP3 REF_LP2 REF_LP1 REF_LP0
+ REF_LN7 REF_LN6 REF_LN5 REF_LN4 REF_LN3 REF_LN2 REF_LN1 REF_LN0
+ REF_HPD REF_LND DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID VDD 0
+ sar_logic_ports

.control
set num_threads=1
tran 1n 12200n

* Read every output as a number
let half = v(vdd) / 2
let hp = 128*(v(ref_hp7) gt half) + 64*(v(ref_hp6) gt half) + 32*(v(ref_hp5) gt half) + 16*(v(ref_hp4) gt half) + 8*(v(ref_hp3) gt half) + 4*(v(ref_hp2) gt half) + 2*(v(ref_hp1) gt half) + (v(ref_hp0) gt half)
let hn = 128*(v(ref_hn7) gt half) + 64*(v(ref_hn6) gt half) + 32*(v(ref_hn5) gt half) + 16*(v(ref_hn4) gt half) + 8*(v(ref_hn3) gt half) + 4*(v(ref_hn2) gt half) + 2*(v(ref_hn1) gt half) + (v(ref_hn0) gt half)
let lp = 128*(v(ref_lp7) gt half) + 64*(v(ref_lp6) gt half) + 32*(v(ref_lp5) gt half) + 16*(v(ref_lp4) gt half) + 8*(v(ref_lp3) gt half) + 4*(v(ref_lp2) gt half) + 2*(v(ref_lp1) gt half) + (v(ref_lp0) gt half)
let ln = 128*(v(ref_ln7) gt half) + 64*(v(ref_ln6) gt half) + 32*(v(ref_ln5) gt half) + 16*(v(ref_ln4) gt half) + 8*(v(ref_ln3) gt half) + 4*(v(ref_ln2) gt half) + 2*(v(ref_ln1) gt half) + (v(ref_ln0) gt half)
let dout = 128*(v(dout7) gt half) + 64*(v(dout6) gt half) + 32*(v(dout5) gt half) + 16*(v(dout4) gt half) + 8*(v(dout3) gt half) + 4*(v(dout2) gt half) + 2*(v(dout1) gt half) + (v(dout0) gt half)
let flags = (v(sample) gt half) + 2*(v(clkc) gt half) + 4*(v(ref_hpd) gt half) + 8*(v(ref_lnd) gt half) + 16*(v(dvalid) gt half) + 32*(v(fast) gt half)

* Resample on a 1 ns grid, so a time gives an index. Interpolation leaves
* errors near 1e-12, so every reading is rounded.
linearize hp hn lp ln dout flags

* Check both frames 450 ns into every cycle, late in its low half
compose pattern_first values 1 0 1 1 0 0 1 0
compose pattern_second values 0 1 0 0 1 1 0 1
let errors = 0
let previous_code = 0
let frame = 0
while frame < 2
  if frame = 0
    let pattern = pattern_first
  else
    let pattern = pattern_second
  end
  let expected_code = 0
  let bit = 0
  while bit < 8
    let expected_code = expected_code + pattern[bit] * 2^(7 - bit)
    let bit = bit + 1
  end
  let start = 2050 + 5000*frame
  let cycle = 0
  while cycle <= 9

    * Expected state in this cycle (flags: 1 SAMPLE, 2 CLKC, 4 REF_HPD, 8 REF_LND, 16 DVALID, 32 FAST)
    let expected_hp = 0
    let expected_hn = 0
    let expected_lp = 255
    let expected_ln = 255
    let expected_dout = previous_code
    let state = 40
    if cycle = 0
      let state = 41
    end
    if cycle = 9
      let expected_dout = expected_code
      let state = 56
    end
    if (cycle ge 1) and (cycle le 8)
      let trial = 2^(8 - cycle)
      let bit = 0
      while bit < cycle - 1
        let trial = trial + pattern[bit] * 2^(7 - bit)
        let bit = bit + 1
      end
      let expected_hp = 255 - trial
      let expected_hn = trial
      let expected_lp = 255 - trial
      let expected_ln = trial
      let state = 38
    end

    * Compare every output
    let index = start + 500*cycle
    let seen_hp = floor(hp[index] + 0.5)
    let seen_hn = floor(hn[index] + 0.5)
    let seen_lp = floor(lp[index] + 0.5)
    let seen_ln = floor(ln[index] + 0.5)
    let seen_dout = floor(dout[index] + 0.5)
    let seen_flags = floor(flags[index] + 0.5)
    if (seen_hp ne expected_hp) or (seen_hn ne expected_hn)
      echo "frame $&frame cycle $&cycle: REF_HP $&seen_hp REF_HN $&seen_hn, expected $&expected_hp and $&expected_hn"
      let errors = errors + 1
    end
    if (seen_lp ne expected_lp) or (seen_ln ne expected_ln)
      echo "frame $&frame cycle $&cycle: REF_LP $&seen_lp REF_LN $&seen_ln, expected $&expected_lp and $&expected_ln"
      let errors = errors + 1
    end
    if seen_dout ne expected_dout
      echo "frame $&frame cycle $&cycle: DOUT $&seen_dout, expected $&expected_dout"
      let errors = errors + 1
    end
    if seen_flags ne state
      echo "frame $&frame cycle $&cycle: flags $&seen_flags, expected $&state"
      let errors = errors + 1
    end
    let cycle = cycle + 1
  end

  * Keep the code read in the hand-off cycle
  if frame = 0
    let code_first = floor(dout[start + 4500] + 0.5)
    let expected_first = expected_code
  else
    let code_second = floor(dout[start + 4500] + 0.5)
    let expected_second = expected_code
  end
  let previous_code = expected_code
  let frame = frame + 1
end

* Idle after EN fell
let idle_flags = floor(flags[12050] + 0.5)
if idle_flags ne 40
  echo "idle: flags $&idle_flags, expected 40"
  let errors = errors + 1
end

* Report the code only where DVALID marked the hand-off cycle
if floor(flags[6550] + 0.5) eq 56
  echo "code = $&code_first"
  echo "expected = $&expected_first"
end
if floor(flags[11550] + 0.5) eq 56
  echo "code_second = $&code_second"
  echo "expected_second = $&expected_second"
end
echo "errors = $&errors"
.endc

.end
