# JORIM: fractional-N MDLL on SG13G2

FCW ?= 24.515625
CORNER ?= tt
PYTHON ?= python3
LOOP_RUN = build/loop/$(CORNER)_$(FCW)

.PHONY: all loop loop-behavioural dtc dtc-spur band band-plot band-order crossings test pytest signoff plots divider-stress clean

all: cosim

include mk/logic.mk
include mk/loop.mk
include mk/model.mk

# Typical transistor loop
loop: cosim
	$(PYTHON) benches/loop.py --corner $(CORNER) --fcw $(FCW)$(if $(CYCLES), --cycles $(CYCLES)) --run $(LOOP_RUN)
	$(PYTHON) benches/plot_lock.py $(LOOP_RUN) doc/plots/lock_$(CORNER).png

# DTC bench at one corner without mismatch (signoff sim draws the samples)
dtc:
	$(PYTHON) benches/dtc_deck.py
	benches/ngrun $(CORNER) benches/dtc.sp build/dtc/$(CORNER) > /dev/null
	$(PYTHON) benches/dtcmeas.py build/dtc/$(CORNER)/run.log

# The DTC's fine curve fitted at tt on transistors, in the model's typical file: fractional spur
dtc-spur:
	$(PYTHON) benches/dtc_spur.py --run build/dtc_spur

# from the last typical loop run at the default channel
plots:
	$(PYTHON) benches/plot_lock.py build/loop/tt_$(FCW) doc/plots/lock_tt.png

# stress lines of benches/divider_tran.sp, from the divider's listing at its operating point
divider-stress:
	benches/ngrun tt benches/divider_op.sp build/divider_op > /dev/null
	$(PYTHON) benches/opcheck.py --transient build/divider_op/run.log > build/divider_stress.inc
	mv build/divider_stress.inc benches/divider_stress.inc

# Band bench with all 64 bands at each corner, then the tuning curves. The sign-off run
# takes only the lowest and highest bands; this one is kept out of it for its CPU time.
BAND_CORNERS = tt slow fast
BAND_ALL := $(shell seq 0 63)
band:
	mkdir -p build/band
	sed 's/^set bands = .*/set bands = ( $(BAND_ALL) )/' benches/band.sp > build/band/band_all.sp
	for corner in $(BAND_CORNERS); do \
	  benches/ngrun $$corner build/band/band_all.sp build/band/$$corner > /dev/null || exit 1; \
	  $(PYTHON) benches/band.py build/band/$$corner || exit 1; \
	done
	$(MAKE) band-plot

band-plot:
	$(PYTHON) benches/plot_bands.py doc/plots/bands.png \
	  $(foreach corner,$(BAND_CORNERS),$(corner)=build/band/$(corner)/run.log)

# Band order across the band code's top carry at tt: bands 31 and 32 after a pilot at 30
band-order:
	mkdir -p build/band_order
	sed 's/^set bands = .*/set bands = ( 31 32 )/' benches/band.sp > build/band_order/band.sp
	benches/ngrun tt build/band_order/band.sp build/band_order/tt > /dev/null
	$(PYTHON) benches/band.py build/band_order/tt

# Each block's shortest bench at the three crossings, outside the sign-off run; rewrites the
# table of doc/crossings.md and fails if a block fails at a crossing
crossings:
	$(PYTHON) benches/crossings.py --table doc/crossings.md

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

test: pytest logic-test signoff

clean:
	rm -rf build
