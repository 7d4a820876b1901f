tail DAC reference drift over temperature
.param band=32
.param fine=512

vcc vcc 0 {vcc}
vccd vccd 0 {vcc}
vdd vdd 0 {vdd}

* code bits through kit buffers
vb0 b0 0 {vdd*(floor(band/1)-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb4 b4 0 {vdd*(floor(band/16)-2*floor(band/32))}
vb5 b5 0 {vdd*(floor(band/32)-2*floor(band/64))}
vf0 f0 0 {vdd*(floor(fine/1)-2*floor(fine/2))}
vf1 f1 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
vf2 f2 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
vf3 f3 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
vf4 f4 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
vf5 f5 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
vf6 f6 0 {vdd*(floor(fine/64)-2*floor(fine/128))}
vf7 f7 0 {vdd*(floor(fine/128)-2*floor(fine/256))}
vf8 f8 0 {vdd*(floor(fine/256)-2*floor(fine/512))}
vf9 f9 0 {vdd*(floor(fine/512)-2*floor(fine/1024))}
xbb0 band0 b0 vdd 0 sg13g2_buf_1
xbb1 band1 b1 vdd 0 sg13g2_buf_1
xbb2 band2 b2 vdd 0 sg13g2_buf_1
xbb3 band3 b3 vdd 0 sg13g2_buf_1
xbb4 band4 b4 vdd 0 sg13g2_buf_1
xbb5 band5 b5 vdd 0 sg13g2_buf_1
xbf0 fine0 f0 vdd 0 sg13g2_buf_1
xbf1 fine1 f1 vdd 0 sg13g2_buf_1
xbf2 fine2 f2 vdd 0 sg13g2_buf_1
xbf3 fine3 f3 vdd 0 sg13g2_buf_1
xbf4 fine4 f4 vdd 0 sg13g2_buf_1
xbf5 fine5 f5 vdd 0 sg13g2_buf_1
xbf6 fine6 f6 vdd 0 sg13g2_buf_1
xbf7 fine7 f7 vdd 0 sg13g2_buf_1
xbf8 fine8 f8 vdd 0 sg13g2_buf_1
xbf9 fine9 f9 vdd 0 sg13g2_buf_1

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
