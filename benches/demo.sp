punch-sar demo: five fast conversions back to back at mid common mode
.include "$ROOT/build/xschem/sar_comparator.spice"
.include "$ROOT/spice/sar_well_bias.spice"
.include "$ROOT/spice/sar_well_parasitics.spice"
.include "$ROOT/spice/sar_logic_ports.spice"
.include "$ROOT/spice/sar_core.spice"
.include "$ROOT/spice/punch_sar.spice"
.include "$ROOT/benches/adc_fixture.spice"

.param vcm = {vdd / 2}
.param vid0 = -0.45
.param vid1 = -0.2
.param vid2 = 0.0015
.param vid3 = 0.13
.param vid4 = 0.41

* Inputs change in each hand-off cycle
vinp_src vinp_src 0 pwl(0 {vcm + vid0 / 2} 7.2u {vcm + vid0 / 2} 7.205u {vcm + vid1 / 2}
+ 12.2u {vcm + vid1 / 2} 12.205u {vcm + vid2 / 2} 17.2u {vcm + vid2 / 2} 17.205u {vcm + vid3 / 2}
+ 22.2u {vcm + vid3 / 2} 22.205u {vcm + vid4 / 2})
vinn_src vinn_src 0 pwl(0 {vcm - vid0 / 2} 7.2u {vcm - vid0 / 2} 7.205u {vcm - vid1 / 2}
+ 12.2u {vcm - vid1 / 2} 12.205u {vcm - vid2 / 2} 17.2u {vcm - vid2 / 2} 17.205u {vcm - vid3 / 2}
+ 22.2u {vcm - vid3 / 2} 22.205u {vcm - vid4 / 2})

* Clock and controls
vclk clk_src 0 pulse(0 {vdd} 0.125u 5n 5n 245n 500n)
vrst rst_src 0 pwl(0 0 1.375u 0 1.38u {vdd})
ven en_src 0 pwl(0 0 1.875u 0 1.88u {vdd})
vmode mode_src 0 0

.tran 1n 27.7u 0 20n
.save v(vdda) v(xadc.sample) v(xadc.clkc) v(xadc.valid) v(dvalid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vinp_src) v(vinn_src) v(vref_src)

.control
* One thread a run: unless told, ngspice evaluates its devices in two OpenMP threads
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata demo.txt v(vdda) v(xadc.sample) v(xadc.clkc) v(xadc.valid) v(dvalid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vinp_src) v(vinn_src) v(vref_src)
.endc
.end
