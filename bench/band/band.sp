ring and tail DAC on their loop loads, both fine ends of the lowest and highest bands
.param band=0
.param fine=0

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

* divider modulus 24, held
vp0 p0_src 0 0
vp1 p1_src 0 0
vp2 p2_src 0 0
vp3 p3_src 0 {vdd}
xdp0 p0_src p0 code_driver
xdp1 p1_src p1 code_driver
xdp2 p2_src p2 code_driver
xdp3 p3_src p3 code_driver

* idle DTC and pulser outputs
* Kit inverters hold inj, tdc_clk and sel low, as the DTC and the pulser leave
* them with the reference low and injection off, so the mux passes rec.
xdinj inj vdd_io vdd_io 0 sg13g2_inv_1
xdclk tdc_clk vdd_io vdd_io 0 sg13g2_inv_1
xdsel sel vdd_io vdd_io 0 sg13g2_inv_1

* ring, DAC and their neighbours with their wires, from the top cell
.include $ROOT/circuits/jorim.sp
xosc inj sel tdc_clk band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ p0 p1 p2 p3 tdc_q div_out clk_out vcc_a vdd_a 0 jorim_oscillator
* the loop deck's stand-in for the output load
cload clk_out 0 100f

* DAC bias hints for the operating point
.nodeset v(xosc.xdac.nb)=0.727 v(xosc.xdac.pg)=1.30 v(xosc.xdac.pc)=1.40 v(xosc.xdac.d2)=1.45 v(xosc.xdac.d1)=0.727
+ v(xosc.xdac.ec)=0.70 v(xosc.xdac.vbn)=0.287 v(xosc.xdac.vfn)=0.11 v(xosc.xdac.pda)=1.44 v(xosc.xdac.pdb)=1.62
+ v(xosc.xdac.vba)=1.39 v(xosc.xdac.vbb)=1.36 v(xosc.xdac.vbt)=1.41 v(xosc.xdac.c2)=1.09 v(xosc.xdac.e2)=0.055
+ v(xosc.xdac.ed)=0.585 v(xosc.xdac.edt)=0.593 v(xosc.xdac.suma)=0.43 v(xosc.xdac.sumb)=0.46

* start-up kick
ikick 0 xosc.rec_p PULSE(0 0.3m 20p 20p 20p 50p 1)

* Gmin stepping alone, in steps of 100, finds the operating point in about 900
* iterations where the default needs 1300. rshunt is the loop deck's, without which
* no operating point is found at all.
.options method=trap rshunt=1e8
.option noopiter gminfactor=100
.save v(xosc.rec_p) v(xosc.rec_n)

.control
* Bands run in the order listed, each at fine 0 and 1023. make band runs all 64.
set bands = ( 0 1 2 3 60 61 62 63 )

* Below 0 C gmin stepping fails on a NaN in the HBT self-heating limiter and source
* stepping takes over after about 3700 iterations, so cold runs go straight to source
* stepping (about 500). At tt source stepping alone fails.
let celsius = $temp

* Each run starts from its own operating point and a kick, and times two windows of
* two periods from the second rising crossing on. The step ceiling comes from the
* frequency expected from the two bands below, 2 % high, so every cycle gets at
* least 50 steps, and the stop time leaves 15 % of slack on the sixth crossing.
* Band 0 has nothing below it and runs under a 3 GHz ceiling.
* A band whose neighbour below was not run gets a short pilot run of that neighbour
* first, under three times the last frequency (6 GHz with none), and the pilot's
* estimate and the last growth a band stand in for the two bands below.
let expect = vector(2)
let before = vector(2)
let grow = vector(2)
let expect[0] = 1.2
let expect[1] = 1.2
let grow[0] = 1.15
let grow[1] = 1.15
let last = -1

foreach name $bands
  let b = $name
  let passes = 1
  if b > last + 1
    let passes = 2
  end

  let pass = 0
  while pass < passes
    let pilot = passes - pass - 1
    let band_now = b - pilot
    let e = 0
    while e < 2
      let code = 1023*e
      alterparam band = $&band_now
      alterparam fine = $&code

      * A run whose first time point fails on a NaN (the DAC's xq1, at a few codes) is
      * run again with rshunt 10 % off, which moves the ring by about 0.003 %. The option
      * is set after the reset and put back after the run.
      let tries = 0
      let freq = 0
      let first = 0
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

        * step ceiling and stop time
        if band_now eq 0
          let ceiling = 3.0
          let tstop = 0.1e-9 + 6/(0.87*expect[e]*1e9)
        end
        if band_now > 0
          let ceiling = 1.02*expect[e]
          let tstop = 0.1e-9 + 6/(0.87*expect[e]*1e9)
        end
        if pilot eq 1
          let ceiling = 6.0
          let tstop = 2.1e-9
          if before[e] > 0
            let ceiling = 3*before[e]
            let tstop = 0.1e-9 + 5/(0.87*1.5*before[e]*1e9)
          end
        end
        * A retry also runs long enough for six periods at 1.2 GHz, in case the ring ran
        * far below the expected frequency.
        if tries > 0
          let tstop = 0.1e-9 + 6/(0.87*1.2e9)
        end
        let tmax = 1/(50*ceiling*1e9)
        tran 1p $&tstop 0 $&tmax
        let diff = v(xosc.rec_p) - v(xosc.rec_n)

        * windows, reset first since a failed measure keeps its old value
        let t2 = 0
        let t4 = 0
        let t6 = 0
        let vhi = 0
        let vlo = 0
        let first = 0
        let freq = 0
        let swing = 0
        meas tran t2 when diff=0 rise=2 td=0.1n
        meas tran t4 when diff=0 rise=4 td=0.1n
        if pilot eq 0
          meas tran t6 when diff=0 rise=6 td=0.1n
        end
        if t2 > 0
          if t4 > t2
            let first = 2/(t4-t2)/1e9
            if t6 > t4
              meas tran vhi max v(xosc.rec_p) from=$&t2 to=$&t6
              meas tran vlo min v(xosc.rec_p) from=$&t2 to=$&t6
              let freq = 2/(t6-t4)/1e9
              let swing = (vhi-vlo)*1000
            end
          end
        end
        let tries = tries + 1
        if pilot eq 1
          if first > 0
            break
          end
        end
        if freq > 0
          break
        end
      end
      option rshunt=1e8
      let tmax_ps = tmax*1e12

      * the pilot's estimate, or the next band's expectation as measured over the last two
      if pilot eq 1
        echo band_pilot band $&band_now fine $&code first_ghz $&first tmax_ps $&tmax_ps tries $&tries
        if first > 0
          let before[e] = first
          let expect[e] = first*grow[e]
        end
      end
      if pilot eq 0
        echo band_run band $&band_now fine $&code first_ghz $&first freq_ghz $&freq swing_mv $&swing tmax_ps $&tmax_ps tries $&tries
        if freq > 0
          let grow[e] = 1.15
          if band_now > 0
            let grow[e] = freq/before[e]
          end
          if band_now eq 0
            if e eq 0
              let expect[1] = 1.15*freq
            end
          end
          let before[e] = freq
          let expect[e] = freq*grow[e]
        end
      end
      let e = e + 1
    end
    let pass = pass + 1
  end
  let last = b
end
.endc
.end
