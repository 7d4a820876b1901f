* Behavioural divider: tap edges counted by a co-simulated counter, modulus 16 + p
* Model only. The deck defines the d_cosim model beh_divider_count.
.subckt divider in_p in_n p0 p1 p2 p3 div_out vcc vdd vss
aring [%vd(in_p in_n)] [ring] tap_bridge
ap [%v(p3) %v(p2) %v(p1) %v(p0)] [p3d p2d p1d p0d] code_bridge
acount [ring p3d p2d p1d p0d] [q] beh_divider_count
aout [q] [div_out_d] out_bridge
ro div_out_d div_out 200
.model tap_bridge adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model code_bridge adc_bridge in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p
.model out_bridge dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=30p t_fall=30p
.ends divider
