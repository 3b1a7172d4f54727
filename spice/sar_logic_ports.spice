* SAR logic pins

.subckt sar_logic_ports CLK RST_N EN MODE Q SAMPLE CLKC FAST
+ REF_HP7 REF_HP6 REF_HP5 REF_HP4 REF_HP3 REF_HP2 REF_HP1 REF_HP0
+ REF_HN7 REF_HN6 REF_HN5 REF_HN4 REF_HN3 REF_HN2 REF_HN1 REF_HN0
+ REF_LP7 REF_LP6 REF_LP5 REF_LP4 REF_LP3 REF_LP2 REF_LP1 REF_LP0
+ REF_LN7 REF_LN6 REF_LN5 REF_LN4 REF_LN3 REF_LN2 REF_LN1 REF_LN0
+ REF_HPD REF_LND DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID VDD VSS

* Set every delay and edge to 3 ns, from one sky130_fd_sc_hd__buf_2 into
* 5 fF at the slow corner (ss, 1.0 V, 0 C). Its delays there are 2.4 ns
* rising and 4.0 ns falling, and its 2.5 ns 10-90% rise is 3.1 ns as a
* full-swing ramp. The input bridge stands for the input buffer, the
* co-simulation delay for the flip-flop and the output ramp for its output
* stage. Bridge levels follow the vdd parameter and not VDD, so SAMPLE, CLKC
* and FAST, which time the samplers and the comparator, pass a kit buffer cell
* on VDD, whose edges then follow the corner and the supply. The DAC selects,
* DOUT and DVALID leave through the bridges alone. Buffering the 34 selects
* as well made a single conversion run about a third longer, and without them
* the samplers still open 9.6 ns before the first bottom plate moves at the
* slow corner.
* The input threshold is a single level because an adc_bridge reports
* unknown between two levels, and a clock that passes through unknown
* clocks the Verilog twice.
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=3n fall_delay=3n
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=3n t_fall=3n
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_logic_cosim.vvp"] delay=3n

* Estimated input load, one flip-flop or buffer pin (2 fF) and 3 fF of wire
cclk CLK VSS 5f
crst_n RST_N VSS 5f
cen EN VSS 5f
cmode MODE VSS 5f
cq Q VSS 5f

* Input bridges
ainput [%vd(CLK VSS) %vd(RST_N VSS) %vd(EN VSS) %vd(MODE VSS) %vd(Q VSS)]
+ [clk_bit rst_n_bit en_bit mode_bit q_bit] logic_input

* Logic, bits in the order of the wrapper's vectors
alogic [clk_bit rst_n_bit en_bit mode_bit q_bit]
+ [sample_bit clkc_bit fast_bit ref_hpd_bit ref_lnd_bit
+ dout7_bit dout6_bit dout5_bit dout4_bit dout3_bit dout2_bit dout1_bit dout0_bit dvalid_bit
+ ref_hp7_bit ref_hp6_bit ref_hp5_bit ref_hp4_bit ref_hp3_bit ref_hp2_bit ref_hp1_bit ref_hp0_bit
+ ref_hn7_bit ref_hn6_bit ref_hn5_bit ref_hn4_bit ref_hn3_bit ref_hn2_bit ref_hn1_bit ref_hn0_bit
+ ref_lp7_bit ref_lp6_bit ref_lp5_bit ref_lp4_bit ref_lp3_bit ref_lp2_bit ref_lp1_bit ref_lp0_bit
+ ref_ln7_bit ref_ln6_bit ref_ln5_bit ref_ln4_bit ref_ln3_bit ref_ln2_bit ref_ln1_bit ref_ln0_bit]
+ logic_core

* Control output bridges
acontrol [sample_bit clkc_bit fast_bit ref_hpd_bit ref_lnd_bit dvalid_bit]
+ [%vd(sample_drive VSS) %vd(clkc_drive VSS) %vd(fast_drive VSS) %vd(REF_HPD VSS)
+ %vd(REF_LND VSS) %vd(DVALID VSS)] logic_output
adout [dout7_bit dout6_bit dout5_bit dout4_bit dout3_bit dout2_bit dout1_bit dout0_bit]
+ [%vd(DOUT7 VSS) %vd(DOUT6 VSS) %vd(DOUT5 VSS) %vd(DOUT4 VSS)
+ %vd(DOUT3 VSS) %vd(DOUT2 VSS) %vd(DOUT1 VSS) %vd(DOUT0 VSS)] logic_output

* DAC select bridges
aref_hp [ref_hp7_bit ref_hp6_bit ref_hp5_bit ref_hp4_bit ref_hp3_bit ref_hp2_bit ref_hp1_bit ref_hp0_bit]
+ [%vd(REF_HP7 VSS) %vd(REF_HP6 VSS) %vd(REF_HP5 VSS) %vd(REF_HP4 VSS)
+ %vd(REF_HP3 VSS) %vd(REF_HP2 VSS) %vd(REF_HP1 VSS) %vd(REF_HP0 VSS)] logic_output
aref_hn [ref_hn7_bit ref_hn6_bit ref_hn5_bit ref_hn4_bit ref_hn3_bit ref_hn2_bit ref_hn1_bit ref_hn0_bit]
+ [%vd(REF_HN7 VSS) %vd(REF_HN6 VSS) %vd(REF_HN5 VSS) %vd(REF_HN4 VSS)
+ %vd(REF_HN3 VSS) %vd(REF_HN2 VSS) %vd(REF_HN1 VSS) %vd(REF_HN0 VSS)] logic_output
aref_lp [ref_lp7_bit ref_lp6_bit ref_lp5_bit ref_lp4_bit ref_lp3_bit ref_lp2_bit ref_lp1_bit ref_lp0_bit]
+ [%vd(REF_LP7 VSS) %vd(REF_LP6 VSS) %vd(REF_LP5 VSS) %vd(REF_LP4 VSS)
+ %vd(REF_LP3 VSS) %vd(REF_LP2 VSS) %vd(REF_LP1 VSS) %vd(REF_LP0 VSS)] logic_output
aref_ln [ref_ln7_bit ref_ln6_bit ref_ln5_bit ref_ln4_bit ref_ln3_bit ref_ln2_bit ref_ln1_bit ref_ln0_bit]
+ [%vd(REF_LN7 VSS) %vd(REF_LN6 VSS) %vd(REF_LN5 VSS) %vd(REF_LN4 VSS)
+ %vd(REF_LN3 VSS) %vd(REF_LN2 VSS) %vd(REF_LN1 VSS) %vd(REF_LN0 VSS)] logic_output

* Drive SAMPLE with buf_4, because it gates four samplers (about 50 fF with
* its wire), where buf_2 took 17 ns to rise at the slow corner
xsample_buffer sample_drive VSS VSS VDD VDD SAMPLE sky130_fd_sc_hd__buf_4

* Drive CLKC with buf_2, because its rising edge starts every evaluation,
* where buf_1 into the comparator's clock gates took 14 ns at the slow corner
xclkc_buffer clkc_drive VSS VSS VDD VDD CLKC sky130_fd_sc_hd__buf_2

* Drive FAST with buf_1, because it changes only at a frame boundary
xfast_buffer fast_drive VSS VSS VDD VDD FAST sky130_fd_sc_hd__buf_1

.ends sar_logic_ports
