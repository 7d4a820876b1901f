# Attempts at lock on transistors

Rows lock_tt and lock need 32 reference cycles at the end of the loop bench's run with the ring's count between injections at 2N + a[k] half-periods and the fine code within 4 LSB of its last value. Every attempt below is a run of the loop bench at FCW 24.515625 on the schematic netlists of circuits/.

## 1. Free-run fit and an injected pilot run

The ring's own bench placed band and fine, two free runs of the whole deck corrected the fine code for the deck's loads, and a pilot run of eight injections measured the mean injected-to-recirculating offset and moved the preset by it. The fine loop took 1 LSB a decision for 64 decisions, and the run lasted 56 cycles after the pilot.

Result (sign-off run of the first landing): the counts were right from the third injection on at every corner, but the fine code never settled. At tt it walked from 380.4 to 347.4 by cycle 74 with every decision early, at slow it limit-cycled over about 11 LSB, and at fast it dithered within 367 to 369 from cycle 45 on. The pilot's mean offset (-1.5 ps at tt) said the preset was right, while the locked code lay more than 33 LSB lower.

## 2. Two injections into the held deck and the TDC's sampling instant

Frozen-code runs at tt (the loop bench's deck from a scratch driver that is not kept in the project, the fine loop's step set to zero, ten cycles each) showed why the pilot missed. Right after an injection the ring's edge train stands only about 1 ps off the injected edge, but over one locked reference period the ring's own edge comes 22 to 27 ps early against the free run at the same code, and the TDC decides against its own clock's crossing, about 15 ps after the injected edge. The pilot measured the offset during the first injections, while the fine code was already moving, and did not include the TDC's instant.

The bench now injects twice into the held deck, the first injection timed onto one of the ring's own edges and the second (2N + a) half-periods later with s toggled, and reads the offset of the ring's own edge at the second. It adds the TDC clock's crossing in the same run and the aperture of bench/tdc/tdc_aperture.sp, and sets the fine preset where the recirculating edge meets that sampling instant. The fine loop takes 1 LSB a decision for 8 decisions and 1/8 LSB after that, the LMS runs from the ninth decision on, and the run lasts 40 cycles.

Result at tt (`signoff sim signoff/jorim.toml loop --corner tt`, schematic): lock_tt met with 36 locked cycles of 40. The fit put the TDC's sampling instant at 24.1 ps after the injected edge and the period offset at -29.2 and -20.1 ps for the two polarities, the third free run moved the preset from 296.5 to 291.6, and the fine code settled at 287 with alternating decisions from cycle 10 on, 4.75 LSB from the preset. The counts stayed right through the reference's phase step of 140.7 ps. At slow the fine code kept walking down in the tracking gear with every decision early, so the preset there still misses the settled code, and at fast the fit stopped on a "timestep too small" in the injection run.

## 3. A longer acquisition gear and the first injection timed as in lock

The acquisition gear took 16 decisions at 1 LSB in place of 8, so that a preset error of up to 16 LSB is taken out before the tracking gear. In a second change, the fit's first injection was timed so that the ring's own edge came the TDC's sampling instant after it, as in lock, because the phase that the mux passes on could depend on how early the injected edge arrives.

Result (development runs of the loop bench's deck, schematic). With 16 acquisition decisions and the preset of attempt 2, tt held 36 locked cycles of 40, as before, with the code settled at 286 to 287. At slow the code walked from 184 to 170 in the acquisition gear, every decision early, and on to 167 by the end of the run, so only 24 cycles stayed within 4 LSB of the final code. Timing the first injection onto the sampling instant moved the presets by 2.4 LSB at tt (291.6 to 294.0) and 0.9 LSB at slow (184.5 to 183.6), the wrong way at tt, so that change was taken out again. The fit's period offset still misses the locked ring's by about 5 ps a reference period at tt and 6 to 8 ps at slow, which the next attempt has to find.

The 16-decision gear was then taken out as well. In a clean-clone CI run with it and a phase step of 140 ps, the tt loop run stopped at 408 ns with "timestep too small" on xring.xqr1 after the HBT self-heating model received a NaN temperature, so lock_tt had no figure. The bench is back to 8 acquisition decisions and a phase step of 0.35 of an output period, the deck that held 36 locked cycles at tt in the sign-off runs.

## 4. Presets from the model's converged codes

The loop bench no longer finds its presets on transistors. It fits the model at the corner (model/fit.py, the ring law on jorim_oscillator at rshunt 1e10, the mux and TDC offsets from the held loop deck, the DTC timed by its bit weights) and starts both transistor runs from the codes that the model's cold start at the channel holds at the end: band, fine, g, K, w and the band-step amount.

Result at slow (clean-clone CI run of 15e1f8c, loop bench, schematic): presets band 31, fine 466, g 518.4, K 75, w 0.84 and a band step of 336. The run held 31 locked cycles of 40 with 29 toggles of s, a start code error of 6.32 LSB, an edge offset of 41.4 ps and 31.3 mW, so the row lock stays missed at slow by one cycle. The preset lay 6.3 LSB above the code that the loop held, inside the acquisition gear's 8 LSB, and the loop's fine DAC still carries the 2.6 LSB steps a set bit that rshunt 1e8 puts on it while the fit's ring runs at 1e10 (doc/failures.md, Model). At tt the same CI run stopped on the self-heating NaN at 101 ns, and the run with the reference 0.5 ps later, which the bench now makes, is described in doc/benches.md.
