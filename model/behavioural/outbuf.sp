* Behavioural output buffer from the CML-EF tap to CMOS
* Model only.
.subckt outbuf in_p in_n clk_out vcc vdd vss
bo out_d vss v = v(vdd)*0.5*(1+tanh((v(in_p)-v(in_n))/0.02))
ro out_d clk_out 50
.ends outbuf
