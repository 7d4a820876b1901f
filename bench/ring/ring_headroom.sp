ring and tail DAC, device voltages at one code pair
.param band=32
.param fine=512

vcc vcc 0 {vcc}
vccr vccr 0 {vcc}
vccd vccd 0 {vcc}
vdd vdd 0 {vdd}

* code bits through the logic's output stage
.include $ROOT/bench/common/code_driver.inc
.include $ROOT/bench/common/code_buffers.inc

xdac band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ tail0 tail1 tail2 tail3 hold0 hold1 hold2 hold3 tail4 vccd vdd 0 tail_dac

* inj and sel held as CML through 400 ohm, sel low
rinjp vcc inj_p 400
rinjn vcc inj_n 400
iinjp inj_p 0 0.75m
rselp vcc sel_p 400
rseln vcc sel_n 400
iselp sel_p 0 0.75m
xring inj_p inj_n sel_p sel_n rec_p rec_n tap_p tap_n
+ tail0 tail1 tail2 tail3 hold0 hold1 hold2 hold3 tail4 vccr 0 ring

* stand-in loads on rec and tap
.include $ROOT/bench/common/ring_loads.inc

* DAC bias hints for the operating point
.include $ROOT/bench/common/dac_nodeset.inc

* npn collector and emitter pairs are listed in the control block
* start-up kick
ikick 0 xring.s1_p pulse(0 0.3m 0.2n 20p 20p 50p 1)
bdiff diff 0 v=v(rec_p)-v(rec_n)

.control
tran 5p 12n 0 5p

* npn13G2 devices as collector and emitter nodes, with 0 for the idle inj pair, which is
* off while sel is held low and stays out of vce_min_active
set plus = ( xring.s1_n xring.s1_p xring.s1_p xring.s1_n )
set minus = ( tail0 tail0 hold0 hold0 )
set active = ( 1 1 1 1 )
set plus = ( $plus xring.s2_n xring.s2_p xring.s2_p xring.s2_n )
set minus = ( $minus tail1 tail1 hold1 hold1 )
set active = ( $active 1 1 1 1 )
set plus = ( $plus xring.s3_n xring.s3_p xring.s3_p xring.s3_n )
set minus = ( $minus tail2 tail2 hold2 hold2 )
set active = ( $active 1 1 1 1 )
set plus = ( $plus rec_n rec_p rec_p rec_n )
set minus = ( $minus tail3 tail3 hold3 hold3 )
set active = ( $active 1 1 1 1 )
set plus = ( $plus xring.mux_n xring.mux_p xring.mux_n xring.mux_p xring.erec xring.einj )
set minus = ( $minus xring.erec xring.erec xring.einj xring.einj tail4 tail4 )
set active = ( $active 1 1 0 0 1 1 )
set plus = ( $plus vccr vccr )
set minus = ( $minus tap_p tap_n )
set active = ( $active 1 1 )
set plus = ( $plus tail0 hold0 tail1 hold1 tail2 hold2 tail3 hold3 tail4 )
set minus = ( $minus xdac.e0 xdac.e0 xdac.e1 xdac.e1 xdac.e2t xdac.e2t xdac.e3 xdac.e3 xdac.e4 )
set active = ( $active 1 1 1 1 1 1 1 1 1 )
set plus = ( $plus xdac.c2 xdac.pc xdac.pda xdac.pdb xdac.d2 )
set minus = ( $minus xdac.e2 xdac.ec xdac.suma xdac.sumb xdac.d1 )
set active = ( $active 1 1 1 1 1 )

* lowest and highest VCE of each over the settled window
let vce_min = 10
let vce_max = -10
let vce_min_active = 10
let k = 1
while k <= $#plus
  set collector = $plus[$&k]
  set emitter = $minus[$&k]
  let dv = v($collector)-v($emitter)
  meas tran lo min dv from=6n to=12n
  meas tran hi max dv from=6n to=12n
  if $active[$&k]
    if lo < vce_min_active
      let vce_min_active = lo
    end
  end
  if lo < vce_min
    let vce_min = lo
    set worst_lo = "{$collector}_{$emitter}"
  end
  if hi > vce_max
    let vce_max = hi
    set worst_hi = "{$collector}_{$emitter}"
  end
  let k = k + 1
end

meas tran suma_max max v(xdac.suma) from=6n to=12n
meas tran sumb_max max v(xdac.sumb) from=6n to=12n
let lv_max = suma_max
if sumb_max > lv_max
  let lv_max = sumb_max
end
if v(vdd)[0] > lv_max
  let lv_max = v(vdd)[0]
end
echo lowest vce at $worst_lo highest at $worst_hi
print vce_min vce_max lv_max
print vce_min_active
.endc
.end
