# Attempts at the crossings

Every block's shortest bench must run to its own figure at the three crossings of bench/common/corner.sh (`make crossings`). Each attempt below is a hand run with bench/common/ngrun of a copy of the bench named, on the schematic netlists of circuits/.

## DTC at slow_cold

bench/dtc/dtc_delay.sp at tap 0, fine 0 found no operating point at slow_cold. The HBT self-heating model of a cmos2cml load received a NaN temperature, and gmin stepping, source stepping and the transient operating point all failed.

1. The loop deck's `.option rshunt=1e8` added after the title. The operating point converged, and the delay came out at 481.4 ps at tap 0 and 843.9 ps at tap 6. At fast_hot the same option moved the delay at tap 0 from 325.62 to 325.36 ps. The DTC runs of `make crossings` now carry it at every crossing, and dtc_delay.sp itself is unchanged, so the loop bench's fits are not touched.

## Divider at high_hot

bench/divider/divider_tran.sp stopped at high_hot with "timestep too small" after the HBT self-heating model received a NaN temperature, at 1.02 ns in a follower of the divider's small converter (xk2.xfn) for the 3 GHz run, right where the supplies finish their 1 ns ramp, and at 0.51 ns in the bench's own input pair xq1 for the 2 GHz run. Each attempt is a 3 ns run (Vlen at 3).

1. Supplies ramped over 2 ns. The 3 GHz run stopped the same way at 2.02 ns, again at the end of the ramp, and the 2 GHz run at 1.52 ns.
2. `rshunt=1e8`. Both runs stopped as before.
3. `reltol=1e-4`. Both runs stopped as before, the 2 GHz run on xq2.
4. Gear integration. The 3 GHz run stopped at 1.02 ns, the 2 GHz run at 0.77 ns.
5. A third of the bench's maximum step (0.25/fin/50). Both 3 ns runs went through. A whole run would take about three times the 7 minutes of CPU that the bench needs at the other crossings, so it is not in `make crossings` yet.
