* punch-sar analog core

.subckt sar_core VINP VINN VREF SAMPLE CLKC FAST
+ REF_HP7 REF_HP6 REF_HP5 REF_HP4 REF_HP3 REF_HP2 REF_HP1 REF_HP0
+ REF_HN7 REF_HN6 REF_HN5 REF_HN4 REF_HN3 REF_HN2 REF_HN1 REF_HN0
+ REF_LP7 REF_LP6 REF_LP5 REF_LP4 REF_LP3 REF_LP2 REF_LP1 REF_LP0
+ REF_LN7 REF_LN6 REF_LN5 REF_LN4 REF_LN3 REF_LN2 REF_LN1 REF_LN0
+ REF_HPD REF_LND Q VALID VDD VSS

* Samplers, narrow to limit hold leakage below ground and charge injection
xsample_hp VINP top_hp SAMPLE VDD VSS sar_sample w=1.5
xsample_lp VINP top_lp SAMPLE VDD VSS sar_sample w=1.5
xsample_hn VINN top_hn SAMPLE VDD VSS sar_sample w=1.5
xsample_ln VINN top_ln SAMPLE VDD VSS sar_sample w=1.5

* DAC copies, the high N dummy held at VSS and the low P dummy at VREF
xdac_hp top_hp b_hp7 b_hp6 b_hp5 b_hp4 b_hp3 b_hp2 b_hp1 b_hp0 b_hpd sar_cdac
xdac_hn top_hn b_hn7 b_hn6 b_hn5 b_hn4 b_hn3 b_hn2 b_hn1 b_hn0 VSS sar_cdac
xdac_lp top_lp b_lp7 b_lp6 b_lp5 b_lp4 b_lp3 b_lp2 b_lp1 b_lp0 VREF sar_cdac
xdac_ln top_ln b_ln7 b_ln6 b_ln5 b_ln4 b_ln3 b_ln2 b_ln1 b_ln0 b_lnd sar_cdac

* High P switches, widths scaled with C_k(1 - C_k/C_T) from bit 7
xsw_hp7 b_hp7 REF_HP7 VREF VDD VSS sar_dac_switch wn=0.6 wtn=4 wtp=20
xsw_hp6 b_hp6 REF_HP6 VREF VDD VSS sar_dac_switch wn=0.45 wtn=3 wtp=15
xsw_hp5 b_hp5 REF_HP5 VREF VDD VSS sar_dac_switch wn=0.42 wtn=1.75 wtp=8.75
xsw_hp4 b_hp4 REF_HP4 VREF VDD VSS sar_dac_switch wn=0.42 wtn=0.94 wtp=4.69
xsw_hp3 b_hp3 REF_HP3 VREF VDD VSS sar_dac_switch wn=0.42 wtn=0.48 wtp=2.42
xsw_hp2 b_hp2 REF_HP2 VREF VDD VSS sar_dac_switch wn=0.42 wtn=0.42 wtp=1.23
xsw_hp1 b_hp1 REF_HP1 VREF VDD VSS sar_dac_switch wn=0.42 wtn=0.42 wtp=0.62
xsw_hp0 b_hp0 REF_HP0 VREF VDD VSS sar_dac_switch wn=0.42 wtn=0.42 wtp=0.42
xsw_hpd b_hpd REF_HPD VREF VDD VSS sar_dac_switch wn=0.42 wtn=0.42 wtp=0.42

* High N switches
xsw_hn7 b_hn7 REF_HN7 VREF VDD VSS sar_dac_switch wn=0.6 wtn=4 wtp=20
xsw_hn6 b_hn6 REF_HN6 VREF VDD VSS sar_dac_switch wn=0.45 wtn=3 wtp=15
xsw_hn5 b_hn5 REF_HN5 VREF VDD VSS sar_dac_switch wn=0.42 wtn=1.75 wtp=8.75
xsw_hn4 b_hn4 REF_HN4 VREF VDD VSS sar_dac_switch wn=0.42 wtn=0.94 wtp=4.69
xsw_hn3 b_hn3 REF_HN3 VREF VDD VSS sar_dac_switch wn=0.42 wtn=0.48 wtp=2.42
xsw_hn2 b_hn2 REF_HN2 VREF VDD VSS sar_dac_switch wn=0.42 wtn=0.42 wtp=1.23
xsw_hn1 b_hn1 REF_HN1 VREF VDD VSS sar_dac_switch wn=0.42 wtn=0.42 wtp=0.62
xsw_hn0 b_hn0 REF_HN0 VREF VDD VSS sar_dac_switch wn=0.42 wtn=0.42 wtp=0.42

* Low P switches
xsw_lp7 b_lp7 REF_LP7 VREF VDD VSS sar_dac_switch wn=0.6 wtn=4 wtp=20
xsw_lp6 b_lp6 REF_LP6 VREF VDD VSS sar_dac_switch wn=0.45 wtn=3 wtp=15
xsw_lp5 b_lp5 REF_LP5 VREF VDD VSS sar_dac_switch wn=0.42 wtn=1.75 wtp=8.75
xsw_lp4 b_lp4 REF_LP4 VREF VDD VSS sar_dac_switch wn=0.42 wtn=0.94 wtp=4.69
xsw_lp3 b_lp3 REF_LP3 VREF VDD VSS sar_dac_switch wn=0.42 wtn=0.48 wtp=2.42
xsw_lp2 b_lp2 REF_LP2 VREF VDD VSS sar_dac_switch wn=0.42 wtn=0.42 wtp=1.23
xsw_lp1 b_lp1 REF_LP1 VREF VDD VSS sar_dac_switch wn=0.42 wtn=0.42 wtp=0.62
xsw_lp0 b_lp0 REF_LP0 VREF VDD VSS sar_dac_switch wn=0.42 wtn=0.42 wtp=0.42

* Low N switches
xsw_ln7 b_ln7 REF_LN7 VREF VDD VSS sar_dac_switch wn=0.6 wtn=4 wtp=20
xsw_ln6 b_ln6 REF_LN6 VREF VDD VSS sar_dac_switch wn=0.45 wtn=3 wtp=15
xsw_ln5 b_ln5 REF_LN5 VREF VDD VSS sar_dac_switch wn=0.42 wtn=1.75 wtp=8.75
xsw_ln4 b_ln4 REF_LN4 VREF VDD VSS sar_dac_switch wn=0.42 wtn=0.94 wtp=4.69
xsw_ln3 b_ln3 REF_LN3 VREF VDD VSS sar_dac_switch wn=0.42 wtn=0.48 wtp=2.42
xsw_ln2 b_ln2 REF_LN2 VREF VDD VSS sar_dac_switch wn=0.42 wtn=0.42 wtp=1.23
xsw_ln1 b_ln1 REF_LN1 VREF VDD VSS sar_dac_switch wn=0.42 wtn=0.42 wtp=0.62
xsw_ln0 b_ln0 REF_LN0 VREF VDD VSS sar_dac_switch wn=0.42 wtn=0.42 wtp=0.42
xsw_lnd b_lnd REF_LND VREF VDD VSS sar_dac_switch wn=0.42 wtn=0.42 wtp=0.42

* Comparator with its stages' wells forward-biased
xcomparator top_hp top_hn top_lp top_ln CLKC FAST Q VALID VDD VSS pwell_bias nwell_bias sar_comparator
xwell_bias pwell_bias nwell_bias VDD VSS sar_well_bias

* Parasitic bipolars of the biased wells
xwells pwell_bias nwell_bias VDD VSS sar_well_parasitics

* Estimated wire load, routes from the logic and the reference spine
cw_sample SAMPLE VSS 10f
cw_clkc CLKC VSS 5f
cw_fast FAST VSS 5f
cw_q Q VSS 5f
cw_vref VREF VSS 40f
cw_hp7 REF_HP7 VSS 4f
cw_hp6 REF_HP6 VSS 4f
cw_hp5 REF_HP5 VSS 4f
cw_hp4 REF_HP4 VSS 4f
cw_hp3 REF_HP3 VSS 4f
cw_hp2 REF_HP2 VSS 4f
cw_hp1 REF_HP1 VSS 4f
cw_hp0 REF_HP0 VSS 4f
cw_hn7 REF_HN7 VSS 4f
cw_hn6 REF_HN6 VSS 4f
cw_hn5 REF_HN5 VSS 4f
cw_hn4 REF_HN4 VSS 4f
cw_hn3 REF_HN3 VSS 4f
cw_hn2 REF_HN2 VSS 4f
cw_hn1 REF_HN1 VSS 4f
cw_hn0 REF_HN0 VSS 4f
cw_lp7 REF_LP7 VSS 4f
cw_lp6 REF_LP6 VSS 4f
cw_lp5 REF_LP5 VSS 4f
cw_lp4 REF_LP4 VSS 4f
cw_lp3 REF_LP3 VSS 4f
cw_lp2 REF_LP2 VSS 4f
cw_lp1 REF_LP1 VSS 4f
cw_lp0 REF_LP0 VSS 4f
cw_ln7 REF_LN7 VSS 4f
cw_ln6 REF_LN6 VSS 4f
cw_ln5 REF_LN5 VSS 4f
cw_ln4 REF_LN4 VSS 4f
cw_ln3 REF_LN3 VSS 4f
cw_ln2 REF_LN2 VSS 4f
cw_ln1 REF_LN1 VSS 4f
cw_ln0 REF_LN0 VSS 4f
cw_hpd REF_HPD VSS 4f
cw_lnd REF_LND VSS 4f
.ends sar_core
