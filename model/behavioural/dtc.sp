* Behavioural DTC: ramp from the reference edge, compared with the coded delay
* Model only. D = tped + tcoarse*k + tcoarse/64*f in ns, pads add tpad, trim adds ttrim.
.subckt dtc ref k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 f0 f1 f2 f3 f4 f5 f6 s trim ref_dtc inj tdc_clk vdd vss
+ tped=0.1 tcoarse=0.03 tpad=0.06 ttrim=0.01

* ramp of 1 V/ns while ref is high, fast reset while it is low
bramp vss ramp i = 1m*0.5*(1+tanh((v(ref)-0.5*v(vdd))/0.03))
+ - 50m*v(ramp)*0.5*(1-tanh((v(ref)-0.5*v(vdd))/0.03))
cramp ramp vss 1p
rleak ramp vss 100meg

* coded delay, ns
bdelay delay vss v = {tped} + {tcoarse}*(
+   u(v(k1)-0.5*v(vdd)) + 2*u(v(k2)-0.5*v(vdd)) + 3*u(v(k3)-0.5*v(vdd))
+ + 4*u(v(k4)-0.5*v(vdd)) + 5*u(v(k5)-0.5*v(vdd)) + 6*u(v(k6)-0.5*v(vdd))
+ + 7*u(v(k7)-0.5*v(vdd)) + 8*u(v(k8)-0.5*v(vdd)) + 9*u(v(k9)-0.5*v(vdd))
+ + 10*u(v(k10)-0.5*v(vdd)) + 11*u(v(k11)-0.5*v(vdd)))
+ + {tcoarse/64}*(
+   u(v(f0)-0.5*v(vdd)) + 2*u(v(f1)-0.5*v(vdd)) + 4*u(v(f2)-0.5*v(vdd))
+ + 8*u(v(f3)-0.5*v(vdd)) + 16*u(v(f4)-0.5*v(vdd)) + 32*u(v(f5)-0.5*v(vdd))
+ + 64*u(v(f6)-0.5*v(vdd)))

* no tap selected: no edge
bany any vss v = u(v(k0)+v(k1)+v(k2)+v(k3)+v(k4)+v(k5)+v(k6)+v(k7)+v(k8)+v(k9)+v(k10)+v(k11)-0.5*v(vdd))

* ref_dtc ahead of the pads, inj after pad and reverser, tdc_clk after pad and trim
bline line vss v = v(any)*0.5*(1+tanh((v(ramp)-v(delay))/0.008))
bpad pad vss v = v(any)*0.5*(1+tanh((v(ramp)-v(delay)-{tpad})/0.008))
bclk clk vss v = v(any)*0.5*(1+tanh((v(ramp)-v(delay)-{tpad}-{ttrim}*u(v(trim)-0.5*v(vdd)))/0.008))
bpol pol vss v = 0.5*(1+tanh((v(s)-0.5*v(vdd))/0.05))
brefdtc ref_dtc_d vss v = v(vdd)*v(line)
binj inj_d vss v = v(vdd)*(v(pol) + v(pad) - 2*v(pol)*v(pad))
btdc tdc_clk_d vss v = v(vdd)*v(clk)
ro1 ref_dtc_d ref_dtc 100
ro2 inj_d inj 100
ro3 tdc_clk_d tdc_clk 100
.ends dtc
