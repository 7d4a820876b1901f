* npn13G2 gain ic/ib against VCE at one emitter current, DC
.param ie_ua=100
.param nx=1
.param vce_low=0.29

* device under test
* The emitter current is held and the collector swept, so the base-collector junction's
* share of the base current is all that moves the gain as VCE falls.
vb b 0 1.5
vc c 0 1.5
ie e 0 {ie_ua*1e-6}
xq c b e 0 npn13G2 Nx={nx}

.csparam vce_low={vce_low}

.control
dc vc 0.9 2.4 0.005
let vce = v(c) - v(e)
let gain = i(vc)/i(vb)
meas dc gain_low find gain when vce=$&vce_low
meas dc gain_active find gain when vce=0.8
let vbc = v(b) - v(c)
meas dc vbc_low find vbc when vce=$&vce_low
let gain_ratio = gain_low/gain_active
print gain_low gain_active gain_ratio vbc_low
.endc
.end
