# Attempts at the DTC step

Row dtc_step needs the worst step after calibration to stay within 3 ps in every one of 8 mismatch samples at tt, slow and fast. The step is the largest difference between a measured step and the law that bench/dtc/dtcmeas.py fits, over every fine step and every coarse threshold. Every run below is the dtc bench (bench/dtc/dtc.sp, 154 timed edges) on the schematic, one mismatch sample a run, and sample 4 was taken first because it was the worst at every corner with the line as first drawn.

| Attempt | Change | Run | tt (ps) | slow (ps) | fast (ps) |
|---|---|---|---|---|---|
| 0 | the line as first drawn: Xnx and Xnk 0.8 µm, output PMOS 1.4 µm | CI run of b66f144, 8 samples (167-edge bench) | 4.63 | 6.13 | 3.57 |
| 0 | the same | sample 4, 154-edge bench | 4.59 | 5.96 | |
| 1 | four times the width of every timed device in the coarse cells | sample 4 | 1.20 | 1.97 | 0.98 |
| 1 | the same | sample 2 | | 3.25 (missed) | |

## 1. Four times the width of the timed devices

The step across the threshold from tap i to tap i + 1 is the launch of cell i + 1 plus the pass through cell i less the launch of cell i, so the offsets of three pull-down devices and one output PMOS add up in it. Their threshold mismatch falls as the root of the gate area, and we took the area up by widening, since a longer gate would cut the drive and add load at once and slow the line several times over. Xnx and Xnk went from 0.8 to 3.2 µm, the output PMOS from 1.4 to 5.6 µm and the output NMOS from 0.2 to 0.8 µm. The next cell's gates grow with the drive, so a coarse step stays close to what it was. The footer and the resting PMOS keep their widths, so that ref sees the same load. Cell 0 keeps its 4.7 µm output PMOS, which sets the fine step.

Nominal run at tt (12 edges, schematic): the coarse step went from 37.9 to 41.7 ps, the fine LSB stayed at 0.657 ps, and tap 0 at fine 0 moved from 378.4 to 377.6 ps. The shared footer now carries a wider pull-down, which explains the 10 % longer step.

Result for sample 4 (dtc bench, one run a corner, schematic; slow with the 1 ns step cap, tt and fast with 0.2 ns):

| Figure | tt | slow | fast |
|---|---|---|---|
| worst step (ps) | 1.20 (tap 3 to 4) | 1.97 (tap 3 to 4) | 0.98 (tap 9 to 10) |
| worst step before (ps) | 4.59 (tap 0 to 1) | 5.96 (tap 0 to 1) | 3.57 (tap 0 to 1, CI run) |
| worst fine step error (ps) | 0.51 | 0.80 | 0.27 |
| range (ps) | 525.1 | 731.7 | 395.4 |
| range before (ps) | 481.2 | 676.0 | 353.1 |
| fine LSB (ps) and K | 0.631, 65.61 | 0.814, 71.66 | 0.489, 63.36 |

The worst step of sample 4 fell by a factor of 3.0 to 3.8, more than the root of four. Sample 2 at slow, the second worst there with the line as first drawn (3.75 ps), still misses with 3.25 ps, again at the tap 0 to 1 threshold (range 736.8 ps, fine LSB 0.799 ps, K 73.55, 574 s of CPU). The wider cells made that threshold stand out without mismatch: in the fit's code sweep at tt the step from tap 0 to tap 1 is 43.3 ps against 41.5 to 42.2 ps for the others, where the first line had 38.2 against 38.0 to 38.5 ps. Cell 0 is the one cell whose output PMOS (4.7 µm, for the fine bank) is now narrower than the others' 5.6 µm, so the next attempt looks there first. The row stays open with sample 2 at slow as its worst figure so far, 3.25 ps, and the remaining samples run in CI.

The delays that the loop's presets use moved at tt (both parts of bench/dtc/dtc_codes.sp without mismatch, from `make dtc-spur`, schematic): the pedestal from 524.80 to 521.07 ps, the coarse steps from 38.0 to 38.5 ps to 41.5 to 43.3 ps (tap 11 from 419.05 to 460.54 ps above tap 0), and the fine span from 79.45 to 79.60 ps (LSB 0.6256 to 0.6268 ps). K is now about 66.5 at tt, within the register's 127. The loads on ref and on the pads are unchanged, since the footer, the resting PMOS, the converter and the pads keep their sizes. The coarse cells switch about four times the capacitance, which we estimate at 15 µW more at 100 MHz, against the 0.8 mW of the DTC and pads in the power budget.
