* divider transient at 3 and 2 GHz: modulus per cycle, alternating p, VCE and LV stress, power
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

* one run for each input frequency in Hz
* The run settings are kept in the const plot, which every plot falls back on. Set
* in the plot of the run before, they would be hidden after the next tran, and the
* first run's values read in their place.
foreach frequency 3e9 2e9
  alterparam fin = $frequency
  reset
  setplot const
  let fin = @vfin[dc]*1e9
  echo fin_hz = $&fin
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
  * The lines of each device are generated from the divider's listing by make
  * divider-stress, since the deck's own loops cannot take a device's nodes.
  let tw = 10n
  if n gt 1
    let tw = rises[1]
  end
  let w = time gt tw
  let lo = -10*(1 - w)
  let vcemax = -10
  let vcemin = 10
  let lvmax = -10
  .include divider_stress.inc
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
end
.endc
.end
