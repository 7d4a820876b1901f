tail DAC reference drift over temperature
.param band=32
.param fine=512

vcc vcc 0 {vcc}
vccd vccd 0 {vcc}
vdd vdd 0 {vdd}

* code bits through the logic's output stage
.include $ROOT/bench/common/code_driver.inc
.include $ROOT/bench/common/code_buffers.inc

xdac band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ tail0 tail1 tail2 tail3 hold0 hold1 hold2 hold3 tail4 vccd vdd 0 tail_dac

* ring tail nodes held at their typical operating voltages
vt0 vcc tail0 0.95
vt1 vcc tail1 0.95
vt2 vcc tail2 0.95
vt3 vcc tail3 0.95
vh0 vcc hold0 0.95
vh1 vcc hold1 0.95
vh2 vcc hold2 0.95
vh3 vcc hold3 0.95
vt4 vcc tail4 1.35

.control
let itot = vector(3)
let k = 0
foreach tc -40 27 125
  set temp = $tc
  op
  let it = i(vt4)*1000
  let const.itot[k] = it
  echo temp $tc tail4_ma $&it
  let k = k + 1
end
setplot const
let ref_drift_pct = (maximum(itot) - minimum(itot))/itot[1]*100
print ref_drift_pct
.endc
.end
