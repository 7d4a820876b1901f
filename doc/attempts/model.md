# Attempts at the model rows on the fitted files

Rows frac_spur, lock_time and temp_ramp (and ref_spur, a stretch row) come from model/run.py on the parameter file that model/fit.py writes at each corner. Every figure below is from the model (Verilator, model/model_top.sv) on the fitted files in tests/cases/, which come from the schematic netlists of circuits/.

## 1. The fitted files as first written

model/run.py ran every cold and preset start at 27 °C and started both temperature ramps from the codes converged at 27 °C.

Result: at tt the ramp started out of lock, since the fitted ring runs 2.1 % faster at -40 °C than at 27 °C, beyond the capture range of 1/2N. At slow the cold start at 24.002 never locked and the 80000-cycle run ended inside a band probe (band 23, fine 512, count 1002). The fit stopped at fast, so there was no fast file.

## 2. Ramp from codes converged at -40 °C, runs at the corner's temperature, wider lock tolerance

The ramp's codes now come from a cold start at -40 °C, and the second ramp starts one band higher where one band lower would start past the band controller's threshold. Every other run takes the corner's temperature from the file. The slow failure turned out to be lock detection. The searches and the pull-in had worked and the count held, but the locked fine code moved by about 7 LSB at every change of s, since the TDC's two polarity offsets differ by 2.9 ps at slow, and lock detection allowed 4 LSB. It now allows 16 LSB (rtl/lock_detect.sv, tests/logic/tb_lock_levels.sv).

Result (model/run.py on each fitted file): lock_time 10.32 µs at tt and slow, frac_spur -39.86 dBc at tt and -34.15 dBc at slow (24.01, missed), ref_spur -17.57 and -15.48 dBc (stretch, missed), ramp_slips 0 at both corners over both ramps. The slow spur comes from the TDC's different offsets for the two polarities (doc/failures.md, TDC): with both set to their mean in a copy of the slow file, the worst spur at 24.01 falls to -38.1 dBc. The fast file came from a second fit run, after the first stopped on the loaded ring's transient at 27 °C (doc/failures.md, Ring and tail DAC). On it, lock_time is 10.32 µs and ramp_slips 0, but frac_spur is -23.45 dBc at 24.998 (missed) and ref_spur -18.58 dBc. There the spur sits at the rate at which s changes. Its cause is the LMS's g, which a cold start near an integer leaves 21 to 24 % low at fast: with g taken from the home channel and rescaled by FCW, the same preset runs give -38.3 dBc at 24.998 and -37.2 dBc at 24.002. model/README.md gives every figure.
