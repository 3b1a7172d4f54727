* Whole-circuit fixture

* Supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref_pin 500

* Source impedances
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k
rclk clk_src clk 100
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
