* Behavioural CMOS-to-CML converter, 300 mV swing below vcc, 10 ps pole
* Model only.
.subckt cmos2cml in out_p out_n vcc vdd vss
bh h vss v = 0.5*(1+tanh((v(in)-0.5*v(vdd))/0.05))
bp out_pd vss v = v(vcc) - 0.3*(1-v(h))
bn out_nd vss v = v(vcc) - 0.3*v(h)
rp out_pd out_p 100
rn out_nd out_n 100
cp out_p vss 100f
cn out_n vss 100f
.ends cmos2cml
