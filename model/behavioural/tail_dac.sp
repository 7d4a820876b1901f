* Behavioural tail DAC: i = iunit * (1 + kband*band + kfine*fine)
* Model only. The whole current is drawn from tail0; the other tail and hold ports are left open.
.subckt tail_dac band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ tail0 tail1 tail2 tail3 hold0 hold1 hold2 hold3 tail4 vcc vdd vss
+ iunit=1.6m kband=0.015 kfine=3.6621e-5
bdac tail0 vss i = {iunit}*(1 + {kband}*(
+   u(v(band0)-0.5*v(vdd)) + 2*u(v(band1)-0.5*v(vdd)) + 4*u(v(band2)-0.5*v(vdd))
+ + 8*u(v(band3)-0.5*v(vdd)) + 16*u(v(band4)-0.5*v(vdd)) + 32*u(v(band5)-0.5*v(vdd)))
+ + {kfine}*(
+   u(v(fine0)-0.5*v(vdd)) + 2*u(v(fine1)-0.5*v(vdd)) + 4*u(v(fine2)-0.5*v(vdd))
+ + 8*u(v(fine3)-0.5*v(vdd)) + 16*u(v(fine4)-0.5*v(vdd)) + 32*u(v(fine5)-0.5*v(vdd))
+ + 64*u(v(fine6)-0.5*v(vdd)) + 128*u(v(fine7)-0.5*v(vdd)) + 256*u(v(fine8)-0.5*v(vdd))
+ + 512*u(v(fine9)-0.5*v(vdd))))
.ends tail_dac
