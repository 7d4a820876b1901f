edge_pulser: select window against the injected edge at the ring mux
.param sval=0

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vss vss 0 0

* reference through a kit buffer, 100 MHz
vr rsrc 0 pulse(0 {vdd} 1n 30p 30p 5n 10n)
Xrb ref rsrc vdd vss sg13g2_buf_4
* static controls through the logic's output stage
.include $ROOT/bench/common/code_driver.inc
ve esrc 0 {vdd}
Xeb esrc en code_driver
vs ssrc 0 {sval*vdd}
Xsb ssrc s code_driver

* DTC at its shortest code
Xdtc ref vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss s vss
+ ref_dtc inj tdc_clk vdd vss dtc

Xpul ref_dtc en sel vdd vss edge_pulser

Xcs sel sel_p sel_n vcc vdd vss cmos2cml
Xci inj inj_p inj_n vcc vdd vss cmos2cml
Xct tdc_clk clk_p clk_n vcc vdd vss cmos2cml

* ring as load, bench tail currents
Xring inj_p inj_n sel_p sel_n rec_p rec_n tap_p tap_n t0 t1 t2 t3 h0 h1 h2 h3 t4 vcc vss ring
it0 t0 0 0.5m
it1 t1 0 0.5m
it2 t2 0 0.5m
it3 t3 0 0.5m
ih0 h0 0 0.2m
ih1 h1 0 0.2m
ih2 h2 0 0.2m
ih3 h3 0 0.2m
it4 t4 0 0.6m
Xrtp tap_p vss vss rppd w=1u l=14u

* TDC clock pair stand-in
Xk1 kc1 clk_p ke vss npn13G2 Nx=1
Xk2 kc2 clk_n ke vss npn13G2 Nx=1
ik ke 0 0.6m
rk1 vcc kc1 500
rk2 vcc kc2 500

.tran 0.5p 2.4n
.control
let sv = 0
while sv < 2
  alterparam sval = $&sv
  reset
  run
  unlet tref trd tsel tsc tinj topen tclose
  let di = v(inj_p)-v(inj_n)
  let ds = v(sel_p)-v(sel_n)
  meas tran tref when v(ref)={vdd/2} rise=1
  meas tran trd when v(ref_dtc)={vdd/2} rise=1 from=tref
  meas tran tsel when v(sel)={vdd/2} rise=1 from=tref
  meas tran tsc when v(sel)={vdd/2} fall=1 from=tsel
  if sv = 0
    meas tran tinj when di=0 rise=1 from=tref
  else
    meas tran tinj when di=0 fall=1 from=tref
  end
  meas tran topen when ds=0 rise=1 from=tref
  meas tran tclose when ds=0 fall=1 from=topen
  let open_dly = (tsel-trd)*1e12
  let width = (tsc-tsel)*1e12
  let lead = (tinj-topen)*1e12
  let after = (tclose-tinj)*1e12
  let close3 = 166.7 - after
  let close2 = 250 - after
  let inj_dly = (tinj-trd)*1e12
  echo "s = $&sv"
  echo "pulser_open_delay_ps_s$&sv = $&open_dly"
  echo "pulser_width_ps_s$&sv = $&width"
  echo "inj_after_ref_dtc_ps_s$&sv = $&inj_dly"
  echo "lead_ps_s$&sv = $&lead"
  echo "open_after_inj_ps_s$&sv = $&after"
  echo "close_margin_3g_ps_s$&sv = $&close3"
  echo "close_margin_2g_ps_s$&sv = $&close2"
  let sv = sv + 1
end
.endc
.end
