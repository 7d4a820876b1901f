# Co-simulated logic for the loop deck, and the behavioural loop

PYTHON ?= python3
NGSPICE ?= ngspice
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
BEHAVIOURAL_CYCLES ?= 200

COSIM_DIR := build/cosim

# d_cosim opens every library RTLD_GLOBAL and both export Verilator's Vlng
# classes, so each is linked again with its own references bound inside it
RELINK = g++ --shared -Wl,-Bsymbolic _obj_dir/verilator_shim.o _obj_dir/verilated.o \
  _obj_dir/verilated_threads.o _obj_dir/Vlng__ALL.a -pthread -lpthread -o .so
LOGIC_SOURCES := rtl/jorim_registers_pkg.sv model/jorim_cosim.sv \
  $(filter-out rtl/jorim_registers_pkg.sv,$(wildcard rtl/*.sv))

.PHONY: cosim loop-behavioural

cosim: $(COSIM_DIR)/jorim_cosim.so $(COSIM_DIR)/divider_count.so

# vlnggen names its library after a .v source and leaves ".so" for a .sv one,
# so each library is built in its own folder and moved up
$(COSIM_DIR)/jorim_cosim.so: $(LOGIC_SOURCES)
	rm -rf $(COSIM_DIR)/logic && mkdir -p $(COSIM_DIR)/logic
	cd $(COSIM_DIR)/logic && $(NGSPICE) -b $(VLNGGEN) -- -Wno-fatal --top-module jorim_cosim \
	  $(addprefix $(CURDIR)/,$(LOGIC_SOURCES)) > build.log 2>&1
	test -f $(COSIM_DIR)/logic/.so || { tail -n 20 $(COSIM_DIR)/logic/build.log; exit 1; }
	cd $(COSIM_DIR)/logic && $(RELINK)
	mv $(COSIM_DIR)/logic/.so $@

$(COSIM_DIR)/divider_count.so: model/behavioural/divider_count.sv
	rm -rf $(COSIM_DIR)/divider && mkdir -p $(COSIM_DIR)/divider
	cd $(COSIM_DIR)/divider && $(NGSPICE) -b $(VLNGGEN) -- -Wno-fatal \
	  $(CURDIR)/model/behavioural/divider_count.sv > build.log 2>&1
	test -f $(COSIM_DIR)/divider/.so || { tail -n 20 $(COSIM_DIR)/divider/build.log; exit 1; }
	cd $(COSIM_DIR)/divider && $(RELINK)
	mv $(COSIM_DIR)/divider/.so $@

loop-behavioural: cosim
	$(PYTHON) bench/loop/loop.py --behavioural --fcw 24.515625 --cycles $(BEHAVIOURAL_CYCLES) --run build/loop/beh_24.515625
	$(PYTHON) bench/loop/loop.py --behavioural --fcw 24.0 --cycles $(BEHAVIOURAL_CYCLES) --run build/loop/beh_24.0
