divider on the ring tap of the oscillator, free ring near 2.0 and 3.0 GHz
.param band=0
.param fine=0
.param modulus=20

* supplies, the code drivers on their own
vvcc vcc_a 0 {vcc}
vvdd_a vdd_a 0 {vdd}
vvdd_io vdd_io 0 {vdd}

* codes through the logic's output stage
.include $ROOT/bench/common/code_driver.inc
vb0 band0_src 0 {vdd*(floor(band/1)-2*floor(band/2))}
vb1 band1_src 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 band2_src 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 band3_src 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb4 band4_src 0 {vdd*(floor(band/16)-2*floor(band/32))}
vb5 band5_src 0 {vdd*(floor(band/32)-2*floor(band/64))}
vf0 fine0_src 0 {vdd*(floor(fine/1)-2*floor(fine/2))}
vf1 fine1_src 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
vf2 fine2_src 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
vf3 fine3_src 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
vf4 fine4_src 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
vf5 fine5_src 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
vf6 fine6_src 0 {vdd*(floor(fine/64)-2*floor(fine/128))}
vf7 fine7_src 0 {vdd*(floor(fine/128)-2*floor(fine/256))}
vf8 fine8_src 0 {vdd*(floor(fine/256)-2*floor(fine/512))}
vf9 fine9_src 0 {vdd*(floor(fine/512)-2*floor(fine/1024))}
xdb0 band0_src band0 code_driver
xdb1 band1_src band1 code_driver
xdb2 band2_src band2 code_driver
xdb3 band3_src band3 code_driver
xdb4 band4_src band4 code_driver
xdb5 band5_src band5 code_driver
xdf0 fine0_src fine0 code_driver
xdf1 fine1_src fine1 code_driver
xdf2 fine2_src fine2 code_driver
xdf3 fine3_src fine3 code_driver
xdf4 fine4_src fine4 code_driver
xdf5 fine5_src fine5 code_driver
xdf6 fine6_src fine6 code_driver
xdf7 fine7_src fine7 code_driver
xdf8 fine8_src fine8 code_driver
xdf9 fine9_src fine9 code_driver

* modulus less 16, held
vp0 p0_src 0 {vdd*(floor((modulus-16)/1)-2*floor((modulus-16)/2))}
vp1 p1_src 0 {vdd*(floor((modulus-16)/2)-2*floor((modulus-16)/4))}
vp2 p2_src 0 {vdd*(floor((modulus-16)/4)-2*floor((modulus-16)/8))}
vp3 p3_src 0 {vdd*(floor((modulus-16)/8)-2*floor((modulus-16)/16))}
xdp0 p0_src p0 code_driver
xdp1 p1_src p1 code_driver
xdp2 p2_src p2 code_driver
xdp3 p3_src p3 code_driver

* idle DTC and pulser outputs, so the mux passes rec
xdinj inj vdd_io vdd_io 0 sg13g2_inv_1
xdclk tdc_clk vdd_io vdd_io 0 sg13g2_inv_1
xdsel sel vdd_io vdd_io 0 sg13g2_inv_1

* ring, DAC and their neighbours with their wires, from the top cell
.include $ROOT/circuits/jorim.sp
xosc inj sel tdc_clk band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ p0 p1 p2 p3 tdc_q div_out clk_out vcc_a vdd_a 0 jorim_oscillator

* the logic's inputs and the output load
xlq tdc_q_b tdc_q vdd_io 0 sg13g2_inv_1
xld div_out_b div_out vdd_io 0 sg13g2_inv_1
cload clk_out 0 100f

* DAC bias hints for the operating point, as in the band bench
.nodeset v(xosc.xdac.nb)=0.727 v(xosc.xdac.pg)=1.30 v(xosc.xdac.pc)=1.40 v(xosc.xdac.d2)=1.45 v(xosc.xdac.d1)=0.727
+ v(xosc.xdac.ec)=0.70 v(xosc.xdac.vbn)=0.287 v(xosc.xdac.vfn)=0.11 v(xosc.xdac.pda)=1.44 v(xosc.xdac.pdb)=1.62
+ v(xosc.xdac.vba)=1.39 v(xosc.xdac.vbb)=1.36 v(xosc.xdac.vbt)=1.41 v(xosc.xdac.c2)=1.09 v(xosc.xdac.e2)=0.055
+ v(xosc.xdac.ed)=0.585 v(xosc.xdac.edt)=0.593 v(xosc.xdac.suma)=0.43 v(xosc.xdac.sumb)=0.46

* start-up kick
ikick 0 xosc.rec_p PULSE(0 0.3m 20p 20p 20p 50p 1)

.options method=trap rshunt=1e8
.option noopiter gminfactor=100
.save v(xosc.tap_p) v(xosc.tap_n) v(div_out)

.control
set filetype=binary

* Channels as band, fine code, modulus and target frequency in GHz. The codes put the ring
* near 2.07 and 3.01 GHz with the slow corner's models at -40 C, where the divider's
* first cell has the least headroom.
compose bands values 13 40
compose fines values 670 512
compose moduli values 20 30
compose targets values 2.07 3.01

* Below 0 C gmin stepping fails on a NaN in the HBT self-heating limiter, so cold
* runs go straight to source stepping, as in the band bench.
let celsius = $temp

* Each run gives the ring 2 ns to start, then time for four divider cycles: the first
* from the chain's power-up state, two checked, and one of slack. The loop's own values
* live in the const plot, which every plot falls back on; set in a run's plot, they
* would be hidden by the next run.
foreach channel 0 1
  setplot const
  let c = $channel
  let b = bands[c]
  let f = fines[c]
  let m = moduli[c]
  alterparam band = $&b
  alterparam fine = $&f
  alterparam modulus = $&m
  let tstop = 2e-9 + 4*m/(targets[c]*1e9)
  let tstop_ns = tstop*1e9
  let tmax = 1/(50*1.05*targets[c]*1e9)

  * A run that stops on a NaN in the HBT self-heating model is run again with rshunt
  * 10 % off, as in the band bench.
  let tries = 0
  let tend = 0
  while tries < 3
    reset
    if celsius < 0
      option gminsteps=0
    end
    if tries eq 1
      option rshunt=9e7
    end
    if tries eq 2
      option rshunt=1.1e8
    end
    tran 1p $&tstop 0 $&tmax
    set run = $curplot
    setplot const
    let tend = vecmax({$run}.time)
    let tries = tries + 1
    if tend > 0.999*tstop
      break
    end
  end
  option rshunt=1e8
  let supply = @vvdd_io[dc]
  setplot $run
  rusage traniter tranpoints trantime
  write divider_ring_{$channel}.raw v(xosc.tap_p) v(xosc.tap_n) v(div_out)
  let stop_ns = tend*1e9
  echo divider_channel $channel band $&b fine $&f modulus $&m vdd $&supply raw divider_ring_{$channel}.raw tries $&tries stop_ns $&stop_ns of $&tstop_ns
end
.endc
.end
