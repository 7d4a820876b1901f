* divider operating point for device stress, read by opcheck.py
* Static inputs with every p bit high, so every shifter conducts. Held CMOS
* nodes float in DC, so rshunt ties each node to ground through 100 Mohm.
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}
Vp in_p 0 {vcc-0.75}
Vn in_n 0 {vcc-1.05}
Rp0 p0 vdd 1k
Rp1 p1 vdd 1k
Rp2 p2 vdd 1k
Rp3 p3 vdd 1k
Xdiv in_p in_n p0 p1 p2 p3 div_out vcc vdd 0 divider

.control
set noaskquit
option rshunt=1e8
op
listing e
print all
.endc
.end
