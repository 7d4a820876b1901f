# JORIM: fractional-N MDLL on SG13G2

FCW ?= 24.515625
CORNER ?= tt
PYTHON ?= python3
LOOP_RUN = build/loop/$(CORNER)_$(FCW)

.PHONY: all loop loop-behavioural dtc band band-plot crossings test pytest signoff plots divider-stress clean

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

# from the last typical loop run at the default channel
plots:
	$(PYTHON) benches/plot_lock.py build/loop/tt_$(FCW) doc/plots/lock_tt.png

# stress lines of benches/divider_tran.sp, from the divider's listing at its operating point
divider-stress:
	benches/ngrun tt benches/divider_op.sp build/divider_op > /dev/null
	$(PYTHON) benches/opcheck.py --transient build/divider_op/run.log > build/divider_stress.inc
	mv build/divider_stress.inc benches/divider_stress.inc

# Band bench at each corner, outside the sign-off run for its CPU time, then the tuning curves
BAND_CORNERS = tt slow fast
band:
	for corner in $(BAND_CORNERS); do \
	  benches/ngrun $$corner benches/band.sp build/band/$$corner > /dev/null || exit 1; \
	  $(PYTHON) benches/band.py build/band/$$corner || exit 1; \
	done
	$(MAKE) band-plot

band-plot:
	$(PYTHON) benches/plot_bands.py doc/plots/bands.png \
	  $(foreach corner,$(BAND_CORNERS),$(corner)=build/band/$(corner)/run.log)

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
