# Attempts at band_low at fast

Row band_low needs two adjacent bands that both reach 2.0 GHz at every corner. Before these attempts band 0 started at 1.940 GHz and band 1 at 2.035 GHz at fast (band bench, fast, schematic), so only band 0 reached 2.0 GHz there. The fix must leave the operating bands near 2.45 GHz where they are, because the loop bench's presets and the model's fits rest on them, and keep band 62's top above 3.0 GHz at slow.

We checked the operating codes with the band bench's circuit at one code, timed over periods 4 to 6 and 6 to 16 after start-up under a 2.5 GHz step ceiling (schematic). The second window is given below. Before any change these read 2449.81 MHz at band 14, fine 370 (tt), 2448.55 MHz at band 32, fine 334 (slow) and 2452.47 MHz at band 5, fine 421 (fast). The fine LSB is about 132, 81 and 217 kHz at tt, slow and fast.

Only the lowest bands can move. The fine span covers about 2.85 band steps, so two bands apart must stay within 2.85 units of each other, or a gap opens in the double coverage. Lowering bands 0 and 1 by a whole band unit on the amplifier side would put 3 units between band 0 and band 2. We therefore add current on the hold side. For bands 0 and 1 the amplifier sum is about 57 of 124 units, so one extra hold unit moves them by roughly half a band step.

## 1. One band unit on the hold sum for bands 0 and 1

A steering cell of one band unit on vbn, driven by NOR(band1 ... band5) from kit gates, feeds the hold sum at bands 0 and 1 and dumps into vdd from band 2 on, so the sums of every higher band are unchanged.

Result (band bench at bands 0 to 2, schematic): band 1 started at 1.9942 GHz at fast and band 0 at 1.8966 GHz, so the row was met by 0.3 %. At tt band 0 reached 1.8044 GHz and band 2 started at 1.7898 GHz, a margin of 0.8 % for the double coverage. We did not keep it, since the time step alone moves the bench's frequencies by up to 0.5 %.

## 2. A second cell for bands 0 to 3, both on the band diode

Bands 0 to 3 get one band unit on the hold sum, and bands 0 and 1 another one, so no step between neighbouring bands grows by more than one unit. NOR(band2 ... band5) drives the first cell and NOR(band1, NOR(band2 ... band5)) the second.

Result (band bench at bands 0 to 5, tt and fast, schematic): band 1 started at 1.9532 GHz at fast, and the double coverage held at both corners with about 1 % to spare between every pair two bands apart (1.7629 GHz at band 2 against 1.7770 GHz at the top of band 0 at tt). But the operating code at slow moved by 804 kHz (about 10 fine LSB), although the sums of band 32 do not change. The cause is ngspice's rshunt, which the bench needs for its operating point. It loads the internal gate node of every device instance with 100 MΩ, so each instance added on vbn took about 4 nA from the band diode's 4.5 µA at 125 °C (a band unit diode with and without one extra cell differed by 0.11 mV, and by 27 nV without rshunt).

## 3. The same cells on the fine diode

Both cells now take 384 fine units from vfn, about one band unit each. vfn sits near 0.09 V, so each instance costs about 1 nA of artifact there.

Result (schematic): the operating codes moved by +0.12 MHz at tt, +0.08 MHz at slow and +0.08 MHz at fast (0.9, 0.9 and 0.4 fine LSB), reading 2449.92, 2448.62 and 2452.55 MHz. The bench of the sign-off run gave the figures below.

| Corner | double_low_ghz | double_high_ghz | Run |
|---|---|---|---|
| tt | 1.6746 | 4.103 | `signoff sim signoff/jorim.toml band --corner tt`, schematic |
| slow | 1.4116 | 3.1414 | `signoff sim signoff/jorim.toml band --corner slow`, schematic |
| fast | 1.9434 | 5.291 | `signoff sim signoff/jorim.toml band --corner fast`, schematic |

At fast band 0 now starts at 1.8438 GHz and band 1 at 1.9434 GHz, so both reach 2.0 GHz and the row is met with 2.8 % to spare. The top bands did not move (3.1414 GHz at slow against 3.141 GHz before).

The cells were taken out again before the sign-off run. With them, the loop bench's presets at tt stopped at once: bench/ring/ring_freq.sp, the ring's own bench that places the band, found no operating point at band 31, fine 512 ("trouble with xdac.xq1" at the initial time point), also without the DAC's nodesets and with gmin stepping alone, while the drawn DAC converges there. The loop holds the row lock_tt, which gates every landing, so the DAC is back as drawn and band_low stays missed at fast with 2.0348 GHz. A fourth attempt has to bring the two cells' nodes to a defined level at the operating point (for example a nodeset or a bleed on the cells' shared nodes) and show the loop's ring bench at every band the band search probes.

| Corner | double_low_ghz | double_high_ghz | Run |
|---|---|---|---|
| tt | 1.7329 | 4.1030 | the sign-off band deck through bench/common/ngrun, DAC as drawn, schematic |
| slow | 1.4490 | 3.1415 | the same |
| fast | 2.0348 (missed) | 5.2911 | the same |
