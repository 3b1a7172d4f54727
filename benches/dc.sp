punch-sar dc bench: one conversion of a DC input after reset and enable
.include "$ROOT/build/xschem/sar_comparator.spice"
.include "$ROOT/spice/sar_well_bias.spice"
.include "$ROOT/spice/sar_well_parasitics.spice"
.include "$ROOT/spice/sar_logic_ports.spice"
.include "$ROOT/spice/sar_core.spice"
.include "$ROOT/spice/punch_sar.spice"
.include "$ROOT/benches/adc_fixture.spice"

.param position = {cm_pos}
.param fraction = {vid_vref}
.param low_power = {mode}
.param vcm = {0.25 + position * (vdd - 0.5)}
.param vid = {fraction * vref}
.param period = {low_power > 0.5 ? 2u : 0.5u}

* Input and controls
vinp_src vinp_src 0 {vcm + vid / 2}
vinn_src vinn_src 0 {vcm - vid / 2}
vmode mode_src 0 {low_power * vdd}

* Release reset before the first clock edge, which starts the frame at the third edge. A longer
* lead-in only costs time, because the operating point already holds the bootstrap capacitors
* charged and the top plates where a longer reset leaves them.
vclk clk_src 0 pulse(0 {vdd} 50n 5n 5n {period / 2 - 5n} {period})
vrst rst_src 0 pwl(0 0 20n 0 25n {vdd})
ven en_src 0 pwl(0 0 {period / 2} 0 {period / 2 + 5n} {vdd})

* The clock and logic edges are breakpoints, so a long step limit only coarsens the quiet stretches.
.tran 1n {50n + 12.25 * period} 0 100n
.save v(vdda) v(xadc.sample) v(xadc.clkc) v(xadc.valid) v(dvalid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vinp_src) v(vinn_src) v(vref_src)
.csparam half={vdd / 2} follow=20n finish={50n + 12.25 * period}

.control
* One thread a run: unless told, ngspice evaluates its devices in two OpenMP threads
set num_threads=1
option klu

* Stop 20 ns after the hand-off, while DVALID is still high
stop when v(dvalid) > $&half
run
delete all
let ended = time[length(time) - 1]
if ended < finish
  let until = ended + follow
  stop when time > $&until
  resume
  delete all
end
rusage time

set wr_singlescale
set wr_vecnames
wrdata dc.txt v(vdda) v(xadc.sample) v(xadc.clkc) v(xadc.valid) v(dvalid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vinp_src) v(vinn_src) v(vref_src)
.endc
.end
