* Behavioural sampling TDC: master tracks sign(d) while clk is low, slave copies it while clk is high
* Model only. q is 1 when d_p was above d_n at the rising clk crossing.
.subckt tdc clk_p clk_n d_p d_n q clk_cmos vcc vdd vss
bck ck vss v = 0.5*(1+tanh((v(clk_p)-v(clk_n))/0.005))
bm vss m i = 1m*(1-v(ck))*(tanh((v(d_p)-v(d_n))/0.002) - v(m))
cm m vss 2f
bsl vss sl i = 1m*v(ck)*(v(m) - v(sl))
csl sl vss 2f
rsl sl vss 1g
rm m vss 1g
bq q_d vss v = v(vdd)*0.5*(1+tanh(5*v(sl)))
rq q_d q 1k
rck clk_cmos vss 1meg
cq q vss 50f
.ends tdc
