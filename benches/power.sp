punch-sar power bench: analog power over whole frames in each mode
.include "$ROOT/build/xschem/sar_comparator.spice"
.include "$ROOT/spice/sar_well_bias.spice"
.include "$ROOT/spice/sar_well_parasitics.spice"
.include "$ROOT/spice/sar_logic_ports.spice"
.include "$ROOT/spice/sar_core.spice"
.include "$ROOT/spice/punch_sar.spice"
.include "$ROOT/benches/adc_fixture.spice"

* A -0.9 dBFS sine near Nyquist, then a change to low-power mode
.param amplitude = 0.225
.param vcm = {vdd / 2}
vinp_src vinp_src 0 sin({vcm} {amplitude} 90k)
vinn_src vinn_src 0 sin({vcm} {-amplitude} 90k)

* Clock switches from 2 MHz to 500 kHz while both are low
vfast fast_clock 0 pulse(0 {vdd} 0.125u 5n 5n 245n 500n)
vslow slow_clock 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
vselect clock_select 0 pwl(0 0 28.4u 0 28.401u 1)
bclk clk_src 0 v = v(clock_select) > 0.5 ? v(slow_clock) : v(fast_clock)

* Controls, with MODE following the clock
vrst rst_src 0 pwl(0 0 1.375u 0 1.38u {vdd})
ven en_src 0 pwl(0 0 1.875u 0 1.88u {vdd})
vmode mode_src 0 pwl(0 0 28.4u 0 28.405u {vdd})

* Four fast frames, the frame caught by the change, then one whole low-power frame
.tran 1n 163.2u 0 20n
.save v(vdda) i(vdda) v(vref_src) i(vref_src) v(dvalid) v(mode_src)

.control
run
set wr_singlescale
set wr_vecnames
wrdata power.txt v(vdda) i(vdda) v(vref_src) i(vref_src) v(dvalid) v(mode_src)
.endc
.end
