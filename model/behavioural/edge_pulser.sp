* Behavioural edge pulser: select window from the un-reversed DTC edge
* Model only. The window opens topen after ref_dtc rises and closes tclose after it, in ns.
.subckt edge_pulser ref_dtc en sel vdd vss
+ topen=0.01 tclose=0.16
bramp vss ramp i = 1m*0.5*(1+tanh((v(ref_dtc)-0.5*v(vdd))/0.03))
+ - 50m*v(ramp)*0.5*(1-tanh((v(ref_dtc)-0.5*v(vdd))/0.03))
cramp ramp vss 1p
rleak ramp vss 100meg
* gated by ref_dtc so that the ramp's reset can't open a window
bsel sel_d vss v = v(vdd)*0.5*(1+tanh((v(en)-0.5*v(vdd))/0.05))
+ * 0.5*(1+tanh((v(ref_dtc)-0.5*v(vdd))/0.03))
+ * 0.5*(1+tanh((v(ramp)-{topen})/0.005)) * 0.5*(1-tanh((v(ramp)-{tclose})/0.005))
ro sel_d sel 100
.ends edge_pulser
