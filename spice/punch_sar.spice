* punch-sar top level

.subckt punch_sar VINP VINN VREF CLK MODE EN RST_N
+ DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID VDDA VDDD VSS

* Analog core on VDDA
xcore VINP VINN VREF sample clkc fast
+ ref_hp7 ref_hp6 ref_hp5 ref_hp4 ref_hp3 ref_hp2 ref_hp1 ref_hp0
+ ref_hn7 ref_hn6 ref_hn5 ref_hn4 ref_hn3 ref_hn2 ref_hn1 ref_hn0
+ ref_lp7 ref_lp6 ref_lp5 ref_lp4 ref_lp3 ref_lp2 ref_lp1 ref_lp0
+ ref_ln7 ref_ln6 ref_ln5 ref_ln4 ref_ln3 ref_ln2 ref_ln1 ref_ln0
+ ref_hpd ref_lnd q valid VDDA VSS sar_core

* SAR logic on VDDD
xlogic CLK RST_N EN MODE q sample clkc fast
+ ref_hp7 ref_hp6 ref_hp5 ref_hp4 ref_hp3 ref_hp2 ref_hp1 ref_hp0
+ ref_hn7 ref_hn6 ref_hn5 ref_hn4 ref_hn3 ref_hn2 ref_hn1 ref_hn0
+ ref_lp7 ref_lp6 ref_lp5 ref_lp4 ref_lp3 ref_lp2 ref_lp1 ref_lp0
+ ref_ln7 ref_ln6 ref_ln5 ref_ln4 ref_ln3 ref_ln2 ref_ln1 ref_ln0
+ ref_hpd ref_lnd DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID VDDD VSS sar_logic_ports
.ends punch_sar
