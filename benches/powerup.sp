punch-sar power-up bench: supplies ramp from zero, then reset, enable and the first fast conversion
.include "$ROOT/build/xschem/sar_comparator.spice"
.include "$ROOT/spice/sar_well_bias.spice"
.include "$ROOT/spice/sar_well_parasitics.spice"
.include "$ROOT/spice/sar_logic_ports.spice"
.include "$ROOT/spice/sar_core.spice"
.include "$ROOT/spice/punch_sar.spice"

.param ramp = 10u
.param period = 0.5u
.param vcm = {vdd / 2}
.param vid = {0.3 * vref}

* Release reset 15 us after the ramp, at a falling clock edge, and enable one period later
.param release = {50.75 * period}
.param enable = {release + period}

* Drop enable in the first frame, then idle for 10 us after its hand-off
.param disable = {release + 3 * period}
.param stop = {release + 32.5 * period}

* Supplies and reference ramp together, each behind its own source
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vdd})
vref_src vref_src 0 pwl(0 0 {ramp} {vref})
rref vref_src vref_pin 500

* Input is present before the supplies
vinp_src vinp_src 0 {vcm + vid / 2}
vinn_src vinn_src 0 {vcm - vid / 2}
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

* Clock runs from the start, its level following VDDD
vclock clock_wave 0 pulse(0 1 {period / 4} 5n 5n {period / 2 - 5n} {period})
bclk clk_src 0 v = v(clock_wave) * v(vddd)
rclk clk_src clk 100

* Reset and enable held low through the ramp
vrst rst_src 0 pwl(0 0 {release} 0 {release + 5n} {vdd})
ven en_src 0 pwl(0 0 {enable} 0 {enable + 5n} {vdd} {disable} {vdd} {disable + 5n} 0)
vmode mode_src 0 0
rrst rst_src rst_n 100
ren en_src en 100
rmode mode_src mode 100

* Converter
xadc vinp vinn vref_pin clk mode en rst_n dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid
+ vdda vddd 0 punch_sar

* Output loads, a flip-flop input and 20 um of wire each
cdout7 dout7 0 5f
cdout6 dout6 0 5f
cdout5 dout5 0 5f
cdout4 dout4 0 5f
cdout3 dout3 0 5f
cdout2 dout2 0 5f
cdout1 dout1 0 5f
cdout0 dout0 0 5f
cdvalid dvalid 0 5f

.tran 1n {stop} 0 20n
.save v(vdda) i(vdda) v(rst_src) v(xadc.xcore.pwell_bias) v(xadc.xcore.nwell_bias)
+ v(xadc.sample) v(xadc.clkc) v(xadc.valid) v(dvalid) v(dout7) v(dout6) v(dout5) v(dout4)
+ v(dout3) v(dout2) v(dout1) v(dout0) v(vinp_src) v(vinn_src) v(vref_src)

.control
* One thread a run: unless told, ngspice evaluates its devices in two OpenMP threads
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata powerup.txt v(vdda) i(vdda) v(rst_src) v(xadc.xcore.pwell_bias) v(xadc.xcore.nwell_bias) v(xadc.sample) v(xadc.clkc) v(xadc.valid) v(dvalid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vinp_src) v(vinn_src) v(vref_src)
.endc
.end
