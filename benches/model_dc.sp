punch-sar model_dc bench: the whole circuit converts the model's DC inputs back to back in fast mode
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ROOT/spice/sar_well_parasitics.spice"
.include "$LOGIC_PORTS"
.include "$ROOT/spice/sar_core.spice"
.include "$ROOT/spice/punch_sar.spice"
.include "$ROOT/benches/adc_fixture.spice"

* Common mode and the five differential inputs in LSB
* 0 and +-64 LSB (+-VREF/2) lie on transitions, +38.5 and -89.5 LSB halfway between two.
.param cm_pos=0.5
.param vcm={0.25 + cm_pos * (vdd - 0.5)}
.param lsb={2 * vref / 256}
.param vid0={0} vid1={64 * lsb} vid2={-64 * lsb} vid3={38.5 * lsb} vid4={-89.5 * lsb}

* Inputs change in each hand-off cycle
vinp_src vinp_src 0 pwl(0 {vcm + vid0 / 2} 7.2u {vcm + vid0 / 2} 7.205u {vcm + vid1 / 2}
+ 12.2u {vcm + vid1 / 2} 12.205u {vcm + vid2 / 2} 17.2u {vcm + vid2 / 2} 17.205u {vcm + vid3 / 2}
+ 22.2u {vcm + vid3 / 2} 22.205u {vcm + vid4 / 2})
vinn_src vinn_src 0 pwl(0 {vcm - vid0 / 2} 7.2u {vcm - vid0 / 2} 7.205u {vcm - vid1 / 2}
+ 12.2u {vcm - vid1 / 2} 12.205u {vcm - vid2 / 2} 17.2u {vcm - vid2 / 2} 17.205u {vcm - vid3 / 2}
+ 22.2u {vcm - vid3 / 2} 22.205u {vcm - vid4 / 2})

* Clock at 2 MHz, fast mode
vclk clk_src 0 pulse(0 {vdd} 0.125u 5n 5n 245n 500n)
vrst rst_src 0 pwl(0 0 1.375u 0 1.38u {vdd})
ven en_src 0 pwl(0 0 1.875u 0 1.88u {vdd})
vmode mode_src 0 0

* The clock and logic edges are breakpoints, so a long step limit only coarsens the quiet stretches.
* The fifth hand-off comes at about 27.13 us.
.tran 1n 27.3u 0 100n
.save v(vdda) v(xadc.sample) v(xadc.clkc) v(xadc.valid) v(dvalid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vinp_src) v(vinn_src) v(vref_src)

.control
* One thread a run: unless told, ngspice evaluates its devices in two OpenMP threads
set num_threads=1
option klu
run
rusage time
set wr_singlescale
set wr_vecnames
wrdata model_dc.txt v(vdda) v(xadc.sample) v(xadc.clkc) v(xadc.valid) v(dvalid) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(vinp_src) v(vinn_src) v(vref_src)
.endc
.end
