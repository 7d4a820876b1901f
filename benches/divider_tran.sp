* divider transient: modulus per cycle, alternating p, VCE and LV stress, power
.param fin=3g tin={1/fin} tu={3g/fin}
Vfin fmark 0 {fin/1g}
* run length in ns, 0 for the full check
Vlen lmark 0 0

* supplies ramp from zero; the run starts with uic to avoid a hard operating point
* The input stage and the p register have their own sources, so vcc and vdd
* carry the divider alone.
Vvcc vcc 0 PWL(0 0 1n {vcc})
Vvdd vdd 0 PWL(0 0 1n {vdd})
Vvccs vccs 0 PWL(0 0 1n {vcc})
Vvddr vddr 0 PWL(0 0 1n {vdd})

* input clock: CML stage and emitter follower, as at the ring tap
Vsp sp 0 PULSE({vcc-1.05} {vcc-0.75} 0 30p 30p {tin/2-30p} {tin})
Vsn sn 0 PULSE({vcc-0.75} {vcc-1.05} 0 30p 30p {tin/2-30p} {tin})
Rsp sp bp 50
Rsn sn bn 50
Xq1 cn bp et 0 npn13G2 Nx=1
Xq2 cp bn et 0 npn13G2 Nx=1
Xtail et 0 0 rppd w=1u l=5.2u
Xlp vccs cp 0 rppd w=1u l=1.65u
Xln vccs cn 0 rppd w=1u l=1.65u
Xfp vccs cp in_p 0 npn13G2 Nx=1
Xfn vccs cn in_n 0 npn13G2 Nx=1
Xep in_p 0 0 rppd w=1u l=14u
Xen in_n 0 0 rppd w=1u l=14u

Xdiv in_p in_n p0 p1 p2 p3 div_out vcc vdd 0 divider

* p register clocked by div_out, as the modulus accumulator
* The flop toggles on every div_out rise and drives p0 to p2. p3 follows it
* first (16 and 31 in turn), then its complement once alt rises (23 and 24), so
* every bit flips right after every div_out rise.
Valt alt 0 PWL(0 0 {60n*tu} 0 {60.05n*tu} {vdd})
Xr p0 q_n div_out q_n vddr vddr 0 sg13g2_dfrbp_1
Xm3 p3 p0 q_n alt vddr 0 sg13g2_mux2_1
Rw1 p0 p1 1
Rw2 p0 p2 1

.option method=trap
.control
set noaskquit
define hi(a, b) a*(a ge b) + b*(a lt b)
define lo2(a, b) a*(a le b) + b*(a gt b)
let fin = @vfin[dc]*1e9
let tstop = 112e-9*3e9/fin
if @vlen[dc] gt 0
  let tstop = @vlen[dc]*1e-9
end
* A step near a fiftieth of the period lets the step control stall at an input
* crossing, so the step is held at 5 ps for 3 GHz.
let tmax = 0.75/fin/50
tran 2p $&tstop 0 $&tmax uic
rusage time

* div_out rises
let vh = vecmax(v(vdd))/2
let rises = vector(80)*0
let n = 0
let k = 1
while k <= 80
  let tt = -1
  meas tran tt when v(div_out)=$&vh rise=$&k
  if tt lt 0
    break
  end
  let rises[n] = tt
  let n = n + 1
  let k = k + 1
end

* count per cycle against 16 + p
* p is sampled in the middle of the cycle before the one it sets. The first
* two cycles start the chain from its power-up state and are not checked.
let bad = 0
let checked = 0
let k = 2
while k < n
  let mid = (rises[k-1] + rises[k-2])/2
  let count = floor((rises[k] - rises[k-1])*fin + 0.5)
  let expected = 16
  let weight = 1
  foreach bit p0 p1 p2 p3
    let pv = -1
    meas tran pv find v($bit) at=$&mid
    let expected = expected + weight*(pv gt vh)
    let weight = 2*weight
  end
  echo count_$&k = $&count
  echo expected_$&k = $&expected
  if k gt 2
    let checked = checked + 1
    let bad = bad + (count ne expected)
  end
  let k = k + 1
end
let modulus_ok = (bad eq 0)*(checked gt 8)
print checked bad modulus_ok

* device stress after the second div_out rise
* VCE minimum over conducting devices (VBE above 0.6 V), maximum over all; LV
* figure is the widest spread between the four terminals of any one device.
let tw = 10n
if n gt 1
  let tw = rises[1]
end
let w = time gt tw
let lo = -10*(1 - w)
let vcemax = -10
let vcemin = 10
let lvmax = -10
let vce = v(xdiv.xc1.l1_p) - v(xdiv.xc1.xp1.e)
let on = w*((v(xdiv.fo1_p) - v(xdiv.xc1.xp1.e)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc1.l1_p) - v(xdiv.xc1.xp1.e)
let on = w*((v(xdiv.xc1.s_p) - v(xdiv.xc1.xp1.e)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc1.l1_n) - v(xdiv.xc1.xp1.e)
let on = w*((v(xdiv.vref) - v(xdiv.xc1.xp1.e)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc1.l1_n) - v(xdiv.xc1.xp1.h)
let on = w*((v(xdiv.xc1.l1_p) - v(xdiv.xc1.xp1.h)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc1.l1_p) - v(xdiv.xc1.xp1.h)
let on = w*((v(xdiv.xc1.l1_n) - v(xdiv.xc1.xp1.h)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc1.xp1.e) - v(xdiv.xc1.xp1.t)
let on = w*((v(in_n) - v(xdiv.xc1.xp1.t)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc1.xp1.h) - v(xdiv.xc1.xp1.t)
let on = w*((v(in_p) - v(xdiv.xc1.xp1.t)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.fo1_n) - v(xdiv.xc1.xp2.e)
let on = w*((v(xdiv.xc1.l1_p) - v(xdiv.xc1.xp2.e)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.fo1_p) - v(xdiv.xc1.xp2.e)
let on = w*((v(xdiv.xc1.l1_n) - v(xdiv.xc1.xp2.e)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.fo1_n) - v(xdiv.xc1.xp2.h)
let on = w*((v(xdiv.fo1_p) - v(xdiv.xc1.xp2.h)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.fo1_p) - v(xdiv.xc1.xp2.h)
let on = w*((v(xdiv.fo1_n) - v(xdiv.xc1.xp2.h)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc1.xp2.e) - v(xdiv.xc1.xp2.t)
let on = w*((v(in_p) - v(xdiv.xc1.xp2.t)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc1.xp2.h) - v(xdiv.xc1.xp2.t)
let on = w*((v(in_n) - v(xdiv.xc1.xp2.t)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.mo1_p) - v(xdiv.xc1.xe1.e)
let on = w*((v(xdiv.mo2_n) - v(xdiv.xc1.xe1.e)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.mo1_p) - v(xdiv.xc1.xe1.e)
let on = w*((v(xdiv.fo1_n) - v(xdiv.xc1.xe1.e)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.mo1_n) - v(xdiv.xc1.xe1.e)
let on = w*((v(xdiv.vref) - v(xdiv.xc1.xe1.e)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.mo1_n) - v(xdiv.xc1.xe1.h)
let on = w*((v(xdiv.mo1_p) - v(xdiv.xc1.xe1.h)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.mo1_p) - v(xdiv.xc1.xe1.h)
let on = w*((v(xdiv.mo1_n) - v(xdiv.xc1.xe1.h)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc1.xe1.e) - v(xdiv.xc1.xe1.t)
let on = w*((v(in_n) - v(xdiv.xc1.xe1.t)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc1.xe1.h) - v(xdiv.xc1.xe1.t)
let on = w*((v(in_p) - v(xdiv.xc1.xe1.t)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc1.s_p) - v(xdiv.xc1.xe2.e)
let on = w*((v(xdiv.mo1_n) - v(xdiv.xc1.xe2.e)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc1.s_p) - v(xdiv.xc1.xe2.e)
let on = w*((v(xdiv.p0_n) - v(xdiv.xc1.xe2.e)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc1.s_n) - v(xdiv.xc1.xe2.e)
let on = w*((v(xdiv.vref) - v(xdiv.xc1.xe2.e)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc1.s_n) - v(xdiv.xc1.xe2.h)
let on = w*((v(xdiv.xc1.s_p) - v(xdiv.xc1.xe2.h)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc1.s_p) - v(xdiv.xc1.xe2.h)
let on = w*((v(xdiv.xc1.s_n) - v(xdiv.xc1.xe2.h)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc1.xe2.e) - v(xdiv.xc1.xe2.t)
let on = w*((v(in_p) - v(xdiv.xc1.xe2.t)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc1.xe2.h) - v(xdiv.xc1.xe2.t)
let on = w*((v(in_n) - v(xdiv.xc1.xe2.t)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(vcc) - v(xdiv.ck2_p)
let on = w*((v(xdiv.fo1_p) - v(xdiv.ck2_p)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(vcc) - v(xdiv.ck2_n)
let on = w*((v(xdiv.fo1_n) - v(xdiv.ck2_n)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc2.l1_p) - v(xdiv.xc2.xp1.e)
let on = w*((v(xdiv.fo2_p) - v(xdiv.xc2.xp1.e)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc2.l1_p) - v(xdiv.xc2.xp1.e)
let on = w*((v(xdiv.xc2.s_p) - v(xdiv.xc2.xp1.e)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc2.l1_n) - v(xdiv.xc2.xp1.e)
let on = w*((v(xdiv.vref) - v(xdiv.xc2.xp1.e)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc2.l1_n) - v(xdiv.xc2.xp1.h)
let on = w*((v(xdiv.xc2.l1_p) - v(xdiv.xc2.xp1.h)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc2.l1_p) - v(xdiv.xc2.xp1.h)
let on = w*((v(xdiv.xc2.l1_n) - v(xdiv.xc2.xp1.h)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc2.xp1.e) - v(xdiv.xc2.xp1.t)
let on = w*((v(xdiv.ck2_n) - v(xdiv.xc2.xp1.t)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc2.xp1.h) - v(xdiv.xc2.xp1.t)
let on = w*((v(xdiv.ck2_p) - v(xdiv.xc2.xp1.t)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.fo2_n) - v(xdiv.xc2.xp2.e)
let on = w*((v(xdiv.xc2.l1_p) - v(xdiv.xc2.xp2.e)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.fo2_p) - v(xdiv.xc2.xp2.e)
let on = w*((v(xdiv.xc2.l1_n) - v(xdiv.xc2.xp2.e)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.fo2_n) - v(xdiv.xc2.xp2.h)
let on = w*((v(xdiv.fo2_p) - v(xdiv.xc2.xp2.h)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.fo2_p) - v(xdiv.xc2.xp2.h)
let on = w*((v(xdiv.fo2_n) - v(xdiv.xc2.xp2.h)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc2.xp2.e) - v(xdiv.xc2.xp2.t)
let on = w*((v(xdiv.ck2_p) - v(xdiv.xc2.xp2.t)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc2.xp2.h) - v(xdiv.xc2.xp2.t)
let on = w*((v(xdiv.ck2_n) - v(xdiv.xc2.xp2.t)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.mo2_p) - v(xdiv.xc2.xe1.e)
let on = w*((v(xdiv.mr_n) - v(xdiv.xc2.xe1.e)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.mo2_p) - v(xdiv.xc2.xe1.e)
let on = w*((v(xdiv.fo2_n) - v(xdiv.xc2.xe1.e)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.mo2_n) - v(xdiv.xc2.xe1.e)
let on = w*((v(xdiv.vref) - v(xdiv.xc2.xe1.e)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.mo2_n) - v(xdiv.xc2.xe1.h)
let on = w*((v(xdiv.mo2_p) - v(xdiv.xc2.xe1.h)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.mo2_p) - v(xdiv.xc2.xe1.h)
let on = w*((v(xdiv.mo2_n) - v(xdiv.xc2.xe1.h)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc2.xe1.e) - v(xdiv.xc2.xe1.t)
let on = w*((v(xdiv.ck2_n) - v(xdiv.xc2.xe1.t)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc2.xe1.h) - v(xdiv.xc2.xe1.t)
let on = w*((v(xdiv.ck2_p) - v(xdiv.xc2.xe1.t)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc2.s_p) - v(xdiv.xc2.xe2.e)
let on = w*((v(xdiv.mo2_n) - v(xdiv.xc2.xe2.e)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc2.s_p) - v(xdiv.xc2.xe2.e)
let on = w*((v(xdiv.p1_n) - v(xdiv.xc2.xe2.e)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc2.s_n) - v(xdiv.xc2.xe2.e)
let on = w*((v(xdiv.vref) - v(xdiv.xc2.xe2.e)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc2.s_n) - v(xdiv.xc2.xe2.h)
let on = w*((v(xdiv.xc2.s_p) - v(xdiv.xc2.xe2.h)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc2.s_p) - v(xdiv.xc2.xe2.h)
let on = w*((v(xdiv.xc2.s_n) - v(xdiv.xc2.xe2.h)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc2.xe2.e) - v(xdiv.xc2.xe2.t)
let on = w*((v(xdiv.ck2_p) - v(xdiv.xc2.xe2.t)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(xdiv.xc2.xe2.h) - v(xdiv.xc2.xe2.t)
let on = w*((v(xdiv.ck2_n) - v(xdiv.xc2.xe2.t)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(vcc) - v(xdiv.xk2.sp)
let on = w*((v(xdiv.fo2_p) - v(xdiv.xk2.sp)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let vce = v(vcc) - v(xdiv.xk2.sn)
let on = w*((v(xdiv.fo2_n) - v(xdiv.xk2.sn)) gt 0.6)
let vcemax = hi(vcemax, vecmax(vce*w + lo))
let vcemin = lo2(vcemin, vecmin(vce*on + 10*(1 - on)))
let lvmax = hi(lvmax, vecmax((hi(hi(hi(0, v(xdiv.xk2.dm)), v(xdiv.xk2.gp)), v(xdiv.xk2.tn)) - lo2(lo2(lo2(0, v(xdiv.xk2.dm)), v(xdiv.xk2.gp)), v(xdiv.xk2.tn)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(hi(0, v(xdiv.xk2.gn)), v(xdiv.xk2.tn)), v(xdiv.xk2.x)) - lo2(lo2(lo2(0, v(xdiv.xk2.gn)), v(xdiv.xk2.tn)), v(xdiv.xk2.x)))*w))
let lvmax = hi(lvmax, vecmax((hi(v(vdd), v(xdiv.xk2.dm)) - lo2(v(vdd), v(xdiv.xk2.dm)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(v(vdd), v(xdiv.xk2.dm)), v(xdiv.xk2.x)) - lo2(lo2(v(vdd), v(xdiv.xk2.dm)), v(xdiv.xk2.x)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(0, v(xdiv.ck3b)), v(xdiv.xk2.x)) - lo2(lo2(0, v(xdiv.ck3b)), v(xdiv.xk2.x)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(v(vdd), v(xdiv.ck3b)), v(xdiv.xk2.x)) - lo2(lo2(v(vdd), v(xdiv.ck3b)), v(xdiv.xk2.x)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(0, v(xdiv.ck3)), v(xdiv.ck3b)) - lo2(lo2(0, v(xdiv.ck3)), v(xdiv.ck3b)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(v(vdd), v(xdiv.ck3)), v(xdiv.ck3b)) - lo2(lo2(v(vdd), v(xdiv.ck3)), v(xdiv.ck3b)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(v(vdd), v(xdiv.fo3b)), v(xdiv.xc3.xp1.u)) - lo2(lo2(v(vdd), v(xdiv.fo3b)), v(xdiv.xc3.xp1.u)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(v(vdd), v(xdiv.xc3.sb)), v(xdiv.xc3.xp1.u)) - lo2(lo2(v(vdd), v(xdiv.xc3.sb)), v(xdiv.xc3.xp1.u)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(hi(v(vdd), v(xdiv.ck3)), v(xdiv.xc3.x)), v(xdiv.xc3.xp1.u)) - lo2(lo2(lo2(v(vdd), v(xdiv.ck3)), v(xdiv.xc3.x)), v(xdiv.xc3.xp1.u)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(hi(0, v(xdiv.ck3b)), v(xdiv.xc3.x)), v(xdiv.xc3.xp1.v)) - lo2(lo2(lo2(0, v(xdiv.ck3b)), v(xdiv.xc3.x)), v(xdiv.xc3.xp1.v)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(hi(0, v(xdiv.fo3b)), v(xdiv.xc3.xp1.v)), v(xdiv.xc3.xp1.w)) - lo2(lo2(lo2(0, v(xdiv.fo3b)), v(xdiv.xc3.xp1.v)), v(xdiv.xc3.xp1.w)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(0, v(xdiv.xc3.sb)), v(xdiv.xc3.xp1.w)) - lo2(lo2(0, v(xdiv.xc3.sb)), v(xdiv.xc3.xp1.w)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(v(vdd), v(xdiv.xc3.x)), v(xdiv.xc3.xp2.u)) - lo2(lo2(v(vdd), v(xdiv.xc3.x)), v(xdiv.xc3.xp2.u)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(hi(v(vdd), v(xdiv.ck3b)), v(xdiv.fo3)), v(xdiv.xc3.xp2.u)) - lo2(lo2(lo2(v(vdd), v(xdiv.ck3b)), v(xdiv.fo3)), v(xdiv.xc3.xp2.u)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(hi(0, v(xdiv.ck3)), v(xdiv.fo3)), v(xdiv.xc3.xp2.v)) - lo2(lo2(lo2(0, v(xdiv.ck3)), v(xdiv.fo3)), v(xdiv.xc3.xp2.v)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(0, v(xdiv.xc3.x)), v(xdiv.xc3.xp2.v)) - lo2(lo2(0, v(xdiv.xc3.x)), v(xdiv.xc3.xp2.v)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(0, v(xdiv.fo3)), v(xdiv.fo3b)) - lo2(lo2(0, v(xdiv.fo3)), v(xdiv.fo3b)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(v(vdd), v(xdiv.fo3)), v(xdiv.fo3b)) - lo2(lo2(v(vdd), v(xdiv.fo3)), v(xdiv.fo3b)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(v(vdd), v(xdiv.mo4b)), v(xdiv.xc3.xe1.u)) - lo2(lo2(v(vdd), v(xdiv.mo4b)), v(xdiv.xc3.xe1.u)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(hi(v(vdd), v(xdiv.fo3b)), v(xdiv.xc3.xe1.u)), v(xdiv.xc3.xe1.w)) - lo2(lo2(lo2(v(vdd), v(xdiv.fo3b)), v(xdiv.xc3.xe1.u)), v(xdiv.xc3.xe1.w)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(hi(v(vdd), v(xdiv.ck3)), v(xdiv.mo3)), v(xdiv.xc3.xe1.w)) - lo2(lo2(lo2(v(vdd), v(xdiv.ck3)), v(xdiv.mo3)), v(xdiv.xc3.xe1.w)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(hi(0, v(xdiv.ck3b)), v(xdiv.mo3)), v(xdiv.xc3.xe1.v)) - lo2(lo2(lo2(0, v(xdiv.ck3b)), v(xdiv.mo3)), v(xdiv.xc3.xe1.v)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(0, v(xdiv.mo4b)), v(xdiv.xc3.xe1.v)) - lo2(lo2(0, v(xdiv.mo4b)), v(xdiv.xc3.xe1.v)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(0, v(xdiv.fo3b)), v(xdiv.xc3.xe1.v)) - lo2(lo2(0, v(xdiv.fo3b)), v(xdiv.xc3.xe1.v)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(v(p2), v(vdd)), v(xdiv.xc3.xe2.u)) - lo2(lo2(v(p2), v(vdd)), v(xdiv.xc3.xe2.u)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(v(vdd), v(xdiv.mo3)), v(xdiv.xc3.xe2.u)) - lo2(lo2(v(vdd), v(xdiv.mo3)), v(xdiv.xc3.xe2.u)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(hi(v(vdd), v(xdiv.ck3b)), v(xdiv.xc3.sb)), v(xdiv.xc3.xe2.u)) - lo2(lo2(lo2(v(vdd), v(xdiv.ck3b)), v(xdiv.xc3.sb)), v(xdiv.xc3.xe2.u)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(hi(0, v(xdiv.ck3)), v(xdiv.xc3.sb)), v(xdiv.xc3.xe2.v)) - lo2(lo2(lo2(0, v(xdiv.ck3)), v(xdiv.xc3.sb)), v(xdiv.xc3.xe2.v)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(hi(0, v(p2)), v(xdiv.xc3.xe2.v)), v(xdiv.xc3.xe2.w)) - lo2(lo2(lo2(0, v(p2)), v(xdiv.xc3.xe2.v)), v(xdiv.xc3.xe2.w)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(0, v(xdiv.mo3)), v(xdiv.xc3.xe2.w)) - lo2(lo2(0, v(xdiv.mo3)), v(xdiv.xc3.xe2.w)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(0, v(xdiv.ck4)), v(xdiv.fo3b)) - lo2(lo2(0, v(xdiv.ck4)), v(xdiv.fo3b)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(v(vdd), v(xdiv.ck4)), v(xdiv.fo3b)) - lo2(lo2(v(vdd), v(xdiv.ck4)), v(xdiv.fo3b)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(v(vdd), v(xdiv.xc4.s)), v(xdiv.xc4.xp1.u)) - lo2(lo2(v(vdd), v(xdiv.xc4.s)), v(xdiv.xc4.xp1.u)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(hi(v(vdd), v(xdiv.xc4.fo)), v(xdiv.xc4.xp1.u)), v(xdiv.xc4.xp1.w)) - lo2(lo2(lo2(v(vdd), v(xdiv.xc4.fo)), v(xdiv.xc4.xp1.u)), v(xdiv.xc4.xp1.w)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(hi(v(vdd), v(xdiv.ck4)), v(xdiv.xc4.x)), v(xdiv.xc4.xp1.w)) - lo2(lo2(lo2(v(vdd), v(xdiv.ck4)), v(xdiv.xc4.x)), v(xdiv.xc4.xp1.w)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(hi(0, v(xdiv.fo3b)), v(xdiv.xc4.x)), v(xdiv.xc4.xp1.v)) - lo2(lo2(lo2(0, v(xdiv.fo3b)), v(xdiv.xc4.x)), v(xdiv.xc4.xp1.v)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(0, v(xdiv.xc4.s)), v(xdiv.xc4.xp1.v)) - lo2(lo2(0, v(xdiv.xc4.s)), v(xdiv.xc4.xp1.v)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(0, v(xdiv.xc4.fo)), v(xdiv.xc4.xp1.v)) - lo2(lo2(0, v(xdiv.xc4.fo)), v(xdiv.xc4.xp1.v)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(v(vdd), v(xdiv.xc4.x)), v(xdiv.xc4.xp2.u)) - lo2(lo2(v(vdd), v(xdiv.xc4.x)), v(xdiv.xc4.xp2.u)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(hi(v(vdd), v(xdiv.fo3b)), v(xdiv.xc4.fob)), v(xdiv.xc4.xp2.u)) - lo2(lo2(lo2(v(vdd), v(xdiv.fo3b)), v(xdiv.xc4.fob)), v(xdiv.xc4.xp2.u)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(hi(0, v(xdiv.ck4)), v(xdiv.xc4.fob)), v(xdiv.xc4.xp2.v)) - lo2(lo2(lo2(0, v(xdiv.ck4)), v(xdiv.xc4.fob)), v(xdiv.xc4.xp2.v)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(0, v(xdiv.xc4.x)), v(xdiv.xc4.xp2.v)) - lo2(lo2(0, v(xdiv.xc4.x)), v(xdiv.xc4.xp2.v)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(0, v(xdiv.xc4.fo)), v(xdiv.xc4.fob)) - lo2(lo2(0, v(xdiv.xc4.fo)), v(xdiv.xc4.fob)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(v(vdd), v(xdiv.xc4.fo)), v(xdiv.xc4.fob)) - lo2(lo2(v(vdd), v(xdiv.xc4.fo)), v(xdiv.xc4.fob)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(v(vdd), v(xdiv.xc4.fo)), v(xdiv.xc4.xe1.u)) - lo2(lo2(v(vdd), v(xdiv.xc4.fo)), v(xdiv.xc4.xe1.u)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(hi(v(vdd), v(xdiv.ck4)), v(xdiv.mo4b)), v(xdiv.xc4.xe1.u)) - lo2(lo2(lo2(v(vdd), v(xdiv.ck4)), v(xdiv.mo4b)), v(xdiv.xc4.xe1.u)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(hi(0, v(xdiv.fo3b)), v(xdiv.mo4b)), v(xdiv.xc4.xe1.v)) - lo2(lo2(lo2(0, v(xdiv.fo3b)), v(xdiv.mo4b)), v(xdiv.xc4.xe1.v)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(0, v(xdiv.xc4.fo)), v(xdiv.xc4.xe1.v)) - lo2(lo2(0, v(xdiv.xc4.fo)), v(xdiv.xc4.xe1.v)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(0, v(p3)), v(xdiv.xc4.pb)) - lo2(lo2(0, v(p3)), v(xdiv.xc4.pb)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(v(p3), v(vdd)), v(xdiv.xc4.pb)) - lo2(lo2(v(p3), v(vdd)), v(xdiv.xc4.pb)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(v(vdd), v(xdiv.mo4b)), v(xdiv.xc4.xe2.u)) - lo2(lo2(v(vdd), v(xdiv.mo4b)), v(xdiv.xc4.xe2.u)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(hi(v(vdd), v(xdiv.xc4.pb)), v(xdiv.xc4.xe2.u)), v(xdiv.xc4.xe2.w)) - lo2(lo2(lo2(v(vdd), v(xdiv.xc4.pb)), v(xdiv.xc4.xe2.u)), v(xdiv.xc4.xe2.w)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(hi(v(vdd), v(xdiv.fo3b)), v(xdiv.xc4.s)), v(xdiv.xc4.xe2.w)) - lo2(lo2(lo2(v(vdd), v(xdiv.fo3b)), v(xdiv.xc4.s)), v(xdiv.xc4.xe2.w)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(hi(0, v(xdiv.ck4)), v(xdiv.xc4.s)), v(xdiv.xc4.xe2.v)) - lo2(lo2(lo2(0, v(xdiv.ck4)), v(xdiv.xc4.s)), v(xdiv.xc4.xe2.v)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(0, v(xdiv.mo4b)), v(xdiv.xc4.xe2.v)) - lo2(lo2(0, v(xdiv.mo4b)), v(xdiv.xc4.xe2.v)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(0, v(xdiv.xc4.pb)), v(xdiv.xc4.xe2.v)) - lo2(lo2(0, v(xdiv.xc4.pb)), v(xdiv.xc4.xe2.v)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(0, v(div_out)), v(xdiv.mo3)) - lo2(lo2(0, v(div_out)), v(xdiv.mo3)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(v(div_out), v(vdd)), v(xdiv.mo3)) - lo2(lo2(v(div_out), v(vdd)), v(xdiv.mo3)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(0, v(div_out)), v(xdiv.mo3s)) - lo2(lo2(0, v(div_out)), v(xdiv.mo3s)))*w))
let lvmax = hi(lvmax, vecmax((hi(hi(v(div_out), v(vdd)), v(xdiv.mo3s)) - lo2(lo2(v(div_out), v(vdd)), v(xdiv.mo3s)))*w))
print vcemax vcemin lvmax

* power over the checked cycles
let ta = tw
let tb = tstop
if n gt 3
  let tb = rises[n-1]
end
meas tran icc avg i(vvcc) from=$&ta to=$&tb
meas tran idd avg i(vvdd) from=$&ta to=$&tb
let pcc_mw = -icc*vecmax(v(vcc))*1e3
let pdd_mw = -idd*vecmax(v(vdd))*1e3
print pcc_mw pdd_mw
.endc
.end
