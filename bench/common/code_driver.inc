* Logic output stage on a code line
* The logic drives each code line through an inverter like the kit's sg13g2_inv_1, whose output
* resistance at tt is 1.72 kOhm high and 0.98 kOhm low (0.80 to 2.33 kOhm over fast and slow).
* One resistor of their mean stands for it at every corner. Behind it the bridge's 80 ps rise
* and 45 ps fall give a fine line the inverter's own edges at tt, 76 ps and 54 ps from 10 to 90 %.
.subckt code_driver in out
rout in out 1.35k
.ends code_driver
* The bridge keeps out_low below out_high, since an inverted dac_bridge steps in one time step
* and ignores t_rise and t_fall.
.model code_dac dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=80p t_fall=45p
