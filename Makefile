# JORIM: fractional-N MDLL on SG13G2

FCW ?= 24.515625
CORNER ?= tt
CYCLES ?= 40
PYTHON ?= python3
LOOP_RUN = build/loop/$(CORNER)_$(FCW)

.PHONY: all loop loop-behavioural band band-plot test pytest signoff plots clean

all: cosim

include mk/logic.mk
include mk/loop.mk

# Typical transistor loop
loop: cosim
	$(PYTHON) benches/loop.py --corner $(CORNER) --fcw $(FCW) --cycles $(CYCLES) --run $(LOOP_RUN)
	$(PYTHON) benches/plot_lock.py $(LOOP_RUN) doc/plots/lock_$(CORNER).png

# from the last typical loop run at the default channel
plots:
	$(PYTHON) benches/plot_lock.py build/loop/tt_$(FCW) doc/plots/lock_tt.png

# Band bench at each corner, one signoff sim after another, then the tuning curves
BAND_CORNERS = tt slow fast
band:
	for corner in $(BAND_CORNERS); do \
	  signoff sim signoff/jorim.toml band --corner $$corner --out build/signoff/band_$$corner || exit 1; \
	done
	$(MAKE) band-plot

band-plot:
	$(PYTHON) benches/plot_bands.py doc/plots/bands.png \
	  $(foreach corner,$(BAND_CORNERS),$(corner)=build/signoff/band_$(corner)/spec/band/$(corner)/run.log)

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
