punch-sar convert bench: input sequence with mode changes at one extreme common mode
.include "$ROOT/build/xschem/sar_comparator.spice"
.include "$ROOT/spice/sar_well_bias.spice"
.include "$ROOT/spice/sar_well_parasitics.spice"
.include "$ROOT/spice/sar_logic_ports.spice"
.include "$ROOT/spice/sar_core.spice"
.include "$ROOT/spice/punch_sar.spice"
.include "$ROOT/benches/adc_fixture.spice"

* Input sequence in LSB, each value 0.4 LSB off a transition
.param position = {cm_pos}
.param vcm = {0.25 + position * (vdd - 0.5)}
.param lsb = {2 * vref / 256}
.param side = {position > 0.5 ? 1 : -1}
.param idle_level = {position > 0.5 ? 0 : vdd}
.param vid0 = {side * 124.4 * lsb}
.param vid1 = {-side * 124.6 * lsb}
.param vid2 = {0.4 * lsb}
.param vid3 = {-0.4 * lsb}
.param vid4 = {124.4 * lsb}
.param vid5 = {63.6 * lsb}
.param vid6 = {-100.4 * lsb}

* Inputs sit at the far rail until enable, then change in each hand-off cycle
vinp_src vinp_src 0 pwl(0 {idle_level} 2.2u {idle_level} 2.205u {vcm + vid0 / 2}
+ 7.2u {vcm + vid0 / 2} 7.205u {vcm + vid1 / 2} 12.2u {vcm + vid1 / 2} 12.205u {vcm + vid2 / 2}
+ 17.2u {vcm + vid2 / 2} 17.205u {vcm + vid3 / 2} 27.2u {vcm + vid3 / 2} 27.205u {vcm + vid4 / 2}
+ 41.5u {vcm + vid4 / 2} 41.505u {vcm + vid5 / 2} 65.7u {vcm + vid5 / 2} 65.705u {vcm + vid6 / 2})
vinn_src vinn_src 0 pwl(0 {idle_level} 2.2u {idle_level} 2.205u {vcm - vid0 / 2}
+ 7.2u {vcm - vid0 / 2} 7.205u {vcm - vid1 / 2} 12.2u {vcm - vid1 / 2} 12.205u {vcm - vid2 / 2}
+ 17.2u {vcm - vid2 / 2} 17.205u {vcm - vid3 / 2} 27.2u {vcm - vid3 / 2} 27.205u {vcm - vid4 / 2}
+ 41.5u {vcm - vid4 / 2} 41.505u {vcm - vid5 / 2} 65.7u {vcm - vid5 / 2} 65.705u {vcm - vid6 / 2})

* Clock at 2 MHz, at 500 kHz from 21 us and at 2 MHz again from 38.625 us, changing rate while
* it is low. Each stretch is its own source with a pulse count, because a running source sets
* breakpoints at its edges even while it does not drive the clock.
vclock_early clock_early 0 pulse(0 {vdd} 0.125u 5n 5n 245n 500n 41)
vclock_middle clock_middle clock_early pulse(0 {vdd} 21u 5n 5n 995n 2u 9)
vclock_late clk_src clock_middle pulse(0 {vdd} 38.625u 5n 5n 245n 500n)

* Controls, with MODE following the clock
vrst rst_src 0 pwl(0 0 1.375u 0 1.38u {vdd})
ven en_src 0 pwl(0 0 1.875u 0 1.88u {vdd})
vmode mode_src 0 pwl(0 0 20.4u 0 20.405u {vdd} 38.4u {vdd} 38.405u 0)

* The clock and logic edges are breakpoints, so a long step limit only coarsens the quiet stretches.
* Stop 25 ns after the last hand-off, while DVALID is still high.
.tran 1n 70.66u 0 100n
.save v(vdda) v(xadc.sample) v(xadc.clkc) v(xadc.valid) v(dvalid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vinp_src) v(vinn_src) v(vref_src)
.save v(xadc.xcore.top_hp) v(xadc.xcore.xsample_hp.g) v(xadc.xcore.xsample_hp.ct) v(xadc.xcore.xsample_hp.cb) v(xadc.xcore.xsample_hp.k) v(xadc.xcore.xsample_hp.x) v(xadc.xcore.xsample_hp.n1) v(xadc.xcore.xsample_hp.sb)
.save v(xadc.xcore.top_lp) v(xadc.xcore.xsample_lp.g) v(xadc.xcore.xsample_lp.ct) v(xadc.xcore.xsample_lp.cb) v(xadc.xcore.xsample_lp.k) v(xadc.xcore.xsample_lp.x) v(xadc.xcore.xsample_lp.n1) v(xadc.xcore.xsample_lp.sb)
.save v(xadc.xcore.top_hn) v(xadc.xcore.xsample_hn.g) v(xadc.xcore.xsample_hn.ct) v(xadc.xcore.xsample_hn.cb) v(xadc.xcore.xsample_hn.k) v(xadc.xcore.xsample_hn.x) v(xadc.xcore.xsample_hn.n1) v(xadc.xcore.xsample_hn.sb)
.save v(xadc.xcore.top_ln) v(xadc.xcore.xsample_ln.g) v(xadc.xcore.xsample_ln.ct) v(xadc.xcore.xsample_ln.cb) v(xadc.xcore.xsample_ln.k) v(xadc.xcore.xsample_ln.x) v(xadc.xcore.xsample_ln.n1) v(xadc.xcore.xsample_ln.sb)
.save v(vinp) v(vinn)

.control
* One thread a run: unless told, ngspice evaluates its devices in two OpenMP threads
set num_threads=1
option klu
run
rusage time

* Take the largest gate-source or gate-drain voltage of each sampler at every step
foreach side p n
  foreach level h l
    let vin = v(vin{$side})
    let top = v(xadc.xcore.top_{$level}{$side})
    let sample = v(xadc.sample)
    let vdd = v(vdda)
    let g = v(xadc.xcore.xsample_{$level}{$side}.g)
    let ct = v(xadc.xcore.xsample_{$level}{$side}.ct)
    let cb = v(xadc.xcore.xsample_{$level}{$side}.cb)
    let k = v(xadc.xcore.xsample_{$level}{$side}.k)
    let x = v(xadc.xcore.xsample_{$level}{$side}.x)
    let n1 = v(xadc.xcore.xsample_{$level}{$side}.n1)
    let sb = v(xadc.xcore.xsample_{$level}{$side}.sb)
    let stress = abs(g - top)
    foreach pair g-vin g-cb g-k g-ct g-x x-ct sample-top sample-k sample-x sample-cb sb-cb sb-n1 vdd-g vdd-n1
      let next = abs($pair)
      let stress = stress + (next - stress) * (next gt stress)
    end
    let ox_{$level}{$side} = stress
  end
end

set wr_singlescale
set wr_vecnames
wrdata convert.txt v(vdda) v(xadc.sample) v(xadc.clkc) v(xadc.valid) v(dvalid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vinp_src) v(vinn_src) v(vref_src) ox_hp ox_lp ox_hn ox_ln
.endc
.end
