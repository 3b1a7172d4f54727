punch-sar settle bench: held top plates after a full-scale differential step
.include "$ROOT/build/xschem/sar_comparator.spice"
.include "$ROOT/spice/sar_well_bias.spice"
.include "$ROOT/spice/sar_well_parasitics.spice"
.include "$ROOT/spice/sar_core.spice"

* Input common mode and timing
* The DAC holds code 0 for one cycle, returns to the sampling state at the start of
* cycle 9, and the step arrives with the next cycle 0.
.param position = {cm_pos}
.param cm = {0.25 + position * (vdd - 0.5)}
.param edge = 3n
.param first = 20n
.param code = {first + 300n}
.param return = {code + 500n}
.param sample = {return + 500n}
.param open = {sample + 500n}
.param stop = {open + 200n}

* Supply and reference
vdd vdd 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 500

* Differential step from -VREF to +VREF through the source impedance
vinp inp_source 0 pwl(0 {cm - 0.25} {sample} {cm - 0.25} {sample + 1n} {cm + 0.25})
vinn inn_source 0 pwl(0 {cm + 0.25} {sample} {cm + 0.25} {sample + 1n} {cm - 0.25})
rinp inp_source inp 1k
rinn inn_source inn 1k

* Logic drives with the bridges' 3 ns edges behind 200 ohm
vsample sample_source 0 pwl(0 0 {first} 0 {first + edge} {vdd} {code} {vdd} {code + edge} 0
+ {sample} 0 {sample + edge} {vdd} {open} {vdd} {open + edge} 0)
rsample sample_source sample 200
vrise rise_source 0 pwl(0 0 {code} 0 {code + edge} {vdd} {return} {vdd} {return + edge} 0)
vfall fall_source 0 pwl(0 {vdd} {code} {vdd} {code + edge} 0 {return} 0 {return + edge} {vdd})
rrise rise_source rising 200
rfall fall_source falling 200
rheld_low 0 held_low 200
rheld_high vdd held_high 200
rclkc 0 clkc 200
rfast vdd fast 200

* Analog core, from the sampling state (high copies 1110 0000, low copies 1101 1111) to code 0
* and back, which moves every select whose state differs
xcore inp inn vref sample clkc fast
+ held_high held_high held_high rising rising rising rising rising
+ falling falling falling held_low held_low held_low held_low held_low
+ held_high held_high rising held_high held_high held_high held_high held_high
+ falling falling held_low falling falling falling falling falling
+ rising falling q valid vdd 0 sar_core
cq q 0 5f

* Top plates start at the earlier input
.ic v(xcore.top_hp)={cm - 0.25} v(xcore.top_lp)={cm - 0.25} v(xcore.top_hn)={cm + 0.25} v(xcore.top_ln)={cm + 0.25}

.tran 0.5n {stop} 0 2n
.save v(sample) v(vdd) v(xcore.top_hp) v(xcore.top_hn) v(xcore.top_lp) v(xcore.top_ln) v(inp_source) v(inn_source)

.control
* One thread a run: unless told, ngspice evaluates its devices in two OpenMP threads
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(sample) v(vdd) v(xcore.top_hp) v(xcore.top_hn) v(xcore.top_lp) v(xcore.top_ln) v(inp_source) v(inn_source)
.endc
.end
