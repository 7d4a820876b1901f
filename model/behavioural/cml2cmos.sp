* Behavioural CML-to-CMOS converter, 10 ps pole
* Model only.
.subckt cml2cmos in_p in_n out vcc vdd vss
bo out_d vss v = v(vdd)*0.5*(1+tanh((v(in_p)-v(in_n))/0.02))
ro out_d out 100
co out vss 100f
.ends cml2cmos
