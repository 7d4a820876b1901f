# JORIM: fractional-N MDLL on SG13G2

FCW ?= 24.515625
CORNER ?= tt
PYTHON ?= python3
LOOP_RUN = build/loop/$(CORNER)_$(FCW)

.PHONY: all bench loop loop-behavioural dtc dtc-spur band band-plot band-order crossings test pytest signoff plots divider-stress clean

all: cosim

include mk/logic.mk
include mk/loop.mk
include mk/model.mk

# Every deck of one block folder at one corner, then the block's own script on the results
# (make bench BLOCK=ring CORNER=slow). A failed deck leaves the others to run and fails the target.
BLOCK ?=
BENCH_RUN = build/bench/$(BLOCK)
BENCH_BEFORE_dtc = $(PYTHON) bench/dtc/dtc_deck.py
BENCH_AFTER_band = $(PYTHON) bench/band/band.py $(BENCH_RUN)/band
BENCH_AFTER_dtc = $(PYTHON) bench/dtc/dtcmeas.py $(BENCH_RUN)/dtc/run.log

bench:
	@test -n "$(BLOCK)" && test -d bench/$(BLOCK) && ls bench/$(BLOCK)/*.sp > /dev/null 2>&1 || \
	  { echo "make bench: BLOCK must name a folder of bench/ with decks, not '$(BLOCK)'" >&2; exit 2; }
	$(BENCH_BEFORE_$(BLOCK))
	@status=0; \
	for deck in bench/$(BLOCK)/*.sp; do \
	  name=$$(basename $$deck .sp); \
	  echo "== $(BLOCK)/$$name at $(CORNER)"; \
	  bench/common/ngrun $(CORNER) $$deck $(BENCH_RUN)/$$name || { status=1; echo "FAIL $(BLOCK)/$$name"; }; \
	done; \
	exit $$status
	$(BENCH_AFTER_$(BLOCK))

# Typical transistor loop
loop: cosim
	$(PYTHON) bench/loop/loop.py --corner $(CORNER) --fcw $(FCW)$(if $(CYCLES), --cycles $(CYCLES))$(if $(WHOLE), --whole) --run $(LOOP_RUN)
	$(PYTHON) bench/loop/plot_lock.py $(LOOP_RUN) doc/plots/lock_$(CORNER).png

# DTC bench at one corner without mismatch (signoff sim draws the samples)
dtc:
	$(PYTHON) bench/dtc/dtc_deck.py
	bench/common/ngrun $(CORNER) bench/dtc/dtc.sp build/dtc/$(CORNER) > /dev/null
	$(PYTHON) bench/dtc/dtcmeas.py build/dtc/$(CORNER)/run.log

# The DTC's fine curve fitted at tt on transistors, in the model's typical file: fractional spur
dtc-spur:
	$(PYTHON) bench/dtc/dtc_spur.py --run build/dtc_spur

# from the last typical loop run at the default channel
plots:
	$(PYTHON) bench/loop/plot_lock.py build/loop/tt_$(FCW) doc/plots/lock_tt.png

# stress lines of bench/divider/divider_tran.sp, from the divider's listing at its operating point
divider-stress:
	bench/common/ngrun tt bench/divider/divider_op.sp build/divider_op > /dev/null
	$(PYTHON) bench/common/opcheck.py --transient build/divider_op/run.log > build/divider_stress.inc
	mv build/divider_stress.inc bench/divider/divider_stress.inc

# Band bench with all 64 bands at each corner, then the tuning curves. The sign-off run
# takes only the lowest and highest bands; this one is kept out of it for its CPU time.
BAND_CORNERS = tt slow fast
BAND_ALL := $(shell seq 0 63)
band:
	mkdir -p build/band
	sed 's/^set bands = .*/set bands = ( $(BAND_ALL) )/' bench/band/band.sp > build/band/band_all.sp
	for corner in $(BAND_CORNERS); do \
	  bench/common/ngrun $$corner build/band/band_all.sp build/band/$$corner > /dev/null || exit 1; \
	  $(PYTHON) bench/band/band.py build/band/$$corner || exit 1; \
	done
	$(MAKE) band-plot

band-plot:
	$(PYTHON) bench/band/plot_bands.py doc/plots/bands.png \
	  $(foreach corner,$(BAND_CORNERS),$(corner)=build/band/$(corner)/run.log)

# Band order across the band code's top carry at tt: bands 31 and 32 after a pilot at 30
band-order:
	mkdir -p build/band_order
	sed 's/^set bands = .*/set bands = ( 31 32 )/' bench/band/band.sp > build/band_order/band.sp
	bench/common/ngrun tt build/band_order/band.sp build/band_order/tt > /dev/null
	$(PYTHON) bench/band/band.py build/band_order/tt

# Each block's shortest bench at the three crossings, outside the sign-off run; rewrites the
# table of doc/crossings.md and fails if a block fails at a crossing
crossings:
	$(PYTHON) bench/common/crossings.py --table doc/crossings.md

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
