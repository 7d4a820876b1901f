* TDC on the ring's recirculating nodes
* The ring runs free (sel low) and the TDC clock comes through its own cmos2cml
* copy. Every decision is checked against the sign of rec at the clock crossing.
* The tails are bench sources at the tail DAC's band 32, fine 512 currents,
* because the DAC's DC solution fails once the TDC's flop is attached.

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* tail currents
it0 tail0 0 0.629m
it1 tail1 0 0.629m
it2 tail2 0 0.629m
it3 tail3 0 0.629m
it4 tail4 0 0.858m
ih0 hold0 0 0.218m
ih1 hold1 0 0.218m
ih2 hold2 0 0.218m
ih3 hold3 0 0.218m

* inj and sel held as CML through 400 ohm, sel low
rinjp vcc inj_p 400
rinjn vcc inj_n 400
iinjp inj_p 0 0.75m
rselp vcc sel_p 400
rseln vcc sel_n 400
iselp sel_p 0 0.75m
xring inj_p inj_n sel_p sel_n rec_p rec_n tap_p tap_n
+ tail0 tail1 tail2 tail3 hold0 hold1 hold2 hold3 tail4 vcc 0 ring

* divider and outbuf stand-ins on tap
xl3 vcc tap_p el3 0 npn13G2 Nx=1
xl4 vcc tap_n el3 0 npn13G2 Nx=1
il3 el3 0 0.3m
xl5 vcc tap_p el5 0 npn13G2 Nx=1
xl6 vcc tap_n el5 0 npn13G2 Nx=1
il5 el5 0 0.3m

* TDC and its clock converter copy
.param tclock=4.9n
vref ref 0 pulse(0 {vdd} 9n 30p 30p {tclock/2} {tclock})
xbr tdc_clk ref vdd 0 sg13g2_buf_1
xck tdc_clk clk_p clk_n vcc vdd 0 cmos2cml
xtdc clk_p clk_n rec_p rec_n q tdc_clk vcc vdd 0 tdc
cq q 0 5f

* start-up kick
ikick 0 xring.s1_p pulse(0 0.3m 0.2n 20p 20p 50p 1)
bdiff diff 0 v=v(rec_p)-v(rec_n)
bck ckd 0 v=v(clk_p)-v(clk_n)

.control
tran 5p 30n 0 5p
meas tran tcyc trig v(diff) val=0 rise=1 td=8n targ v(diff) val=0 rise=9 td=8n
let freq_ghz = 8/tcyc/1e9

* decisions against the sign of rec at each clock crossing
let n = 1
let errors = 0
while n <= 4
  meas tran tc when v(ckd)=0 rise=$&n
  meas tran rec find v(diff) at=$&tc
  let at2 = tc + 2n
  meas tran qv find v(q) at=$&at2
  if (rec > 0) ne (qv > 0.6)
    let errors = errors + 1
  end
  echo "sample $&n rec_v $&rec q $&qv"
  let n = n + 1
end
let tdc_errors = errors
print freq_ghz tdc_errors
.endc
.end
