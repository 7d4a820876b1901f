ring and tail DAC, ring period after a fine-code step
.param band=14
.param fine_from=380
.param fine_to=388
.param fine_start=fine_from
.param tstep=6n
.param tstop=24n

* supplies, the code drivers on their own
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vdd_io vdd_io 0 {vdd}

* ring and DAC with their loop neighbours, code bits through the logic's output stage
.include $ROOT/bench/common/code_driver.inc
.subckt ring_loaded band0_src band1_src band2_src band3_src band4_src band5_src
+ fine0_src fine1_src fine2_src fine3_src fine4_src fine5_src fine6_src fine7_src fine8_src fine9_src
+ rec_p rec_n vcc vdd vdd_io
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
xdac band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ tail0 tail1 tail2 tail3 hold0 hold1 hold2 hold3 tail4 vcc vdd 0 tail_dac
xring inj_p inj_n sel_p sel_n rec_p rec_n tap_p tap_n
+ tail0 tail1 tail2 tail3 hold0 hold1 hold2 hold3 tail4 vcc 0 ring

* inj and sel converter copies, inputs held low so the mux passes rec
xdinj inj vdd_io vdd_io 0 sg13g2_inv_1
xc2c_inj inj inj_p inj_n vcc vdd 0 cmos2cml
xdsel sel vdd_io vdd_io 0 sg13g2_inv_1
xc2c_sel sel sel_p sel_n vcc vdd 0 cmos2cml

* TDC data pair copy on rec, tracking, with the latch's loads and tail
xtd1 tdc_ln rec_p tdc_e 0 npn13G2 Nx=1
xtd2 tdc_lp rec_n tdc_e 0 npn13G2 Nx=1
xtrlp vcc tdc_lp 0 rppd w=1u l=2.6u
xtrln vcc tdc_ln 0 rppd w=1u l=2.6u
xtrb vcc tdc_nb 0 rppd w=0.5u l=30u
xtqb tdc_nb tdc_nb 0 0 npn13G2 Nx=1
xtqt tdc_e tdc_nb 0 0 npn13G2 Nx=4

* divider and outbuf on tap, approximated by two follower pairs of about 0.3 mA
xl3 vcc tap_p el3 0 npn13G2 Nx=1
xl4 vcc tap_n el3 0 npn13G2 Nx=1
xrl3 el3 0 0 rppd w=1u l=14u
xl5 vcc tap_p el5 0 npn13G2 Nx=1
xl6 vcc tap_n el5 0 npn13G2 Nx=1
xrl5 el5 0 0 rppd w=1u l=14u

* wires, as the loop deck estimates them
cw_rec_p rec_p 0 3f $ mux inputs to the TDC latch, 10 um
cw_rec_n rec_n 0 3f
cw_tap_p tap_p 0 12f $ ring tap to divider and outbuf, 60 um
cw_tap_n tap_n 0 12f
cw_inj_p inj_p 0 4f $ converters to the mux, 20 um
cw_inj_n inj_n 0 4f
cw_sel_p sel_p 0 4f
cw_sel_n sel_n 0 4f
cw_tail0 tail0 0 5f $ DAC to ring, 25 um
cw_tail1 tail1 0 5f
cw_tail2 tail2 0 5f
cw_tail3 tail3 0 5f
cw_tail4 tail4 0 5f
cw_hold0 hold0 0 5f
cw_hold1 hold1 0 5f
cw_hold2 hold2 0 5f
cw_hold3 hold3 0 5f
cw_band0 band0 0 6f $ logic to DAC, 30 um
cw_band1 band1 0 6f
cw_band2 band2 0 6f
cw_band3 band3 0 6f
cw_band4 band4 0 6f
cw_band5 band5 0 6f
cw_fine0 fine0 0 6f
cw_fine1 fine1 0 6f
cw_fine2 fine2 0 6f
cw_fine3 fine3 0 6f
cw_fine4 fine4 0 6f
cw_fine5 fine5 0 6f
cw_fine6 fine6 0 6f
cw_fine7 fine7 0 6f
cw_fine8 fine8 0 6f
cw_fine9 fine9 0 6f
.ends ring_loaded

* band code, shared by both copies
vb0 band0_src 0 {vdd*(floor(band/1)-2*floor(band/2))}
vb1 band1_src 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 band2_src 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 band3_src 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb4 band4_src 0 {vdd*(floor(band/16)-2*floor(band/32))}
vb5 band5_src 0 {vdd*(floor(band/32)-2*floor(band/64))}

* fine code, stepped from fine_from to fine_to at tstep with 20 ps edges into the output stage
* Both copies start from fine_start and take fine_from at 1 ns. At some corners and codes the
* operating point of the DAC with the ring attached does not converge, and another start code
* gets round it.
.func code_bit(code, w) {vdd*(floor(code/w)-2*floor(code/(2*w)))}
vfs0 step0_src 0 pwl(0 {code_bit(fine_start,1)} 1n {code_bit(fine_start,1)} 1.02n {code_bit(fine_from,1)} {tstep} {code_bit(fine_from,1)} {tstep+20p} {code_bit(fine_to,1)})
vfs1 step1_src 0 pwl(0 {code_bit(fine_start,2)} 1n {code_bit(fine_start,2)} 1.02n {code_bit(fine_from,2)} {tstep} {code_bit(fine_from,2)} {tstep+20p} {code_bit(fine_to,2)})
vfs2 step2_src 0 pwl(0 {code_bit(fine_start,4)} 1n {code_bit(fine_start,4)} 1.02n {code_bit(fine_from,4)} {tstep} {code_bit(fine_from,4)} {tstep+20p} {code_bit(fine_to,4)})
vfs3 step3_src 0 pwl(0 {code_bit(fine_start,8)} 1n {code_bit(fine_start,8)} 1.02n {code_bit(fine_from,8)} {tstep} {code_bit(fine_from,8)} {tstep+20p} {code_bit(fine_to,8)})
vfs4 step4_src 0 pwl(0 {code_bit(fine_start,16)} 1n {code_bit(fine_start,16)} 1.02n {code_bit(fine_from,16)} {tstep} {code_bit(fine_from,16)} {tstep+20p} {code_bit(fine_to,16)})
vfs5 step5_src 0 pwl(0 {code_bit(fine_start,32)} 1n {code_bit(fine_start,32)} 1.02n {code_bit(fine_from,32)} {tstep} {code_bit(fine_from,32)} {tstep+20p} {code_bit(fine_to,32)})
vfs6 step6_src 0 pwl(0 {code_bit(fine_start,64)} 1n {code_bit(fine_start,64)} 1.02n {code_bit(fine_from,64)} {tstep} {code_bit(fine_from,64)} {tstep+20p} {code_bit(fine_to,64)})
vfs7 step7_src 0 pwl(0 {code_bit(fine_start,128)} 1n {code_bit(fine_start,128)} 1.02n {code_bit(fine_from,128)} {tstep} {code_bit(fine_from,128)} {tstep+20p} {code_bit(fine_to,128)})
vfs8 step8_src 0 pwl(0 {code_bit(fine_start,256)} 1n {code_bit(fine_start,256)} 1.02n {code_bit(fine_from,256)} {tstep} {code_bit(fine_from,256)} {tstep+20p} {code_bit(fine_to,256)})
vfs9 step9_src 0 pwl(0 {code_bit(fine_start,512)} 1n {code_bit(fine_start,512)} 1.02n {code_bit(fine_from,512)} {tstep} {code_bit(fine_from,512)} {tstep+20p} {code_bit(fine_to,512)})

* the held copy stays at fine_from and gives the reference period on the same time grid
vfh0 held0_src 0 pwl(0 {code_bit(fine_start,1)} 1n {code_bit(fine_start,1)} 1.02n {code_bit(fine_from,1)})
vfh1 held1_src 0 pwl(0 {code_bit(fine_start,2)} 1n {code_bit(fine_start,2)} 1.02n {code_bit(fine_from,2)})
vfh2 held2_src 0 pwl(0 {code_bit(fine_start,4)} 1n {code_bit(fine_start,4)} 1.02n {code_bit(fine_from,4)})
vfh3 held3_src 0 pwl(0 {code_bit(fine_start,8)} 1n {code_bit(fine_start,8)} 1.02n {code_bit(fine_from,8)})
vfh4 held4_src 0 pwl(0 {code_bit(fine_start,16)} 1n {code_bit(fine_start,16)} 1.02n {code_bit(fine_from,16)})
vfh5 held5_src 0 pwl(0 {code_bit(fine_start,32)} 1n {code_bit(fine_start,32)} 1.02n {code_bit(fine_from,32)})
vfh6 held6_src 0 pwl(0 {code_bit(fine_start,64)} 1n {code_bit(fine_start,64)} 1.02n {code_bit(fine_from,64)})
vfh7 held7_src 0 pwl(0 {code_bit(fine_start,128)} 1n {code_bit(fine_start,128)} 1.02n {code_bit(fine_from,128)})
vfh8 held8_src 0 pwl(0 {code_bit(fine_start,256)} 1n {code_bit(fine_start,256)} 1.02n {code_bit(fine_from,256)})
vfh9 held9_src 0 pwl(0 {code_bit(fine_start,512)} 1n {code_bit(fine_start,512)} 1.02n {code_bit(fine_from,512)})

xstep band0_src band1_src band2_src band3_src band4_src band5_src
+ step0_src step1_src step2_src step3_src step4_src step5_src step6_src step7_src step8_src step9_src
+ step_p step_n vcc vdd vdd_io ring_loaded
xheld band0_src band1_src band2_src band3_src band4_src band5_src
+ held0_src held1_src held2_src held3_src held4_src held5_src held6_src held7_src held8_src held9_src
+ held_p held_n vcc vdd vdd_io ring_loaded

* DAC bias hints for the operating point
.nodeset v(xstep.xdac.nb)=0.727 v(xstep.xdac.pg)=1.30 v(xstep.xdac.pc)=1.40 v(xstep.xdac.d2)=1.45 v(xstep.xdac.d1)=0.727
+ v(xstep.xdac.ec)=0.70 v(xstep.xdac.vbn)=0.287 v(xstep.xdac.vfn)=0.11 v(xstep.xdac.pda)=1.44 v(xstep.xdac.pdb)=1.62
+ v(xstep.xdac.vba)=1.39 v(xstep.xdac.vbb)=1.36 v(xstep.xdac.vbt)=1.41 v(xstep.xdac.c2)=1.09 v(xstep.xdac.e2)=0.055
+ v(xstep.xdac.ed)=0.585 v(xstep.xdac.edt)=0.593 v(xstep.xdac.suma)=0.43 v(xstep.xdac.sumb)=0.46
.nodeset v(xheld.xdac.nb)=0.727 v(xheld.xdac.pg)=1.30 v(xheld.xdac.pc)=1.40 v(xheld.xdac.d2)=1.45 v(xheld.xdac.d1)=0.727
+ v(xheld.xdac.ec)=0.70 v(xheld.xdac.vbn)=0.287 v(xheld.xdac.vfn)=0.11 v(xheld.xdac.pda)=1.44 v(xheld.xdac.pdb)=1.62
+ v(xheld.xdac.vba)=1.39 v(xheld.xdac.vbb)=1.36 v(xheld.xdac.vbt)=1.41 v(xheld.xdac.c2)=1.09 v(xheld.xdac.e2)=0.055
+ v(xheld.xdac.ed)=0.585 v(xheld.xdac.edt)=0.593 v(xheld.xdac.suma)=0.43 v(xheld.xdac.sumb)=0.46

* start-up kick, the same on both copies
ikicks 0 xstep.xring.s1_p pulse(0 0.3m 0.2n 20p 20p 50p 1)
ikickh 0 xheld.xring.s1_p pulse(0 0.3m 0.2n 20p 20p 50p 1)
bstep dstep 0 v=v(step_p)-v(step_n)
bheld dheld 0 v=v(held_p)-v(held_n)

* run parameters as node voltages for the control block
vpar_step par_step 0 {tstep}
vpar_stop par_stop 0 {tstop}
vpar_lsb par_lsb 0 {fine_to-fine_from}

* An 8 LSB step moves the period by about 0.2 ps, so its crossings are timed with
* 200 steps a cycle. At 50 steps a cycle the final change came out 8 % large.
.options method=trap
.save v(dstep) v(dheld) v(par_step) v(par_stop) v(par_lsb)
.tran 0.4p {tstop} 0 2p
.control
run
rusage trantime
write fine_step.raw
let tstep = v(par_step)[0]
let tstop = v(par_stop)[0]
let lsb = v(par_lsb)[0]

* rising crossings of the held ring, and the stepped ring's lag behind each
* A measured time comes back with six digits, so the lag is measured as a
* difference: 10 fs of rounding on an absolute time would hide a fine step.
let tfrom = 4n
let cross = vector(200)
let lag = vector(200)
let count = 0
let n = 1
while n <= 200
  let a = -1
  let b = -1
  meas tran a when v(dheld)=0 rise=$&n td=$&tfrom
  meas tran b when v(dstep)=0 rise=$&n td=$&tfrom
  if a < 0 or b < 0
    break
  end
  let d = 1
  meas tran d trig v(dheld) val=0 rise=$&n td=$&tfrom targ v(dstep) val=0 rise=$&n td=$&tfrom
  if d = 1
    break
  end
  let cross[count] = a
  let lag[count] = d
  let count = count + 1
  let n = n + 1
end
if count < 20
  echo "fine_step: the rings gave only $&count rising crossings"
  quit 1
end
let period = (cross[count-1] - cross[0])/(count-1)
let freq_ghz = 1e-9/period

* period change against the held copy, over windows of three cycles
let span = 3
let windows = floor((count-1)/span)
let wend = vector(windows)
let change = vector(windows)
let j = 0
while j < windows
  let k0 = j*span
  let k1 = k0 + span
  let wend[j] = cross[k1]
  let change[j] = (lag[k1] - lag[k0])/span
  let j = j + 1
end

* final change over the last 4 ns
let k1 = count - 1
let k0 = k1
while cross[k0] > tstop - 4n
  let k0 = k0 - 1
end
let final = (lag[k1] - lag[k0])/(k1 - k0)

* settled from the end of the last window off the final change by more than 10 %
let settle = -1
let first = -1
let peak = 0
let j = 0
while j < windows
  if wend[j] > tstep
    if first < 0
      let first = wend[j] - tstep
    end
    if abs(change[j]) > abs(peak)
      let peak = change[j]
    end
    if abs(change[j] - final) > 0.1*abs(final)
      let settle = wend[j] - tstep
    end
    let at_ns = wend[j]*1e9
    let change_fs = change[j]*1e15
    echo "window_end_ns $&at_ns change_fs $&change_fs"
  end
  let j = j + 1
end
if settle < first
  let settle = first
end
let settled = 1
if settle + tstep > tstop - 4n
  let settled = 0
end
let settle_ns = settle*1e9
let dperiod_fs = final*1e15
let dperiod_per_lsb_fs = dperiod_fs/lsb
let dfreq_per_lsb_khz = -final/period/period/lsb*1e-3
let peak_over_final = peak/final
let cycles = count
print cycles freq_ghz dperiod_fs dperiod_per_lsb_fs dfreq_per_lsb_khz peak_over_final settle_ns settled
.endc
.end
