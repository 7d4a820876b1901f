* Behavioural ring: five stages whose speed follows the tail current, mux in front
* Model only. Frequency follows the current drawn at tail0, f = fring_a * i(tail0) / 1 mA.
.subckt ring inj_p inj_n sel_p sel_n rec_p rec_n tap_p tap_n tail0 tail1 tail2 tail3
+ hold0 hold1 hold2 hold3 tail4 vcc vss
+ fring_a=1e9

* tail current sense
vtail vcc tail0 0
rt1 vcc tail1 1meg
rt2 vcc tail2 1meg
rt3 vcc tail3 1meg
rt4 vcc tail4 1meg
rh0 vcc hold0 1meg
rh1 vcc hold1 1meg
rh2 vcc hold2 1meg
rh3 vcc hold3 1meg

* stage rate: 1/tau in units of 1/ns, scaled by tail current in mA
.param kstage={fring_a*7.7567e-12}
bmux 0 x0 i = {kstage}*max(i(vtail)*1e3, 0.05)*(
+   0.5*(1+tanh((v(sel_p)-v(sel_n))/0.03))*tanh((v(inj_p)-v(inj_n))/0.05)
+ + 0.5*(1-tanh((v(sel_p)-v(sel_n))/0.03))*tanh(2.5*v(x4))
+ - v(x0))
b1 0 x1 i = {kstage}*max(i(vtail)*1e3, 0.05)*(tanh(2.5*v(x0)) - v(x1))
b2 0 x2 i = {kstage}*max(i(vtail)*1e3, 0.05)*(tanh(2.5*v(x1)) - v(x2))
b3 0 x3 i = {kstage}*max(i(vtail)*1e3, 0.05)*(tanh(2.5*v(x2)) - v(x3))
b4 0 x4 i = {kstage}*max(i(vtail)*1e3, 0.05)*(-tanh(2.5*v(x3)) - v(x4))
c0 x0 0 1p
c1 x1 0 1p
c2 x2 0 1p
c3 x3 0 1p
c4 x4 0 1p

* start-up kick
ikick 0 x0 PULSE(0 5m 0.1n 10p 10p 50p 1)

* CML outputs, high level at vcc, 300 mV swing; tap moved down one VBE
brp rec_p 0 v = v(vcc) - 0.15*(1 - v(x4))
brn rec_n 0 v = v(vcc) - 0.15*(1 + v(x4))
btp tap_p 0 v = v(vcc) - 0.85 - 0.15*(1 - v(x2))
btn tap_n 0 v = v(vcc) - 0.85 - 0.15*(1 + v(x2))
.ends ring
