* TDC sampling instant against the injected edge at the mux
* One reference edge through the DTC drives the inj and tdc_clk converter copies with
* their loop loads, and a stage-4 data edge at 2.45 GHz is moved by bisection until q
* flips. sampling_offset_ps is that data crossing minus the inj crossing at the mux.
* The TDC reads a stand-in data driver in place of the ring's rec, and the deck has no
* divider or outbuf, so its blocks are wired here rather than taken from jorim_analog.

* band and fine are the loop's presets at slow, tt and fast, told apart by vcc.
* tskew puts the data crossing near the inj crossing, and run 0 re-centres the window.
.param band={vcc < 2.45 ? 32 : vcc > 2.55 ? 5 : 14}
.param fine={vcc < 2.45 ? 235 : vcc > 2.55 ? 372 : 380}
.param tdata=408.1633p tedge=1.2n tskew=-15p shift=0 twindow=40p nbisect=8 tresolve=1.6n
.param tstop={tedge+tresolve}
.csparam twindow={twindow}
.csparam nbisect={nbisect}
.csparam tstop={tstop}
.csparam vddc={vdd}
.csparam tdata={tdata}

* supplies
Vvcc vcc 0 {vcc}
Vvdd vdd 0 {vdd}

* code bits through the logic's output stage
.include $ROOT/bench/common/code_driver.inc
.include $ROOT/bench/common/code_buffers.inc
Xdac band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ tail0 tail1 tail2 tail3 hold0 hold1 hold2 hold3 tail4 vcc vdd 0 tail_dac

* DAC bias hints for the operating point
.include $ROOT/bench/common/dac_nodeset.inc

* DTC and pulser as in the loop
* The DTC's own pads and pass gates drive both converters, because the skew comes
* mostly from the extra load on tdc_clk, and kit buffers there hid half of it.
Vref ref_src 0 pulse(0 {vdd} {tedge-0.6n} 30p 30p 5n 10n)
Xbref ref ref_src vdd 0 sg13g2_buf_1
Vhi code_hi 0 {vdd}
Xdtc ref code_hi 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ref_dtc inj tdc_clk vdd 0 dtc
cw_ref ref 0 8f $ 40 um, reference to the DTC
cw_ref_dtc ref_dtc 0 3f $ 15 um, DTC to pulser
cw_inj inj 0 4f $ 20 um, DTC to converter
cw_tdc_clk tdc_clk 0 6f $ 30 um, DTC to converter and TDC flop
Xpulser ref_dtc code_hi sel vdd 0 edge_pulser
cw_sel sel 0 3f $ 15 um, pulser to converter
Xc2c_sel sel sel_p sel_n vcc vdd 0 cmos2cml

* injection path
Xc2c_inj inj inj_p inj_n vcc vdd 0 cmos2cml
cw_inj_p inj_p 0 4f $ 20 um, converter to mux
cw_inj_n inj_n 0 4f
cw_sel_p sel_p 0 4f
cw_sel_n sel_n 0 4f
Xring inj_p inj_n sel_p sel_n rec_p rec_n tap_p tap_n
+ tail0 tail1 tail2 tail3 hold0 hold1 hold2 hold3 tail4 vcc 0 ring
cw_rec_p rec_p 0 3f
cw_rec_n rec_n 0 3f
cw_tap_p tap_p 0 12f
cw_tap_n tap_n 0 12f

* TDC clock path
Xc2c_clk tdc_clk clk_p clk_n vcc vdd 0 cmos2cml
cw_clk_p clk_p 0 4f $ 20 um, converter to TDC
cw_clk_n clk_n 0 4f

* stage-4 data driver
* Two ring stages on a kit mirror carry the ring's stage current, so d has the
* swing and edge rate of the ring's own rec nodes.
Vdp dp 0 pulse({vcc-0.32} {vcc} {tedge-2*tdata+tskew+shift} 40p 40p {tdata/2-40p} {tdata})
Vdn dn 0 pulse({vcc} {vcc-0.32} {tedge-2*tdata+tskew+shift} 40p 40p {tdata/2-40p} {tdata})
Rdp dp d2_p 100
Rdn dn d2_n 100
Xrbias vcc nbias 0 rppd w=0.5u l=24u $ 0.1 mA reference
Xqbias nbias nbias ebias 0 npn13G2 Nx=1
Xrebias ebias 0 0 rppd w=0.5u l=6u $ 0.3 V of degeneration keeps the mirror under 1.6 V VCE
Xqt3 dtail3 nbias et3 0 npn13G2 Nx=5 $ 0.5 mA, the DAC's amplifier tail at the presets
Xret3 et3 0 0 rppd w=2.5u l=6u
Xqh3 dhold3 nbias eh3 0 npn13G2 Nx=3 $ 0.3 mA hold
Xreh3 eh3 0 0 rppd w=1.5u l=6u
Xqt4 dtail4 nbias et4 0 npn13G2 Nx=5
Xret4 et4 0 0 rppd w=2.5u l=6u
Xqh4 dhold4 nbias eh4 0 npn13G2 Nx=3
Xreh4 eh4 0 0 rppd w=1.5u l=6u
Xd3 d2_p d2_n d3_p d3_n dtail3 dhold3 vcc 0 ring_stage
Xd4 d3_p d3_n d_p d_n dtail4 dhold4 vcc 0 ring_stage

* mux recirculating pair on d, its select side off during injection
Xqr1 mr_n d_p er 0 npn13G2 Nx=1
Xqr2 mr_p d_n er 0 npn13G2 Nx=1
Xrbr er 0 0 rppd w=0.5u l=40u
Xrmp vcc mr_p 0 rppd w=2u l=2.7u
Xrmn vcc mr_n 0 rppd w=2u l=2.7u
cw_d_p d_p 0 3f $ 10 um, mux inputs to the TDC latch
cw_d_n d_n 0 3f

* device under test
Xtdc clk_p clk_n d_p d_n q tdc_clk vcc vdd 0 tdc
cw_q q 0 10f $ 50 um to the logic

* differential probes
Binj dinj 0 v=v(inj_p)-v(inj_n)
Bclk dclk 0 v=v(clk_p)-v(clk_n)
Bd dd 0 v=v(d_p)-v(d_n)

.options method=trap reltol=5e-4 rshunt=1e8

.control
set noaskquit

* operating point and device stress, read by bench/common/opcheck.py
op
listing e
print all
destroy all
save v(dinj) v(dclk) v(dd) v(q) v(inj) v(tdc_clk)

* Run 0 places the data edge, runs 1 and 2 check the window's ends (data early
* gives q = 1), and the rest bisect it. State lives in shell variables, since
* every run starts a new plot.
set base = 0
set lo_value = 0
set hi_value = 0
set lo_off = 1e6
set hi_off = 1e6
set skew = 1e6
set cmos_skew = 1e6
set failed_value = 0
let k = 0
let kmax = nbisect + 3
while k lt kmax
  set k_value = "$&k"
  let lo = $lo_value
  let hi = $hi_value
  let shift = 0
  if k = 1
    let shift = lo
  end
  if k = 2
    let shift = hi
  end
  if k gt 2
    let shift = (lo + hi)/2
  end
  set shift_value = "$&shift"
  alterparam shift = $shift_value
  reset
  tran 0.2p $&tstop 0 2p

  * crossings and decision of this run
  let k = $k_value
  let shift = $shift_value
  let failed = $failed_value
  let tinj = -1
  let tclk = -1
  let tcm_inj = -1
  let tcm_clk = -1
  let td = -1
  let qv = -1
  let half = vddc/2
  meas tran tinj when v(dinj)=0 rise=1
  meas tran tclk when v(dclk)=0 rise=1
  meas tran tcm_inj when v(inj)=$&half rise=1
  meas tran tcm_clk when v(tdc_clk)=$&half rise=1
  let tfrom = tinj - tdata/2
  meas tran td when v(dd)=0 rise=1 td=$&tfrom
  let tend = tstop - 5p
  meas tran qv find v(q) at=$&tend
  if (tinj lt 0) | (tclk lt 0) | (tcm_inj lt 0) | (tcm_clk lt 0) | (td lt 0) | (qv lt -0.5)
    let failed = 1
  end
  if (qv gt 0.2*vddc) & (qv lt 0.8*vddc)
    let failed = 1
  end
  let offset_ps = (td - tinj)*1e12
  let skew_ps = (tclk - tinj)*1e12
  let cmos_skew_ps = (tcm_clk - tcm_inj)*1e12
  let late = qv lt 0.5*vddc
  echo "run $&k shift_ps $&shift offset_ps $&offset_ps q $&qv clock_skew_ps $&skew_ps"
  set skew = "$&skew_ps"
  set cmos_skew = "$&cmos_skew_ps"

  * window about the placed edge, then bisection
  if k = 0
    let lo = shift - offset_ps*1e-12 - twindow
    let hi = shift - offset_ps*1e-12 + twindow
    set lo_value = "$&lo"
    set hi_value = "$&hi"
  end
  if k = 1
    if late
      let failed = 1
    end
    set lo_off = "$&offset_ps"
  end
  if k = 2
    if late = 0
      let failed = 1
    end
    set hi_off = "$&offset_ps"
  end
  if k gt 2
    if late
      set hi_value = "$&shift"
      set hi_off = "$&offset_ps"
    else
      set lo_value = "$&shift"
      set lo_off = "$&offset_ps"
    end
  end
  set failed_value = "$&failed"
  if failed
    set k_value = "$&kmax"
  end
  destroy all
  let k = $k_value + 1
end

let failed = $failed_value
let clock_skew_ps = $skew
let cmos_skew_ps = $cmos_skew
let lo_offset = $lo_off
let hi_offset = $hi_off
let sampling_offset_ps = 1e6
let sampling_bracket_ps = 1e6
if failed = 0
  let sampling_offset_ps = (lo_offset + hi_offset)/2
  let sampling_bracket_ps = hi_offset - lo_offset
end
print sampling_offset_ps sampling_bracket_ps clock_skew_ps cmos_skew_ps failed
.endc
.end
