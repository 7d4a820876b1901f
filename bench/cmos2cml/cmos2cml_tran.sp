cmos2cml: delay, edges, swing and device voltages into the mux input pair
.param fin=500e6

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccd vccd 0 {vcc}
vddd vddd 0 {vdd}

* CMOS source through a kit buffer
vs src 0 pulse(0 {vdd} 0.2n 30p 30p {0.5/fin-30p} {1/fin})
Xbuf in src vdd 0 sg13g2_buf_4

* own supplies for the power figure
Xdut in op on vccd vddd 0 cmos2cml

* stand-in for the ring mux pair, 0.6 mA tail
Xl1 lc1 op le vss npn13G2 Nx=1
Xl2 lc2 on le vss npn13G2 Nx=1
vss vss 0 0
il le 0 0.6m
rl1 vcc lc1 500
rl2 vcc lc2 500

* second copy with 3 fF more on each output, for the copy matching figure
Xdut2 in op2 on2 vcc vdd 0 cmos2cml
Xm1 mc1 op2 me vss npn13G2 Nx=1
Xm2 mc2 on2 me vss npn13G2 Nx=1
im me 0 0.6m
rm1 vcc mc1 500
rm2 vcc mc2 500
cw_op2 op2 0 3f
cw_on2 on2 0 3f

.tran 0.5p 4.2n
.control
run
unlet tin tr tin2 tf t20 t80 tm
let dif = v(op)-v(on)
let dif2 = v(op2)-v(on2)
meas tran tin when v(in)={vdd/2} rise=2
meas tran tr when dif=0 rise=1 from=tin
meas tran tin2 when v(in)={vdd/2} fall=2
meas tran tf when dif=0 fall=1 from=tin2
meas tran tm when dif2=0 rise=1 from=tin
meas tran vhi max dif from=2n
meas tran vlo min dif from=2n
let v20 = vlo + 0.2*(vhi-vlo)
let v80 = vlo + 0.8*(vhi-vlo)
meas tran t20 when dif=$&v20 rise=1 from=tin
meas tran t80 when dif=$&v80 rise=1 from=tin
meas tran t80f when dif=$&v80 fall=1 from=tin2
meas tran t20f when dif=$&v20 fall=1 from=tin2
let dr = (tr-tin)*1e12
let df = (tf-tin2)*1e12
let edge_r = (t80-t20)*1e12
let edge_f = (t20f-t80f)*1e12
let swing = (vhi-vlo)*500
meas tran icc0 avg i(vccd) from=2n
meas tran idd0 avg i(vddd) from=2n
let dmatch = (tm-tr)*1e12
echo "delay_rise_ps = $&dr"
echo "delay_fall_ps = $&df"
echo "edge_20_80_rise_ps = $&edge_r"
echo "edge_20_80_fall_ps = $&edge_f"
echo "swing_mv = $&swing"
echo "copy_skew_per_3ff_ps = $&dmatch"
meas tran ophi max v(op) from=2n
let hi_below_vcc = v(vcc)[0]-ophi
echo "high_below_vcc_v = $&hi_below_vcc"

* npn13G2: cascodes and the bias diode
let vq1 = v(on)-v(xdut.dn)
let vq2 = v(op)-v(xdut.dp)
meas tran vq1max max vq1 from=1n
meas tran vq2max max vq2 from=1n
meas tran vq1min min vq1 from=1n
meas tran vq2min min vq2 from=1n
let vcemax = vq1max
if vq2max > vcemax
  let vcemax = vq2max
end
let vcemin = vq1min
if vq2min < vcemin
  let vcemin = vq2min
end
echo "vce_max = $&vcemax"
echo "vce_min = $&vcemin"

* LV devices: the pair drains are the only nodes that can leave 0 to vdd
meas tran dnmax max v(xdut.dn) from=1n
meas tran dpmax max v(xdut.dp) from=1n
let lvmax = v(vddd)[0]
if dnmax > lvmax
  let lvmax = dnmax
end
if dpmax > lvmax
  let lvmax = dpmax
end
echo "lv_max = $&lvmax"
meas tran icc avg i(vccd) from=2n
meas tran idd avg i(vddd) from=2n
let pwr = -1000*(icc*v(vccd)[0] + idd*v(vddd)[0])
echo "power_mw = $&pwr"
.endc
.end
