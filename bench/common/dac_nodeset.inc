* DAC bias hints for the operating point, for a deck whose tail DAC is xdac
.nodeset v(xdac.nb)=0.727 v(xdac.pg)=1.30 v(xdac.pc)=1.40 v(xdac.d2)=1.45 v(xdac.d1)=0.727
+ v(xdac.ec)=0.70 v(xdac.vbn)=0.287 v(xdac.vfn)=0.11 v(xdac.pda)=1.44 v(xdac.pdb)=1.62
+ v(xdac.vba)=1.39 v(xdac.vbb)=1.36 v(xdac.vbt)=1.41 v(xdac.c2)=1.09 v(xdac.e2)=0.055
+ v(xdac.ed)=0.585 v(xdac.edt)=0.593 v(xdac.suma)=0.43 v(xdac.sumb)=0.46
