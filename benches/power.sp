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
* The fast clock stops after its 57th pulse, at 28.38 us, so its edges no longer cut the steps in low-power mode.
vfast fast_clock 0 pulse(0 {vdd} 0.125u 5n 5n 245n 500n 57)
vslow slow_clock 0 pulse(0 {vdd} 1u 5n 5n 995n 2u)
vselect clock_select 0 pwl(0 0 28.4u 0 28.401u 1)
bclk clk_src 0 v = v(clock_select) > 0.5 ? v(slow_clock) : v(fast_clock)

* Controls, with MODE following the clock
vrst rst_src 0 pwl(0 0 1.375u 0 1.38u {vdd})
ven en_src 0 pwl(0 0 1.875u 0 1.88u {vdd})
vmode mode_src 0 pwl(0 0 28.4u 0 28.405u {vdd})

* Four fast frames, the frame caught by the change, then one whole low-power frame
* The clock and logic edges are breakpoints, so a long step limit only coarsens the quiet stretches.
.tran 1n 163.2u 0 100n
.save v(vdda) i(vdda) v(vref_src) i(vref_src) v(dvalid) v(mode_src)

.control
* One thread a run: unless told, ngspice evaluates its devices in two OpenMP threads
set num_threads=1
option klu

* Save the currents VDDA delivers to the well bias and the wells' bipolars
* ngspice's .probe reaches only top-level instances, so the currents come from the devices on each VDD port.
* These lists must follow sar_well_bias and sar_well_parasitics.
set bias = xadc.xcore.xwell_bias
set wells = xadc.xcore.xwells
set lvt = msky130_fd_pr__pfet_01v8_lvt
set hvt = msky130_fd_pr__pfet_01v8_hvt
set npn = qsky130_fd_pr__npn_05v5_w1p00l2p00
set pnp = qsky130_fd_pr__pnp_05v5_w3p40l3p40
set supplied = ( xdivide4 xmirror_nd xmirror_n xdrive_n xsource_pd xtarget_p )
foreach device $supplied
  save @m.{$bias}.{$device}.{$lvt}[id] @m.{$bias}.{$device}.{$lvt}[ibd]
end
save @m.{$bias}.xreplica_p.{$hvt}[id] @m.{$bias}.xreplica_p.{$hvt}[ibs] @r.{$bias}.xreference.x0.rend1[i]
foreach device xpw1 xpw2 xpw3 xpw4
  save @q.{$wells}.{$device}.{$npn}[ic]
end
save @q.{$wells}.xnw1.{$pnp}[ie]

run
rusage time

* Sum the well bias current
* A device with source and body on VDD draws its drain current less its drain junction's.
* xreplica_p has its body on the n-well, so it draws its drain current plus its source junction's.
* The gate capacitor xcompensate_n carries no DC current and is left out.
let bias_current = @r.{$bias}.xreference.x0.rend1[i] + @m.{$bias}.xreplica_p.{$hvt}[id] + @m.{$bias}.xreplica_p.{$hvt}[ibs]
foreach device $supplied
  let bias_current = bias_current + @m.{$bias}.{$device}.{$lvt}[id] - @m.{$bias}.{$device}.{$lvt}[ibd]
end

* Sum the npn collector and pnp emitter currents
let wells_current = @q.{$wells}.xnw1.{$pnp}[ie]
foreach device xpw1 xpw2 xpw3 xpw4
  let wells_current = wells_current + @q.{$wells}.{$device}.{$npn}[ic]
end

set wr_singlescale
set wr_vecnames
wrdata power.txt v(vdda) i(vdda) v(vref_src) i(vref_src) v(dvalid) v(mode_src) bias_current wells_current
.endc
.end
